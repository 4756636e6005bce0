Divider core charge per volt of y and x
* reltol 1e-4 reads the balance within 0.02 % and the copy split within 0.001 % of 1e-5 at tt
.option klu method=gear reltol=1e-4
.param fs=256k x=0 y=0 vcmi={0.28*vdd}

vdd vdd 0 {vdd}

* A phase and its complement with real edges through 100 Ohm; high = 1 starts the pair on at time zero.
.subckt phasepair out outb params: start=0 width=0 high=0 every=1
vout source 0 dc {vdd*high} pulse({vdd*high} {vdd*(1-high)} {start} {edge} {edge} {width} {every})
vbar sourceb 0 dc {vdd*(1-high)} pulse({vdd*(1-high)} {vdd*high} {start} {edge} {edge} {width} {every})
rout source out 100
routb sourceb outb 100
.ends

* clock phases with the clock generator's gap, delay and edge at the corner (corner parameters), the clock's
* rising edge at (k + 0.5)/fs; p2 is on at time zero, as the clock generator holds it before the first edge
.param period={1/fs} ontime={0.5/fs-gap-delay-edge} offtime={0.5/fs+gap+delay-edge}
xp1 p1 p1b phasepair start={0.5*period+gap} width={ontime} every={period}
xp1d p1d p1db phasepair start={0.5*period+gap+delay} width={ontime} every={period}
xp2 p2 p2b phasepair start={0.5*period-delay} width={offtime} high=1 every={period}
xp2d p2d p2db phasepair start={0.5*period} width={offtime} high=1 every={period}

* references at the buffers' values, 100 Ohm a side
vvcm vcms 0 {vdd/2}
rvcm vcms vcm 100
vvcmi vcmis 0 {vcmi}
rvcmi vcmis vcmi 100

* integrators in normal mode: reset off, adders not in rectifier mode
vrs rss 0 0
rrs rss rs 1k
vrsb rsbs 0 {vdd}
rrsb rsbs rsb 1k
vnr nrs 0 {vdd}
rnr nrs nr 1k
vnrb nrbs 0 0
rnrb nrbs nrb 1k

* steering held at d = 1 for both copies: t2p with p2 and t1p with p1, 0.6 ns behind them as the divider's
* gates make them at tt; t2n and t1n off
xt2p t2p t2pb phasepair start={0.5*period-delay+0.6n} width={offtime} high=1 every={period}
xt1p t1p t1pb phasepair start={0.5*period+gap+0.6n} width={ontime} every={period}
vtn tns 0 0
rt2n tns t2n 1k
rt1n tns t1n 1k

* A dither select and its complement, on in two cycles running of every four.
* Two pulse sources in series made ngspice take 30 iterations a time point; the repeated pwl takes 3.
.subckt selectpair out outb params: start=0
vout source 0 pwl(0 0 {edge} {vdd} {edge+ontime} {vdd} {2*edge+ontime} 0 {period} 0 {period+edge} {vdd}
+ {period+edge+ontime} {vdd} {period+2*edge+ontime} 0 {4*period} 0) r=0 td={start}
vbar sourceb 0 pwl(0 {vdd} {edge} 0 {edge+ontime} 0 {2*edge+ontime} {vdd} {period} {vdd} {period+edge} 0
+ {period+edge+ontime} 0 {period+2*edge+ontime} {vdd} {4*period} {vdd}) r=0 td={start}
rout source out 100
routb sourceb outb 100
.ends

* dither bits + + - - for copy A from cycle 0 and copy B's bit copy A's next, as the shift register pairs
* them (copy B's first + in the p2d before the clock); copy A's selects in p1d and copy B's in p2d, 0.25 ns
* behind them as the divider's gates make them at tt
xdap ditherap ditherapb selectpair start={0.5*period+gap+delay+0.25n}
xdan ditheran ditheranb selectpair start={2.5*period+gap+delay+0.25n}
xdbp ditherbp ditherbpb selectpair start={gap+delay+0.25n}
xdbn ditherbn ditherbnb selectpair start={2*period+gap+delay+0.25n}

* y and x through 1 kOhm a side and zero-volt charge probes
vrefp refps 0 {vdd/2+y/2}
vrefn refns 0 {vdd/2-y/2}
rrefp refps refr 1k
rrefn refns refnr 1k
vqrefp refr refp 0
vqrefn refnr refn 0
vinp inps 0 {vdd/2+x/2}
vinn inns 0 {vdd/2-x/2}
rinp inps inpr 1k
rinn inns innr 1k
vqinp inpr inp 0
vqinn innr inn 0

* These sources hold int1's and int2's virtual grounds at vcmi and the OTA outputs at vcm; each is the
* meter of the charge that the core delivers into that node.
vvg1p vg1p 0 {vcmi}
vvg1n vg1n 0 {vcmi}
vvg2p vg2p 0 {vcmi}
vvg2n vg2n 0 {vcmi}
vo1p o1p 0 {vdd/2}
vo1n o1n 0 {vdd/2}
vo2p o2p 0 {vdd/2}
vo2n o2n 0 {vdd/2}

xdut inp inn refp refn vg1p vg1n o1p o1n vg2p vg2n o2p o2n cmpap cmpan cmpbp cmpbn ovap ovan ovbp ovbn
+ vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db t1p t1n t2p t2n rs rsb nr nrb
+ ditherap ditherapb ditheran ditheranb ditherbp ditherbpb ditherbn ditherbnb vdd 0 divider_sc

* the quantizers' and overload detectors' inputs: 28 to 29 fF each, driven differentially, from .ac of the
* comparator at tt
ccmpap cmpap 0 29f
ccmpan cmpan 0 29f
ccmpbp cmpbp 0 29f
ccmpbn cmpbn 0 29f
covap ovap 0 29f
covan ovan 0 29f
covbp ovbp 0 29f
covbn ovbn 0 29f

* charge meters, 1 V per pC, differential: p side less n side
fqrefp 0 qref vqrefp 1
fqrefn qref 0 vqrefn 1
cqref qref 0 1p
rqref qref 0 1e15
fqinp 0 qin vqinp 1
fqinn qin 0 vqinn 1
cqin qin 0 1p
rqin qin 0 1e15
fqvg1p 0 qvg1 vvg1p 1
fqvg1n qvg1 0 vvg1n 1
cqvg1 qvg1 0 1p
rqvg1 qvg1 0 1e15
fqvg2p 0 qvg2 vvg2p 1
fqvg2n qvg2 0 vvg2n 1
cqvg2 qvg2 0 1p
rqvg2 qvg2 0 1e15
fqo1p 0 qo1 vo1p 1
fqo1n qo1 0 vo1n 1
cqo1 qo1 0 1p
rqo1 qo1 0 1e15
fqo2p 0 qo2 vo2p 1
fqo2n qo2 0 vo2n 1
cqo2 qo2 0 1p
rqo2 qo2 0 1e15

* a unit of the kit at the run's corner, charged to 1 V, 1 V per pC
vcap capin 0 pwl(0 0 1u 1)
vcu capin cua 0
xcu cua 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
fcu 0 qcu vcu 1
ccu qcu 0 1p
rcu qcu 0 1e15

* The meters start empty: off-switch leakage through 1e15 Ohm would set them far from zero at the operating point.
.ic v(qref)=0 v(qin)=0 v(qvg1)=0 v(qvg2)=0 v(qo1)=0 v(qo2)=0 v(qcu)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(qref) v(qin) v(qvg1) v(qvg2) v(qo1) v(qo2) v(qcu) v(p1) v(p2) v(p1d) v(p2d) v(vdd)

* zero, y alone and x alone, 10.5 cycles each from the clock's first edge; the post step takes y and x of 0.1 V
let stop = 11/256e3
set record = zero
foreach point 0 1 2
  if $point = 1
    alterparam y=0.1
    reset
    set record = y
  end
  if $point = 2
    alterparam y=0
    alterparam x=0.1
    reset
    set record = x
  end
  tran 10n $&stop 0 20n
  let q_ref = v(qref)*1e-12
  let q_in = v(qin)*1e-12
  let q_vg1 = v(qvg1)*1e-12
  let q_vg2 = v(qvg2)*1e-12
  let q_o1 = v(qo1)*1e-12
  let q_o2 = v(qo2)*1e-12
  let q_cu = v(qcu)*1e-12
  wrdata {$record}.txt q_ref q_in q_vg1 q_vg2 q_o1 q_o2 q_cu v(p1) v(p2) v(p1d) v(p2d) v(vdd)
end
.endc
.end
