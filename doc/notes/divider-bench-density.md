# Divider bench read the wrong bit density at tt

## Symptom

The first cut's divider testbench read a density of +0.002 where +0.5 was set at tt (density_error 0.498), while the divider at -0.5 read -0.500 and the same divider inside the converter met its reading row. The two dividers of the bench differ in their bias (the bias block's legs for one, ideal current sources for the other) and in the sign of their initial conditions.

## Cause

The comparator's master-slave latch flipped on the clock edge whenever its decision stayed at 1, and the bench's solver settings let it happen. With .option method=gear reltol=2e-3 trtol=20 and a 100 ns maximum step, ngspice stepped across the p1b edge in one 2 ns step. In that step both latches changed state together although the preamp still held the master's input at 1.8 V. A decision of 0 followed by 0, or a change of decision, was taken correctly. Short runs of 64 cycles showed the following, at tt unless marked:

| run of the first cut, 64 cycles | density at +0.5 | density at -0.5 | decisions against the comparator input's sign (+0.5) | cycles in rectifier mode |
|---|---|---|---|---|
| as committed | +0.015 | -0.484 | | |
| without the initial conditions | -0.0001 | -0.4997 | 31 of 63 | 48 (at +0.5) |
| biasing of the two dividers swapped | -0.0001 | -0.5001 | | |
| ideal sources on the overload comparators | +0.0005 | -0.5076 | | |
| default trtol, reltol 2e-3 | +0.889 | +0.146 | | |
| reltol 1e-4, trtol 1 | +0.469 | -0.500 | 0 of 55 | 0 |
| ss_cold, without the initial conditions | +0.469 | -0.797 | 0 of 56 | 40 (at -0.5) |
| ss_cold, reltol 1e-4, trtol 1 | +0.500 | -0.500 | 0 of 56 | 0 |

Neither the bias legs nor the initial conditions matter. At +0.5 three decisions in four are 1, so every repeated 1 came out as 0, the bits alternated, the second integrator ran into its overload threshold within four cycles, and the rectifier mode fired again about every 24 cycles. At -0.5 the repeats are 0, which the latch held. Inside the converter the same wrong bit steers both the multiplying DAC and the reference, which most likely kept the ratio of the two charge sums, and so the reading, right.

At ss_cold the overload detectors, which are the same comparator cell, fired falsely instead. In a 64-cycle run with the bench's settings the divider at -0.5 entered rectifier mode in cycle 26 with v2 at +0.05 V, a tenth of the detectors' threshold, and stayed there for 40 of the 63 cycles, while the quantizer at +0.5 made no decision against its input. Rectifier mode pushes the density towards plus or minus 1, which matches the first cut's 512-cycle densities of +0.573 and -0.578.

## Fix

Each latch node of the comparator (master, its complement, slave and its complement) carries a 100 fF load. The load gives the node enough charge to keep its state through a coarse step. With 20 fF the double-sampled converter still lost a repeated 1 of comparator B at a p2b edge (its input at +12.8 mV), and without any load comparator B sat at its metastable point from the first p2 on. With 100 fF, the decisions of both comparators in a start-up run and in a converter run at tt matched the sign of their adder nodes at the end of every phase (checked on saved waveforms). The divider testbench also takes one divider a run, so that the two ratios run side by side.

The loads made the lost decisions rarer but not impossible: at ss_cold the divider still lost 7 of about 790 clear decisions over 512 cycles, and the latch is dynamic now (note "Comparator decisions lost at the p2 edge"). The divider testbench counts the bits against their adder's sign since then; a latch clocked from non-overlapping phases is not built.
