* Second-order divider
.subckt divider inp inn refp refn rst d db g2p g2pb g2n g2nb p1 p1b p1d p1db p2 p2b p2d p2db
+ ch chb vcm vcmi ib1 ib2 ibc ibova ibovb vdd vss

* switched-capacitor core
xcore inp inn refp refn vg1p vg1n o1p o1n vg2p vg2n o2p o2n cmpp cmpn ovap ovan ovbp ovbn
+ vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db g2p g2pb g2n g2nb rs rsb rectb rect vdd vss divider_sc

* first integrator, chopped
xchin vg1p vg1n a1p a1n ch chb vdd vss chopper
xota1 a1p a1n b1p b1n vcm ib1 p1 p1b p2 p2b vdd vss ota
xchout b1p b1n o1p o1n ch chb vdd vss chopper

* second integrator
xota2 vg2p vg2n o2p o2n vcm ib2 p1 p1b p2 p2b vdd vss ota

* quantizer, decides at the end of p1
xcmp cmpp cmpn p1b d db ibc vdd vss comparator

* reference and DAC polarity, both off while rst is asserted
xdpn d rstb dpb vdd vss nand2
xdpi dpb dp vdd vss inv
xdnn db rstb dnb vdd vss nand2
xdni dnb dn vdd vss inv
xg2pn p2 dp g2pb vdd vss nand2
xg2pi g2pb g2p vdd vss inv
xg2nn p2 dn g2nb vdd vss nand2
xg2ni g2nb g2n vdd vss inv

* overload detection at the end of p2
xova ovap ovan p2b overa overab ibova vdd vss comparator
xovb ovbp ovbn p2b overb overbb ibovb vdd vss comparator
xover overab overbb over vdd vss nand2
xoverb over rstb overl vdd vss nand2

* rectifier-mode hold
xhch hold overl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhc1 hold vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xhc2 hold vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xhd1 hold vcm hd1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhd2 hd1 vcm hd2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhd3 hd2 vcm hd3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhd4 hd3 vcm hd4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhd5 hd4 vcm hd5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhd6 hd5 vcm hd6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhd7 hd6 vcm hd7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhd8 hd7 vcm hd8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhd9 hd8 vcm hd9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhd10 hd9 vcm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 150 um of channel drains 2.6 pF in tens of cycles; L 15, since the L 20 bin has a negative Pclm at ss
xhr hold rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* rst clears the hold
xrect1 hold rectb vdd vss inv
xrect2 rectb rect vdd vss inv
* rectb keeps v1 and v2 in the adder, so the comparator sees x alone in rectifier mode

* integrator reset, rst or rectifier mode in p1
xrs1 rect p1 rsp vdd vss nand2
xrs2 rst rstb vdd vss inv
xrs3 rsp rstb rs vdd vss nand2
xrs4 rs rsb vdd vss inv

* wire estimates
cwo1p o1p vss 10f
cwo1n o1n vss 10f
cwo2p o2p vss 10f
cwo2n o2n vss 10f
cwd d vss 20f
cwdb db vss 20f
.ends
