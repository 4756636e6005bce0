# Tracks side by side put parasitic capacitance across the main array's branches

## Symptom

`make coefficients` on the first extraction of the narrowed drawing gave the loop as drawn: int2's
coefficient 1.51 times the chosen loop's, the adder's x weight 1.39 times its share and the dither's 1.27
times. The bit-true loop with those capacitors read the crest grid's 200 mVrms rows at +1.136 % FS with v2
peaking at 1.05 V, against +0.150 % FS and 0.50 V for the chosen loop (runs of the sensitivity rows,
7 tones, 4 phases, 2 start states).

## Cause

The main array routes every unit to straight met3 tracks in the channels between its rows and joins them
on met4 spines left of the array, with a branch's top and bottom tracks, and its two spines, side by side
0.3 um apart. Over a full channel and the array's height that is 1.7 to 3.6 units of capacitance across
every branch's plates: 94 fF across int2's 2-unit input branch (s2apl to s2apr), about 90 fF across the
adder's 3-unit x branch, 148 fF across int2's 11-unit integrating capacitor and 191 fF across int1's
34 units. Small branches gain the most in ratio. Shielding the integrating branches alone made it worse
(+1.98 % FS), because it lowered int2's integrating capacitance and left its input's.

## Fix

1. Every branch of the main array gets a vss track between its two tracks in each channel and a vss spine
   between its two spines (`mim.array(..., shielded=...)`). What was across the plates is now to vss on
   either plate, where it moves no charge into an integrator. The core is 378 x 717 um with the shields.
2. int2 integrates on 12 units once the converter benches take the extraction. The drawing still puts
   0.37 units across int2's input plates and 0.7 across its integrating capacitor (the unit's own 2.2 fF
   between its met4 pad and its bottom plate, which every main-array unit has), so with 12 units a2 reads
   2.34/12.73, 1.01 to 1.03 times the chosen 2/11 (commit e9c243b). While the benches keep the schematic
   core the cell keeps 11 units, and the drawn a2 reads 1.10 to 1.12 times.
3. The dither plates left the main array for the reference array (note "Channel routing of the drawn
   core loads the reference plates").

The extraction with 12 units gave int1's coefficient 0.965 of the chosen loop's, int2's 1.009 to 1.028,
and the adder's shares 1.027 (x), 1.003 (v1), 1.000 (v2) and 0.969 (dither), from `make coefficients`;
the drawing in the tree (11 units) gives int2's 1.100 to 1.122 and the same shares. Both lie outside the
range that the sensitivity table was run over (int2 at its chosen value alone, the weights within 3 %), so
the loop study runs the drawn core's own capacitors as the last row of that table (Loop choice, section
Sensitivity to the drawing).

That row read -0.130 % FS with v2 peaking at 0.49 V on the 12-unit extraction, and +0.212 % FS with v2 at
0.72 V on the 11-unit one (`make loop` on each, bit-true loop), within the 0.2 % FS of the crest row only with
12 units, which is why int2 returns to 12 units with the extracted core.
