Comparator decision time and current
.param period={1/256k}
vdd vdd 0 {vdd}

* clock generator from a 256 kHz clock, 5 ns edges, 1 kOhm source
vclock source 0 pulse(0 {vdd} {period/2} 5n 5n {period/2-5n} {period})
rclock source clk 1k
xclock clk p1 p1b p1d p1db p2 p2b p2d p2db ch chb vdd 0 clockgen
cp1b p1b 0 200f
cp2d p2d 0 1p

* 2 uA bias leg
ibias ibias 0 2u

* input steps as p1 starts, cycle k decided at the end of its p1, near (k+1)*period
* +1 -1 +1 -1 mV, then +-0.5 mV, then +-0.2 mV
vcm common 0 {vdd/2}
vdiff diff 0 pwl(0 1m {1.5*period} 1m {1.5*period+1n} -1m {2.5*period} -1m {2.5*period+1n} 1m
+ {3.5*period} 1m {3.5*period+1n} -1m {4.5*period} -1m {4.5*period+1n} 0.5m {5.5*period} 0.5m {5.5*period+1n} -0.5m
+ {6.5*period} -0.5m {6.5*period+1n} 0.5m {7.5*period} 0.5m {7.5*period+1n} -0.5m {8.5*period} -0.5m {8.5*period+1n} 0.2m
+ {9.5*period} 0.2m {9.5*period+1n} -0.2m)
einp sourcep common diff 0 0.5
einn sourcen common diff 0 -0.5

* adder source, 1 kOhm and 0.7 pF a side
rinp sourcep inp 1k
rinn sourcen inn 1k
cinp inp 0 0.7p
cinn inn 0 0.7p

vsupply vdd vdddut 0
xdut inp inn p1b d db ibias vdddut 0 comparator

* loads, steering gates and wire
xloadp p2 d loadp vdd 0 nand2
xloadn p2 db loadn vdd 0 nand2
cd d 0 20f
cdb db 0 20f

.control
set num_threads=1
tran 0.1n 43u 0 1n
let period = 1/256e3
let half = v(vdd)[0]/2
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]

* decision time, cycles 1 to 3 (-1, +1, -1 mV), from p1b rising to d and db settled
let decision = 0
let budget = 1
let cycle = 1
while cycle le 3
  let edge_from = (cycle + 1)*period - 200n
  let clock_edge = 0
  let delayed = 0
  let d_edge = 1
  let db_edge = 1
  meas tran clock_edge when v(p1b)=$&half rise=1 td=$&edge_from
  meas tran delayed when v(p2d)=$&half rise=1 td=$&clock_edge
  if cycle = 2
    meas tran d_edge when v(d)=$&high rise=1 td=$&edge_from
    meas tran db_edge when v(db)=$&low fall=1 td=$&edge_from
  else
    meas tran d_edge when v(d)=$&low fall=1 td=$&edge_from
    meas tran db_edge when v(db)=$&high rise=1 td=$&edge_from
  end
  let decision = max(decision, max(d_edge, db_edge) - clock_edge)
  let budget = min(budget, delayed - clock_edge)
  let cycle = cycle + 1
end
let decision_ns = 1e9*decision
let budget_ns = 1e9*budget
let slack_ns = budget_ns - decision_ns

* sign of d 300 ns after each decision, and still 100 ns before the next, since the latch holds it as charge
let sign_ok = 1
let sign_fine_ok = 1
let cycle = 0
foreach expect 1 0 1 0 1 0 1 0 1 0
  let sample = (cycle + 1)*period + 300n
  let held = (cycle + 2)*period - 100n
  let level = half
  let level_held = half
  meas tran level find v(d) at=$&sample
  meas tran level_held find v(d) at=$&held
  if $expect = 1
    let good = (level gt high)*(level_held gt high)
  else
    let good = (level lt low)*(level_held lt low)
  end
  if cycle lt 8
    let sign_ok = sign_ok*good
  else
    let sign_fine_ok = sign_fine_ok*good
  end
  let cycle = cycle + 1
end

* kickback on the inputs, cycle 2
let kick_from = 3*period - 20n
let kick_to = 3*period + 300n
let kick_max = 1
let kick_min = -1
let difference = v(inp) - v(inn)
meas tran kick_max max difference from=$&kick_from to=$&kick_to
meas tran kick_min min difference from=$&kick_from to=$&kick_to
let kick_diff_uv = 1e6*(kick_max - kick_min)

* supply current over four whole periods, bias leg included
let idd = 0
let idd_from = 4*period
let idd_to = 8*period
meas tran idd avg i(vsupply) from=$&idd_from to=$&idd_to
let idd_ua = 1e6*idd

echo "decision_ns = $&decision_ns"
echo "budget_ns = $&budget_ns"
echo "slack_ns = $&slack_ns"
echo "sign_ok = $&sign_ok"
echo "sign_fine_ok = $&sign_fine_ok"
echo "kick_diff_uv = $&kick_diff_uv"
echo "idd_ua = $&idd_ua"
.endc
.end
