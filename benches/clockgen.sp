* Clock generator bench
vdd vdd 0 {vdd}

* 256 kHz clock, 5 ns edges, 1 kOhm source
vclock source 0 pulse(0 {vdd} 100n 5n 5n {1/256k/2-5n} {1/256k})
rclock source clk 1k

xdut clk p1 p1b p1d p1db p2 p2b p2d p2db ch chb vdd 0 clockgen

* loads
cp1 p1 0 1p
cp1b p1b 0 1p
cp1d p1d 0 1p
cp1db p1db 0 1p
cp2 p2 0 1p
cp2b p2b 0 1p
cp2d p2d 0 1p
cp2db p2db 0 1p
cch ch 0 0.3p
cchb chb 0 0.3p

.control
set num_threads=1
* cold start, no initial conditions, 8 periods
tran 0.2n 31.25u 0 0.5n
let period = 1/256e3
let start = 3*period
let stop = 7*period
let half = v(vdd)[0]/2
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]

* sentinels, a failed meas leaves them
let gap12 = -1
let gap21 = -1
let del1r = -1
let del1f = -1
let del2r = -1
let del2f = -1
meas tran gap12 trig v(p1d) val=$&half fall=1 td=$&start targ v(p2) val=$&half rise=1 td=$&start
meas tran gap21 trig v(p2d) val=$&half fall=1 td=$&start targ v(p1) val=$&half rise=1 td=$&start
meas tran del1r trig v(p1) val=$&half rise=1 td=$&start targ v(p1d) val=$&half rise=1 td=$&start
meas tran del1f trig v(p1) val=$&half fall=1 td=$&start targ v(p1d) val=$&half fall=1 td=$&start
meas tran del2r trig v(p2) val=$&half rise=1 td=$&start targ v(p2d) val=$&half rise=1 td=$&start
meas tran del2f trig v(p2) val=$&half fall=1 td=$&start targ v(p2d) val=$&half fall=1 td=$&start
let gap_min_ns = 1e9*min(gap12, gap21)
let gap_max_ns = 1e9*max(gap12, gap21)
let delay_min_ns = 1e9*min(min(del1r, del1f), min(del2r, del2f))
let delay_max_ns = 1e9*max(max(del1r, del1f), max(del2r, del2f))

* 10-90 edges of the eight phases
let edge_max = 0
foreach node p1 p1b p1d p1db p2 p2b p2d p2db
  let rise_edge = 1
  let fall_edge = 1
  meas tran rise_edge trig v($node) val=$&low rise=1 td=$&start targ v($node) val=$&high rise=1 td=$&start
  meas tran fall_edge trig v($node) val=$&high fall=1 td=$&start targ v($node) val=$&low fall=1 td=$&start
  let edge_max = max(edge_max, max(rise_edge, fall_edge))
end
let edge_max_ns = 1e9*edge_max

* chopping clock toggles once per period, only in p1
let points = length(time)
let inside = time[1,points-1] gt start
let p1high = v(p1)[1,points-1] gt half
let p1rise = (v(p1)[1,points-1] gt half) - (v(p1)[0,points-2] gt half)
let chstep = abs((v(ch)[1,points-1] gt half) - (v(ch)[0,points-2] gt half))
let chbstep = abs((v(chb)[1,points-1] gt half) - (v(chb)[0,points-2] gt half))
let periods = mean(inside*(p1rise gt 0))*(points-1)
let toggles = mean(inside*chstep)*(points-1)
let btoggles = mean(inside*chbstep)*(points-1)
let outside = mean(inside*(chstep + chbstep)*(1 - p1high))*(points-1)
let chop_ok = (periods gt 2)*(abs(toggles - periods) lt 0.5)*(abs(btoggles - periods) lt 0.5)*(outside lt 0.5)

* supply current over four whole periods
let idd = 0
meas tran idd avg i(vdd) from=$&start to=$&stop
let idd_ua = -1e6*idd
let load_ua = (8*1e-12 + 2*0.3e-12/2)*v(vdd)[0]*256e3*1e6

echo "gap_min_ns = $&gap_min_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "delay_min_ns = $&delay_min_ns"
echo "delay_max_ns = $&delay_max_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "chop_ok = $&chop_ok"
echo "chop_toggles = $&toggles"
echo "chop_periods = $&periods"
echo "idd_ua = $&idd_ua"
let excess_ua = idd_ua - load_ua
echo "idd_excess_ua = $&excess_ua"
.endc
.end
