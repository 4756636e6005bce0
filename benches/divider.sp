Divider bit density at ratios of +0.5 and -0.5
.include top/divider.spice
.option klu method=gear reltol=2e-3 trtol=20
.param fs=256k y=0.2 ratio=0.5

* supply ramps up over 1 us, the run starts from power-up
vdd vdd 0 pwl(0 0 1u {vdd})
ibias vdd ibias 5u
xbias ibias vcm vcmi ib1 ib2 ibf ibc ibova ibovb vdd 0 bias

* clock from the third cycle, 1 kOhm source and 5 ns edges
vclock clocksource 0 pulse(0 {vdd} {2/fs} 5n 5n {0.5/fs-5n} {1/fs})
rclock clocksource clk 1k
xclock clk p1 p1b p1d p1db p2 p2b p2d p2db ch chb vdd 0 clockgen

* y of 200 mV and x of +-0.5*K*y, 1 kOhm a side
vrefp refps 0 {vdd/2+y/2}
vrefn refns 0 {vdd/2-y/2}
rrefp refps refp 1k
rrefn refns refn 1k
vposp posps 0 {vdd/2+ratio*5*y/2}
vposn posns 0 {vdd/2-ratio*5*y/2}
rposp posps posp 1k
rposn posns posn 1k
vnegp negps 0 {vdd/2-ratio*5*y/2}
vnegn negns 0 {vdd/2+ratio*5*y/2}
rnegp negps negp 1k
rnegn negns negn 1k

* reset for the first eight cycles
vrst rst 0 pwl(0 {vdd} {8/fs} {vdd} {8/fs+5n} 0)

* two dividers on one clock and bias, the second with its own mirror leg
xpos posp posn refp refn rst dpos dposb g2pa g2pba g2na g2nba p1 p1b p1d p1db p2 p2b p2d p2db
+ ch chb vcm vcmi ib1 ib2 ibc ibova ibovb vdd 0 divider
xneg negp negn refp refn rst dneg dnegb g2pc g2pbc g2nc g2nbc p1 p1b p1d p1db p2 p2b p2d p2db
+ ch chb vcm vcmi ibf ibf2 ibc2 ibova2 ibovb2 vdd 0 divider
ibf2 ibf2 0 5u
ibc2 ibc2 0 5u
ibova2 ibova2 0 1u
ibovb2 ibovb2 0 1u
cdpos dpos 0 100f
cdneg dneg 0 100f

* integrators start at the rails, reset must clear them
.ic v(xpos.o1p)={vdd} v(xpos.o1n)=0 v(xpos.o2p)=0 v(xpos.o2n)={vdd}
.ic v(xneg.o1p)=0 v(xneg.o1n)={vdd} v(xneg.o2p)={vdd} v(xneg.o2n)=0

.control
set num_threads=1
save v(dpos) v(dneg) v(vdd)
* 512 cycles counted from the first decision after reset
tran 100n 2.04m uic
meas tran dpos_mean avg v(dpos) from=33.203125u to=2.033203125m
meas tran dneg_mean avg v(dneg) from=33.203125u to=2.033203125m
let vsupply = v(vdd)[length(v(vdd))-1]
let density_pos = 2*dpos_mean/vsupply - 1
let density_neg = 2*dneg_mean/vsupply - 1
let error_pos = abs(density_pos - 0.5)
let error_neg = abs(density_neg + 0.5)
let density_error = (error_pos + error_neg + abs(error_pos - error_neg))/2
print density_pos density_neg density_error
.endc
.end
