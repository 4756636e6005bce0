# Channel routing of the drawn core loads the reference plates

## Symptom

The first drawing of divider_sc (layout/divider_sc.py, commit d34c019) passes Magic and KLayout DRC and
netgen LVS in signoff/divider_sc.toml. Its capacitance extraction (Magic, as signoff extracts it for the
benches) puts these parasitics on the reference branches, beside their 20 MIM units of about 1.06 pF:

| node | to vss | to its own bottom plate | to the other copy's nodes |
|---|---|---|---|
| r1apt (copy A, p) | 132 fF | 160 fF | 19 fF |
| r1ant (copy A, n) | 185 fF | 205 fF | 21 fF |
| r1bpt (copy B, p) | 133 fF | 162 fF | 19 fF |
| r1bnt (copy B, n) | 183 fF | 207 fF | 21 fF |

The design review holds the y-side parasitic under 1.6 % of cL (DR15), about 17 fF a plate. These are
12 to 17 % of cL to vss, which the reading would lose as C_par/(2 cL), and 15 to 20 % added to the
reference capacitor itself, unequal between the p and n sides, which moves K and the bit density.
The extraction was read from the netlist that `signoff run signoff/divider_sc.toml` wrote; no bench was
run on it. A clean-clone CI run with the extracted core in the divider benches was started and stopped
once these figures were read.

## Cause

The array routes every unit to straight met3 tracks in a channel between each pair of rows. Each branch
has a track in every channel where it has units, across the whole array width (218 um), with its top and
bottom tracks side by side and vss shield tracks beside them. The twenty reference units of a branch are
spread over the array for the common centroid, so each reference plate carries ten or more full-width
tracks next to its own bottom plate and to vss. The met4 pad over each unit's met3 plate adds about
2.25 fF a unit between the plates.

## Fix

Partly made, in two steps, each checked by `signoff run signoff/divider_sc.toml` (DRC and LVS pass) and read
from its extraction; no bench was run on either.

1. The 80 reference units left the channel-routed array for an array of their own beside their switches:
   one column a net, mirrored so that every branch's centroid is the array's centre, a met4 strap over each
   column's units alone, taken straight up to a short band of met3 tracks under its two tgates, and the
   bottom plates on buses on the other side. Each reference top plate then carried 14 to 18 fF besides its
   own capacitor.
2. The int1 input units (4 a branch) joined that array, so that K = 5 is set by units of one array, with
   the same short routes. The input branches' parasitic between their plates fell from 95 to 97 fF to
   3.4 fF each, equal in all four, and their virtual-ground side from 233 to 238 fF in all to 40 to 41 fF.
   The wider array lengthens the band, so each reference top plate now carries 31 to 33 fF besides its
   own bottom plate (11 to 14 fF to vss), within 1.2 fF of each other, and 16.8 to 18.5 fF between its
   plates. The core is 436 x 629 um.

Extraction of the drawing in the tree, in fF besides the MIM devices:

| node | to vss | to its own other plate | to other nets | total |
|---|---|---|---|---|
| r1apt | 14.3 | 18.5 | 16.4 | 49.2 |
| r1ant | 11.2 | 16.8 | 21.5 | 49.5 |
| r1bpt | 10.8 | 16.8 | 20.7 | 48.2 |
| r1bnt | 13.1 | 16.8 | 19.5 | 49.3 |
| s1apr | 15.8 | 3.4 | 20.8 | 40.0 |
| s1bnr | 14.2 | 3.4 | 22.6 | 40.2 |
| vg1p | 222.4 | 212.0 (to o1n) | 110.8 | 545.2 |

The y side was still about twice its budget (31 to 33 fF against 17 fF, 3 % of cL against 1.6 %), so the
benches kept the schematic core at that point.

3. The band went. Each net of the reference array now has one column of its own (20 reference units, or
   the 4 input units in the middle rows), and its tgates sit in the switch row straight above that
   column, so that the top plate is one met4 strap up the column to a short met3 piece under its tgates.
   The columns are mirrored about the centre, which puts every branch's centroid at the array's centre,
   and every reference column has a column with units in the middle rows on either side (the centre
   column holds dummy units there for that reason). The tgates' ctl nets drop to the lower channel left
   of the bottom plates' risers. Each reference top plate then carried 26.3 fF, all four within 0.1 fF.
4. The dither plates joined the reference array. The core's own row (bench core) read the extracted core
   at 150 units against the ideal 118.9, and the cause was the adders' dither plates: they face y as the
   reference does, and in the channel-routed main array each carried 285 fF of tracks and spines (204 fF
   of it to vss once the main array's branches were shielded), so the dither took about 9 units of y's
   charge where 3.78 are meant. Each dither plate (4 units) now has a column in the middle rows of the
   reference array with its three tgates above it, and carries 13.6 fF.
5. A met4 strap of 0.33 um in place of 0.4 um over the reference columns lowered the 16.9 fF between the
   plates by 0.7 fF, too little to keep, so the strap stays at 0.4 um.
6. The steering bits left the bottom plates. The divider bench on the extracted core read the density
   1.2 to 1.6 % low in magnitude and the converter read 1.3 to 2.7 % low, because the ctl stubs of the
   reference plates' nswitches (t1p, t1n, t2p, t2n) crossed every bottom-plate track of the lower
   channel and put 1 to 3.6 fF of the steering bits on each bottom plate, a charge into int1 that follows
   the bit. The core bench takes charge per volt of y and does not see it. Those nswitches now take
   their ctl nets on local tracks under the row, which leaves 0.25 to 0.86 fF.

Steps 3 to 5 are the attempts on the core's own row (core_gain); step 6 does not move it.

Extraction of the drawing in the tree, in fF besides the MIM devices:

| node | to vss | to its own other plate | to other nets | total |
|---|---|---|---|---|
| r1apt | 14.3 | 18.5 | 16.4 | 49.2 |
| r1ant | 11.2 | 16.8 | 21.5 | 49.5 |
| r1bpt | 10.8 | 16.8 | 20.7 | 48.2 |
| r1bnt | 13.1 | 16.8 | 19.5 | 49.3 |
| s1apr | 15.8 | 3.4 | 20.8 | 40.0 |
| s1bnr | 14.2 | 3.4 | 22.6 | 40.2 |
| vg1p | 222.4 | 212.0 (to o1n) | 110.8 | 545.2 |

The y side was still about twice its budget (31 to 33 fF against 17 fF, 3 % of cL against 1.6 %), so the
benches kept the schematic core at that point.

3. The band went. Each net of the reference array now has one column of its own (20 reference units, or
   the 4 input units in the middle rows), and its tgates sit in the switch row straight above that
   column, so that the top plate is one met4 strap up the column to a short met3 piece under its tgates.
   The columns are mirrored about the centre, which puts every branch's centroid at the array's centre,
   and every reference column has a column with units in the middle rows on either side (the centre
   column holds dummy units there for that reason). The tgates' ctl nets drop to the lower channel left
   of the bottom plates' risers. Each reference top plate then carried 26.3 fF, all four within 0.1 fF.
4. The dither plates joined the reference array. The core's own row (bench core) read the extracted core
   at 150 units against the ideal 118.9, and the cause was the adders' dither plates: they face y as the
   reference does, and in the channel-routed main array each carried 285 fF of tracks and spines (204 fF
   of it to vss once the main array's branches were shielded), so the dither took about 9 units of y's
   charge where 3.78 are meant. Each dither plate (4 units) now has a column in the middle rows of the
   reference array with its three tgates above it, and carries 13.6 fF.
5. A met4 strap of 0.33 um in place of 0.4 um over the reference columns lowered the 16.9 fF between the
   plates by 0.7 fF, too little to keep, so the strap stays at 0.4 um.

Extraction of the drawing in the tree (`signoff run signoff/divider_sc.toml`, DRC and LVS pass), in fF
besides the MIM devices:

| node | to vss | to its own other plate | to other nets | total |
|---|---|---|---|---|
| r1apt | 5.7 | 16.9 | 4.7 | 27.3 |
| r1ant | 5.8 | 16.9 | 4.4 | 27.1 |
| r1bpt | 7.0 | 16.9 | 3.5 | 27.4 |
| r1bnt | 7.1 | 16.9 | 3.4 | 27.4 |
| aadp | 4.0 | 3.3 | 6.3 | 13.6 |
| abdp | 4.0 | 3.3 | 6.3 | 13.6 |

Each reference plate's fixed load is 27.3 fF, against about 30 fF that the plan asked for and 49 fF in the
previous drawing. The 16.9 fF between its plates is 0.85 fF a unit, the same share as the input units'
3.3 fF for 4, so that it moves K by under 0.01 %.

## What is left

The core bench (signoff/divider_sc.toml, extracted core) balances at 122.77, 123.67 and 124.34 units at
ss_cold, tt and ff_hot. About 48 fF a plate of wiring, junctions and the 17 fF between the reference
plates does not follow the MIM, whose unit the same bench reads at 61.3, 53.0 and 45.5 fF (+16 % and -14 %,
against the plan's +12 and -11 %), so the balance spreads by 1.27 % and the reading by 0.63 %. No whole or
half unit of cM puts all three corners within the 0.25 % of the gain budget. With the DAC at 124 units,
the tt balance rounded, the core's row read -0.17 to +0.52 % (commit bd231db). The converter benches now
simulate the extraction with the DAC at 125 units, which centre the converter's readings; against them the
core's row reads +0.33 to +0.92 % (note "The extracted core in the converter benches"). What would still close it: less fixed
load a plate (larger units for the reference array, whose wiring would then be a smaller share), or a DAC
drawn with the same unit, whose 0.85 fF a unit between its plates would then follow the reference's.
