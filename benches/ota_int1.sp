First-integrator OTA, loop gain in both phases and step settling
.option method=gear reltol=1e-4 gmin=1e-15
.param fs=256k gap=30n delay=15n edge=2n first=0 second=1 stretch=0 warm=10 x=0.6 y=0.2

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
rb2 ib2 vdd 100k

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
* chopper held, the step is taken within one chopping half-period
vch chs 0 {vdd}
vchb chbs 0 0
rp1 p1s p1 100
rp1d p1ds p1d 100
rp2 p2s p2 100
rp2d p2ds p2d 100
rp1b p1bs p1b 100
rp1db p1dbs p1db 100
rp2b p2bs p2b 100
rp2db p2dbs p2db 100
rch chs ch 100
rchb chbs chb 100

* full-scale step after ten cycles of warm-up, x and K*y adding
vxp xp 0 pwl(0 {vdd/2} {warm/fs} {vdd/2} {warm/fs+edge} {vdd/2-x/2})
vxn xn 0 pwl(0 {vdd/2} {warm/fs} {vdd/2} {warm/fs+edge} {vdd/2+x/2})
vyp yp 0 pwl(0 {vdd/2} {warm/fs} {vdd/2} {warm/fs+edge} {vdd/2+y/2})
vyn yn 0 pwl(0 {vdd/2} {warm/fs} {vdd/2} {warm/fs+edge} {vdd/2-y/2})

* copy A input branches, 4 and 20 units a side, sample in p1 and transfer in p2
xcsp sp srp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsn sn srn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcrp rp rrp sky130_fd_pr__cap_mim_m3_1 w=10 l=50
xcrn rn rrn sky130_fd_pr__cap_mim_m3_1 w=10 l=50
xs1 sp xn p1d p1db vdd 0 tgate
xs2 sp vcm p2d p2db vdd 0 tgate
xs3 srp vcmi p1 0 nswitch
xs4 srp vgp p2 0 nswitch
xs5 sn xp p1d p1db vdd 0 tgate
xs6 sn vcm p2d p2db vdd 0 tgate
xs7 srn vcmi p1 0 nswitch
xs8 srn vgn p2 0 nswitch
xs9 rp yp p1d p1db vdd 0 tgate
xs10 rp vcm p2d p2db vdd 0 tgate
xs11 rrp vcmi p1 0 nswitch
xs12 rrp vgp p2 0 nswitch
xs13 rn yn p1d p1db vdd 0 tgate
xs14 rn vcm p2d p2db vdd 0 tgate
xs15 rrn vcmi p1 0 nswitch
xs16 rrn vgn p2 0 nswitch

* copy B input branches, sample in p2 and transfer in p1
xcsbp sbp sbrp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsbn sbn sbrn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcrbp rbp rbrp sky130_fd_pr__cap_mim_m3_1 w=10 l=50
xcrbn rbn rbrn sky130_fd_pr__cap_mim_m3_1 w=10 l=50
xsb1 sbp xn p2d p2db vdd 0 tgate
xsb2 sbp vcm p1d p1db vdd 0 tgate
xsb3 sbrp vcmi p2 0 nswitch
xsb4 sbrp vgp p1 0 nswitch
xsb5 sbn xp p2d p2db vdd 0 tgate
xsb6 sbn vcm p1d p1db vdd 0 tgate
xsb7 sbrn vcmi p2 0 nswitch
xsb8 sbrn vgn p1 0 nswitch
xsb9 rbp yp p2d p2db vdd 0 tgate
xsb10 rbp vcm p1d p1db vdd 0 tgate
xsb11 rbrp vcmi p2 0 nswitch
xsb12 rbrp vgp p1 0 nswitch
xsb13 rbn yn p2d p2db vdd 0 tgate
xsb14 rbn vcm p1d p1db vdd 0 tgate
xsb15 rbrn vcmi p2 0 nswitch
xsb16 rbrn vgn p1 0 nswitch

* integrating capacitors, 34 units a side
xcip on vgp sky130_fd_pr__cap_mim_m3_1 w=10 l=85
xcin op vgn sky130_fd_pr__cap_mim_m3_1 w=10 l=85

* chopped OTA, loop broken at its input for the loop gain
vinjp vgpa vgp dc 0 ac 0.5
vinjn vgna vgn dc 0 ac -0.5
xchin vgpa vgna ap an ch chb vdd 0 chopper
xota ap an bp bn vcm ib1 p1 p1b p2 p2b 0 vdd 0 ota
xchout bp bn op on ch chb vdd 0 chopper

* next stage, int2 input and adder of the copy that samples, 15 units a side each phase:
* int2's 2 units and the adder's 17 in series with its other 55 (13)
xlp lp lrp sky130_fd_pr__cap_mim_m3_1 w=10 l=37.5
xln ln lrn sky130_fd_pr__cap_mim_m3_1 w=10 l=37.5
xs17 lp op p1d p1db vdd 0 tgate
xs18 lp vcm p2d p2db vdd 0 tgate
xs19 lrp vcmi p1 0 nswitch
xs20 ln on p1d p1db vdd 0 tgate
xs21 ln vcm p2d p2db vdd 0 tgate
xs22 lrn vcmi p1 0 nswitch
xlbp lbp lbrp sky130_fd_pr__cap_mim_m3_1 w=10 l=37.5
xlbn lbn lbrn sky130_fd_pr__cap_mim_m3_1 w=10 l=37.5
xs23 lbp op p2d p2db vdd 0 tgate
xs24 lbp vcm p1d p1db vdd 0 tgate
xs25 lbrp vcmi p2 0 nswitch
xs26 lbn on p2d p2db vdd 0 tgate
xs27 lbn vcm p1d p1db vdd 0 tgate
xs28 lbrn vcmi p2 0 nswitch

* the drawn core's extracted C on the virtual grounds and outputs
.include benches/ota_int1_loads.inc

* operating point only: virtual grounds and CMFB held through 1 TOhm, open above 10 Hz
eservp servop 0 value={v(vcmi) - (v(op)-v(on))}
eservn servon 0 value={v(vcmi) + (v(op)-v(on))}
rservp servop vgp 1e12
rservn servon vgn 1e12
ecmfb servocm 0 value={v(ib1) + 0.5*(v(op)+v(on)) - v(vcm)}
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
let v1 = v(op)-v(on)
meas tran v_start find v1 at=41.015625u
meas tran v_end find v1 at=42.953u
set start_value = "$&v_start"
set end_value = "$&v_end"
alterparam stretch=1
reset
tran 2n 61.1u
let v1 = v(op)-v(on)
meas tran v_final find v1 at=60.9u
let settle_pct = 100*abs($end_value - v_final)/abs(v_final - $start_value)
print settle_pct
.endc
.end
