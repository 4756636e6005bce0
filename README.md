# whisperlevel true-rms converter

This IP is an on-chip true-rms-to-DC converter for the surface-EMG envelope channel of a wearable
rehabilitation chip, on SKY130 at 1.8 V. It is a fully differential, double-sampled delta-sigma
multiplier-divider. A second-order divider makes a bit in each clock phase whose mean is `x/(K*y)` with
`K = 5`, a multiplying DAC delivers `cM*x*d` of the same sample to the averaging node, and an
indirect-charge-transfer (IDCT) filter moves that charge onto one off-chip capacitor, from which the
divider's reference capacitors take `cL*y` each half cycle. The charges balance when
`y^2 = cM/(K*cL) * mean(x^2)`, so with `cM = K*cL` the output is the input's rms and the gain is a ratio
of on-chip MIM capacitors. The approach follows "A CMOS Delta-Sigma True RMS Converter" (Wey and Huang,
IEEE Journal of Solid-State Circuits, 2000), sections II to V.

Every switched-capacitor branch has copies A and B. Copy A samples in p1 and transfers in p2, copy B the
reverse, so the loop decides 512 thousand times a second on the 256 kHz clock. A binary dither of
4 unit capacitors a side, switched to +y or -y by a 15-stage shift register, keeps the bit pattern from
locking to a coherent input. The loop's choice and its bit-true figures are in `doc/loop_choice.rst`.

This cut is transistors throughout. The divider's switched-capacitor core is drawn, and every bench that
uses the divider simulates its extraction (section Drawn core); the other blocks are simulated as
schematics. The Python model and the datasheet are not built yet (see `signoff/pending`).

## Block diagram

```
             +------------------------------ divider -------------------------------+
inp/inn --+-> int1 (chopped OTA) --> int2 (OTA) --+                                  |
          |      ^  -K*y*d, copies A and B        |                                  |
          |      |                                +--> adders A, B (x:v1:v2:dither   |
          +------|----------------------------------->  = 3:17:46:4) --> comparators A, B --> d1, d2
          |      |                                +--> overload detectors --> rectifier hold
          |      +-- reference capacitors, 20 units a side a copy, sample y from avgp/avgn
          |                                         prbs (x^15 + x^14 + 1) --> dither selects
          |
          +-> multiplying DAC, 125 units a side a copy --> IDCT filter, two CI sets (chopped OTA) --> avgp/avgn
                                                                                                 |
                                                                                  C_avg 16.4 nF, off-chip
clk --> clockgen: p1 p1d p2 p2d, chopping clock at fs/2      ibias --> bias --> vref: VCM, VCMI buffered
```

## Ports of trms

| port | direction | function |
|---|---|---|
| inp, inn | in | differential input, common mode VDD/2, 200 mVrms full scale. The figures assume a source of at most 1 kOhm a side with no capacitor at the pins |
| avgp, avgn | out | differential output y, with C_avg across the pins |
| clk | in | 256 kHz clock, 50 % duty cycle, edges of 5 ns or faster (each half of the period makes one phase) |
| rst | in | high: integrators reset, rectifier hold cleared, DAC blocked, dither register seeded |
| ibias | in | 5 uA bias current into the pin |
| d | out | divider bit of copy A, decided at the end of p1 |
| vdd, vss | supply | 1.62 to 1.98 V |

## Results

Figures come from the divider core's extraction (section Drawn core) and schematic simulations of the other
blocks with junction areas and estimated wire loads, at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
0 C, res and cap high) and ff_hot (ff, 1.98 V, 70 C, res and cap low). Each transistor figure is from the
clean-clone CI run (`signoff run` of the configurations in `signoff/`) on commit b37cc77, with the extracted
core in every bench that uses the divider and the multiplying DAC at 125 units (see Run time), and names its
bench. signoff labels these rows "on the schematic" because the blocks other than the core are schematics.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| reading_tt, reading (implied rms at 100 mVrms, 512 cycles between zero crossings) | within 1 % | -0.276 % | +0.143 % | -0.724 % | extracted core, bench converter, under the CI solver setting (gear, reltol 2e-3, trtol 20), which reads about 0.6 % low (a pair of 128-cycle runs at tt on commit 4bec831, note "The CI solver settings read the converter about 0.6 % low"), so these figures do not give the converter's gain |
| power (512 cycles) | at most 470 uW | 408.2 uW | (357.6 uW) | (471.2 uW) | extracted core, bench converter; only tt is a row |
| startup (drive ratio, worst of 10 and 200 mVrms, 256 cycles) | at least 0.5 | 0.819 | 0.873 | 0.909 | extracted core, bench startup |
| bit_density (divider at +0.5 and -0.5, 512 cycles) | at most 0.01 | 0.0078 | 0.0059 | 0.0098 | extracted core, bench divider: +0.492, +0.494, +0.490 at +0.5 and -0.502, -0.500, -0.502 at -0.5, no decision against its adder's sign |
| startup_mismatch (the project's own row: drive ratio at 10 mVrms, 128 cycles, six samples of the kit's mismatch) | at least 0.5 | **0.495 in sample 5, missed** (0.671 to 0.772 in the other five) | not run | not run | extracted core, bench startup_mismatch; pending, offsets by sample in note "Offset test elements slow the extracted start-up run" |
| chop_mismatch (the project's own row: the chopping clock toggles in every period under the converter's solver settings, 30 samples of the kit's mismatch) | 1 in every sample | 1 in all 30 | not run | not run | schematic, bench chopclock |
| int1_phase_margin, lower of both copies | at least 60 deg | 74.8 | 67.8 | 93.3 | schematic OTA with the drawn core's extracted loads on vg1p, vg1n, o1p and o1n, bench ota_int1 |
| int2_phase_margin | at least 60 deg | 92.9 | 105.1 | 98.1 | schematic, bench ota_int2 (int2 over 12 units) |
| filter_phase_margin | at least 60 deg | 78.8 | 87.2 | 93.5 | schematic, bench ota_filter (DAC at 125 units) |
| int1_settling, full-scale step | at most 0.05 % | 0.0038 % | 0.0093 % | 0.0002 % | as int1_phase_margin, bench ota_int1 |
| int2_settling | at most 0.05 % | 0.0046 % | 0.0033 % | 0.0004 % | schematic, bench ota_int2 |
| filter_settling | at most 0.05 % | 0.0064 % | 0.013 % | 0.0034 % | schematic, bench ota_filter |
| prbs_sequence (the project's own row) | 0 wrong bits | 0 | 0 | 0 | schematic, bench prbs, 80 bits from rst |
| divider_sc core_gain (K_eff cL_eff of the extraction against the DAC's 125 units, signoff/divider_sc.toml) | within 0.25 % | +0.60 % | +0.92 % | +0.33 % | extracted core, bench core; open (section Drawn core) |
| divider_sc copy_split (copies A and B) | at most 0.05 % | 0.027 % | 0.042 % | 0.039 % | extracted core, bench core |

On the schematic core (CI of commit 53f94b8, DAC at 119 units) the same benches read the reading at -0.457,
-0.409 and -0.569 %, startup 0.887, 0.570 and 0.801, bit_density 0, 0 and 0.002, and startup_mismatch 0.629
to 0.760 in six samples of other draws.

The converter bench's sine now starts at -22.5 degrees, so that both ends of the reading window fall on zero
crossings, where the share of int1's unconverted charge in the charge sums, x*v1/(a1*K*y) at each end, is nil. On
that window (`signoff sim` of the converter on commit c7563cd, schematic, the three corners side by side) the
reading is -0.46 % at tt, -0.41 % at ss_cold and -0.57 % at ff_hot, against -0.44, -0.44 and -0.81 % on the old
window, with 407, 356 and 472 uW; the runs took 1675, 1496 and 1577 s. In the bit-true loop, the readings of
512-cycle windows from 16 random integrator and dither start states spread by 0.17 % with both ends at 22.5
degrees and by 0.04 % on zero crossings (`tests/test_window.py`).

Against the previous loop (run of commit 34fa9e0) the reading fell by 0.12 to 0.14 % at every corner. The
bit-true loop shows the cause: copy B's dither bit is copy A's next bit, so the dither takes a little more
charge from the averaging pins than Cd (1 - Cd/total), and the sine reads 0.18 % lower than with an
independent register for copy B (note "Crest grid attempts"); the final cM takes it in. The start-up drive
ratio at ss_cold fell from 0.904 to 0.570, still above its 0.5.

The model rows wait for the Python model and stand in `signoff/pending`. For the crest row, the bit-true
loop of `doc/loop_choice.rst` (run by `make loop`) reads the crest grid of the plan (triangle, square,
clipped and truncated sines, four crest-factor-3 pulse trains sharp and through a 30 kHz pole, 10 to
200 mVrms, 1 kHz and six tones over 990 to 1010 Hz, four phases, four dither start states, 4 s windows)
within +0.150 % FS of the sine reading with matched copies, and within +0.225 % FS over 20 mismatch draws of
the coherent cases, against the specification's 0.2 % FS; the halves of a window differ by up to 0.31 % FS.
The 0.1 % FS planned for the ideal loop is not met after three recorded attempts (note "Crest grid attempts").
Beside the row, the same waveforms at 500 Hz and 2 kHz read up to +0.102 % FS and +0.324 % FS.

The bit-density miss at ss_cold of the first double-sampled cut came from comparator decisions lost in a
static latch at the p2 edge under the CI solver settings; the latch is dynamic now and the divider reads
+0.500 and -0.500 at tt and ss_cold, and +0.500 and -0.498 at ff_hot, with no decision against its adder's sign
(note "Comparator decisions lost at the p2 edge"). The start-up with the kit's mismatch first missed in three of
six samples: the integrator reset left 18 to 40 times the OTA's offset on the integrating capacitors, and in
one sample the chopping clock's static divide-by-two flipped in a coarse time step and stopped. The OTA now
shorts its first stage during the reset, and the divide-by-two is dynamic (note "Integrator reset and
chopping clock at start-up"). The page "Reading error budget"
splits the reading error by cause at tt and ss_cold, and the page "Crossing runs" gives the block benches at the
crossings of the specification's ranges (`make crossings` on commit 4674f17, schematic, the chopping clock under coarse steps added), where every block met
its targets. At the fast hot crossings the OTAs' loop gain at 10 Hz reads only 8 to 34 dB, because the leakage
of the off switches on the virtual grounds sets the feedback network's impedance at that frequency. The page "Design review" keeps the review findings and their state.

The supply current at tt is about 226 uA: three OTAs of about 50 uA each, two quantizer comparators of about
20 uA each at their 5 uA bias, two overload comparators, the bias and the buffered references (10 uA), and
the clock generator, the dither register and the switch drivers.

## Drawn core

`layout/divider_sc.py` draws divider_sc with gdstk (`make layout`; 399 x 634 um). The core holds two arrays
of 5 um MIM units in dummy rings and one row of the 126 switch leaves of `layout/leaves.py`:

| part | what it holds | routing |
|---|---|---|
| main array, 20 x 22 inner units | int1's and int2's integrating capacitors, int2's input, the adders' v1 and v2 plates, copies A and B interleaved | straight met3 tracks in the channels between rows and met4 spines left of the array, a vss shield between the two plates' tracks and spines of every branch |
| reference array, 21 columns of up to 20 units | int1's reference (20 units a net) and input (4), the adders' dither plates (4), one column a net, mirrored about the centre; right of them the adders' x plates (3), whose top plate is the comparator node | one met4 strap up each column to its tgates, which sit in the row straight above it; bottom plates on buses below, risers to the lower channel; the x inputs' bottom plates on met4 risers to the top of the upper channel |
| switch row | the tgates and nswitches | met2 stubs to a lower and an upper channel of met3 tracks; the bottom plates' nswitches and the reference array's tgates take their ctl nets on local tracks under the row |

The row's p+ tap runs to both ends of the row, and its psdm goes on 0.125 um past each end (psd.5a of the
SKY130 periphery rules). The kit's KLayout deck as installed here has no nsd.5a or psd.5a rule, so
`tests/test_layout.py` checks on the drawing that each diffusion and tap lies 0.125 um inside its own
implant, except on a side where the other implant takes over (note "The row's p+ tap ended flush with its psdm").

`signoff run signoff/divider_sc.toml` passes Magic and KLayout DRC and netgen LVS, extracts the core and
runs its own bench (`benches/core.sp`, 32 cycles) on the extraction at every corner: the charge that each
copy takes from the reference pins per volt of y (cL_eff), the reference-to-input ratio K_eff and their
product in units of the corner's MIM, which the multiplying DAC's unit count must match. Each reference top
plate carries 27.3 fF besides its capacitor (49 fF in the previous drawing) and each dither plate 13.6 fF
(285 fF when it was in the main array). On the extraction of commit d3e4834 (int2 over 12 units) the copies take cL_eff of
1307.8 and 1307.5 fF at tt, 1503.1 and 1503.7 fF at ss_cold and 1127.7 and 1127.3 fF at ff_hot, with K_eff
5.018 and 5.011, so the core balances at 123.62 (tt), 122.77 (ss_cold) and 124.29 units (ff_hot), and the
copies agree within 0.042 %; with a DAC of 124 units, K_eff cL_eff at tt in whole units, the core's row
reads +0.19, +0.51 and -0.16 %, and with the tree's 125 units +0.60, +0.92 and +0.33 % (the DAC's count is
read from cells/filter_sc.spice). The spread of 1.23 % over the corners comes from about 48 fF
a plate that does not follow the MIM, whose unit reads -14 % and +16 % at the extreme corners, so no whole
or half unit of cM puts the core's row within its +-0.25 % at every corner; the row stays open (note "Channel routing of the drawn core loads the reference plates").
`make coefficients` prints the loop as drawn (note "Tracks side by side put parasitic capacitance across the
main array's branches"). The planted layout fault (`tests/faults/`) draws the reference array with the main
array's padded unit; DRC and LVS still pass and the core's row moves by -1.64, -1.40 and -1.89 points (tt,
ss_cold, ff_hot; to -1.04, -0.48 and -1.56 % with 125 units), but signoff counts the fault as caught only
once the row passes without it.

The adders' x plates sit in the reference array, with the comparator node on their top plate: a short strap
to its two tgates, so that each comparator node carries 6.8 fF of wiring, where the main array's spines and
tracks put 255 to 285 fF on it and shrank x at the comparator in rectifier mode to about 0.37 of its value;
p2 (p1 for copy B) now couples within 0.05 fF alike onto both sides of each adder, against 2.5 fF unequal
(note "The extracted core in the converter benches").

Every bench that uses the divider simulates this extraction (`[[cell]]` divider_sc with its layout in
`signoff/trms.toml`; a run deck of the converter holds the extracted divider_sc, 2073 coupling capacitors
and its flat devices). int2 is drawn over 12 units: on the extraction its coefficient reads 0.993 to 1.013
of the loop's, and `make loop` reads the drawn core's row of the crest grid at +0.139 % FS with v2 at
0.49 V (doc/loop_choice.rst, bit-true loop on the extracted capacitors), against +0.212 % FS and 0.72 V
over 11 units.

The multiplying DAC holds 125 units a copy. K_eff cL_eff of the extraction reads 122.77 to 124.29 units
over the corners, but the converter on the extraction reads 0.8 to 1.0 % below what the core bench predicts
(0.4 to 0.6 % on the schematic core; page "Reading error budget", section On the extracted core). With 124
units, K_eff cL_eff at tt in whole units, the reading at ff_hot missed its 1 % (CI of commit d3e4834); with
125 units, which centre the three readings under the CI solver setting (about 0.6 % low, section Results), `signoff sim` of the converter and the clean-clone CI run of
commit b37cc77 read the same figures:

| figure | row | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| reading under the CI solver setting, DAC at 124 units (CI of d3e4834) | within 1 % | -0.633 % | -0.236 % | -1.142 % |
| reading under the CI solver setting, DAC at 125 units (CI of b37cc77, extraction) | within 1 % | -0.276 % | +0.143 % | -0.724 % |
| core_gain at 125 units (core bench) | within 0.25 % | +0.60 % | +0.92 % | +0.33 % |

This cM is provisional: the issue on the exact reading sets it from an error budget with a column for each
corner. The start-up with mismatch now runs the start-up alone: the offset test's elements on int1's OTA
inputs made every step of the extracted converter many times slower, and the offsets of a sample are
measured by the design bench startup_offsets (note "Offset test elements slow the extracted start-up run").
On the extraction one of the six samples reads 0.495 against the row's 0.5; its cause is not found, and
the row stands in `signoff/pending` with its figure.

![divider_sc as drawn (layout/plot.py)](doc/layout_divider_sc.png)

## Run time

`bash .ci/run` in a clean clone of commit b37cc77 (empty HOME) exited 0 after 3116 s (52 minutes): `make
test` took 3105 s on 8 cores, with one further ngspice run of the start-up (at nice 19) on the machine for
most of it. signoff printed SIGNOFF OPEN for divider_sc (DRC, LVS and extraction passed; copy_split met,
core_gain and its layout fault open) and for trms (13 of 19 spec items passed, both planted circuit faults
caught), with every open item in `signoff/pending`, and the 192 pytest cases passed. The wall time of each
bench run, as `benches/walltime.py` printed it:

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| converter (one ngspice) | 2644 s | 2287 s | 2590 s |
| divider (two ngspice side by side) | 2115 s | 1968 s | 2139 s |
| startup (two ngspice side by side) | 1373 s | 1266 s | 1228 s |
| startup_mismatch, six samples at tt | 449 to 699 s | | |
| chopclock, 30 samples at tt | 3 to 5 s each | | |
| ota_filter, ota_int1, ota_int2, prbs, core of divider_sc (range over the three corners) | 103 to 139 s, 99 to 117 s, 72 to 99 s, 59 to 64 s, 27 to 34 s | | |

The sum of the trms wall times is 22,217 s (370 minutes), and the divider and startup runs use two cores each,
so a machine with 2 cores would need well over the CI budget. `make timing` measured 3.1 s a cycle at tt
for the converter on its own (commit 34fa9e0). The packets bench (about 3 minutes a corner) is run with
`signoff sim`, since no row reads it (page "Reading error budget"). `make loop`, outside CI, took 530 s on
8 cores for the 42,120 rows of the crest grid (doc/loop_choice.rst, section Source).

## Running it

The project needs ngspice, the SKY130 PDK under `PDK_ROOT` (`/opt/pdk` by default), GNU make, Python 3
with the packages of `requirements.txt` (gdstk among them, for the layout script), Magic and netgen, which
signoff runs for DRC, LVS and extraction, and `signoff`, the sign-off command that judges every bench
against the specification's limits. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF
OPEN means that everything that failed is listed in `signoff/pending`.

On a fresh machine, two commands set up and run everything:

| command | what it does |
|---|---|
| `make run` | the main job: the whole converter at tt, 100 mVrms at 1 kHz, 512 cycles, in `build/run`. It says first that it takes about 30 minutes, passes on what `signoff sim` prints, and ends with reading_error_pct, power_uw and the run folder; it exits 0 once the converter has printed both figures (signoff sim itself exits 1 while the agreement row has no figure) |
| `bash .ci/run` | the tests: installs what it uses, then `make test`, which draws the core (`make layout`), runs `signoff run` whole on each configuration in `signoff/` and the pytest cases of the measurement code and of the drawing's implants |

Further make targets, outside CI: `make loop` regenerates the loop study, `make tables` the gm/ID and delay
tables, `make timing` times 16 converter cycles, and `make crossings` runs the block benches at the
crossings of the specification's ranges (`doc/crossings.rst`).
