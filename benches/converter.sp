Converter reading and power at 100 mVrms
.include top/divider.spice
.include top/trms.spice
.option klu method=gear reltol=2e-3 trtol=20
.param fs=256k rms=0.1

* supply ramps up over 1 us, the run starts from power-up
vdd vdd 0 pwl(0 0 1u {vdd})
ibias vdd ibias 5u

* clock from the third cycle, 1 kOhm source and 5 ns edges
vclock clocksource 0 pulse(0 {vdd} {2/fs} 5n 5n {0.5/fs-5n} {1/fs})
rclock clocksource clk 1k

* 1 kHz sine, 1 kOhm a side
* Phase -22.5 degrees: both ends of the reading window (62.5 us, 2.0625 ms) fall on zero crossings, where the
* share of int1's unconverted charge in the charge sums, x*v1/(a1*K*y), is nil.
vinp inps 0 dc {vdd/2} sin({vdd/2} {rms*0.7071068} 1k 0 0 -22.5)
vinn inns 0 dc {vdd/2} sin({vdd/2} {-rms*0.7071068} 1k 0 0 -22.5)
rinp inps inp 1k
rinn inns inn 1k

* reset for the first eight cycles
vrst rst 0 pwl(0 {vdd} {8/fs} {vdd} {8/fs+5n} 0)

xdut inp inn avgp avgn clk rst ibias d vdd 0 trms
cd d 0 100f

* charge meters on the converter's probes, bond wires, pads and the 16.4 nF averaging capacitor
.include benches/averaging_pins.inc

* preset to the expected reading
.ic v(padp)={vdd/2+rms/2} v(padn)={vdd/2-rms/2} v(avgp)={vdd/2+rms/2} v(avgn)={vdd/2-rms/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(avgp) v(avgn) i(vdd) v(vdd) v(qdac) v(qref)
* 16 cycles of pre-roll fill the IDCT capacitors, then 512 cycles
tran 100n 2.0625m uic
let q_dac = v(qdac)*1e-12
let q_ref = v(qref)*1e-12
let y = v(avgp) - v(avgn)
let supply = -v(vdd)*i(vdd)
meas tran power_w avg supply from=62.5u to=2.0625m
let power_uw = power_w*1e6
print power_uw
wrdata charges.txt q_dac q_ref y
.endc
.end
