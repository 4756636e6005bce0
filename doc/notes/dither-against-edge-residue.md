# Dither against edge residue

## Symptom

The double-sampled bit-true loop with the first cut's adder (1:6:6, int1 24 Cu, int2 4 over 8 Cu) and no dither read the square and the pulse at 200 mVrms up to +0.17 % FS from the sine with non-coherent inputs near 1 kHz. With 5 mismatch draws the coherent 1 kHz square read up to +0.21 % FS (1 s windows, 4 input phases, 8 for the draws). A binary y-scaled dither on the same adder made it worse. With Cd of 1 Cu and 2 Cu, v2 reached 0.61 V and 0.73 V, rectifier mode ran in 0.05 % and 1.9 % of the full-scale steps, and the pulses read up to +1.9 % FS high.

## Cause

The edge residue of the note "Edge residue in the multiplier" locks to the input when the loop repeats its pattern, and a dither breaks the pattern. Two side effects came with it. The larger swings crossed the overload threshold of max(0.1 V, 0.5 K y) of the first study, so the comparator decided on x alone for 32 cycles at a time and the product read the rectified mean. With the threshold moved out of the way, the 30 kHz pulse still read high by about +0.16 % FS per Cu of Cd (+0.62 % FS at 4 Cu). The dither lowers the comparator's effective gain, so the input weight of the adder no longer cancels the input in v1. v1 then carries part of x, and the edge sum gets a systematic part.

## Fix

The input weight was raised against the dither. For Cd/wx of 1.33 an adder of 1.5:6:6 took the 30 kHz pulse bias from +0.32 % FS (1:6:6, Cd 2 Cu) to +0.06 % FS in 0.25 s runs, and the loop was rescaled to whole units as 3:15:24 with Cd of 4 Cu, int1 at 30 Cu and int2 at 5 over 16 Cu, which gives the same NTF with both swings near 0.5 V. The overload threshold was raised to 0.69 V, so full scale stays out of rectifier mode, and the dither capacitor leaves the adder in rectifier mode together with v1 and v2, because with it connected a 7 mV comparator offset cut the start-up drive at 2 and 10 mVrms to about 0.2.

A uniform dither of 0.2 of the quantizer step did not help at the chosen weights (bias -0.17 % FS, mismatch draws up to +0.36 % FS), and Cd of 6 Cu overshoots the bias. Taking copy B's bit from stage 14 instead of stage 8 brought the worst mismatch draw from +0.20 to +0.14 % FS in the 1 s sweep.

What remains is the random part of the edge residue, which the dither spreads but does not remove, so the worst phase falls only slowly with the window (about 0.2 % FS at 0.25 s, about 0.13 % FS at 1 s). The ideal loop misses the 0.1 % FS share of the budget, and the figures are in the generated loop choice page. Options not yet run are a dither with its spectrum shaped away from the signal band and longer reading windows.
