Dither shift register sequence
.param fs=256k

* supply ramps up over 1 us, the run starts from power-up
vdd vdd 0 pwl(0 0 1u {vdd})

* clock from the third cycle, 1 kOhm source and 5 ns edges
vclock clocksource 0 pulse(0 {vdd} {2/fs} 5n 5n {0.5/fs-5n} {1/fs})
rclock clocksource clk 1k
xclock clk p1 p1b p1d p1db p2 p2b p2d p2db ch chb vdd 0 clockgen

* reset for the first eight cycles
vrst rstsource 0 pwl(0 {vdd} {8/fs} {vdd} {8/fs+5n} 0)
rrst rstsource rst 1k

xdut p1 p1b p2 p2b rst dithera ditherab ditherb ditherbb vdd 0 prbs

* loads, the dither gates of one divider
xloadap p1d dithera selap vdd 0 nand2
xloadan p1d ditherab selan vdd 0 nand2
xloadbp p2d ditherb selbp vdd 0 nand2
xloadbn p2d ditherbb selbn vdd 0 nand2
cwa dithera 0 10f
cwab ditherab 0 10f
cwb ditherb 0 10f
cwbb ditherbb 0 10f

.control
set num_threads=1
save v(dithera) v(ditherb) v(vdd) v(xdut.master1) v(xdut.master2)
tran 10n 190u uic
let fs = 256e3
let half = v(vdd)[length(v(vdd))-1]/2

* expected register, seeded at the last p1 of reset (cycle 7)
let state = vector(16)*0
let state[1] = 1
let errors = 0
let checked = 0
set bits_a = ""
set bits_b = ""
set want_a = ""
set want_b = ""
let cycle = 8
while cycle < 48
  * copy A in late p1 holds stage 15's master, loaded from stage 14 in the last p2
  let expect_a = state[14]
  let when_a = (cycle + 0.4)/fs
  let level_a = -1
  meas tran level_a find v(dithera) at=$&when_a
  let bit_a = level_a gt half
  let errors = errors + (bit_a ne expect_a) + (abs(level_a - half) lt 0.3*half)
  * step the register once a cycle
  let feedback = abs(state[14] - state[15])
  let stage = 15
  while stage > 1
    let previous = stage - 1
    let state[$&stage] = state[$&previous]
    let stage = stage - 1
  end
  let state[1] = feedback
  * copy B in late p2 holds stage 14
  let expect_b = state[14]
  let when_b = (cycle + 0.9)/fs
  let level_b = -1
  meas tran level_b find v(ditherb) at=$&when_b
  let bit_b = level_b gt half
  let errors = errors + (bit_b ne expect_b) + (abs(level_b - half) lt 0.3*half)
  let checked = checked + 2
  if cycle lt 40
    set bits_a = "$bits_a$&bit_a"
    set bits_b = "$bits_b$&bit_b"
    set want_a = "$want_a$&expect_a"
    set want_b = "$want_b$&expect_b"
  end
  let cycle = cycle + 1
end

* hold of a dynamic node, stage 2 master high from the p2 of cycle 7 to the p2 of cycle 8
let hold_from = 8.05/fs
let hold_to = 8.48/fs
let hold_start = 0
let hold_end = 0
meas tran hold_start find v(xdut.master2) at=$&hold_from
meas tran hold_end find v(xdut.master2) at=$&hold_to
let hold_droop_mv = 1e3*(hold_start - hold_end)

* stage 1 master held low through the p1 of cycle 18 against its reset device
let low_from = 18/fs + 50n
let low_to = 18.5/fs
let hold_low = 1
let low_start = 0
meas tran low_start find v(xdut.master1) at=$&low_from
meas tran hold_low max v(xdut.master1) from=$&low_from to=$&low_to
let hold_rise_mv = 1e3*(hold_low - low_start)

echo "bits A: $bits_a"
echo "want A: $want_a"
echo "bits B: $bits_b"
echo "want B: $want_b"
echo "prbs_errors = $&errors"
echo "prbs_bits_checked = $&checked"
echo "hold_droop_mv = $&hold_droop_mv"
echo "hold_rise_mv = $&hold_rise_mv"
.endc
.end
