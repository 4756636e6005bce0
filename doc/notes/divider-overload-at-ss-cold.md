# Rectifier mode in the divider at ss_cold

## Symptom

In the clean-clone CI run the divider at +0.5 read a density of +0.539 at ss_cold over 512 cycles, against +0.500 at tt and ff_hot. Split into blocks of 64 cycles, every block read +0.500 except the seventh, which read +0.81.

## Cause

The divider entered rectifier mode in cycle 399 and spent about 40 cycles in it (7.7 % of the window), while the comparator decided on x alone. Before that, v2 reached 0.70 V differential, above the detectors' threshold of 7/4 of VCM less VCMI, which is 0.62 V at 1.62 V. This was read from a saved run of the +0.5 divider at ss_cold with the CI settings.

The first reading of it, that a DC ratio of 0.5 swings v2 that far as a tonal input with the dither, was wrong: the bit-true loop at the same ratio, y held at 0.2 V, peaks at 0.24 V over 200,000 steps. The large v2 came from comparator decisions that went against their adder's sign, which the note "Comparator decisions lost at the p2 edge" explains.

## Fix

The comparator's latch is dynamic now (that note). The overload threshold stays at 7/4 of VCM less VCMI, since with the decisions right v2 at the DC ratio of 0.5 peaked at 0.21 V in a 64-cycle run at ss_cold (and at 0.24 V in the bit-true loop), and the divider then read +0.500 and -0.500 at every corner over 512 cycles; a higher threshold was not needed.
