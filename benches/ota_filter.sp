Filter OTA, loop gain in both phases and step settling
.option method=gear reltol=1e-4 gmin=1e-15
.param fs=256k gap=30n delay=15n edge=2n first=0 second=1 stretch=0 warm=10 x=0.6 y=0.2

* supply and bias
vdd vdd 0 {vdd}
ibias vdd ibias 5u
xbias ibias ib1 ib2 ibf ibc ibc2 ibova ibovb ibref vdd 0 bias
xvref ibref vcm vcmi vdd 0 vref
rb1 ib1 vdd 100k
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

* full-scale step after ten cycles of warm-up
vxp xp 0 pwl(0 {vdd/2} {warm/fs} {vdd/2} {warm/fs+edge} {vdd/2+x/2})
vxn xn 0 pwl(0 {vdd/2} {warm/fs} {vdd/2} {warm/fs+edge} {vdd/2-x/2})

* multiplying DAC copies, 125 units a side each
xcmp mp mrp sky130_fd_pr__cap_mim_m3_1 w=50 l=62.5
xcmn mn mrn sky130_fd_pr__cap_mim_m3_1 w=50 l=62.5
xs1 mp xp p1d p1db vdd 0 tgate_wide
xs2 mp vcm p2d p2db vdd 0 tgate_wide
xs3 mrp vcmi p1 0 nswitch_wide
xs4 mrp vgp p2 0 nswitch_wide
xs5 mn xn p1d p1db vdd 0 tgate_wide
xs6 mn vcm p2d p2db vdd 0 tgate_wide
xs7 mrn vcmi p1 0 nswitch_wide
xs8 mrn vgn p2 0 nswitch_wide
xcmbp mbp mbrp sky130_fd_pr__cap_mim_m3_1 w=50 l=62.5
xcmbn mbn mbrn sky130_fd_pr__cap_mim_m3_1 w=50 l=62.5
xsb1 mbp xp p2d p2db vdd 0 tgate_wide
xsb2 mbp vcm p1d p1db vdd 0 tgate_wide
xsb3 mbrp vcmi p2 0 nswitch_wide
xsb4 mbrp vgp p1 0 nswitch_wide
xsb5 mbn xn p2d p2db vdd 0 tgate_wide
xsb6 mbn vcm p1d p1db vdd 0 tgate_wide
xsb7 mbrn vcmi p2 0 nswitch_wide
xsb8 mbrn vgn p1 0 nswitch_wide

* IDCT set A, in the OTA loop in p2 and on the averaging pins in p1
xcia1 iar ial sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcia2 iar ial sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcia3 iar ial sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcia4 iar ial sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcia5 iar ial sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcia6 iar ial sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcib1 ibr ibl sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcib2 ibr ibl sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcib3 ibr ibl sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcib4 ibr ibl sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcib5 ibr ibl sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcib6 ibr ibl sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xs9 ial vgp p2 0 nswitch_wide
xs10 iar on p2d p2db vdd 0 tgate_wide
xs11 ial vcmi p1 0 nswitch_wide
xs12 iar avgp p1d p1db vdd 0 tgate_wide
xs13 ibl vgn p2 0 nswitch_wide
xs14 ibr op p2d p2db vdd 0 tgate_wide
xs15 ibl vcmi p1 0 nswitch_wide
xs16 ibr avgn p1d p1db vdd 0 tgate_wide

* IDCT set B, in the OTA loop in p1 and on the averaging pins in p2
xciba1 ibar ibal sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xciba2 ibar ibal sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xciba3 ibar ibal sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xciba4 ibar ibal sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xciba5 ibar ibal sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xciba6 ibar ibal sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcibb1 ibbr ibbl sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcibb2 ibbr ibbl sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcibb3 ibbr ibbl sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcibb4 ibbr ibbl sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcibb5 ibbr ibbl sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcibb6 ibbr ibbl sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xsb9 ibal vgp p1 0 nswitch_wide
xsb10 ibar on p1d p1db vdd 0 tgate_wide
xsb11 ibal vcmi p2 0 nswitch_wide
xsb12 ibar avgp p2d p2db vdd 0 tgate_wide
xsb13 ibbl vgn p1 0 nswitch_wide
xsb14 ibbr op p1d p1db vdd 0 tgate_wide
xsb15 ibbl vcmi p2 0 nswitch_wide
xsb16 ibbr avgn p2d p2db vdd 0 tgate_wide

* chopped OTA, loop broken at its input for the loop gain
vinjp vgpa vgp dc 0 ac 0.5
vinjn vgna vgn dc 0 ac -0.5
xchin vgpa vgna ap an ch chb vdd 0 chopper_wide
xota ap an bp bn vcm ibf p1 p1b p2 p2b 0 vdd 0 ota
xchout bp bn op on ch chb vdd 0 chopper_wide
cwop op 0 20f
cwon on 0 20f

* averaging capacitor at 200 mV, bond wires and pads
cwavgp avgp 0 50f
cwavgn avgn 0 50f
lbondp avgp padp 2n
lbondn avgn padn 2n
cpadp padp 0 1p
cpadn padn 0 1p
cavg padp padn 16.4n
vpreset presetp presetn {y}
rpresetp presetp padp 1g
rpresetn presetn padn 1g
vcmpin presetn 0 {vdd/2-y/2}

* operating point only: virtual grounds and CMFB held through 1 TOhm, open above 10 Hz
eservp servop 0 value={v(vcmi) - (v(op)-v(on))}
eservn servon 0 value={v(vcmi) + (v(op)-v(on))}
rservp servop vgp 1e12
rservn servon vgn 1e12
ecmfb servocm 0 value={v(ibf) + 0.5*(v(op)+v(on)) - v(vcm)}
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
let out = v(op)-v(on)
meas tran v_start find out at=41.015625u
meas tran v_end find out at=42.953u
set start_value = "$&v_start"
set end_value = "$&v_end"
alterparam stretch=1
reset
tran 2n 61.1u
let out = v(op)-v(on)
meas tran v_final find out at=60.9u
let settle_pct = 100*abs($end_value - v_final)/abs(v_final - $start_value)
print settle_pct
.endc
.end
