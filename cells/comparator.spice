* Comparator
.subckt comparator inp inn clk d db ibias vdd vss

* bias, 1:1 from the pin (5 uA for the quantizers, about 1 uA for the detectors)
xmb1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb2 nb ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb3 nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* first stage, tail twice the bias
xmt1 tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt2 tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* W*L 12, 1.4 mV sigma of the pair by Pelgrom, 4.8 mV at 3 sigma with the loads
xm1 mir inp tail vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm2 first inn tail vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* L 4 at gm/ID 10 keeps the load's share of the offset near 0.7 mV sigma
xm3 mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 first mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second stage, sink equal to the bias
* matches xm4, trips at the balanced first stage
xm5 second first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6 second nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsq second level vdd vss inv

* master, open while clk is low
xck clk clkb vdd vss inv
xtm1 level master clkb clk vdd vss tgate
xim1 master masterb vdd vss inv
xim2 masterb masterf vdd vss inv
xtm2 masterf master clk clkb vdd vss tgate

* slave, takes the decision as clk rises
xts1 masterb slave clk clkb vdd vss tgate
xis1 slave slaveb vdd vss inv
xis2 slaveb slavef vdd vss inv
xts2 slavef slave clkb clk vdd vss tgate

* latch node loads
* 100 fF on each latch node keeps the state through a coarse time step at the clock edge,
* where the latch otherwise settled at its metastable point or flipped in the converter runs.
cwm master vss 100f
cwmb masterb vss 100f
cws slave vss 100f
cwsb slaveb vss 100f

* outputs
xo1 slaveb db vdd vss inv
xo2 db d vdd vss inv
.ends
