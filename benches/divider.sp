Divider bit density at a DC ratio
.include top/divider.spice
.option klu method=gear reltol=2e-3 trtol=20
.param fs=256k y=0.2 ratio=0.5 start=1

* supply ramps up over 1 us, the run starts from power-up
vdd vdd 0 pwl(0 0 1u {vdd})

* clock from the third cycle, 1 kOhm source and 5 ns edges
vclock clocksource 0 pulse(0 {vdd} {2/fs} 5n 5n {0.5/fs-5n} {1/fs})
rclock clocksource clk 1k
xclock clk p1 p1b p1d p1db p2 p2b p2d p2db ch chb vdd 0 clockgen

* y of 200 mV and x of ratio*K*y, 1 kOhm a side
vrefp refps 0 {vdd/2+y/2}
vrefn refns 0 {vdd/2-y/2}
rrefp refps refp 1k
rrefn refns refn 1k
vinp inps 0 {vdd/2+ratio*5*y/2}
vinn inns 0 {vdd/2-ratio*5*y/2}
rinp inps inp 1k
rinn inns inn 1k

* reset for the first eight cycles
vrst rstsource 0 pwl(0 {vdd} {8/fs} {vdd} {8/fs+5n} 0)
rrst rstsource rst 1k

* bias and references as in the converter
vsupply vdd vdddut 0
ibias vdd ibias 5u
xbias ibias ib1 ib2 ibf ibc1 ibc2 ibova ibovb ibref vdd 0 bias
xvref ibref vcm vcmi vdd 0 vref
rbf ibf vdd 100k
xdut inp inn refp refn rst d1 d2 t1p t1pb t1n t1nb t2p t2pb t2n t2nb p1 p1b p1d p1db p2 p2b p2d p2db
+ ch chb vcm vcmi ib1 ib2 ibc1 ibc2 ibova ibovb vdddut 0 divider

* loads, the multiplying DAC's switch gates
ct1p t1p 0 300f
ct1pb t1pb 0 300f
ct1n t1n 0 300f
ct1nb t1nb 0 300f
ct2p t2p 0 300f
ct2pb t2pb 0 300f
ct2n t2n 0 300f
ct2nb t2nb 0 300f
cd1 d1 0 20f
cd2 d2 0 20f

* integrators start at the rails, start=1 or 0 picks which, and reset must clear them
.ic v(xdut.o1p)={vdd*start} v(xdut.o1n)={vdd*(1-start)} v(xdut.o2p)={vdd*(1-start)} v(xdut.o2n)={vdd*start}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* adder nodes at the comparators, for the count of decisions against their sign
save v(d1) v(d2) v(vdd) i(vsupply) v(xdut.cmpap) v(xdut.cmpan) v(xdut.cmpbp) v(xdut.cmpbn)
let period = 1/256e3
let count = 512
let stop = (count + 9.5)*period
tran 100n $&stop 0 100n uic
wrdata bits.txt v(d1) v(d2) v(vdd) v(xdut.cmpap) v(xdut.cmpan) v(xdut.cmpbp) v(xdut.cmpbn)

* supply current of the divider over the window
let from = 8.5*period
let to = from + count*period
let idd = 0
meas tran idd avg i(vsupply) from=$&from to=$&to
let divider_idd_ua = 1e6*idd
echo "divider_idd_ua = $&divider_idd_ua"
.endc
.end
