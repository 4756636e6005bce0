# Crest grid attempts

## Symptom

On the fair crest grid of the section Verification of the architecture (fourteen shapes besides the sine, five levels, the coherent 1 kHz tone and six tones over 990 to 1010 Hz, four phases over one sample, four start states of the dither register, 4 s windows), the bit-true loop of the previous cut (adder 3:15:24, Cd 4 Cu, int1 over 30 Cu, int2 5 over 16 Cu) read up to +0.162 % FS from the sine at 200 mVrms, matched, from two start states, and its halves differed by up to 0.30 % FS. That misses the plan's 0.1 % FS target for the ideal loop. Its v1 peaked at 0.63 V and v2 at 0.81 V, over the plan's swing of 0.3 V a side and over the overload threshold of every corner (0.634 V at ss_cold), so full scale entered rectifier mode in 0.03 % of the steps. All figures here come from the bit-true loop, run by `make loop` (doc/loop_choice.rst, section Attempts, two start states a row unless stated).

## Cause

The error of a reading is the sum over the window of the loop's residue `r = v1/(a1 K y)` times the input's change at each step. For the sharp crest-factor-3 pulses the mean of `r` at the edges stays within its noise, so the error is mostly the random part: in exploratory runs of the same bit-true loop (not kept in the study) the residue's rms was about 0.9 of a bit with Cd of 4 Cu and about 0.7 with no dither, near the floor of a one-bit loop, which gives one sigma of about 0.05 % FS for the doublet in a 4 s window. The halves of the study's windows, which differ by up to 0.3 % FS, show the same scatter. The worst of several thousand rows lies near four sigma, 0.15 to 0.2 % FS, so no choice of weights brings the second-order one-bit loop at 512 kS/s to 0.1 % FS over 4 s windows. The systematic part is small where the ratios are right: the mean deviation of the 30 kHz shapes follows Cd/wx (+0.17 % FS at 2, within 0.03 % FS at 1.33), and the coherent square reads +0.056 % FS with wx/w1 of 3/17.

## Attempts

1. Dither size and adder weights, integers on the unit grid, nine loops. Cd 3 Cu with 2:12:16 read +0.193 % FS (v1 0.49 V, v2 0.59 V); Cd 3 with 2:13:16, 2:13:17 and 2:14:18 read +0.191, +0.231 and +0.279 % FS; Cd 4 with 2:13:17 read +0.476 % FS, with 3:18:24 +0.242 % FS, with 3:20:26 +0.286 % FS; Cd 5 with 3:19:26 +0.346 % FS. The off-grid wx of 2.2 against Cd 3 nulls the 30 kHz bias and read +0.155 % FS. No rectifier mode in any of them at tt.
2. The dither's spectrum. A new bit every phase from one stage read +0.237 % FS (Cd 3, 2:12:16) and +0.196 % FS (the previous loop); an independent register (x^15 + x^4 + 1) for copy B read +0.224 % FS and +0.176 % FS. The source of the dither moves the worst case by less than the window's own scatter, so the dither's source stays as it is and the loop keeps its architecture.
3. The integrators' scaling at the previous loop's NTF and ratios. Scaling int2 alone (4 over 16 Cu, w2 30) read +0.196 % FS with v2 at 0.76 V. Scaling both: int1 over 32 Cu with int2 2 over 9 (w1 16, w2 36) read +0.160 % FS with v2 at 0.65 V; int1 over 34 Cu with int2 2 over 10 (w1 17, w2 42) +0.143 % FS with v2 at 0.55 V; with int2 2 over 11 (w2 46) +0.150 % FS with v1 at 0.53 V and v2 at 0.50 V. Loops of the smaller adder family (Cd 3, wx 2) with their integrators scaled read +0.184 and +0.241 % FS.

## Fix

The loop keeps the previous NTF, (1 - 1.333 z^-1 + 0.663 z^-2), its input-to-v1 ratio and its dither-to-input ratio, and both integrators are scaled into headroom: int1 integrates on 34 Cu, int2 takes 2 Cu over 11 Cu, and the adder is 3:17:46 with Cd 4 Cu. On the whole grid, matched, it reads +0.150 % FS at worst (doublet, 200 mVrms, 1000.06 Hz) with halves up to 0.31 % FS, v1 at 0.53 V and v2 at 0.50 V, and no rectifier mode at any corner's threshold. Over the 20 mismatch draws of the coherent cases it reads +0.225 % FS (doublet), over the limit, and the five draws at the two worst tones read up to +0.153 % FS. The crest row stays in `signoff/pending` with that figure.

The chosen loop was checked over the range that the drawing can give. With int1's coefficient from the schematic's value down to 15 % less it read +0.137 to +0.199 % FS, and with each adder weight 3 % either way +0.157 to +0.202 % FS, with v2 up to 0.58 V (section Sensitivity to the drawing).

The adder grows from 48 to 72 Cu a copy and the core from 436 to 518 units; its MIM array is 20 by 22 inner units with 2 spare.

## A gain term found on the way

Copy B's dither bit is copy A's bit of the next cycle, so A's dither sign correlates with the v1 and v2 that B's decision left in the adder, and the dither capacitor takes a little more than Cd (1 - Cd/total) from the averaging pins. The sine then reads 0.18 % low against a loop whose copy B has a register of its own (tests/test_loop.py measures it). The circuit has the same coupling, so the drawn core's cL_eff row carries it, and the final cM takes it in with the rest of the gain budget.
