Transmission gate conductance
* supply and controls
vdd vdd 0 {vdd}
rctl ctlin ctl 1k
vctl ctlin 0 {vdd}
rctlb ctlbin ctlb 1k
vctlb ctlbin 0 0
* signal at vdd/2, 1 mV across
vs s 0 {vdd/2}
ra s a 100
vd s2 s 1m
rb s2 b 100
x1 a b ctl ctlb vdd 0 tgate
.control
set num_threads=1
op
let g_mid_us = -i(vd)/(v(b)-v(a))*1e6
print g_mid_us
dc vs 0.3 1.3 0.01
let g = -i(vd)/(v(b)-v(a))*1e6
let g_min_us = vecmin(g)
print g_min_us
.endc
.end
