Second-integrator OTA, loop gain in both phases and step settling
.option method=gear reltol=1e-4 gmin=1e-15
.param fs=256k gap=30n delay=15n edge=2n first=0 second=1 stretch=0 warm=10 v1=0.55

* supply and bias
vdd vdd 0 {vdd}
ibias vdd ibias 5u
xbias ibias ib1 ib2 ibf ibc ibc2 ibova ibovb ibref vdd 0 bias
xvref ibref vcm vcmi vdd 0 vref
rbf ibf vdd 100k
rbc ibc vdd 100k
rbc2 ibc2 vdd 100k
rba ibova vdd 100k
rbb ibovb vdd 100k
rb1 ib1 vdd 100k

* phases with the clock generator's slow-corner gap and delay
* dc values hold one phase for the loop gain, and match time zero for the transient
* stretch=1 ends the clock after the step's cycle with p2 held high, for the settled reference
.param pw={0.5/fs-gap-delay-edge} more={1000*(1-stretch)} late={(warm+0.5)/fs+gap}
vp1 p1s 0 dc {vdd*first} pulse(0 {vdd} {gap} {edge} {edge} {pw} {1/fs} {warm+1+more})
vp1d p1ds 0 dc {vdd*first} pulse(0 {vdd} {gap+delay} {edge} {edge} {pw} {1/fs} {warm+1+more})
vp1b p1bs 0 dc {vdd*(1-first)} pulse({vdd} 0 {gap} {edge} {edge} {pw} {1/fs} {warm+1+more})
vp1db p1dbs 0 dc {vdd*(1-first)} pulse({vdd} 0 {gap+delay} {edge} {edge} {pw} {1/fs} {warm+1+more})
vp2 p2x 0 dc {vdd*second} pulse(0 {vdd} {0.5/fs+gap} {edge} {edge} {pw} {1/fs} {warm+more})
vp2d p2dx 0 dc {vdd*second} pulse(0 {vdd} {0.5/fs+gap+delay} {edge} {edge} {pw} {1/fs} {warm+more})
vp2b p2bx 0 dc {vdd*(1-second)} pulse({vdd} 0 {0.5/fs+gap} {edge} {edge} {pw} {1/fs} {warm+more})
vp2db p2dbx 0 dc {vdd*(1-second)} pulse({vdd} 0 {0.5/fs+gap+delay} {edge} {edge} {pw} {1/fs} {warm+more})
vs2 p2s p2x pwl(0 0 {late} 0 {late+edge} {vdd*stretch})
vs2d p2ds p2dx pwl(0 0 {late+delay} 0 {late+delay+edge} {vdd*stretch})
vs2b p2bs p2bx pwl(0 0 {late} 0 {late+edge} {-vdd*stretch})
vs2db p2dbs p2dbx pwl(0 0 {late+delay} 0 {late+delay+edge} {-vdd*stretch})
rp1 p1s p1 100
rp1d p1ds p1d 100
rp2 p2s p2 100
rp2d p2ds p2d 100
rp1b p1bs p1b 100
rp1db p1dbs p1db 100
rp2b p2bs p2b 100
rp2db p2dbs p2db 100

* first-integrator output steps after ten cycles of warm-up
vsp sp 0 pwl(0 {vdd/2} {warm/fs} {vdd/2} {warm/fs+edge} {vdd/2-v1/2})
vsn sn 0 pwl(0 {vdd/2} {warm/fs} {vdd/2} {warm/fs+edge} {vdd/2+v1/2})

* copy A input branch, 2 units a side, samples in p1
xcsp cp crp sky130_fd_pr__cap_mim_m3_1 w=5 l=10
xcsn cn crn sky130_fd_pr__cap_mim_m3_1 w=5 l=10
xs1 cp sp p1d p1db vdd 0 tgate
xs2 cp vcm p2d p2db vdd 0 tgate
xs3 crp vcmi p1 0 nswitch
xs4 crp vgp p2 0 nswitch
xs5 cn sn p1d p1db vdd 0 tgate
xs6 cn vcm p2d p2db vdd 0 tgate
xs7 crn vcmi p1 0 nswitch
xs8 crn vgn p2 0 nswitch

* copy B input branch, samples in p2
xcsbp cbp cbrp sky130_fd_pr__cap_mim_m3_1 w=5 l=10
xcsbn cbn cbrn sky130_fd_pr__cap_mim_m3_1 w=5 l=10
xsb1 cbp sp p2d p2db vdd 0 tgate
xsb2 cbp vcm p1d p1db vdd 0 tgate
xsb3 cbrp vcmi p2 0 nswitch
xsb4 cbrp vgp p1 0 nswitch
xsb5 cbn sn p2d p2db vdd 0 tgate
xsb6 cbn vcm p1d p1db vdd 0 tgate
xsb7 cbrn vcmi p2 0 nswitch
xsb8 cbrn vgn p1 0 nswitch

* integrating capacitors, 12 units a side
xcip on vgp sky130_fd_pr__cap_mim_m3_1 w=10 l=30
xcin op vgn sky130_fd_pr__cap_mim_m3_1 w=10 l=30

* OTA, loop broken at its input for the loop gain
vinjp vgpa vgp dc 0 ac 0.5
vinjn vgna vgn dc 0 ac -0.5
xota vgpa vgna op on vcm ib2 p1 p1b p2 p2b 0 vdd 0 ota

* adder A in p1 and adder B in p2, 46 units in series with 26 (16.6 units), overload detectors in p2,
* 8 units a side
xlp lp vcm sky130_fd_pr__cap_mim_m3_1 w=10 l=41.5
xln ln vcm sky130_fd_pr__cap_mim_m3_1 w=10 l=41.5
xs9 lp op p1d p1db vdd 0 tgate
xs10 ln on p1d p1db vdd 0 tgate
xlbp lbp vcm sky130_fd_pr__cap_mim_m3_1 w=10 l=41.5
xlbn lbn vcm sky130_fd_pr__cap_mim_m3_1 w=10 l=41.5
xs13 lbp op p2d p2db vdd 0 tgate
xs14 lbn on p2d p2db vdd 0 tgate
xop ovp vcm sky130_fd_pr__cap_mim_m3_1 w=10 l=20
xon ovn vcm sky130_fd_pr__cap_mim_m3_1 w=10 l=20
xs11 ovp op p2d p2db vdd 0 tgate
xs12 ovn on p2d p2db vdd 0 tgate
cwop op 0 20f
cwon on 0 20f

* operating point only: virtual grounds and CMFB held through 1 TOhm, open above 10 Hz
eservp servop 0 value={v(vcmi) - (v(op)-v(on))}
eservn servon 0 value={v(vcmi) + (v(op)-v(on))}
rservp servop vgp 1e12
rservn servon vgn 1e12
ecmfb servocm 0 value={v(ib2) + 0.5*(v(op)+v(on)) - v(vcm)}
rcmfb servocm xota.cmfb 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* loop gain with copy A transferring, then copy B
op
ac dec 20 10 1g
let t = -(v(vgp)-v(vgn))/(v(vgpa)-v(vgna))
wrdata loop_a.txt t
let t_low_a_db = db(t[0])
print t_low_a_db
alterparam first=1
alterparam second=0
reset
op
ac dec 20 10 1g
let t = -(v(vgp)-v(vgn))/(v(vgpa)-v(vgna))
wrdata loop_b.txt t
let t_low_b_db = db(t[0])
print t_low_b_db

* full-scale step with the real clock, against the same step with its phase held 20 us
alterparam first=0
reset
tran 1n 43.0u
let v2 = v(op)-v(on)
meas tran v_start find v2 at=41.015625u
meas tran v_end find v2 at=42.953u
set start_value = "$&v_start"
set end_value = "$&v_end"
alterparam stretch=1
reset
tran 2n 61.1u
let v2 = v(op)-v(on)
meas tran v_final find v2 at=60.9u
let settle_pct = 100*abs($end_value - v_final)/abs(v_final - $start_value)
print settle_pct
.endc
.end
