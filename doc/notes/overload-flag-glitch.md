# Rectifier mode entered at ss_cold without an overload

## Symptom

The double-sampled divider testbench read densities of +0.863 and -0.688 at ss_cold, where +0.5 and -0.5 were set. A 64-cycle run showed the divider at +0.5 entering rectifier mode in cycle 69 with v2 at 0.18 V differential and both detector inputs at about -0.2 V, far below the 0.63 V threshold at 1.62 V.

## Cause

The overload comparator's output flipped to 1 at the start of p2, when its slave latch closes, and stayed wrong for the whole of p2. The flip is the latch artefact of the note "Divider bench read the wrong bit density at tt", at the other clock edge, and the 1 uA detector comparators are the slowest of the cell's four instances. The flag went straight to the hold's charging device, so any wrong level at any time set rectifier mode for about 20 cycles.

## Fix

The flag is gated with p1 before it reaches the hold. The detectors decide at the end of p2, and their outputs are read only during the following p1, well away from either edge of their clock. The same 64-cycle run at ss_cold then stayed out of rectifier mode.
