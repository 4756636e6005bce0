* Bias
.subckt bias ibias vcm vcmi ib_int1 ib_int2 ib_filter ib_comp ib_overa ib_overb vdd vss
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
* output ib_int1
xm1 nc1 ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc1 ib_int1 ibias nc1 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* output ib_int2
xm2 nc2 ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc2 ib_int2 ibias nc2 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* output ib_filter
xm3 nc3 ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc3 ib_filter ibias nc3 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* output ib_comp
xm4 nc4 ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc4 ib_comp ibias nc4 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* outputs ib_overa and ib_overb, about 1 uA for the overload comparators; the narrow bottom devices land 18% off a fifth at tt
xm5 nc5 ng vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=8 ad=0.232 as=0.232 pd=3.18 ps=3.18
xc5 ib_overa ibias nc5 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 nc6 ng vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=8 ad=0.232 as=0.232 pd=3.18 ps=3.18
xc6 ib_overb ibias nc6 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* divider, 50 units of 12k, 3 uA at tt
* top 25 units
xr0 vdd nr1 vss sky130_fd_pr__res_high_po w=1 l=36
xr1 nr1 nr2 vss sky130_fd_pr__res_high_po w=1 l=36
xr2 nr2 nr3 vss sky130_fd_pr__res_high_po w=1 l=36
xr3 nr3 nr4 vss sky130_fd_pr__res_high_po w=1 l=36
xr4 nr4 nr5 vss sky130_fd_pr__res_high_po w=1 l=36
xr5 nr5 nr6 vss sky130_fd_pr__res_high_po w=1 l=36
xr6 nr6 nr7 vss sky130_fd_pr__res_high_po w=1 l=36
xr7 nr7 nr8 vss sky130_fd_pr__res_high_po w=1 l=36
xr8 nr8 nr9 vss sky130_fd_pr__res_high_po w=1 l=36
xr9 nr9 nr10 vss sky130_fd_pr__res_high_po w=1 l=36
xr10 nr10 nr11 vss sky130_fd_pr__res_high_po w=1 l=36
xr11 nr11 nr12 vss sky130_fd_pr__res_high_po w=1 l=36
xr12 nr12 nr13 vss sky130_fd_pr__res_high_po w=1 l=36
xr13 nr13 nr14 vss sky130_fd_pr__res_high_po w=1 l=36
xr14 nr14 nr15 vss sky130_fd_pr__res_high_po w=1 l=36
xr15 nr15 nr16 vss sky130_fd_pr__res_high_po w=1 l=36
xr16 nr16 nr17 vss sky130_fd_pr__res_high_po w=1 l=36
xr17 nr17 nr18 vss sky130_fd_pr__res_high_po w=1 l=36
xr18 nr18 nr19 vss sky130_fd_pr__res_high_po w=1 l=36
xr19 nr19 nr20 vss sky130_fd_pr__res_high_po w=1 l=36
xr20 nr20 nr21 vss sky130_fd_pr__res_high_po w=1 l=36
xr21 nr21 nr22 vss sky130_fd_pr__res_high_po w=1 l=36
xr22 nr22 nr23 vss sky130_fd_pr__res_high_po w=1 l=36
xr23 nr23 nr24 vss sky130_fd_pr__res_high_po w=1 l=36
xr24 nr24 vcm vss sky130_fd_pr__res_high_po w=1 l=36
* middle 11 units
xr25 vcm nr26 vss sky130_fd_pr__res_high_po w=1 l=36
xr26 nr26 nr27 vss sky130_fd_pr__res_high_po w=1 l=36
xr27 nr27 nr28 vss sky130_fd_pr__res_high_po w=1 l=36
xr28 nr28 nr29 vss sky130_fd_pr__res_high_po w=1 l=36
xr29 nr29 nr30 vss sky130_fd_pr__res_high_po w=1 l=36
xr30 nr30 nr31 vss sky130_fd_pr__res_high_po w=1 l=36
xr31 nr31 nr32 vss sky130_fd_pr__res_high_po w=1 l=36
xr32 nr32 nr33 vss sky130_fd_pr__res_high_po w=1 l=36
xr33 nr33 nr34 vss sky130_fd_pr__res_high_po w=1 l=36
xr34 nr34 nr35 vss sky130_fd_pr__res_high_po w=1 l=36
xr35 nr35 vcmi vss sky130_fd_pr__res_high_po w=1 l=36
* bottom 14 units, vcmi 0.28 vdd
xr36 vcmi nr37 vss sky130_fd_pr__res_high_po w=1 l=36
xr37 nr37 nr38 vss sky130_fd_pr__res_high_po w=1 l=36
xr38 nr38 nr39 vss sky130_fd_pr__res_high_po w=1 l=36
xr39 nr39 nr40 vss sky130_fd_pr__res_high_po w=1 l=36
xr40 nr40 nr41 vss sky130_fd_pr__res_high_po w=1 l=36
xr41 nr41 nr42 vss sky130_fd_pr__res_high_po w=1 l=36
xr42 nr42 nr43 vss sky130_fd_pr__res_high_po w=1 l=36
xr43 nr43 nr44 vss sky130_fd_pr__res_high_po w=1 l=36
xr44 nr44 nr45 vss sky130_fd_pr__res_high_po w=1 l=36
xr45 nr45 nr46 vss sky130_fd_pr__res_high_po w=1 l=36
xr46 nr46 nr47 vss sky130_fd_pr__res_high_po w=1 l=36
xr47 nr47 nr48 vss sky130_fd_pr__res_high_po w=1 l=36
xr48 nr48 nr49 vss sky130_fd_pr__res_high_po w=1 l=36
xr49 nr49 vss vss sky130_fd_pr__res_high_po w=1 l=36
* decoupling, 20x20 MIM 0.81 pF each
* split to the rails so the taps follow supply steps
xcv0 vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcv1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcv2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcv3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcv4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcv5 vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcw0 vcm vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcw1 vcm vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcw2 vcm vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcw3 vcm vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcw4 vcm vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcw5 vcm vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci0 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci1 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci2 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci3 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci4 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci5 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci6 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci7 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci8 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcj0 vcmi vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcj1 vcmi vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcj2 vcmi vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends
