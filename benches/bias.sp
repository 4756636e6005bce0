Bias currents and references
* supply through its wiring resistance
vsup sup 0 {vdd}
rsup sup vdd 1
vblock vdd vddb 0
* 5 uA reference, source resistance 50 MEG
iref vdd ibs 5u
rref vdd ibs 50meg
viref ibs ibias 0
* loads held at vdd-0.7 through 1k
vo1 o1 0 {vdd-0.7}
ro1 o1 ib_int1 1k
vo2 o2 0 {vdd-0.7}
ro2 o2 ib_int2 1k
vo3 o3 0 {vdd-0.7}
ro3 o3 ib_filter 1k
vo4 o4 0 {vdd-0.7}
ro4 o4 ib_comp 1k
vo5 o5 0 {vdd-0.7}
ro5 o5 ib_overa 1k
vo6 o6 0 {vdd-0.7}
ro6 o6 ib_overb 1k
x1 ibias vcm vcmi ib_int1 ib_int2 ib_filter ib_comp ib_overa ib_overb vddb 0 bias
.control
set num_threads=1
op
let iin = i(viref)
let e1 = (-i(vo1)/iin - 1)*100
let e2 = (-i(vo2)/iin - 1)*100
let e3 = (-i(vo3)/iin - 1)*100
let e4 = (-i(vo4)/iin - 1)*100
let e5 = (-5*i(vo5)/iin - 1)*100
let e6 = (-5*i(vo6)/iin - 1)*100
let ib_error_pct = max(max(abs(e1), abs(e2)), max(abs(e3), abs(e4)))
let vcm_error_mv = (v(vcm) - v(vdd)/2)*1e3
let vcmi_v = v(vcmi)
let i_block_ua = (i(vblock) + iin)*1e6
let ib_over_error_pct = max(abs(e5), abs(e6))
let v_ibias = v(ibias)
print vcm_error_mv vcmi_v ib_error_pct ib_over_error_pct i_block_ua v_ibias
.endc
.end
