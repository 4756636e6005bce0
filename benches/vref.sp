Buffered reference
.option method=gear
.param fs=256k gap=20n t0=20u

* power-up supply, 1 us ramp
vsupu supu 0 pwl(0 0 1u {vdd})
rsupu supu vddu 1
vmeteru vddu vddru 0
iu vddu ibu pwl(0 0 1u 5u)
rru vddu ibu 50meg
xbiasu ibu ob1u ob2u obfu obc1u obc2u obau obbu ibrefu vddu 0 bias
xrefu ibrefu vcmu vcmiu vddru 0 vref
rlu ob1u vddu 1k
rlu2 ob2u vddu 1k
rlu3 obfu vddu 1k
rlu4 obc1u vddu 1k
rlu5 obc2u vddu 1k
rlu6 obau vddu 1k
rlu7 obbu vddu 1k

* steady supply for the loop gain and the switched load
vsups sups 0 {vdd}
rsups sups vdds 1
vmeters vdds vddrs 0
is vdds ibs 5u
rrs vdds ibs 50meg
xbiass ibs ob1s ob2s obfs obc1s obc2s obas obbs ibrefs vdds 0 bias
xrefs ibrefs vcms vcmis vddrs 0 vref
rls ob1s vdds 1k
rls2 ob2s vdds 1k
rls3 obfs vdds 1k
rls4 obc1s vdds 1k
rls5 obc2s vdds 1k
rls6 obas vdds 1k
rls7 obbs vdds 1k

* two-phase clock from t0, 5 ns edges through 1k
* The loads charge in p2 first, so that p1 never starts from a discharged plate.
vph2 ph2s 0 pulse(0 {vdd} {t0} 5n 5n {0.5/fs-gap-5n} {1/fs})
vph2b ph2bs 0 pulse({vdd} 0 {t0} 5n 5n {0.5/fs-gap-5n} {1/fs})
vph1 ph1s 0 pulse(0 {vdd} {t0+0.5/fs} 5n 5n {0.5/fs-gap-5n} {1/fs})
vph1b ph1bs 0 pulse({vdd} 0 {t0+0.5/fs} 5n 5n {0.5/fs-gap-5n} {1/fs})
rph1 ph1s ph1 1k
rph1b ph1bs ph1b 1k
rph2 ph2s ph2 1k
rph2b ph2bs ph2b 1k

* VCM load, 2 pF back from a sample 0.3 V away, as a top plate from full scale
xtcm1 vcms scm ph1 ph1b vdds 0 tgate
xtcm2 scm xcm ph2 ph2b vdds 0 tgate
xccm scm 0 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
vxcm xcms 0 {vdd/2+0.3}
rxcm xcms xcm 1k

* VCMI load, 5 pF of bottom plates back from a virtual ground 0.1 V away
xtcmi1 vcmis scmi ph1 ph1b vdds 0 tgate
xtcmi2 scmi xcmi ph2 ph2b vdds 0 tgate
xccmi scmi 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
vxcmi xcmis 0 {0.28*vdd+0.1}
rxcmi xcmis xcmi 1k

.control
set num_threads=1

* loop gain of each buffer, switches open (the lighter of the two loads)
op
let i_vref_ua = i(vmeters)*1e6
print i_vref_ua
alter @v.xrefs.vpcm[acmag] = 1
ac dec 40 100 1g
let tcm = -v(vcms)/v(xrefs.fbcm)
let tcm_db = db(tcm)
let tcm_deg = 180/pi*cph(tcm)
meas ac vcm_fu_hz when tcm_db=0 fall=1
meas ac vcm_phase find tcm_deg at=vcm_fu_hz
meas ac vcm_dc_db find tcm_db at=100
let vcm_pm_deg = 180 + vcm_phase
print vcm_pm_deg
alter @v.xrefs.vpcm[acmag] = 0
alter @v.xrefs.vpcmi[acmag] = 1
ac dec 40 100 1g
let tcmi = -v(vcmis)/v(xrefs.fbcmi)
let tcmi_db = db(tcmi)
let tcmi_deg = 180/pi*cph(tcmi)
meas ac vcmi_fu_hz when tcmi_db=0 fall=1
meas ac vcmi_phase find tcmi_deg at=vcmi_fu_hz
meas ac vcmi_dc_db find tcmi_db at=100
let vcmi_pm_deg = 180 + vcmi_phase
print vcmi_pm_deg
alter @v.xrefs.vpcmi[acmag] = 0

* power-up and switched load
save v(vcmu) v(vcmiu) v(vddru) v(vcms) v(vcmis) v(vddrs) i(vmeteru) i(vmeters)
tran 5n 100u
meas tran vcm_final find v(vcmu) at=99u
meas tran vcmi_final find v(vcmiu) at=99u
meas tran vdd_final find v(vddru) at=99u
let vcm_error_mv = (vcm_final - vdd_final/2)*1e3
let vcmi_error_mv = (vcmi_final - 0.28*vdd_final)*1e3
let vcm_away = abs(v(vcmu) - vcm_final)
let vcmi_away = abs(v(vcmiu) - vcmi_final)
meas tran vcm_start_s when vcm_away=2m cross=last
meas tran vcmi_start_s when vcmi_away=2m cross=last
let vcm_start_us = vcm_start_s*1e6
let vcmi_start_us = vcmi_start_s*1e6
meas tran i_up_a avg i(vmeteru) from=90u to=99u
let i_vref_startup_ua = i_up_a*1e6

* droop at the end of each phase against the value before the load
let period = 1/256k
let gap = 20n
let t0 = 20u
meas tran vcm_idle find v(vcms) at=19u
meas tran vcmi_idle find v(vcmis) at=19u
let vcm_droop_p1_mv = 0
let vcm_droop_p2_mv = 0
let vcmi_droop_p1_mv = 0
let vcmi_droop_p2_mv = 0
let vcm_dev = abs(v(vcms) - vcm_idle)
let vcmi_dev = abs(v(vcmis) - vcmi_idle)
meas tran vcm_peak max vcm_dev from=19u to=98u
meas tran vcmi_peak max vcmi_dev from=19u to=98u
let vcm_kick_mv = vcm_peak*1e3
let vcmi_kick_mv = vcmi_peak*1e3
let k = 0
while k < 20
  let tend2 = t0 + k*period + period/2 - gap - 2n
  let tend1 = t0 + (k+1)*period - gap - 2n
  meas tran a1 find v(vcms) at=$&tend1
  meas tran a2 find v(vcms) at=$&tend2
  meas tran b1 find v(vcmis) at=$&tend1
  meas tran b2 find v(vcmis) at=$&tend2
  let vcm_droop_p1_mv = max(vcm_droop_p1_mv, abs(a1 - vcm_idle)*1e3)
  let vcm_droop_p2_mv = max(vcm_droop_p2_mv, abs(a2 - vcm_idle)*1e3)
  let vcmi_droop_p1_mv = max(vcmi_droop_p1_mv, abs(b1 - vcmi_idle)*1e3)
  let vcmi_droop_p2_mv = max(vcmi_droop_p2_mv, abs(b2 - vcmi_idle)*1e3)
  let k = k + 1
end

print vcm_final vcmi_final vcm_error_mv vcmi_error_mv vcm_start_us vcmi_start_us
print vcm_droop_p1_mv vcm_droop_p2_mv vcmi_droop_p1_mv vcmi_droop_p2_mv vcm_kick_mv vcmi_kick_mv i_vref_startup_ua
.endc
.end
