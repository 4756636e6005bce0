Bias currents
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
ro1 o1 ib1 1k
vo2 o2 0 {vdd-0.7}
ro2 o2 ib2 1k
vo3 o3 0 {vdd-0.7}
ro3 o3 ibf 1k
vo4 o4 0 {vdd-0.7}
ro4 o4 ibc1 1k
vo5 o5 0 {vdd-0.7}
ro5 o5 ibc2 1k
vo6 o6 0 {vdd-0.7}
ro6 o6 ibova 1k
vo7 o7 0 {vdd-0.7}
ro7 o7 ibovb 1k
vo8 o8 0 {vdd-0.7}
ro8 o8 ibref 1k
x1 ibias ib1 ib2 ibf ibc1 ibc2 ibova ibovb ibref vddb 0 bias

.control
set num_threads=1
op
let iin = i(viref)
let e1 = (-i(vo1)/iin - 1)*100
let e2 = (-i(vo2)/iin - 1)*100
let e3 = (-i(vo3)/iin - 1)*100
let e4 = (-i(vo4)/iin - 1)*100
let e5 = (-i(vo5)/iin - 1)*100
let e6 = (-5*i(vo6)/iin - 1)*100
let e7 = (-5*i(vo7)/iin - 1)*100
let e8 = (-5*i(vo8)/iin - 1)*100
let ib_error_pct = max(max(max(abs(e1), abs(e2)), max(abs(e3), abs(e4))), abs(e5))
let ib_over_error_pct = max(abs(e6), abs(e7))
let ibref_ua = -i(vo8)*1e6
let i_block_ua = (i(vblock) + iin)*1e6
let i_out_ua = -(i(vo1) + i(vo2) + i(vo3) + i(vo4) + i(vo5) + i(vo6) + i(vo7) + i(vo8))*1e6
let v_ibias = v(ibias)
print ib_error_pct ib_over_error_pct ibref_ua i_block_ua i_out_ua v_ibias
.endc
.end
