* Comparator bench
vdd vdd 0 {vdd}

* 256 kHz clock, 5 ns edges, 1 kOhm source
.param period={1/256k}
vclock source 0 pulse(0 {vdd} {period/2} 5n 5n {period/2-5n} {period})
rclock source clk 1k

* bias block sinks 5 uA
ibias ibias 0 5u

* input steps in reset, cycle k samples at period/2 + k*period
* +1 -1 +1 -1 mV, then +-0.5 mV, then +-0.2 mV
vcm common 0 {vdd/2}
vdiff diff 0 pwl(0 1m {1*period} 1m {1*period+1n} -1m {2*period} -1m {2*period+1n} 1m
+ {3*period} 1m {3*period+1n} -1m {4*period} -1m {4*period+1n} 0.5m {5*period} 0.5m {5*period+1n} -0.5m
+ {6*period} -0.5m {6*period+1n} 0.5m {7*period} 0.5m {7*period+1n} -0.5m {8*period} -0.5m {8*period+1n} 0.2m
+ {9*period} 0.2m {9*period+1n} -0.2m)
einp sourcep common diff 0 0.5
einn sourcen common diff 0 -0.5

* switched-capacitor adder: sampled in reset, floating 0.6 pF in evaluation
.model sample sw vt={-vdd/2} vh=0 ron=1k roff=1e13
sinp sourcep inp 0 source sample
sinn sourcen inn 0 source sample
cinp inp 0 0.6p
cinn inn 0 0.6p

xdut inp inn clk d db ibias vdd 0 comparator

* loads
cd d 0 100f
cdb db 0 100f

.control
set num_threads=1
tran 0.01n 39.5u 0 0.05n
let period = 1/256e3
let half = v(vdd)[0]/2
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]

* decision time, cycles 1 to 3 (-1, +1, -1 mV), d changes each time
let clock1 = 0
let clock2 = 0
let clock3 = 0
let win1 = 1.5*period - 100n
let win2 = 2.5*period - 100n
let win3 = 3.5*period - 100n
meas tran clock1 when v(clk)=$&half rise=2
meas tran clock2 when v(clk)=$&half rise=3
meas tran clock3 when v(clk)=$&half rise=4
let d1 = 1
let db1 = 1
let d2 = 1
let db2 = 1
let d3 = 1
let db3 = 1
meas tran d1 when v(d)=$&low fall=1 td=$&win1
meas tran db1 when v(db)=$&high rise=1 td=$&win1
meas tran d2 when v(d)=$&high rise=1 td=$&win2
meas tran db2 when v(db)=$&low fall=1 td=$&win2
meas tran d3 when v(d)=$&low fall=1 td=$&win3
meas tran db3 when v(db)=$&high rise=1 td=$&win3
let decide1 = max(d1, db1) - clock1
let decide2 = max(d2, db2) - clock2
let decide3 = max(d3, db3) - clock3
let decision_ns = 1e9*max(max(decide1, decide2), decide3)

* sign of d 300 ns after each clock rising edge
let sign_ok = 1
let sign_fine_ok = 1
let cycle = 0
foreach expect 1 0 1 0 1 0 1 0 1 0
  let sample = (cycle + 0.5)*period + 300n
  let level = half
  meas tran level find v(d) at=$&sample
  if $expect = 1
    let good = level gt high
  else
    let good = level lt low
  end
  if cycle lt 8
    let sign_ok = sign_ok*good
  else
    let sign_fine_ok = sign_fine_ok*good
  end
  let cycle = cycle + 1
end

* kickback on the floating inputs, cycle 2
let kick_from = 2.5*period - 20n
let kick_to = 2.5*period + 300n
let kick_max = 1
let kick_min = -1
let kick_cm_max = 1
let kick_cm_min = -1
let difference = v(inp) - v(inn)
let center = (v(inp) + v(inn))/2
meas tran kick_max max difference from=$&kick_from to=$&kick_to
meas tran kick_min min difference from=$&kick_from to=$&kick_to
meas tran kick_cm_max max center from=$&kick_from to=$&kick_to
meas tran kick_cm_min min center from=$&kick_from to=$&kick_to
let kick_diff_uv = 1e6*(kick_max - kick_min)
let kick_cm_mv = 1e3*(kick_cm_max - kick_cm_min)

* supply current over four whole periods
let idd = 0
let idd_from = 4*period
let idd_to = 8*period
meas tran idd avg i(vdd) from=$&idd_from to=$&idd_to
let idd_ua = -1e6*idd

echo "decision_ns = $&decision_ns"
echo "sign_ok = $&sign_ok"
echo "sign_fine_ok = $&sign_fine_ok"
echo "kick_diff_uv = $&kick_diff_uv"
echo "kick_cm_mv = $&kick_cm_mv"
echo "idd_ua = $&idd_ua"
.endc
.end
