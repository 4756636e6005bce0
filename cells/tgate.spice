* Transmission gate
.subckt tgate a b ctl ctlb vdd vss
* W 0.42 min for low parasitics, conducts low side
xn a ctl b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 0.42 L 0.35 min, unit G 16.9 uS min at ss_cold
xp a ctlb b vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
