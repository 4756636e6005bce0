# Start-up at 10 mVrms fails in half the mismatch samples

## Symptom

Bench startup_mismatch (row startup_mismatch, six samples of the kit's mismatch at tt, 128 cycles after the reset at 10 mVrms) read drive ratios of 0.624, 0.230, 0.395, 0.698, 0.098 and 0.727 for samples 1 to 6, against 0.5. The same bench without mismatch reads 0.785, and the test elements that measure the offsets change that figure by less than 0.0001. Run with `signoff sim` on the schematic, with the dynamic comparator latch.

## What the samples gave

| sample | comparator A (mV) | comparator B (mV) | int1 OTA (mV) | int2 OTA (mV) | filter OTA (mV) | drive ratio |
|---|---|---|---|---|---|---|
| 1 | +0.86 | -0.21 | -5.29 | +5.40 | +0.09 | 0.624 |
| 2 | +0.05 | -0.95 | +3.33 | -1.60 | -0.32 | 0.230 |
| 3 | -0.85 | +0.18 | -1.84 | -6.76 | +2.28 | 0.395 |
| 4 | +0.34 | -2.03 | -3.28 | +2.74 | +1.91 | 0.698 |
| 5 | -3.72 | +2.02 | -2.14 | +1.37 | +3.16 | 0.098 |
| 6 | -1.50 | -1.17 | -4.64 | -4.00 | +4.03 | 0.727 |

Each offset is the differential input at which the block balances in the same run and sample: the comparators' preamp outputs cross mid-supply on a slow ramp, and each OTA is held by an ideal servo at a zero differential output, before the start-up transient with the test switches open.

## Cause

Not found. No single offset orders the samples: the worst sample has the largest comparator offsets, of opposite signs in the two copies, but the second worst has small comparator offsets. The bit-true loop had predicted drive ratios from 0.42 to 0.99 with a 7 mV comparator offset of either sign over 512 steps (Loop choice), so the start-up from y = 0 is known to be marginal at 10 mVrms; the rectifier-mode hold, the overload detectors' own offsets, which this bench does not measure, and the OTA offsets in normal mode are the candidates.

## Fix

None yet. The row stays listed in signoff/pending with these figures.
