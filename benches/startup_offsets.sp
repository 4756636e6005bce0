Input offsets of the comparators and OTAs under the kit's mismatch
* One run is one sample: a short transient of the whole converter (16 cycles) with test elements on the
* flattened inner nodes measures the input offsets of the quantizer comparators and the OTAs. Offsets
* are the differential input (p minus n) at which the block's output balances. A design bench, not run
* by signoff run: on the extracted core each run takes over ten minutes, since the servo's elements on
* int1's OTA inputs slow every time step (note "Offset test elements slow the extracted start-up run").
* It prints the threshold shifts of one transistor of each block, which benches/startup_mismatch.sp
* prints too, so that a sample's offsets can be matched to the same sample's start-up.
.include top/divider.spice
.include top/trms.spice
.option klu method=gear reltol=2e-3 trtol=20
.param fs=256k rms=0.01
* comparator ramp: -20 to +20 mV from cycle 4 to 10, back to -20 mV at cycle 16
.param ramp=20m tup={4/fs} tmid={10/fs} span={6/fs}
* OTA servos: integration from cycle 3, proportional and integral gains
.param ton={3/fs} kp=0.02 ki=3500

* supply ramps up over 1 us, the run starts from power-up
vdd vdd 0 pwl(0 0 1u {vdd})
ibias vdd ibias 5u

* clock from the third cycle, 1 kOhm source and 5 ns edges
vclock clocksource 0 pulse(0 {vdd} {2/fs} 5n 5n {0.5/fs-5n} {1/fs})
rclock clocksource clk 1k

* 1 kHz sine from a zero crossing, 1 kOhm a side
vinp inps 0 dc {vdd/2} sin({vdd/2} {rms*0.7071068} 1k 0 0 0)
vinn inns 0 dc {vdd/2} sin({vdd/2} {-rms*0.7071068} 1k 0 0 0)
rinp inps inp 1k
rinn inns inn 1k

* reset for the first two cycles
vrst rst 0 pwl(0 {vdd} {2/fs} {vdd} {2/fs+5n} 0)

xdut inp inn avgp avgn clk rst ibias d vdd 0 trms
cd d 0 100f

* charge meters on the converter's probes, bond wires, pads and the 16.4 nF averaging capacitor
.include benches/averaging_pins.inc

* discharged, both pins at mid-supply
.ic v(padp)={vdd/2} v(padn)={vdd/2} v(avgp)={vdd/2} v(avgn)={vdd/2}

* ---- test elements ----
* 1 ohm resistors reach the flattened inner nodes by their hierarchical names. Nothing behavioural reads
* a circuit node directly; it reads top-level copies taken through resistors, and each forced node has
* its own source. (This deck once ran the start-up after alterparam and reset with these elements open at
* 1e15 ohm; there, behavioural sources reading the circuit, or one source for two nodes, made the run many
* times slower or fail in the supply ramp.)

* copies of the references and of the OTAs' outputs, 1e12 ohm to ground
rtxvcm xdut.vcm xvcm 1
rxvcm xvcm 0 1e12
rtxvcmi xdut.vcmi xvcmi 1
rxvcmi xvcmi 0 1e12
rtxb1p xdut.xdivider.b1p xb1p 1
rxb1p xb1p 0 1e12
rtxb1n xdut.xdivider.b1n xb1n 1
rxb1n xb1n 0 1e12
rtxo2p xdut.xdivider.o2p xo2p 1
rxo2p xo2p 0 1e12
rtxo2n xdut.xdivider.o2n xo2n 1
rxo2n xo2n 0 1e12
rtxbfp xdut.bfp xbfp 1
rxbfp xbfp 0 1e12
rtxbfn xdut.bfn xbfn 1
rxbfn xbfn 0 1e12

* rectifier hold held low, so that no overload puts the integrators in reset during the test
rthold xdut.xdivider.hold 0 1

* comparators A and B: inputs at vcm plus and minus half a slow triangular ramp (no pwl, so no
* breakpoints are left in the start-up run)
bramp cramp 0 v = {ramp}*max(-1, 1 - 2*abs(time - {tmid})/{span})
bcap fcap 0 v = v(xvcm) + 0.5*v(cramp)
bcan fcan 0 v = v(xvcm) - 0.5*v(cramp)
bcbp fcbp 0 v = v(xvcm) + 0.5*v(cramp)
bcbn fcbn 0 v = v(xvcm) - 0.5*v(cramp)
rtcap xdut.xdivider.cmpap fcap 1
rtcan xdut.xdivider.cmpan fcan 1
rtcbp xdut.xdivider.cmpbp fcbp 1
rtcbn xdut.xdivider.cmpbn fcbn 1

* OTA servos: an ideal PI controller drives the differential input at vcmi so that the differential
* output averages zero. The OTA's unity gain is near 4.5 MHz, so kp puts the loop's crossover near
* 100 kHz, and the integral's zero at a quarter of it. Linear controlled sources only: with min and
* max of node voltages in behavioural sources the start-up run crawled even with the switches open.
* The integrals, 1 pF each, are held at zero until cycle 3, once bias and references are up.
bhold ihold 0 v = (1 - min(1, max(0, (time - {ton})/1e-6)))
.model tswi sw vt=0.5 vh=0 ron=1k roff=1e15
* first integrator OTA, inputs a1p/a1n after the input chopper, outputs b1p/b1n before the output chopper
gi1 0 int1 xb1p xb1n {1p*ki}
cint1 int1 0 1p
rint1 int1 0 1e12
si1 int1 0 ihold 0 tswi
ekp1 kp1 0 xb1p xb1n {-kp}
evd1 vd1 kp1 int1 0 -1
ef1p f1p xvcmi vd1 0 0.5
ef1n f1n xvcmi vd1 0 -0.5
rt1p xdut.xdivider.a1p f1p 1
rt1n xdut.xdivider.a1n f1n 1
* second integrator OTA, inputs vg2p/vg2n, outputs o2p/o2n
gi2 0 int2 xo2p xo2n {1p*ki}
cint2 int2 0 1p
rint2 int2 0 1e12
si2 int2 0 ihold 0 tswi
ekp2 kp2 0 xo2p xo2n {-kp}
evd2 vd2 kp2 int2 0 -1
ef2p f2p xvcmi vd2 0 0.5
ef2n f2n xvcmi vd2 0 -0.5
rt2p xdut.xdivider.vg2p f2p 1
rt2n xdut.xdivider.vg2n f2n 1
* filter OTA, inputs afp/afn after its input chopper, outputs bfp/bfn before its output chopper
gif 0 intf xbfp xbfn {1p*ki}
cintf intf 0 1p
rintf intf 0 1e12
sif intf 0 ihold 0 tswi
ekpf kpf 0 xbfp xbfn {-kp}
evdf vdf kpf intf 0 -1
effp ffp xvcmi vdf 0 0.5
effn ffn xvcmi vdf 0 -0.5
rtfp xdut.afp ffp 1
rtfn xdut.afn ffn 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(cramp) v(xdut.xdivider.xcmpa.second) v(xdut.xdivider.xcmpb.second) v(vd1) v(vd2) v(vdf)

* ---- test, 16 cycles, 20 ns steps at most for the comparators' crossings ----
tran 20n 62.5u 0 20n uic
let half = vecmax(v(vdd))/2
let period = 1/256e3

* comparators: ramp value where the preamp output crosses mid-supply, going up (output falls) and
* down (output rises); the mean cancels the preamp's delay
let tup = 4*period
let tmid = 10*period
meas tran cmpa_up find v(cramp) when v(xdut.xdivider.xcmpa.second)=$&half fall=1 td=$&tup
meas tran cmpa_down find v(cramp) when v(xdut.xdivider.xcmpa.second)=$&half rise=1 td=$&tmid
meas tran cmpb_up find v(cramp) when v(xdut.xdivider.xcmpb.second)=$&half fall=1 td=$&tup
meas tran cmpb_down find v(cramp) when v(xdut.xdivider.xcmpb.second)=$&half rise=1 td=$&tmid
let cmpa_offset_mv = 1e3*(cmpa_up + cmpa_down)/2
let cmpb_offset_mv = 1e3*(cmpb_up + cmpb_down)/2

* OTAs: the servo's differential input over the last chopping period (two cycles), and over the one before
let w0 = 12*period
let w1 = 14*period
let w2 = 16*period
meas tran ota1_last avg v(vd1) from=$&w1 to=$&w2
meas tran ota1_before avg v(vd1) from=$&w0 to=$&w1
meas tran ota2_last avg v(vd2) from=$&w1 to=$&w2
meas tran ota2_before avg v(vd2) from=$&w0 to=$&w1
meas tran otaf_last avg v(vdf) from=$&w1 to=$&w2
meas tran otaf_before avg v(vdf) from=$&w0 to=$&w1
let ota1_offset_mv = 1e3*ota1_last
let ota2_offset_mv = 1e3*ota2_last
let otaf_offset_mv = 1e3*otaf_last
* the servos' drift between the two periods, a check that they settled
let servo_drift_uv = 1e6*max(max(abs(ota1_last - ota1_before), abs(ota2_last - ota2_before)), abs(otaf_last - otaf_before))

echo "cmpa_offset_mv = $&cmpa_offset_mv"
echo "cmpb_offset_mv = $&cmpb_offset_mv"
echo "ota1_offset_mv = $&ota1_offset_mv"
echo "ota2_offset_mv = $&ota2_offset_mv"
echo "otaf_offset_mv = $&otaf_offset_mv"
echo "servo_drift_uv = $&servo_drift_uv"

* threshold shifts that the mismatch gave one input or load transistor of each block, as
* benches/startup_mismatch.sp prints them
let dvt_cmpa_uv = 1e6*@m.xdut.xdivider.xcmpa.xm1.msky130_fd_pr__nfet_01v8[delvto]
let dvt_cmpb_uv = 1e6*@m.xdut.xdivider.xcmpb.xm2.msky130_fd_pr__nfet_01v8[delvto]
let dvt_ota1_uv = 1e6*@m.xdut.xdivider.xota1.xmp1.msky130_fd_pr__pfet_01v8_lvt[delvto]
let dvt_ota2_uv = 1e6*@m.xdut.xdivider.xota2.xmp2.msky130_fd_pr__pfet_01v8_lvt[delvto]
let dvt_otaf_uv = 1e6*@m.xdut.xotaf.xmn3.msky130_fd_pr__nfet_01v8[delvto]
echo "dvt_cmpa_uv = $&dvt_cmpa_uv"
echo "dvt_cmpb_uv = $&dvt_cmpb_uv"
echo "dvt_ota1_uv = $&dvt_ota1_uv"
echo "dvt_ota2_uv = $&dvt_ota2_uv"
echo "dvt_otaf_uv = $&dvt_otaf_uv"
.endc
.end
