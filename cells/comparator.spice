* Comparator
.subckt comparator inp inn clk d db ibias vdd vss

* bias, 5 uA in
xmb1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb2 nb ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb3 nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* L 2 mirror

* first stage, 10 uA tail
xmt1 tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt2 tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1 mir inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2 first inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* W*L 10 for 4.7 mV offset at 3 sigma, gm/ID 19 at 5 uA
xm3 mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 first mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror load, gain about 60

* second stage, 5 uA sink
xm5 second first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matches xm4, trips at the balanced first stage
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

* outputs
xo1 slaveb db vdd vss inv
xo2 db d vdd vss inv
.ends
