# Dither register took a wrong bit at ff_hot

## Symptom

The prbs bench read 7 wrong bits of 80 at ff_hot and none at tt or ss_cold. Each time the register took a 1 into stage 1 one cycle before the feedback called for it.

## Cause

Stage 1's master node is dynamic through p1 and is seeded to 1 by a PMOS to vdd. With the pass and reset devices at the minimum length of 0.15 um, that PMOS leaked about 1 nA at ff, 1.98 V and 70 C, so a held 0 rose to 0.72 V in every p1, and to 1.1 V once the feedback input went high. The slave, which is transparent in the same phase, then took the wrong level.

## Fix

The pass devices are L 0.3 and the reset devices L 1, all regular Vt. The bench reads no wrong bit at ff_hot and prints the rise of that node (hold_rise_mv) beside the droop of a held 1 (hold_droop_mv).
