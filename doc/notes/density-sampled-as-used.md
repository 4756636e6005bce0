# Time-averaged bits misread the divider density

## Symptom

At ss_cold the divider testbench printed a density of +0.409 for a 64-cycle window at +0.5, while the bits taken at the moments when they steer the transfers averaged +0.508 over the same window.

## Cause

The testbench took the density as the time average of d1 and d2. A comparator's slave latch can flip in the simulation at the clock edge where it closes, which is the start of the phase after its bit has been used. The wrong level then lasts for one phase and counts in a time average, although no transfer sees it.

## Fix

The testbench writes d1, d2 and the supply, and benches/measure.py samples each bit in the middle of the phase that it steers: d1 in the middle of the next p2 and d2 in the middle of the next p1, over 512 cycles from the first decision after rst.
