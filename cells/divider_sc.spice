* Divider switched-capacitor core
* Drawn by layout/divider_sc.py; the converter benches simulate its extraction, so no wire estimates here.
.subckt divider_sc inp inn refp refn vg1p vg1n o1p o1n vg2p vg2n o2p o2n cmpap cmpan cmpbp cmpbn ovap ovan ovbp ovbn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db t1p t1n t2p t2n rs rsb nr nrb ditherap ditherapb ditheran ditheranb ditherbp ditherbpb ditherbn ditherbnb vdd vss

* int1 input, copies A and B
* 4 units, K = 5 against the 20 reference units
xcs1ap0 s1apl s1apr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs1ap1 s1apl s1apr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs1ap2 s1apl s1apr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs1ap3 s1apl s1apr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xss1ap0 s1apl inn p1d p1db vdd vss tgate
xss1ap1 s1apr vcmi p1 vss nswitch
xss1ap2 s1apl vcm p2d p2db vdd vss tgate
xss1ap3 s1apr vg1p p2 vss nswitch
xcs1an0 s1anl s1anr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs1an1 s1anl s1anr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs1an2 s1anl s1anr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs1an3 s1anl s1anr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xss1an0 s1anl inp p1d p1db vdd vss tgate
xss1an1 s1anr vcmi p1 vss nswitch
xss1an2 s1anl vcm p2d p2db vdd vss tgate
xss1an3 s1anr vg1n p2 vss nswitch

xcs1bp0 s1bpl s1bpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs1bp1 s1bpl s1bpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs1bp2 s1bpl s1bpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs1bp3 s1bpl s1bpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xss1bp0 s1bpl inn p2d p2db vdd vss tgate
xss1bp1 s1bpr vcmi p2 vss nswitch
xss1bp2 s1bpl vcm p1d p1db vdd vss tgate
xss1bp3 s1bpr vg1p p1 vss nswitch
xcs1bn0 s1bnl s1bnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs1bn1 s1bnl s1bnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs1bn2 s1bnl s1bnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs1bn3 s1bnl s1bnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xss1bn0 s1bnl inp p2d p2db vdd vss tgate
xss1bn1 s1bnr vcmi p2 vss nswitch
xss1bn2 s1bnl vcm p1d p1db vdd vss tgate
xss1bn3 s1bnr vg1n p1 vss nswitch

* int1 reference, copies A and B, top plate to y
* 20 units, about 1.06 pF a side a copy, sets cL
xcr1ap0 r1apt r1apb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1ap1 r1apt r1apb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1ap2 r1apt r1apb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1ap3 r1apt r1apb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1ap4 r1apt r1apb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1ap5 r1apt r1apb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1ap6 r1apt r1apb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1ap7 r1apt r1apb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1ap8 r1apt r1apb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1ap9 r1apt r1apb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1ap10 r1apt r1apb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1ap11 r1apt r1apb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1ap12 r1apt r1apb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1ap13 r1apt r1apb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1ap14 r1apt r1apb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1ap15 r1apt r1apb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1ap16 r1apt r1apb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1ap17 r1apt r1apb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1ap18 r1apt r1apb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1ap19 r1apt r1apb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* Minimum lvt gates keep the y-side load small: the two off gates load the top plate with 1.0 fF
* (junctions and overlap, from .ac at tt).
xsr1ap0 r1apt refp p1d p1db vdd vss tgate
xsr1ap1 r1apt vcm p2d p2db vdd vss tgate
xsr1ap2 r1apb vcmi p1 vss nswitch
xsr1ap3 r1apb vg1p t2p vss nswitch
xsr1ap4 r1apb vg1n t2n vss nswitch
xcr1an0 r1ant r1anb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1an1 r1ant r1anb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1an2 r1ant r1anb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1an3 r1ant r1anb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1an4 r1ant r1anb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1an5 r1ant r1anb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1an6 r1ant r1anb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1an7 r1ant r1anb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1an8 r1ant r1anb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1an9 r1ant r1anb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1an10 r1ant r1anb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1an11 r1ant r1anb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1an12 r1ant r1anb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1an13 r1ant r1anb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1an14 r1ant r1anb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1an15 r1ant r1anb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1an16 r1ant r1anb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1an17 r1ant r1anb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1an18 r1ant r1anb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1an19 r1ant r1anb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xsr1an0 r1ant refn p1d p1db vdd vss tgate
xsr1an1 r1ant vcm p2d p2db vdd vss tgate
xsr1an2 r1anb vcmi p1 vss nswitch
xsr1an3 r1anb vg1n t2p vss nswitch
xsr1an4 r1anb vg1p t2n vss nswitch

xcr1bp0 r1bpt r1bpb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1bp1 r1bpt r1bpb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1bp2 r1bpt r1bpb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1bp3 r1bpt r1bpb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1bp4 r1bpt r1bpb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1bp5 r1bpt r1bpb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1bp6 r1bpt r1bpb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1bp7 r1bpt r1bpb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1bp8 r1bpt r1bpb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1bp9 r1bpt r1bpb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1bp10 r1bpt r1bpb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1bp11 r1bpt r1bpb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1bp12 r1bpt r1bpb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1bp13 r1bpt r1bpb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1bp14 r1bpt r1bpb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1bp15 r1bpt r1bpb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1bp16 r1bpt r1bpb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1bp17 r1bpt r1bpb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1bp18 r1bpt r1bpb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1bp19 r1bpt r1bpb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xsr1bp0 r1bpt refp p2d p2db vdd vss tgate
xsr1bp1 r1bpt vcm p1d p1db vdd vss tgate
xsr1bp2 r1bpb vcmi p2 vss nswitch
xsr1bp3 r1bpb vg1p t1p vss nswitch
xsr1bp4 r1bpb vg1n t1n vss nswitch
xcr1bn0 r1bnt r1bnb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1bn1 r1bnt r1bnb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1bn2 r1bnt r1bnb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1bn3 r1bnt r1bnb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1bn4 r1bnt r1bnb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1bn5 r1bnt r1bnb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1bn6 r1bnt r1bnb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1bn7 r1bnt r1bnb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1bn8 r1bnt r1bnb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1bn9 r1bnt r1bnb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1bn10 r1bnt r1bnb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1bn11 r1bnt r1bnb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1bn12 r1bnt r1bnb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1bn13 r1bnt r1bnb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1bn14 r1bnt r1bnb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1bn15 r1bnt r1bnb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1bn16 r1bnt r1bnb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1bn17 r1bnt r1bnb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1bn18 r1bnt r1bnb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr1bn19 r1bnt r1bnb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xsr1bn0 r1bnt refn p2d p2db vdd vss tgate
xsr1bn1 r1bnt vcm p1d p1db vdd vss tgate
xsr1bn2 r1bnb vcmi p2 vss nswitch
xsr1bn3 r1bnb vg1n t1p vss nswitch
xsr1bn4 r1bnb vg1p t1n vss nswitch

* int1 integrating, shared by both copies
* 34 units: a1 of 2/17 keeps v1 under 0.28 V a side with crest-factor-3 pulses and the dither;
* v1's adder weight of 17 keeps a1*w1 of the NTF (loop model, doc/loop_choice.rst)
xci1p0 o1n vg1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1p1 o1n vg1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1p2 o1n vg1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1p3 o1n vg1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1p4 o1n vg1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1p5 o1n vg1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1p6 o1n vg1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1p7 o1n vg1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1p8 o1n vg1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1p9 o1n vg1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1p10 o1n vg1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1p11 o1n vg1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1p12 o1n vg1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1p13 o1n vg1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1p14 o1n vg1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1p15 o1n vg1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1p16 o1n vg1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1p17 o1n vg1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1p18 o1n vg1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1p19 o1n vg1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1p20 o1n vg1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1p21 o1n vg1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1p22 o1n vg1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1p23 o1n vg1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1p24 o1n vg1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1p25 o1n vg1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1p26 o1n vg1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1p27 o1n vg1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1p28 o1n vg1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1p29 o1n vg1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1p30 o1n vg1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1p31 o1n vg1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1p32 o1n vg1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1p33 o1n vg1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1n0 o1p vg1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1n1 o1p vg1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1n2 o1p vg1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1n3 o1p vg1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1n4 o1p vg1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1n5 o1p vg1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1n6 o1p vg1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1n7 o1p vg1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1n8 o1p vg1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1n9 o1p vg1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1n10 o1p vg1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1n11 o1p vg1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1n12 o1p vg1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1n13 o1p vg1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1n14 o1p vg1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1n15 o1p vg1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1n16 o1p vg1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1n17 o1p vg1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1n18 o1p vg1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1n19 o1p vg1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1n20 o1p vg1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1n21 o1p vg1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1n22 o1p vg1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1n23 o1p vg1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1n24 o1p vg1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1n25 o1p vg1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1n26 o1p vg1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1n27 o1p vg1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1n28 o1p vg1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1n29 o1p vg1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1n30 o1p vg1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1n31 o1p vg1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1n32 o1p vg1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci1n33 o1p vg1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* int2 input, copies A and B
* 2 units, a2 of 2/11 with the 11 integrating units: v2 near 0.25 V a side at full scale
xcs2ap0 s2apl s2apr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs2ap1 s2apl s2apr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xss2ap0 s2apl o1n p1d p1db vdd vss tgate
xss2ap1 s2apr vcmi p1 vss nswitch
xss2ap2 s2apl vcm p2d p2db vdd vss tgate
xss2ap3 s2apr vg2p p2 vss nswitch
xcs2an0 s2anl s2anr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs2an1 s2anl s2anr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xss2an0 s2anl o1p p1d p1db vdd vss tgate
xss2an1 s2anr vcmi p1 vss nswitch
xss2an2 s2anl vcm p2d p2db vdd vss tgate
xss2an3 s2anr vg2n p2 vss nswitch

xcs2bp0 s2bpl s2bpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs2bp1 s2bpl s2bpr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xss2bp0 s2bpl o1n p2d p2db vdd vss tgate
xss2bp1 s2bpr vcmi p2 vss nswitch
xss2bp2 s2bpl vcm p1d p1db vdd vss tgate
xss2bp3 s2bpr vg2p p1 vss nswitch
xcs2bn0 s2bnl s2bnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs2bn1 s2bnl s2bnr sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xss2bn0 s2bnl o1p p2d p2db vdd vss tgate
xss2bn1 s2bnr vcmi p2 vss nswitch
xss2bn2 s2bnl vcm p1d p1db vdd vss tgate
xss2bn3 s2bnr vg2n p1 vss nswitch

* int2 integrating, shared
* 12 units: the drawing puts 0.37 units across int2's input plates and 0.7 across these, so a2 is
* 2.37/12.7, within 3 % of the loop's 2/11; v2's adder weight of 46 keeps a1*a2*w2 of the NTF
xci2p0 o2n vg2p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci2p1 o2n vg2p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci2p2 o2n vg2p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci2p3 o2n vg2p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci2p4 o2n vg2p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci2p5 o2n vg2p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci2p6 o2n vg2p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci2p7 o2n vg2p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci2p8 o2n vg2p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci2p9 o2n vg2p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci2p10 o2n vg2p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci2p11 o2n vg2p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci2n0 o2p vg2n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci2n1 o2p vg2n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci2n2 o2p vg2n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci2n3 o2p vg2n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci2n4 o2p vg2n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci2n5 o2p vg2n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci2n6 o2p vg2n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci2n7 o2p vg2n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci2n8 o2p vg2n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci2n9 o2p vg2n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci2n10 o2p vg2n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci2n11 o2p vg2n sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* integrator reset
xsrst0 vg1p vcmi rs vss nswitch
xsrst1 vg1n vcmi rs vss nswitch
xsrst2 vg2p vcmi rs vss nswitch
xsrst3 vg2n vcmi rs vss nswitch
xsrst4 o1p o1n rs rsb vdd vss tgate
xsrst5 o2p o2n rs rsb vdd vss tgate

* feed-forward adder A, tracks in p1 and resets in p2
* x:v1:v2 = 3:17:46 and a dither Cd of 4 units, from the crest grid of the loop model:
* x to v1 and x to Cd null the coherent square's and the 30 kHz shapes' bias, v2's 46 keeps the NTF
* The v1, v2 and dither plates share one node that rect disconnects, so d = sign(x) there.
* The x plates' top plate is the comparator node: a short strap to its two tgates keeps it at about
* 7 fF of wiring (255 to 285 fF on the bottom plate in the main array shrank x to 0.37 in rectifier mode);
* the x input, driven by its tgates, takes the bottom plate's wiring.
xazerop cmpap vcm p2 p2b vdd vss tgate
xcaaxp0 cmpap aaxp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaaxp1 cmpap aaxp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaaxp2 cmpap aaxp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xsaaxp0 inp aaxp p1d p1db vdd vss tgate
xsaaxp1 vcm aaxp p2 p2b vdd vss tgate
xsaagp0 cmpap aapg nr nrb vdd vss tgate
xsaagp1 aapg vcm p2 p2b vdd vss tgate
xcaavp0 aavp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaavp1 aavp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaavp2 aavp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaavp3 aavp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaavp4 aavp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaavp5 aavp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaavp6 aavp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaavp7 aavp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaavp8 aavp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaavp9 aavp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaavp10 aavp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaavp11 aavp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaavp12 aavp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaavp13 aavp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaavp14 aavp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaavp15 aavp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaavp16 aavp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xsaavp0 aavp o1p p1d p1db vdd vss tgate
xsaavp1 aavp vcm p2 p2b vdd vss tgate
xcaawp0 aawp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawp1 aawp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawp2 aawp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawp3 aawp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawp4 aawp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawp5 aawp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawp6 aawp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawp7 aawp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawp8 aawp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawp9 aawp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawp10 aawp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawp11 aawp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawp12 aawp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawp13 aawp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawp14 aawp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawp15 aawp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawp16 aawp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawp17 aawp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawp18 aawp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawp19 aawp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawp20 aawp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawp21 aawp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawp22 aawp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawp23 aawp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawp24 aawp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawp25 aawp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawp26 aawp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawp27 aawp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawp28 aawp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawp29 aawp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawp30 aawp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawp31 aawp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawp32 aawp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawp33 aawp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawp34 aawp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawp35 aawp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawp36 aawp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawp37 aawp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawp38 aawp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawp39 aawp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawp40 aawp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawp41 aawp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawp42 aawp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawp43 aawp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawp44 aawp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawp45 aawp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xsaawp0 aawp o2p p1d p1db vdd vss tgate
xsaawp1 aawp vcm p2 p2b vdd vss tgate
xcaadp0 aadp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaadp1 aadp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaadp2 aadp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaadp3 aadp aapg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xsaadp0 aadp refp ditherap ditherapb vdd vss tgate
xsaadp1 aadp refn ditheran ditheranb vdd vss tgate
xsaadp2 aadp vcm p2 p2b vdd vss tgate
xazeron cmpan vcm p2 p2b vdd vss tgate
xcaaxn0 cmpan aaxn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaaxn1 cmpan aaxn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaaxn2 cmpan aaxn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xsaaxn0 inn aaxn p1d p1db vdd vss tgate
xsaaxn1 vcm aaxn p2 p2b vdd vss tgate
xsaagn0 cmpan aang nr nrb vdd vss tgate
xsaagn1 aang vcm p2 p2b vdd vss tgate
xcaavn0 aavn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaavn1 aavn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaavn2 aavn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaavn3 aavn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaavn4 aavn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaavn5 aavn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaavn6 aavn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaavn7 aavn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaavn8 aavn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaavn9 aavn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaavn10 aavn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaavn11 aavn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaavn12 aavn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaavn13 aavn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaavn14 aavn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaavn15 aavn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaavn16 aavn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xsaavn0 aavn o1n p1d p1db vdd vss tgate
xsaavn1 aavn vcm p2 p2b vdd vss tgate
xcaawn0 aawn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawn1 aawn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawn2 aawn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawn3 aawn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawn4 aawn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawn5 aawn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawn6 aawn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawn7 aawn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawn8 aawn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawn9 aawn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawn10 aawn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawn11 aawn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawn12 aawn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawn13 aawn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawn14 aawn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawn15 aawn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawn16 aawn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawn17 aawn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawn18 aawn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawn19 aawn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawn20 aawn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawn21 aawn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawn22 aawn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawn23 aawn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawn24 aawn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawn25 aawn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawn26 aawn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawn27 aawn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawn28 aawn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawn29 aawn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawn30 aawn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawn31 aawn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawn32 aawn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawn33 aawn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawn34 aawn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawn35 aawn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawn36 aawn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawn37 aawn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawn38 aawn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawn39 aawn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawn40 aawn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawn41 aawn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawn42 aawn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawn43 aawn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawn44 aawn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaawn45 aawn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xsaawn0 aawn o2n p1d p1db vdd vss tgate
xsaawn1 aawn vcm p2 p2b vdd vss tgate
xcaadn0 aadn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaadn1 aadn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaadn2 aadn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcaadn3 aadn aang sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xsaadn0 aadn refn ditherap ditherapb vdd vss tgate
xsaadn1 aadn refp ditheran ditheranb vdd vss tgate
xsaadn2 aadn vcm p2 p2b vdd vss tgate

* feed-forward adder B, tracks in p2 and resets in p1
xbzerop cmpbp vcm p1 p1b vdd vss tgate
xcabxp0 cmpbp abxp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabxp1 cmpbp abxp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabxp2 cmpbp abxp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xsabxp0 inp abxp p2d p2db vdd vss tgate
xsabxp1 vcm abxp p1 p1b vdd vss tgate
xsabgp0 cmpbp abpg nr nrb vdd vss tgate
xsabgp1 abpg vcm p1 p1b vdd vss tgate
xcabvp0 abvp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabvp1 abvp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabvp2 abvp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabvp3 abvp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabvp4 abvp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabvp5 abvp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabvp6 abvp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabvp7 abvp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabvp8 abvp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabvp9 abvp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabvp10 abvp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabvp11 abvp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabvp12 abvp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabvp13 abvp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabvp14 abvp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabvp15 abvp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabvp16 abvp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xsabvp0 abvp o1p p2d p2db vdd vss tgate
xsabvp1 abvp vcm p1 p1b vdd vss tgate
xcabwp0 abwp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwp1 abwp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwp2 abwp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwp3 abwp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwp4 abwp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwp5 abwp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwp6 abwp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwp7 abwp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwp8 abwp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwp9 abwp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwp10 abwp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwp11 abwp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwp12 abwp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwp13 abwp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwp14 abwp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwp15 abwp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwp16 abwp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwp17 abwp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwp18 abwp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwp19 abwp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwp20 abwp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwp21 abwp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwp22 abwp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwp23 abwp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwp24 abwp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwp25 abwp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwp26 abwp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwp27 abwp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwp28 abwp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwp29 abwp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwp30 abwp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwp31 abwp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwp32 abwp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwp33 abwp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwp34 abwp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwp35 abwp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwp36 abwp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwp37 abwp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwp38 abwp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwp39 abwp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwp40 abwp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwp41 abwp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwp42 abwp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwp43 abwp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwp44 abwp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwp45 abwp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xsabwp0 abwp o2p p2d p2db vdd vss tgate
xsabwp1 abwp vcm p1 p1b vdd vss tgate
xcabdp0 abdp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabdp1 abdp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabdp2 abdp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabdp3 abdp abpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xsabdp0 abdp refp ditherbp ditherbpb vdd vss tgate
xsabdp1 abdp refn ditherbn ditherbnb vdd vss tgate
xsabdp2 abdp vcm p1 p1b vdd vss tgate
xbzeron cmpbn vcm p1 p1b vdd vss tgate
xcabxn0 cmpbn abxn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabxn1 cmpbn abxn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabxn2 cmpbn abxn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xsabxn0 inn abxn p2d p2db vdd vss tgate
xsabxn1 vcm abxn p1 p1b vdd vss tgate
xsabgn0 cmpbn abng nr nrb vdd vss tgate
xsabgn1 abng vcm p1 p1b vdd vss tgate
xcabvn0 abvn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabvn1 abvn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabvn2 abvn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabvn3 abvn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabvn4 abvn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabvn5 abvn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabvn6 abvn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabvn7 abvn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabvn8 abvn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabvn9 abvn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabvn10 abvn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabvn11 abvn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabvn12 abvn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabvn13 abvn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabvn14 abvn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabvn15 abvn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabvn16 abvn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xsabvn0 abvn o1n p2d p2db vdd vss tgate
xsabvn1 abvn vcm p1 p1b vdd vss tgate
xcabwn0 abwn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwn1 abwn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwn2 abwn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwn3 abwn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwn4 abwn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwn5 abwn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwn6 abwn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwn7 abwn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwn8 abwn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwn9 abwn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwn10 abwn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwn11 abwn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwn12 abwn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwn13 abwn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwn14 abwn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwn15 abwn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwn16 abwn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwn17 abwn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwn18 abwn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwn19 abwn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwn20 abwn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwn21 abwn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwn22 abwn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwn23 abwn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwn24 abwn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwn25 abwn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwn26 abwn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwn27 abwn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwn28 abwn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwn29 abwn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwn30 abwn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwn31 abwn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwn32 abwn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwn33 abwn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwn34 abwn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwn35 abwn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwn36 abwn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwn37 abwn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwn38 abwn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwn39 abwn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwn40 abwn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwn41 abwn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwn42 abwn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwn43 abwn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwn44 abwn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabwn45 abwn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xsabwn0 abwn o2n p2d p2db vdd vss tgate
xsabwn1 abwn vcm p1 p1b vdd vss tgate
xcabdn0 abdn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabdn1 abdn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabdn2 abdn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcabdn3 abdn abng sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xsabdn0 abdn refn ditherbp ditherbpb vdd vss tgate
xsabdn1 abdn refp ditherbn ditherbnb vdd vss tgate
xsabdn2 abdn vcm p1 p1b vdd vss tgate

* overload detectors, threshold 7/4 of vcm - vcmi, 0.69 V at tt
xsoapz0 ovap vcm p1 p1b vdd vss tgate
xcoapv0 oapvl ovap sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcoapv1 oapvl ovap sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcoapv2 oapvl ovap sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcoapv3 oapvl ovap sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xsoapv0 oapvl o2p p2d p2db vdd vss tgate
xsoapv1 oapvl vcm p1 p1b vdd vss tgate
xcoapt0 oaptl ovap sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcoapt1 oaptl ovap sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcoapt2 oaptl ovap sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcoapt3 oaptl ovap sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcoapt4 oaptl ovap sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcoapt5 oaptl ovap sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcoapt6 oaptl ovap sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xsoapt0 oaptl vcmi p2d p2db vdd vss tgate
xsoapt1 oaptl vcm p1 p1b vdd vss tgate
xsoanz0 ovan vcm p1 p1b vdd vss tgate
xcoanv0 oanvl ovan sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcoanv1 oanvl ovan sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcoanv2 oanvl ovan sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcoanv3 oanvl ovan sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xsoanv0 oanvl o2n p2d p2db vdd vss tgate
xsoanv1 oanvl vcm p1 p1b vdd vss tgate
xcoant0 oantl ovan sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcoant1 oantl ovan sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcoant2 oantl ovan sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcoant3 oantl ovan sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcoant4 oantl ovan sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcoant5 oantl ovan sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcoant6 oantl ovan sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xsoant0 oantl vcm p2d p2db vdd vss tgate
xsoant1 oantl vcm p1 p1b vdd vss tgate
xsobpz0 ovbp vcm p1 p1b vdd vss tgate
xcobpv0 obpvl ovbp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcobpv1 obpvl ovbp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcobpv2 obpvl ovbp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcobpv3 obpvl ovbp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xsobpv0 obpvl o2n p2d p2db vdd vss tgate
xsobpv1 obpvl vcm p1 p1b vdd vss tgate
xcobpt0 obptl ovbp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcobpt1 obptl ovbp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcobpt2 obptl ovbp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcobpt3 obptl ovbp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcobpt4 obptl ovbp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcobpt5 obptl ovbp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcobpt6 obptl ovbp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xsobpt0 obptl vcmi p2d p2db vdd vss tgate
xsobpt1 obptl vcm p1 p1b vdd vss tgate
xsobnz0 ovbn vcm p1 p1b vdd vss tgate
xcobnv0 obnvl ovbn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcobnv1 obnvl ovbn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcobnv2 obnvl ovbn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcobnv3 obnvl ovbn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xsobnv0 obnvl o2p p2d p2db vdd vss tgate
xsobnv1 obnvl vcm p1 p1b vdd vss tgate
xcobnt0 obntl ovbn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcobnt1 obntl ovbn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcobnt2 obntl ovbn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcobnt3 obntl ovbn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcobnt4 obntl ovbn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcobnt5 obntl ovbn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcobnt6 obntl ovbn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xsobnt0 obntl vcm p2d p2db vdd vss tgate
xsobnt1 obntl vcm p1 p1b vdd vss tgate
.ends
