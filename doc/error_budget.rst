Reading error budget
====================

The converter's reading error at 100 mVrms splits into the causes below. The whole converter's readings come
from bench converter in the clean-clone CI run of commit 983f67e (schematic; OTA reset short, dynamic
divide-by-two). Each other figure is worked out from a block run of the schematic (the OTA benches, the
packets bench, the y-side estimate of divider_sc) or from the capacitor counts, and the remainder against the
whole converter's reading is the part that no block run here isolates. The Python model takes these figures
once it exists.

=======================================================  ==========================  ==========  ==========
cause and how it enters the reading                      block run                   tt          ss_cold
=======================================================  ==========================  ==========  ==========
filter OTA's finite gain, -1/(2 T) on the DAC charge     ota_filter, T at 10 Hz      -0.019 %    -0.016 %
filter OTA's settling, -settle/2                         ota_filter, settle_pct      -0.000 %    -0.007 %
int1's finite gain and settling                          ota_int1                    0           0
y-side parasitic of the reference plates                 divider_sc estimate         0           0
pin-side plate of the IDCT sets, +Cpb/(2 CI)             filter_sc wire estimate     +0.16 %     +0.14 %
cM of 119 units against K cL_eff of 118.9                unit counts                 +0.04 %     +0.04 %
switch charge and settling of the packets at the pins    packets, less the two       -0.14 %     -0.16 %
                                                         filter OTA rows above
sum of the causes above                                                              +0.04 %     -0.00 %
solver tolerance: CI settings against reltol 1e-4        converter, 128-cycle pair   -0.60 %     not run
reading of the whole converter                           converter                   -0.30 %     -0.32 %
remainder                                                                            +0.26 %     -0.32 %
=======================================================  ==========================  ==========  ==========

The loop gains at 10 Hz are 68.2 dB (tt) and 69.9 dB (ss_cold) for the filter OTA and 68.5 dB and 69.8 dB for
int1, and the settling errors of a full-scale step are 0.0004 % and 0.014 % (filter) and 0.0018 % and
0.0099 % (int1), from benches ota_filter and ota_int1 run with `signoff sim` on this cut.
At ff_hot the loop gain at 10 Hz reads only about 24 dB. There the leakage of the off switches on the
virtual grounds, not the OTA, sets the impedance of the feedback network at 10 Hz, so that figure is no
measure of the OTA's gain and is left out.

int1 takes the input charge and the reference charge through the same virtual ground, so its finite gain
and settling scale both alike and leave the ratio x/(K y) in place to first order.
The y side of each reference plate carries about 6 fF (two off gates of 1.0 fF from .ac at tt and 5 fF of strap),
which cM already counts as 0.11 units of cL_eff. Its share moves by under 0.01 % over the MIM corners.
The dither capacitors take 4 (1 - 4/48) units from the pins, which cM counts too.
The pin-side plate of each IDCT set carries 20 fF of wire estimate and about 5 fF of junctions of its two switches, so the
filter gain rises by Cpb/CI and the reading by half of it.

The solver's share comes from one pair of converter runs over the same 128 cycles at tt, at the CI settings
(reltol 2e-3, trtol 20) and at reltol 1e-4 (note "The CI solver settings read the converter about 0.6 % low");
the bit-true loop's spread over such windows is 0.06 %, so the pair measures the solver, not the bit sequence.
No such pair was run at ss_cold, so its remainder still holds the solver's share. On commit 4bec831 the tt
remainder was +0.02 %; with the packets' share taken out on commit 983f67e it reads +0.26 %.

Bench packets runs the whole converter with the averaging capacitor preset to y = 100 mV and a DC input of
+100 mV and then -100 mV, over 24 cycles after the reset, and compares the DAC and reference charges at the
pins with the ideal packets of the unit capacitors (C_unit read from the kit in the same deck, the IDCT
pin-side plate and the 6 fF of each reference top plate counted as above, and the dither plates at the swing
of their adders). It read a DAC charge error of -0.078 % and a reference charge error of +0.244 % at tt, and
-0.164 % and +0.207 % at ss_cold, so the packets move the reading by -0.161 % and -0.185 %
(`signoff sim` on the cells of commit 983f67e, schematic; ff_hot read -0.209 %, +0.266 % and -0.238 %). The
DAC figure holds the filter OTA's gain and settling, which the table takes out. The reference error is the
same at y = 200 mV, so it behaves as about 3 fF of further y-side capacitance a copy rather than a fixed
charge; the dither plates' pin-side switch junctions, which cM does not count, are the likely part. A short
check at reltol 1e-4 (8 cycles, x positive) moved the packets' share by under 0.02 %, so the solver's share
of the converter does not come from the packets. `signoff run` does not run this bench, since no row reads
it; its figures here are from `signoff sim` runs.

The remainder is the part that this budget does not explain. The solver pair was run on commit 4bec831, before
the OTA reset short and the dynamic divide-by-two, and no pair was run at ss_cold, so both remainders still
hold an unmeasured part of the solver's share.

On the extracted core
---------------------

The table above is the schematic core's. Since the drawn core's extraction is in every bench that uses the
divider, the core's share is measured on the extraction by the core bench of signoff/divider_sc.toml, and the
whole converter's reading by bench converter (`signoff sim` at each corner, on the tree that put the DAC at
125 units; figures from the extracted core):

=======================================================  ==========  ==========  ==========
figure                                                   tt          ss_cold     ff_hot
=======================================================  ==========  ==========  ==========
K_eff cL_eff of the extracted core, units of the corner  123.62      122.77      124.29
core's share with cM of 125 units (core_gain)            +0.60 %     +0.92 %     +0.33 %
reading of the whole converter, cM of 125 units          -0.28 %     +0.14 %     -0.72 %
remainder against the core's share                       -0.88 %     -0.78 %     -1.05 %
reading with cM of 124 units (CI of commit d3e4834)      -0.63 %     -0.24 %     -1.14 %
=======================================================  ==========  ==========  ==========

On the schematic core (CI of commit 53f94b8, reading -0.457, -0.409 and -0.569 %, cM of 119 units against
118.9) the same remainder was about -0.50, -0.45 and -0.61 %: the solver's share, the packets and the
filter's rows of the table above. The extraction adds about 0.3 to 0.45 % more at every corner, which no
block run here isolates. The divider's bit density on the extraction (CI of commit d3e4834)
reads +0.490 to +0.494 at a ratio of +0.5 and -0.500 to -0.502 at -0.5, against +0.500 and -0.500 on the
schematic core; the steering bits' charge on the bottom plates (0.25 to 0.86 fF a plate) was estimated at
about 0.1 % of the reading. cM of 125 units is provisional: it centres the three readings, and the issue on
the exact reading sets it from a budget with a column for each corner.
