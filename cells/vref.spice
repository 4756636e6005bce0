* Buffered reference
.subckt vref ibref vcm vcmi vdd vss

* bias legs from ibref
xpra ibref ibref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprb ibref ibref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.9 uA in, 0.23 uA/um, gm/ID 10 for matching
xpta tailp ibref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xptb tailp ibref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpn nref ibref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr nref nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnta tailn nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntb tailn nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Every mirror is built of equal units. The W 1 and W 5 model bins differ enough in Vth
* to move the outputs by 25 mV.

* divider, 50 equal units
* top 25 units
xr0 vdd nr1 vss sky130_fd_pr__res_high_po w=1 l=100
xr1 nr1 nr2 vss sky130_fd_pr__res_high_po w=1 l=100
xr2 nr2 nr3 vss sky130_fd_pr__res_high_po w=1 l=100
xr3 nr3 nr4 vss sky130_fd_pr__res_high_po w=1 l=100
xr4 nr4 nr5 vss sky130_fd_pr__res_high_po w=1 l=100
xr5 nr5 nr6 vss sky130_fd_pr__res_high_po w=1 l=100
xr6 nr6 nr7 vss sky130_fd_pr__res_high_po w=1 l=100
xr7 nr7 nr8 vss sky130_fd_pr__res_high_po w=1 l=100
xr8 nr8 nr9 vss sky130_fd_pr__res_high_po w=1 l=100
xr9 nr9 nr10 vss sky130_fd_pr__res_high_po w=1 l=100
xr10 nr10 nr11 vss sky130_fd_pr__res_high_po w=1 l=100
xr11 nr11 nr12 vss sky130_fd_pr__res_high_po w=1 l=100
xr12 nr12 nr13 vss sky130_fd_pr__res_high_po w=1 l=100
xr13 nr13 nr14 vss sky130_fd_pr__res_high_po w=1 l=100
xr14 nr14 nr15 vss sky130_fd_pr__res_high_po w=1 l=100
xr15 nr15 nr16 vss sky130_fd_pr__res_high_po w=1 l=100
xr16 nr16 nr17 vss sky130_fd_pr__res_high_po w=1 l=100
xr17 nr17 nr18 vss sky130_fd_pr__res_high_po w=1 l=100
xr18 nr18 nr19 vss sky130_fd_pr__res_high_po w=1 l=100
xr19 nr19 nr20 vss sky130_fd_pr__res_high_po w=1 l=100
xr20 nr20 nr21 vss sky130_fd_pr__res_high_po w=1 l=100
xr21 nr21 nr22 vss sky130_fd_pr__res_high_po w=1 l=100
xr22 nr22 nr23 vss sky130_fd_pr__res_high_po w=1 l=100
xr23 nr23 nr24 vss sky130_fd_pr__res_high_po w=1 l=100
xr24 nr24 tapcm vss sky130_fd_pr__res_high_po w=1 l=100
* middle 11 units
xr25 tapcm nr26 vss sky130_fd_pr__res_high_po w=1 l=100
xr26 nr26 nr27 vss sky130_fd_pr__res_high_po w=1 l=100
xr27 nr27 nr28 vss sky130_fd_pr__res_high_po w=1 l=100
xr28 nr28 nr29 vss sky130_fd_pr__res_high_po w=1 l=100
xr29 nr29 nr30 vss sky130_fd_pr__res_high_po w=1 l=100
xr30 nr30 nr31 vss sky130_fd_pr__res_high_po w=1 l=100
xr31 nr31 nr32 vss sky130_fd_pr__res_high_po w=1 l=100
xr32 nr32 nr33 vss sky130_fd_pr__res_high_po w=1 l=100
xr33 nr33 nr34 vss sky130_fd_pr__res_high_po w=1 l=100
xr34 nr34 nr35 vss sky130_fd_pr__res_high_po w=1 l=100
xr35 nr35 tapcmi vss sky130_fd_pr__res_high_po w=1 l=100
* bottom 14 units, 0.28 VDD
xr36 tapcmi nr37 vss sky130_fd_pr__res_high_po w=1 l=100
xr37 nr37 nr38 vss sky130_fd_pr__res_high_po w=1 l=100
xr38 nr38 nr39 vss sky130_fd_pr__res_high_po w=1 l=100
xr39 nr39 nr40 vss sky130_fd_pr__res_high_po w=1 l=100
xr40 nr40 nr41 vss sky130_fd_pr__res_high_po w=1 l=100
xr41 nr41 nr42 vss sky130_fd_pr__res_high_po w=1 l=100
xr42 nr42 nr43 vss sky130_fd_pr__res_high_po w=1 l=100
xr43 nr43 nr44 vss sky130_fd_pr__res_high_po w=1 l=100
xr44 nr44 nr45 vss sky130_fd_pr__res_high_po w=1 l=100
xr45 nr45 nr46 vss sky130_fd_pr__res_high_po w=1 l=100
xr46 nr46 nr47 vss sky130_fd_pr__res_high_po w=1 l=100
xr47 nr47 nr48 vss sky130_fd_pr__res_high_po w=1 l=100
xr48 nr48 nr49 vss sky130_fd_pr__res_high_po w=1 l=100
xr49 nr49 vss vss sky130_fd_pr__res_high_po w=1 l=100
* 33k a unit, 1.1 uA at tt

* VCM buffer, NMOS pair, current gain 5
xma1 da1 tapcm tailn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma2 da2 fbcm tailn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt for 0.3 V of tail headroom at 1.62 V, gm/ID 22 at 0.45 uA
xpa1 da1 da1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa2 da2 da2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa3a vcm da1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa3b vcm da1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa3c vcm da1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa3d vcm da1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa3e vcm da1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa4 ka da2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xka ma nref ka vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna5 ma ma vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna6a vcm ma vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna6b vcm ma vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna6c vcm ma vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna6d vcm ma vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna6e vcm ma vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* xka on nref holds xpa4 near its diode's Vsd
* 2.3 uA each way at the output, Gm 50 uS, mirror poles near 5 MHz against a 0.8 MHz crossover

* VCMI buffer, PMOS pair, current gain 5
xmb1 db1 tapcmi tailp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb2 db2 fbcmi tailp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* gm/ID 17 at 0.05 uA/um, 2.3 uA each way at the output, Gm 39 uS
xnb1 db1 db1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb2 db2 db2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvt loads hold the pair drains near 0.5 V, below the pair's gates plus Vth
xnb3a vcmi db1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb3b vcmi db1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb3c vcmi db1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb3d vcmi db1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb3e vcmi db1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkb gb tailp kb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb4 kb db2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb5 mb mb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc5 gb gb mb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb6a cb mb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb6b cb mb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb6c cb mb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb6d cb mb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb6e cb mb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc6a vcmi gb cb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc6b vcmi gb cb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc6c vcmi gb cb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc6d vcmi gb cb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc6e vcmi gb cb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The source mirror is cascoded, since its output sits 0.8 V below its diode.
* xkb on tailp holds xnb4 near its diode's Vgs at every supply. Without it VCMI moved +6 mV at ff_hot.

* loop probes
* These zero-volt sources carry the feedback, so that a testbench can break each loop for .ac.
vpcm vcm fbcm 0
vpcmi vcmi fbcmi 0

* decoupling, 9.7 pF on each output
* The output pole dominates both loops, so a larger load only adds phase margin.
xca0 vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xca1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xca2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xca3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xca4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xca5 vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xca6 vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xca7 vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xca8 vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xca9 vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xca10 vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xca11 vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcb0 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcb1 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcb2 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcb3 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcb4 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcb5 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcb6 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcb7 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcb8 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcb9 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcb10 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcb11 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends
