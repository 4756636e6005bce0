# The CI solver settings read the converter about 0.6 % low

## Symptom

The converter's reading was checked once against a run at reltol 1e-4, as the kit notes ask. Over the same window, 16 cycles of pre-roll and then 128 cycles (half a period of the 1 kHz input, so the window's rms is the sine's), at tt on the schematic with the dynamic comparator latch:

| settings | reading error over the 128 cycles | wall time |
|---|---|---|
| CI: .option klu method=gear reltol=2e-3 trtol=20 | +0.217 % | 299 s (alone) |
| reltol=1e-4, trtol=20, otherwise the same | +0.818 % | 4921 s (with 13 other ngspice on 8 cores) |

The tight run reads 0.60 % higher. Both were run with `signoff sim` from a private configuration (decks build/rt/conv128_loose.sp and conv128_r4.sp, made from benches/converter.sp with a shorter tran and power window).

## Cause

Not quantisation: in the bit-true loop at 100 mVrms, 196 windows of 128 cycles read with a standard deviation of 0.060 % (extremes -0.17 % and +0.19 %), ten times less than the difference. So the loose tolerance itself moves the charge sums: most likely the charge of the switch edges and of the choppers, which the coarse steps integrate with a relative error near reltol. A 16-cycle run at reltol 1e-4 with the default trtol took 12 minutes before it was stopped, and one with trtol=20 took 931 s under load against about 50 s for the CI settings, so a 512-cycle run at reltol 1e-4 (about 3 hours alone) was not made.

## Fix

None in the circuit. The reading rows are judged with the CI settings. On the extracted core with the multiplying DAC at 125 units (clean-clone CI of b37cc77, 512 cycles) they read -0.276 %, +0.143 % and -0.724 % at tt, ss_cold and ff_hot. Were the bias 0.60 % at every corner and over 512 cycles, the tight readings would lie near +0.32 %, +0.74 % and -0.12 %. That is inside the reading rows' 1 %, but at ss_cold outside the 0.5 % of the gain error row. The extrapolation is not measured, and no pair of runs was made at ss_cold.

So the README gives the reading figures as readings under the CI settings, not as the converter's gain, and the gain error row in `signoff/pending` says that it may already be missed at ss_cold. The page "Reading error budget" names the solver's share.
