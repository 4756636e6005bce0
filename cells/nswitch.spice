* NMOS switch
.subckt nswitch a b ctl vss
xn a ctl b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, nodes within 0.6 V of vss only
.ends
