# Overload detectors fired at random

## Symptom

The two overload detectors, dynamic latches on passive adders at int2's output, flagged overload in cycles where v2 was far below the 0.5 V threshold, which held rectifier mode on.

## Cause

The latches regenerated straight from floating capacitive nodes with the converter's coarse time steps, which is the failure of the comparator note above. Kickback onto the floating adder nodes added to it.

## Fix

Each detector is now a comparator cell biased from its own 1 uA leg of the bias block. The rst input also clears the rectifier hold, so a start from the rails cannot carry the hold past the reset.
