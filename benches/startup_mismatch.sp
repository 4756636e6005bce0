Start-up at 10 mVrms with the kit's mismatch
* One run is one sample: the start-up of benches/startup.sp at 10 mVrms over 128 cycles after the reset,
* with no test elements in the circuit. The input offsets that a sample's draws give are measured by
* benches/startup_offsets.sp (signoff sim with the same samples); both decks print the threshold shift
* of one transistor of each block, so that the two runs of a sample can be matched.
.include top/divider.spice
.include top/trms.spice
.option klu method=gear reltol=2e-3 trtol=20
.param fs=256k rms=0.01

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

* reset for the first eight cycles
vrst rst 0 pwl(0 {vdd} {8/fs} {vdd} {8/fs+5n} 0)

xdut inp inn avgp avgn clk rst ibias d vdd 0 trms
cd d 0 100f

* charge meters on the converter's probes, bond wires, pads and the 16.4 nF averaging capacitor
.include benches/averaging_pins.inc

* discharged, both pins at mid-supply
.ic v(padp)={vdd/2} v(padn)={vdd/2} v(avgp)={vdd/2} v(avgn)={vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(avgp) v(avgn) v(qdac) v(qref)

* 128 cycles after the reset
tran 100n 531.25u uic
let q_dac = v(qdac)*1e-12
let q_ref = v(qref)*1e-12
let y = v(avgp) - v(avgn)
wrdata startup.txt q_dac q_ref y

* threshold shifts of the sample, as benches/startup_offsets.sp prints them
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
