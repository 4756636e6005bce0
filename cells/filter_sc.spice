* Multiplying DAC and IDCT filter
.subckt filter_sc inp inn avgp avgn vgfp vgfn ofp ofn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db
+ t1p t1n t2p t2n vdd vss

* DAC copy A, inp, samples in p1
xcmap0 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* 125 units, provisional: K_eff times cL_eff of the extracted core reads 122.77, 123.62 and 124.29 units
* at ss_cold, tt and ff_hot (core bench: 20.3 reference units with their plates' wiring, 3.78 of the dither
* capacitor and its plates' wiring); the converter on the extraction reads 0.8 to 1.0 % below what that
* predicts (0.4 to 0.6 % on the schematic core), and 125 units centre its three readings (124 read
* -1.14 % at ff_hot)
xcmap1 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap2 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap3 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap4 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap5 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap6 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap7 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap8 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap9 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap10 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap11 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap12 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap13 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap14 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap15 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap16 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap17 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap18 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap19 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap20 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap21 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap22 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap23 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap24 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap25 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap26 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap27 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap28 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap29 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap30 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap31 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap32 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap33 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap34 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap35 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap36 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap37 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap38 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap39 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap40 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap41 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap42 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap43 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap44 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap45 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap46 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap47 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap48 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap49 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap50 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap51 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap52 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap53 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap54 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap55 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap56 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap57 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap58 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap59 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap60 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap61 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap62 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap63 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap64 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap65 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap66 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap67 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap68 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap69 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap70 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap71 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap72 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap73 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap74 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap75 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap76 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap77 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap78 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap79 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap80 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap81 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap82 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap83 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap84 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap85 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap86 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap87 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap88 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap89 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap90 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap91 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap92 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap93 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap94 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap95 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap96 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap97 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap98 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap99 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap100 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap101 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap102 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap103 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap104 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap105 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap106 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap107 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap108 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap109 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap110 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap111 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap112 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap113 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap114 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap115 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap116 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap117 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap118 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap119 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap120 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap121 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap122 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap123 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap124 mapl mapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xsmap1 mapl inp p1d p1db vdd vss tgate_wide
* three tgate units, 5.3 pF settles within the phase at ss_cold
xsmap2 mapr vcmi p1 vss nswitch_wide
xsmap3 mapl vcm p2d p2db vdd vss tgate_wide
xsmap4 mapr vgfp t2p vss nswitch_wide
xsmap5 mapr vgfn t2n vss nswitch_wide
cwmapl mapl vss 20f
cwmapr mapr vss 20f

* DAC copy A, inn, samples in p1
xcman0 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman1 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman2 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman3 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman4 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman5 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman6 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman7 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman8 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman9 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman10 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman11 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman12 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman13 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman14 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman15 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman16 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman17 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman18 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman19 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman20 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman21 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman22 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman23 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman24 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman25 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman26 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman27 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman28 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman29 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman30 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman31 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman32 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman33 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman34 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman35 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman36 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman37 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman38 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman39 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman40 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman41 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman42 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman43 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman44 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman45 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman46 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman47 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman48 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman49 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman50 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman51 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman52 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman53 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman54 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman55 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman56 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman57 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman58 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman59 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman60 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman61 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman62 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman63 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman64 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman65 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman66 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman67 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman68 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman69 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman70 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman71 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman72 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman73 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman74 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman75 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman76 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman77 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman78 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman79 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman80 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman81 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman82 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman83 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman84 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman85 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman86 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman87 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman88 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman89 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman90 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman91 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman92 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman93 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman94 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman95 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman96 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman97 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman98 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman99 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman100 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman101 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman102 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman103 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman104 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman105 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman106 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman107 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman108 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman109 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman110 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman111 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman112 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman113 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman114 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman115 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman116 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman117 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman118 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman119 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman120 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman121 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman122 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman123 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman124 manl manr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xsman1 manl inn p1d p1db vdd vss tgate_wide
xsman2 manr vcmi p1 vss nswitch_wide
xsman3 manl vcm p2d p2db vdd vss tgate_wide
xsman4 manr vgfn t2p vss nswitch_wide
xsman5 manr vgfp t2n vss nswitch_wide
cwmanl manl vss 20f
cwmanr manr vss 20f

* DAC copy B, inp, samples in p2
xcmbp0 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp1 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp2 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp3 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp4 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp5 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp6 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp7 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp8 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp9 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp10 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp11 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp12 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp13 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp14 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp15 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp16 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp17 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp18 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp19 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp20 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp21 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp22 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp23 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp24 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp25 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp26 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp27 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp28 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp29 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp30 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp31 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp32 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp33 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp34 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp35 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp36 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp37 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp38 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp39 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp40 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp41 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp42 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp43 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp44 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp45 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp46 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp47 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp48 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp49 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp50 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp51 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp52 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp53 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp54 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp55 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp56 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp57 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp58 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp59 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp60 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp61 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp62 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp63 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp64 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp65 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp66 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp67 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp68 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp69 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp70 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp71 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp72 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp73 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp74 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp75 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp76 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp77 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp78 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp79 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp80 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp81 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp82 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp83 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp84 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp85 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp86 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp87 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp88 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp89 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp90 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp91 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp92 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp93 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp94 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp95 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp96 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp97 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp98 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp99 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp100 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp101 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp102 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp103 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp104 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp105 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp106 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp107 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp108 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp109 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp110 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp111 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp112 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp113 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp114 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp115 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp116 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp117 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp118 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp119 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp120 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp121 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp122 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp123 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp124 mbpl mbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xsmbp1 mbpl inp p2d p2db vdd vss tgate_wide
xsmbp2 mbpr vcmi p2 vss nswitch_wide
xsmbp3 mbpl vcm p1d p1db vdd vss tgate_wide
xsmbp4 mbpr vgfp t1p vss nswitch_wide
xsmbp5 mbpr vgfn t1n vss nswitch_wide
cwmbpl mbpl vss 20f
cwmbpr mbpr vss 20f

* DAC copy B, inn, samples in p2
xcmbn0 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn1 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn2 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn3 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn4 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn5 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn6 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn7 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn8 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn9 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn10 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn11 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn12 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn13 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn14 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn15 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn16 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn17 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn18 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn19 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn20 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn21 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn22 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn23 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn24 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn25 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn26 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn27 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn28 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn29 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn30 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn31 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn32 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn33 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn34 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn35 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn36 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn37 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn38 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn39 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn40 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn41 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn42 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn43 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn44 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn45 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn46 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn47 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn48 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn49 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn50 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn51 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn52 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn53 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn54 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn55 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn56 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn57 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn58 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn59 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn60 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn61 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn62 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn63 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn64 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn65 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn66 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn67 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn68 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn69 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn70 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn71 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn72 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn73 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn74 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn75 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn76 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn77 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn78 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn79 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn80 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn81 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn82 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn83 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn84 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn85 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn86 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn87 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn88 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn89 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn90 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn91 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn92 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn93 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn94 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn95 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn96 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn97 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn98 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn99 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn100 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn101 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn102 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn103 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn104 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn105 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn106 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn107 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn108 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn109 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn110 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn111 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn112 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn113 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn114 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn115 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn116 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn117 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn118 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn119 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn120 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn121 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn122 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn123 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn124 mbnl mbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xsmbn1 mbnl inn p2d p2db vdd vss tgate_wide
xsmbn2 mbnr vcmi p2 vss nswitch_wide
xsmbn3 mbnl vcm p1d p1db vdd vss tgate_wide
xsmbn4 mbnr vgfn t1p vss nswitch_wide
xsmbn5 mbnr vgfp t1n vss nswitch_wide
cwmbnl mbnl vss 20f
cwmbnr mbnr vss 20f

* IDCT set A, avgp, integrates in p2 and shares in p1
xciap0 iapr iapl sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* 7.8 pF, a 0.6 V crest moves the output by 0.2 V
xciap1 iapr iapl sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xciap2 iapr iapl sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xciap3 iapr iapl sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xciap4 iapr iapl sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xciap5 iapr iapl sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xsiap1 iapl vgfp p2 vss nswitch_wide
xsiap2 iapr ofn p2d p2db vdd vss tgate_wide
xsiap3 iapl vcmi p1 vss nswitch_wide
xsiap4 iapr avgp p1d p1db vdd vss tgate_wide
cwiapr iapr vss 20f

* IDCT set A, avgn, integrates in p2 and shares in p1
xcian0 ianr ianl sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcian1 ianr ianl sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcian2 ianr ianl sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcian3 ianr ianl sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcian4 ianr ianl sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcian5 ianr ianl sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xsian1 ianl vgfn p2 vss nswitch_wide
xsian2 ianr ofp p2d p2db vdd vss tgate_wide
xsian3 ianl vcmi p1 vss nswitch_wide
xsian4 ianr avgn p1d p1db vdd vss tgate_wide
cwianr ianr vss 20f

* IDCT set B, avgp, integrates in p1 and shares in p2
xcibp0 ibpr ibpl sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcibp1 ibpr ibpl sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcibp2 ibpr ibpl sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcibp3 ibpr ibpl sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcibp4 ibpr ibpl sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcibp5 ibpr ibpl sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xsibp1 ibpl vgfp p1 vss nswitch_wide
xsibp2 ibpr ofn p1d p1db vdd vss tgate_wide
xsibp3 ibpl vcmi p2 vss nswitch_wide
xsibp4 ibpr avgp p2d p2db vdd vss tgate_wide
cwibpr ibpr vss 20f

* IDCT set B, avgn, integrates in p1 and shares in p2
xcibn0 ibnr ibnl sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcibn1 ibnr ibnl sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcibn2 ibnr ibnl sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcibn3 ibnr ibnl sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcibn4 ibnr ibnl sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcibn5 ibnr ibnl sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xsibn1 ibnl vgfn p1 vss nswitch_wide
xsibn2 ibnr ofp p1d p1db vdd vss tgate_wide
xsibn3 ibnl vcmi p2 vss nswitch_wide
xsibn4 ibnr avgn p2d p2db vdd vss tgate_wide
cwibnr ibnr vss 20f
.ends
