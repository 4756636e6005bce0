* divider_sc, a small hand-written extraction: one MIM unit a branch, the rest of each branch as parasitic C
* Known answer at 53 fF a unit: s1 2 Cu, r1 10 Cu, int1 integrating 18 Cu (int1's coefficients 17/18 of the
* schematic's), s2 2 Cu over 11 Cu, adder 3:17:46 with Cd 4 (wx's 2 Cu of parasitic split over cmpXY and aXYg),
* node parasitic 2 Cu (1 to vss on cmpXY, 0.5 to vss and 0.5 to p1 on aXYg; cmpXY to aXYg is inside the node).
.subckt divider_sc vss
X0 o1n vg1p sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X1 o1p vg1n sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X2 o2n vg2p sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X3 o2p vg2n sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X4 s1apl s1apr sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X5 r1apt r1apb sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X6 s2apl s2apr sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X7 aaxp cmpap sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X8 aavp aapg sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X9 aawp aapg sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X10 aadp aapg sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X11 s1anl s1anr sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X12 r1ant r1anb sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X13 s2anl s2anr sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X14 aaxn cmpan sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X15 aavn aang sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X16 aawn aang sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X17 aadn aang sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X18 s1bpl s1bpr sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X19 r1bpt r1bpb sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X20 s2bpl s2bpr sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X21 abxp cmpbp sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X22 abvp abpg sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X23 abwp abpg sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X24 abdp abpg sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X25 s1bnl s1bnr sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X26 r1bnt r1bnb sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X27 s2bnl s2bnr sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X28 abxn cmpbn sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X29 abvn abng sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X30 abwn abng sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X31 abdn abng sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X32 vss vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
C0 o1n vg1p 9.01e-13
C1 vg1n o1p 901f
C2 o2n vg2p 5.3e-13
C3 o2p vg2n 0.53p
C4 vg1p vss 2e-13
C5 s1apl s1apr 53f
C6 r1apt r1apb 4.77e-13
C7 s2apr s2apl 53f
C8 aaxp cmpap 53f
C9 aaxp aapg 53f
C10 aavp aapg 848f
C11 aapg aawp 2.385e-12
C12 aadp aapg 159f
C13 cmpap vss 53f
C14 aapg vss 26.5f
C15 aapg p1 26.5f
C16 cmpap aapg 999f
C17 s1anl s1anr 53f
C18 r1ant r1anb 4.77e-13
C19 s2anr s2anl 53f
C20 aaxn cmpan 53f
C21 aaxn aang 53f
C22 aavn aang 848f
C23 aang aawn 2.385e-12
C24 aadn aang 159f
C25 cmpan vss 53f
C26 aang vss 26.5f
C27 aang p1 26.5f
C28 cmpan aang 999f
C29 s1bpl s1bpr 53f
C30 r1bpt r1bpb 4.77e-13
C31 s2bpr s2bpl 53f
C32 abxp cmpbp 53f
C33 abxp abpg 53f
C34 abvp abpg 848f
C35 abpg abwp 2.385e-12
C36 abdp abpg 159f
C37 cmpbp vss 53f
C38 abpg vss 26.5f
C39 abpg p1 26.5f
C40 cmpbp abpg 999f
C41 s1bnl s1bnr 53f
C42 r1bnt r1bnb 4.77e-13
C43 s2bnr s2bnl 53f
C44 abxn cmpbn 53f
C45 abxn abng 53f
C46 abvn abng 848f
C47 abng abwn 2.385e-12
C48 abdn abng 159f
C49 cmpbn vss 53f
C50 abng vss 26.5f
C51 abng p1 26.5f
C52 cmpbn abng 999f
.ends divider_sc
