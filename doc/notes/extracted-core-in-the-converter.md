# The extracted core in the converter benches

## Symptom

The clean-clone CI run of commit bd231db simulated the drawn core's extraction in every bench that uses
the divider, with int2 over 12 units and the multiplying DAC at 124 units (K_eff cL_eff of the extracted
core at tt). Against the schematic core (CI run of a7a2948, and the converter on the zero-crossing window,
commit c7563cd) it read:

| figure | row | tt | ss_cold | ff_hot | schematic core (tt, ss_cold, ff_hot) |
|---|---|---|---|---|---|
| bit density error | at most 0.01 | 0.0059 | 0.0059 | 0.0078 | 0, 0, 0.002 |
| reading at 100 mVrms | within 1 % | -0.57 % | -0.19 % | -1.05 % | -0.46, -0.41, -0.57 % |
| start-up drive ratio, 10 mVrms | at least 0.5 | 0.491 | 0.440 | 0.696 | 0.887, 0.570, 0.801 (worst of both levels) |
| start-up drive ratio, 200 mVrms | | 0.979 | 0.984 | 0.980 | |
| start-up with mismatch, six samples at tt | at least 0.5 | 0.384 to 0.751 | | | 0.629 to 0.760 |

The start-up at tt and ss_cold, one mismatch sample and the ff_hot reading miss their rows, so the
converter benches went back to the schematic core.

## Cause

Read from the extraction (`signoff run signoff/divider_sc.toml`), no further bench run:

- Each comparator node (cmpap, cmpan, cmpbp, cmpbn) carries 255 to 285 fF of wiring, 182 to 192 fF of it
  to vss from its tracks, spine and their shields in the main array, against about 5 fF estimated in the
  schematic. In rectifier mode the comparator node holds the x plate alone (3 units, 171 fF), so x reaches
  the comparator at about 0.37 of its value.
- p2 couples 5.0 fF onto cmpan and 2.5 fF onto cmpap, and p1 5.1 fF onto cmpbn and 2.6 fF onto cmpbp. At
  the edge that releases each adder's reset this is an offset of about 10 mV between the comparator's
  inputs, against about 5 mV of signal at the 10 mVrms peak, so the rectifier's decisions follow the offset
  near the input's zero crossings and the drive falls.
- The adders' nodes couple across the copies (57 fF between aapg and abpg, 14 to 31 fF among the comparator
  nodes).
- The steering bits still put 0.25 to 0.86 fF on each bottom plate, unequal between the p and n plates, a
  charge into int1 that follows the bit; it lowers the reading by an estimated 0.1 %, which leaves part of the
  0.42 % by which every corner read below the core bench's prediction unexplained.

## Fix

The adders' x plates moved from the main array into the reference array (`layout/divider_sc.py`), and the
x capacitor was turned round in `cells/divider_sc.spice`: its top plate is now the comparator node and its
bottom plate the x input, which its tgates drive. Each x plate is a column of 3 units in the top rows of the
reference array, a copy's p and n columns side by side between two dummy columns, right of the reference
and input columns. The comparator node is the column's met4 strap, its piece of the band and the a stubs of
its two tgates (the reset to vcm and the nr switch to the adder node), which sit straight above the column;
their ctl nets run on the local tracks under the row, which every a stub of the reference array crosses
alike. The x input rises on met4 beside its column, over the band and the row, to its own track at the top
of the upper channel, crossed by no stub, with vcm's track under it as a shield: the first drawing of this
fix put it next to vg1p's track, 2.46 fF of the x input onto int1's virtual ground.

Extraction of the drawing (`signoff run signoff/divider_sc.toml`, commit d3e4834): each comparator node
carries 6.8 to 6.9 fF besides its own plates, 2.0 fF of it to vss; p2 couples 0.37 and 0.42 fF onto cmpap
and cmpan, and p1 0.55 and 0.50 fF onto cmpbp and cmpbn (2.5 fF unequal before); the comparator nodes of a
copy share 0.33 fF. The x weight reads 3.06 units against 3.23 before, 0.975 of the chosen loop's share
(`make coefficients`). DRC, LVS and extraction pass, and the core's own rows move by less than 0.01 %
(balance 122.77, 123.62 and 124.29 units at ss_cold, tt and ff_hot).

The clean-clone CI run of commit d3e4834 (int2 over 12 units, DAC at 124 units, the extraction in every
bench that uses the divider) read the start-up drive ratio at 0.826 (tt), 0.873 (ss_cold) and 0.909
(ff_hot), the bit density error at 0.0078, 0.0059 and 0.0098, and the reading at -0.633, -0.236 and
-1.142 %. The start-up is mended; the reading at ff_hot still missed its 1 %, since the core's spread over
the corners (1.23 %, note "Channel routing of the drawn core loads the reference plates") adds to the
reading's own. The six start-up runs with mismatch were stopped unfinished after 2 hours of CI (note
"Offset test elements slow the extracted start-up run").

## cM on the extraction

With 124 units every corner read 0.8 to 1.0 % below the core bench's prediction (K_eff cL_eff against cM,
halved for the square root): -0.82 % at tt, -0.75 % at ss_cold and -0.98 % at ff_hot, against about -0.5 %
on the schematic core. The extraction therefore costs about 0.3 to 0.45 % of reading that the core bench does
not see; its cause is not isolated (page "Reading error budget", section On the extracted core). The reading
moves by half of a unit's share, about 0.40 % a unit, so 125 units centre the three corners. `signoff sim`
of the converter on the extraction with 125 units read -0.276 % (tt), +0.143 % (ss_cold) and -0.724 %
(ff_hot), with 408 uW at tt, and the converter benches keep the extraction.

Before this fix, a drawing that was tried and not kept moved the adders' x plates into the reference array (a column each
under their two tgates) and turned the nr tgates round so that the comparator nodes run in the lower
channel alone. Its extraction (no bench run; Magic DRC found three errors that were not mended) put 67 to
69 fF on each comparator node, 19 to 33 fF of it to vss, but p2 still coupled 4.8 and 6.9 fF onto cmpap and
cmpan and p1 5.9 and 8.3 fF onto cmpbp and cmpbn, through the ctl stubs that cross their tracks between the
risers and the adders' leaves, and neighbouring buses coupled the comparator nodes by 13 to 14 fF. The
comparator nodes' tracks therefore need to be kept from every clock stub, as the bottom plates' now are.

