# Comparator decisions lost at the p2 edge

## Symptom

The divider at +0.5 read a density of +0.539 at ss_cold in the clean-clone CI run of commit 795bbf2. A rerun of the same bench at ss_cold with the integrator outputs saved showed v2 at 0.70 V once, against 0.24 V in the bit-true loop at the same DC ratio, and rectifier mode for about 40 cycles after it. The note "Rectifier mode in the divider at ss_cold" took the large v2 for a property of the loop and planned a higher overload threshold.

## Cause

The comparators made wrong decisions. Reading the adder's sign from the saved integrator outputs (x:v1:v2 = 3:15:24, the dither at most 0.8 of those units), 7 of about 790 decisions with a clear sign went against it over 512 cycles, all of them a 1 returned as 0; the cascade after the one in cycle 395 drove v2 to 0.70 V and over the threshold. A 64-cycle run at ss_cold with the comparator's nodes saved reproduced two of them (cycles 51 and 63): the preamp's output stood at 1.62 V with 55 mV at the adder, the master latch took the 1 as p1b rose, and 50 ns later, in the one 10 ns time step that took the p2 edge, the master latch and then the slave flipped to 0 while the master's input switch was off. The latch was static, with feedback gates, so a coarse step offered Newton a second consistent state. The 100 fF latch loads of the note "Divider bench read the wrong bit density at tt" had made it rarer but not impossible. At reltol 1e-4 and trtol 1 the first cut had shown no such decision, so this is an artefact of the CI solver settings acting on a bistable node, not a circuit fault, but the density row is read with those settings.

## Fix

The master and slave are dynamic now: each holds its bit as charge on 100 fF for half a cycle, with no feedback gate, so there is no second state to flip to. The 64-cycle ss_cold run then made no decision against a clear adder sign. With the kit's lvt transmission gates as hold switches the slave lost a held 1 within 2 us at ff_hot (the comparator bench's decision time read 6552 ns there), so the hold switches are standard-Vt devices of L 0.5 um. The comparator bench now also reads each bit 100 ns before the next decision. The divider bench saves the adder nodes, and benches/measure.py counts every decision that goes against its adder's sign by more than 2 mV as wrong_decisions_pos and wrong_decisions_neg. The overload threshold stays at 7/4 of VCM less VCMI.
