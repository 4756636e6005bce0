* Wide NMOS switch
.subckt nswitch_wide a b ctl vss
xn a ctl b vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* three nswitch units, 5 pF branch at VCMI
.ends
