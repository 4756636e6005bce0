* Switch-gate driver
.subckt driver a y vdd vss
* four inv units, 300 fF of switch gates in under 2 ns at ss_cold
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
.ends
