* Multiplying DAC stand-in
.subckt dac inp inn
xcmap0 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap1 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap2 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap3 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap4 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap5 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap6 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap7 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap8 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap9 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap10 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap11 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap12 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap13 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap14 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap15 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap16 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap17 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap18 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap19 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap20 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap21 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap22 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap23 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap24 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap25 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap26 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap27 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap28 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap29 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap30 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap31 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap32 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap33 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap34 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap35 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap36 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap37 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap38 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap39 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap40 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap41 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap42 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap43 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap44 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap45 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap46 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap47 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap48 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap49 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap50 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap51 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap52 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap53 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap54 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap55 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap56 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap57 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap58 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap59 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap60 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap61 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap62 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap63 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap64 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap65 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap66 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap67 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap68 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap69 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap70 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap71 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap72 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap73 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap74 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap75 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap76 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap77 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap78 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap79 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap80 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap81 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap82 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap83 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap84 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap85 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap86 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap87 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap88 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap89 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap90 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap91 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap92 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap93 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap94 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap95 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap96 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap97 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap98 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap99 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap100 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap101 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap102 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap103 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap104 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap105 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap106 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap107 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap108 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap109 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap110 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap111 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap112 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap113 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap114 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap115 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap116 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap117 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmap118 cmapl cmapr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cwcmapl cmapl vss 20f
xcman0 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman1 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman2 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman3 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman4 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman5 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman6 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman7 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman8 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman9 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman10 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman11 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman12 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman13 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman14 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman15 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman16 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman17 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman18 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman19 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman20 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman21 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman22 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman23 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman24 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman25 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman26 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman27 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman28 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman29 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman30 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman31 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman32 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman33 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman34 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman35 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman36 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman37 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman38 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman39 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman40 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman41 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman42 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman43 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman44 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman45 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman46 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman47 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman48 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman49 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman50 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman51 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman52 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman53 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman54 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman55 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman56 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman57 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman58 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman59 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman60 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman61 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman62 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman63 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman64 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman65 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman66 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman67 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman68 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman69 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman70 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman71 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman72 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman73 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman74 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman75 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman76 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman77 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman78 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman79 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman80 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman81 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman82 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman83 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman84 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman85 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman86 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman87 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman88 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman89 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman90 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman91 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman92 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman93 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman94 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman95 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman96 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman97 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman98 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman99 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman100 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman101 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman102 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman103 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman104 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman105 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman106 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman107 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman108 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman109 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman110 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman111 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman112 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman113 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman114 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman115 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman116 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman117 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcman118 cmanl cmanr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cwcmanl cmanl vss 20f
xcmbp0 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp1 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp2 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp3 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp4 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp5 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp6 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp7 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp8 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp9 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp10 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp11 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp12 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp13 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp14 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp15 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp16 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp17 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp18 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp19 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp20 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp21 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp22 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp23 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp24 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp25 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp26 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp27 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp28 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp29 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp30 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp31 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp32 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp33 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp34 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp35 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp36 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp37 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp38 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp39 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp40 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp41 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp42 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp43 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp44 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp45 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp46 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp47 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp48 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp49 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp50 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp51 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp52 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp53 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp54 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp55 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp56 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp57 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp58 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp59 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp60 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp61 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp62 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp63 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp64 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp65 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp66 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp67 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp68 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp69 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp70 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp71 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp72 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp73 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp74 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp75 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp76 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp77 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp78 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp79 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp80 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp81 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp82 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp83 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp84 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp85 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp86 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp87 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp88 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp89 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp90 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp91 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp92 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp93 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp94 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp95 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp96 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp97 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp98 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp99 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp100 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp101 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp102 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp103 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp104 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp105 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp106 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp107 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp108 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp109 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp110 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp111 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp112 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp113 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp114 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp115 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp116 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp117 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbp118 cmbpl cmbpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cwcmbpl cmbpl vss 20f
xcmbn0 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn1 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn2 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn3 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn4 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn5 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn6 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn7 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn8 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn9 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn10 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn11 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn12 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn13 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn14 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn15 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn16 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn17 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn18 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn19 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn20 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn21 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn22 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn23 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn24 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn25 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn26 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn27 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn28 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn29 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn30 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn31 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn32 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn33 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn34 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn35 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn36 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn37 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn38 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn39 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn40 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn41 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn42 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn43 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn44 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn45 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn46 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn47 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn48 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn49 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn50 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn51 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn52 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn53 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn54 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn55 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn56 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn57 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn58 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn59 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn60 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn61 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn62 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn63 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn64 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn65 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn66 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn67 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn68 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn69 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn70 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn71 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn72 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn73 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn74 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn75 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn76 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn77 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn78 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn79 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn80 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn81 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn82 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn83 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn84 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn85 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn86 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn87 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn88 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn89 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn90 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn91 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn92 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn93 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn94 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn95 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn96 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn97 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn98 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn99 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn100 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn101 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn102 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn103 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn104 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn105 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn106 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn107 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn108 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn109 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn110 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn111 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn112 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn113 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn114 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn115 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn116 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn117 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcmbn118 cmbnl cmbnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cwcmbnl cmbnl vss 20f
xciap0 iapr iapl sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends
