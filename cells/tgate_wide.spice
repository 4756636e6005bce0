* Wide transmission gate
.subckt tgate_wide a b ctl ctlb vdd vss
xn a ctl b vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* three tgate units, 5 pF branch
xp a ctlb b vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends
