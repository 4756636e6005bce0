* Bias
.subckt bias ibias ib1 ib2 ibf ibc1 ibc2 ibova ibovb ibref vdd vss
* reference stack, cascode gates on ibias
* 40k level shift keeps xm0 saturated
xrb0 ibias nrb1 vss sky130_fd_pr__res_high_po w=1 l=30
xrb1 nrb1 nrb2 vss sky130_fd_pr__res_high_po w=1 l=30
xrb2 nrb2 nrb3 vss sky130_fd_pr__res_high_po w=1 l=30
xrb3 nrb3 ng vss sky130_fd_pr__res_high_po w=1 l=30
* W/L 4/8 for matching and gds, gm/ID 6.5, Vds 0.42 vs Vdsat 0.26
xm0 nc0 ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt cascode W/L 5/1, gm/ID 17, low Vgs
xc0 ng ibias nc0 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* output ib1
xm1 nc1 ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc1 ib1 ibias nc1 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* output ib2
xm2 nc2 ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc2 ib2 ibias nc2 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* output ibf
xm3 nc3 ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc3 ibf ibias nc3 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* output ibc1
xm4 nc4 ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc4 ibc1 ibias nc4 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* output ibc2
xm7 nc7 ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc7 ibc2 ibias nc7 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* outputs ibova, ibovb and ibref, 1 uA each
* Each bottom device is five W/L 4/8 units in series, an L of 40 in the reference's own bin,
* since a single W 0.8 device landed 18% low. The stack reads 8% to 11% low at every corner.
xm5a ns51 ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5b ns52 ng ns51 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5c ns53 ng ns52 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5d ns54 ng ns53 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5e nc5 ng ns54 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc5 ibova ibias nc5 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6a ns61 ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6b ns62 ng ns61 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6c ns63 ng ns62 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6d ns64 ng ns63 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6e nc6 ng ns64 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc6 ibovb ibias nc6 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8a ns81 ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm8b ns82 ng ns81 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm8c ns83 ng ns82 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm8d ns84 ng ns83 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm8e nc8 ng ns84 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc8 ibref ibias nc8 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
