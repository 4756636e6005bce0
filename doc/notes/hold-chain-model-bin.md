# No operating point at ss_cold

## Symptom

All three long benches failed at ss_cold before the first time point with "Transient op failed".

## Cause

The rectifier hold's discharge chain used nfet_01v8 at W 0.42, L 20. That size falls in a model bin whose Pclm is negative at the ss corner, which ngspice reports as a fatal parameter error deep in its output.

## Fix

Ten devices of W 0.42, L 15, which are valid at every corner. The long benches also start from power-up now: the supply ramps over 1 us with uic, and rst covers the settling.
