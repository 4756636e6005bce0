Design review
=============

The plan was reviewed before any design work, and a second review of the plan followed later.
The change to a double-sampled loop was reviewed twice more: once before it was planned in detail
(DR11 to DR15), and once against the changed plan and its transistor build plan (DR16 to DR23).
The double-sampled cut on transistors was reviewed against the specification and the plan (DR24 to DR37).
Each row gives the failing case, its severity, the fix or the reason for none, the test or run that covers it,
and its state in this cut. Figures name their source: the bit-true loop (model/loop.py),
a schematic run of the benches named in signoff/trms.toml, or a run on the drawn core's extraction.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 28 20 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - DR1
     - C_avg discharged, 10 mVrms. A plain second-order loop lags the input and drives y negative.
     - high
     - Rectifier mode. Two overload comparators watch v2 at the end of p2, an RC hold keeps the mode for
       about 17 cycles at tt, both integrators are reset in p1, and the v1 and v2 adder capacitors leave the
       comparator node, so the comparator decides on x alone.
     - Bench startup (row startup) at every corner. The model row startup_time waits for the model.
     - built, startup row run
   * - DR2
     - The ideal 1-bit loop alone deviates by more than 0.2 % FS on the square wave and the sharp pulse.
     - high
     - The loop was chosen from a bit-true sweep (Loop choice): input feed-forward, a1 = 1/6,
       a2 = 1/2, adder 1:6:6, same-sample multiplicand, no dither. The square still reads +1.34 % FS and
       the sharp pulse -1.09 % FS at 200 mVrms, so the row stays open with its limit.
     - Model row crest_deviation, once the model exists.
     - open, listed in signoff/pending
   * - DR3
     - Junctions, overlaps and routing on the y side of the reference capacitors draw charge that never
       reaches int1, so the gain reads low.
     - high
     - The y-side switches are minimum transmission gates; cL_eff is measured on the extracted core, and
       the converter benches simulate the extraction with cM at 125 units, which centre their readings.
     - The core bench of signoff/divider_sc.toml (core_gain, copy_split, balance), the converter bench on
       the extraction, then gain_error.
     - built: the core's rows (core_gain open over the corners, DR33); gain_error waits for the model
   * - DR4
     - Only C_avg preset, so the first transfer of the empty IDCT capacitor takes CI*y out of the counted
       DAC charge and a correct design reads low.
     - medium
     - The converter bench runs 16 cycles before its 512-cycle window, which fills CI, and sums both charges
       differentially. The charges are integrated by the simulator itself through charge meters, since
       integrating sampled probe currents gave half the true charge with the fast solver settings.
     - tests/test_measure.py: the ideal record reads about 0.65 % low with CI empty and within 0.05 % preset.
     - fixed
   * - DR5
     - One C_avg across both pins sees cL on each, so 8.2 nF would give a 2.5 Hz corner.
     - medium
     - 4.1 nF across avgp and avgn. The reference capacitors return to VCM each cycle and hold the pins'
       common mode.
     - Bench startup prints avg_cm_mv, the mean common-mode shift of the pins. The model's step from
       100 to 50 mVrms waits for the model.
     - built, model part listed
   * - DR6
     - An SC integrator with no DC feedback that starts at a rail costs up to 0.02 of bit density.
     - medium
     - rst on divider and trms. It ties each virtual ground to VCMI, shorts each integrator's outputs,
       clears the rectifier hold and blocks the DAC.
     - Bench divider starts both integrators of both dividers at the rails with rst held 8 cycles.
     - built, divider row run
   * - DR7
     - int1 swings past its planned range on the crest-factor-3 pulse.
     - medium
     - 24 units of integrating capacitance in int1. The bit-true peaks are 0.37 V (v1) and 0.31 V (v2)
       differential at full scale.
     - Bench ota_int1 steps int1 by the full 0.27 V (x of 0.6 V plus K*y of 1 V) at every corner.
     - fixed
   * - DR8
     - int1's margin is lower while it holds than while it integrates.
     - medium
     - Each OTA bench measures the loop gain in both phases with its own network and load and prints the
       lower margin.
     - Benches ota_int1, ota_int2 and ota_filter.
     - fixed
   * - DR9
     - The long benches can outrun the CI time.
     - medium
     - make timing runs 16 converter cycles at tt. A plain ngspice run of the first cut took 417 s for 16 cycles, and the device
       count and solver settings were changed (note "Converter runs were too slow for 512 cycles"). make timing
       then took 44 s for 16 cycles, 2.7 s a cycle including 12 s of set-up, with CI using the other cores.
       Only the charge meters, the pins and the supply are saved.
     - make timing. CI prints the wall time of every bench run and of make test.
     - fixed for the transistor benches
   * - DR10
     - Transmission gates conduct least near mid-supply.
     - checked
     - None needed. The unit gate gives 20.5 uS at VDD/2 and 16.9 uS at its worst at ss_cold.
     - Bench tgate sweeps 0.3 to 1.3 V at each corner.
     - checked

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 28 20 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - SR1
     - In rectifier mode the integrators no longer integrate offsets out. Through a passive 1:6:6 adder
       the comparator sees x/13, which an ordinary comparator offset swamps at 10 mVrms.
     - high
     - The v1 and v2 adder capacitors leave the comparator node in rectifier mode, so the comparator sees
       most of x. The comparator's input pair is sized for a 3-sigma offset of about 4.7 mV (Pelgrom
       estimate). In the bit-true loop a 7 mV offset of either sign still gives a drive ratio of 0.89.
     - Loop choice, section "Comparator offset in rectifier mode"; bench startup_mismatch (row startup_mismatch,
       six samples of the kit's mismatch at tt, 10 mVrms). That run first missed, not through the comparator but
       through the integrator reset and the chopping clock (note "Integrator reset and chopping clock at start-up");
       with both mended it reads 0.642 to 0.806 with comparator offsets of -2.0 to +2.0 mV.
     - fixed in the circuit, transistor run met
   * - SR2
     - A reset held with 200 mVrms present leaves y near 0.9 V, and a fixed overload threshold might keep
       rectifier mode on.
     - medium
     - The DAC is blocked and the hold cleared while rst is asserted, so y does not rise during a reset.
       The bit-true loop started from y = 0.9 V falls to 203 mV within 100 ms with the fixed 0.5 V
       threshold, so the lock-up did not occur there.
     - Loop choice, section "Recovery from a high output".
     - fixed, the lock-up itself not reproduced

Review of the change to double sampling
---------------------------------------

The first cut's single-sampled loop read the coherent 1 kHz square about seven times over the crest limit,
so the divider and the multiplying DAC became double-sampled. The reviewer of DR11 to DR15 had the
specification and the changed plan and a bit-true loop of its own.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 28 20 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - DR11
     - A/B mismatch locks a coherent 1 kHz square to the copy alternation: with the kit's mismatch per copy
       the square read up to +0.42 % FS in the review's check.
     - high
     - A binary dither of Cd = 4 Cu in each adder, sampling +y or -y by a 15-stage LFSR (x^15 + x^14 + 1,
       stage 15 for copy A, stage 14 for copy B), seeded by rst; adder rescaled to 3:15:24 against it,
       and to 3:17:46 with the integrators scaled down by the crest grid (DR25).
     - Loop choice: 20 mismatch draws of every coherent shape, 4 phases, 4 start states, 4 s windows.
       Worst +0.225 % FS (bit-true loop). Bench prbs checks the register from rst at every corner.
     - fixed in the loop and the circuit; the draws read over the limit (DR25)
   * - DR12
     - The gain's mismatch share with 0.56 % a unit breaks the 0.5 % row.
     - checked
     - None. With the kit's 0.094 % a unit the 3-sigma share is about 0.07 %.
     - The model's gain_error with 8 samples and the spread over 20 seeds.
     - open, the model is not built
   * - DR13
     - C_avg of 4.1 nF gives a 10 Hz corner, since the DAC charge falls as 1/y.
     - medium
     - C_avg = 16.4 nF in every bench.
     - Loop choice, 5 % step at 100 mVrms: 5.35 Hz against 5.27 Hz from the formula (bit-true loop).
     - fixed
   * - DR14
     - Double sampling doubles the switching events, and the long runs outgrow 75 minutes.
     - high
     - make timing runs 16 cycles first. The startup and divider benches run their two cases side by side
       through benches/parallel.py, and only the charge meters and pins are saved.
     - CI prints the wall time of every bench run and their sum (benches/walltime.py). The clean-clone
       CI run of commit a7a2948 took 41 minutes for make test on 8 cores, and the bench runs summed to
       284 minutes of wall time.
     - fixed for 8 cores; a 2-core machine would need several hours
   * - DR15
     - A 3 % parasitic share on the y side spreads the gain by 0.19 % over the MIM corners.
     - low
     - C_par/cL under 1.6 %. The two off gates of each reference plate load it with 1.0 fF (.ac at tt)
       and the strap is taken as 5 fF, so about 6 fF or 0.6 % of cL.
     - The drawn core's cL_eff row. The first drawing's extraction read 132 to 185 fF from each
       reference top plate to vss; the present one reads 31 to 33 fF besides the plate's own capacitor
       (note "Channel routing of the drawn core loads the reference plates").
     - open: estimate in the schematic divider_sc; the drawing misses the budget and is not simulated
   * - DR16
     - The matched ideal loop with a 1 Cu dither reads the coherent 1 kHz square -0.37 to +0.68 % FS over
       12 phases at 200 mVrms.
     - high
     - Cd of 4 Cu with the adder raised to 3:15:24, from the bit-true sweep (DR11).
     - Loop choice, sweep table: Cd 1.5 Cu reads +0.29 % FS, Cd 4 Cu +0.12 % FS matched.
     - fixed in the loop; 4 phases a case in the grid, not 12
   * - DR17
     - The dither capacitors take Cd*y from the averaging pins every half cycle, whatever the bit, and that
       charge never reaches int1, so the reading falls by sqrt(20/(20 + Cd)).
     - high
     - Cd counted in cL_eff: 20 reference units plus 4 (1 - 4/72) of the dither with the adder of DR25,
       so cM was 119 units a copy on the schematic core; on the extraction the core bench counts it with
       the plates' wiring, and cM is 125 units (DR26).
     - Bench converter, row reading at every corner. The drawn core's cL_eff row must take all the charge.
     - fixed in filter_sc
   * - DR18
     - With the dither, v2 reaches 0.61 V at the pulse, so a threshold at the swing limit enters rectifier
       mode at full scale.
     - medium
     - int2 rescaled to 5 over 16 Cu, and to 2 over 11 Cu by the crest grid (DR25), which keeps v2 at
       0.50 V on the fair grid, and the threshold fixed at 7/4 of VCM less VCMI (0.69 V at tt, 0.62 V at
       1.62 V).
     - Loop choice: rectifier share 0 on every crest case at 200 mVrms (bit-true loop). Bench divider at
       ss_cold read v2 at 0.70 V at a DC ratio of 0.5, over the 0.62 V threshold of 1.62 V, but from
       comparator decisions lost in a static latch; with the dynamic latch the divider reads +0.500 and
       -0.500 with no decision against its adder at every corner, and the bit-true loop peaks at 0.24 V there.
     - fixed (notes "Rectifier mode in the divider at ss_cold", "Comparator decisions lost at the p2 edge")
   * - DR19
     - cM in whole units leaves up to 0.25 % in y, the whole systematic gain budget.
     - medium
     - On the extraction K_eff cL_eff reads 122.77 to 124.29 units over the corners (core bench), and the
       converter reads 0.8 to 1.0 % below what that predicts; 125 whole units put the converter's readings
       at -0.28, +0.14 and -0.72 % (signoff sim, tt, ss_cold, ff_hot). No fractional trim.
     - The drawn core's cL_eff row, the converter bench, and gain_error.
     - open: cM is provisional until the budget has a column for each corner (DR24, DR33)
   * - DR20
     - The pin-side plate parasitic of an IDCT set raises the filter gain by Cpb/(2 CI), +0.6 % with the
       bottom plate to the pin.
     - medium
     - The top plate faces the pin, and 20 fF of wire estimate sits on that node in filter_sc.
     - Bench converter, row reading.
     - fixed in filter_sc
   * - DR21
     - The long runs need 260 to 545 CPU minutes, too much for 75 minutes on 8 cores.
     - high
     - As DR14. The startup deck keeps the 256 cycles that its row names.
     - CI wall times in the README.
     - see DR14
   * - DR22
     - An IDCT set left at 0 takes 0.39 pC from the node and reads 0.38 % low in the agreement run.
     - low
     - 16 cycles of pre-roll before the 512-cycle window fill both sets.
     - Bench converter.
     - fixed
   * - DR23
     - Counting the 8 rst cycles costs 0.0078 of the 0.01 density limit.
     - low
     - The window starts at the first decision after rst falls, and each bit is sampled in the phase
       that it steers.
     - Bench divider: 0.0020 at tt, 0.039 at ss_cold (missed, listed), 0.000 at ff_hot (schematic,
       CI run of commit 795bbf2).
     - fixed; the ss_cold miss is open

Checked and found sound in the same review: start-up from y = 0 with a 0.6 V threshold and a 32-cycle hold
(drive ratio 0.96 at 10 mVrms and 0.98 at 200 mVrms), the averaging corner, the NTF's stability, delay matching
of the multiplicand, the comparator's deadline of at least 15 ns, charge conservation of the floating IDCT sets in
the gaps, the two-set CMFB, chopping once a cycle, about 201 uA of supply current, the LFSR's period of 32767
cycles against a coherent 1 kHz input, and its only lock-up state, which rst excludes.

Review of the double-sampled cut
--------------------------------

The double-sampled converter on transistors (schematic, every block) was reviewed against the specification
and the plan by reading its netlists, benches, notes and error budget, by bit-true runs of the loop on cases
that it was not tuned on, and by short block runs. The plan carries the fixes. The crest grid's work changed
the loop's coefficients (int1 over 34 Cu, int2 2 over 11 Cu, adder 3:17:46, Cd 4 Cu) but not its architecture:
the order, the adder, the dither's source and the overload path stay, so no further review was held for it.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 28 20 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - DR24
     - The converter bench's window ends at 22.5 degrees of the sine, so both ends hold int1's unconverted
       charge weighted by x: 512 cycles read with a standard deviation of about 0.15 %, and the solver share
       of the error budget lies within it.
     - high
     - Windows that end on zero crossings (or the end terms taken out), the solver pair repeated on them at
       every corner, and an ff_hot column in the budget.
     - The converter bench on zero-crossing windows (commit c7563cd: -0.46 % at tt, -0.41 % at ss_cold,
       -0.57 % at ff_hot), the bit-true spread of both windows (tests/test_window.py: 0.17 % and 0.04 %), and
       the solver ladder at every corner.
     - built: the zero-crossing window; open: the solver ladder and the ff_hot column of the budget
   * - DR25
     - The crest grid read one 1.024 s window, a clipped sine of crest factor 1.13, one crest-factor-3
       pulse and phases half a sample apart; other pulses and tones read outside 0.2 % FS.
     - high
     - The grid of the plan's Verification: triangle, square, the clipped sine, the truncated sine of crest
       factor 2.41, four crest-factor-3 pulse trains sharp and through a 30 kHz pole, five levels, 1 kHz
       and six tones over 990 to 1010 Hz, four phases over one sample, four dither start states, 4 s windows
       with their halves, 20 draws coherent and 5 at the two worst tones. Three attempts on the dither, the
       adder and the integrators (note "Crest grid attempts").
     - Loop choice (make loop, bit-true loop): matched worst +0.150 % FS (doublet, 200 mVrms,
       1000.06 Hz), +0.225 % FS over the coherent draws (doublet), halves up to 0.31 % FS.
     - grid fixed; the 0.1 % FS target and, over the draws, the 0.2 % FS limit are missed, and
       crest_deviation stays pending
   * - DR26
     - The drawn core's extraction loads vg1p with 545 fF (212 fF to o1n) and the reference plates with
       31 to 33 fF besides 17 to 18.5 fF between their plates, so K cL_eff is about 123 units against the
       DAC's 119 and the reading would fall by about 1.7 %.
     - high
     - cM from the core's cL_eff row, the loop's coefficients from the extracted loads, int1's bench
       loaded with them.
     - The core bench of signoff/divider_sc.toml (extracted): K_eff cL_eff of 122.77, 123.67 and 124.34
       units at ss_cold, tt and ff_hot; the copies within 0.024 %. int1's bench with the extracted C of
       vg1p, vg1n, o1p, o1n and the next stage's plates. With the extraction in every converter bench
       (clean-clone CI of bd231db, DAC at 124 units) the start-up at 10 mVrms, one mismatch sample and the
       ff_hot reading missed their rows, from the comparator nodes' wiring; with the x plates in the
       reference array (6.8 fF on each comparator node, CI of d3e4834) the start-up reads 0.826 to 0.909
       and the bit density 0.0059 to 0.0098, but the reading at ff_hot -1.142 %. With cM at 125 units the
       converter on the extraction reads -0.28, +0.14 and -0.72 % (tt, ss_cold, ff_hot); every bench that
       uses the divider simulates the extraction (README, Drawn core). startup_mismatch reads 0.495 in one
       of six samples on the extraction (note "Offset test elements slow the extracted start-up run").
     - fixed: the extraction is in the converter benches; the core's own row (DR33) and startup_mismatch
       stay open
   * - DR27
     - The OTAs' CMFB refresh switches are minimum NMOS devices, about 240 MOhm at 1.08 V at ss_cold, so
       the common mode follows the signal at large swing (the filter OTA climbed to +21 mV at 200 mVrms).
     - high
     - Transmission gates where a switched node can rise above about 0.6 V; a common-mode loop bench.
     - The OTA benches with the common-mode margin and the common mode at full swing, every corner.
     - open: the review's repairs to the circuit
   * - DR28
     - The chopping clock toggles inside p1, so copy B's transfer starts with the chopper reversing and
       settles to 0.021 % at ss_cold against the reported 0.0074 %.
     - medium
     - The toggle moved into the non-overlap gap, or the settling rows taken on the worse copy with the
       chopper running.
     - The settling rows of int1 and the filter OTA on both copies.
     - open: the review's repairs to the circuit
   * - DR29
     - The overload threshold is 7/4 (VCM - VCMI), 0.385 VDD, while the loop study took 0.69 V at
       every corner.
     - medium
     - The loop model takes each corner's threshold from the vref bench: 0.693 V at tt, 0.634 V at
       ss_cold, 0.760 V at ff_hot. The new scaling keeps v2 at 0.50 V on the whole grid.
     - Loop choice, section Overload threshold at the corners: rectifier share 0 at every corner; start-up
       and recovery at each corner's threshold (bit-true loop).
     - fixed in the loop model; the model's rows wait for the model
   * - DR30
     - The loop model took 100 DAC units and 20 reference units against the circuit's 119, 20, the
       dither's load and the wiring; the averaging corner and the ripple differed by about 16 %.
     - low
     - The loop model carries 119 DAC units and the dither's load with its adder term,
       Cd (y - s u) a transfer; the reference load is 23.78 Cu and the corner 6.26 Hz (5.92 Hz from the
       5 % step). Copy B's bit being copy A's next bit adds a load that reads 0.18 % low
       (note "Crest grid attempts").
     - Loop choice, section Averaging corner and settling; tests/test_loop.py on the dither's charge. The
       comparison with the transistor start-up waits for the model.
     - fixed in the loop model
   * - DR31
     - The comparator's second stage is a dynamic register that does not regenerate, and no bench gives
       the smallest input decided in time at ss_cold.
     - medium
     - A comparator bench for the smallest input decided in time and the hysteresis at every corner; a
       regenerative latch if that input exceeds a tenth of the step at 10 mVrms.
     - The comparator bench at every corner.
     - open: the review's repairs to the circuit
   * - DR32
     - The long benches run at reltol 2e-3 and trtol 20, and twice a bistable node flipped inside one
       coarse step and the circuit was changed for it.
     - medium
     - A solver ladder with trtol 7 and trap, and a check that no latch changes state between clock edges.
     - The ladder's table at every corner.
     - open: the exact reading and the solver ladder
   * - DR33
     - The MIM's low corner falls on ff_hot, which already reads lowest; with cM = 123 ff_hot would read
       about -1.0 %.
     - high
     - Each reference plate's fixed load held to about 30 fF; the budget by corner with its capacitor
       corner; cM set to centre the corners.
     - Each reference plate carries 27.3 fF, each dither plate 13.6 fF (extraction). The core bench reads
       the MIM unit at -14 and +16 % at ff_hot and ss_cold, so about 48 fF a plate spreads the core's
       balance by 1.23 % and its row read -0.16 to +0.51 % with the DAC at 124 units and +0.33 to +0.92 %
       at 125, against +-0.25 % (note "Channel routing of the drawn core loads the reference plates"). The
       converter on the extraction reads -0.28, +0.14 and -0.72 % with 125 units.
     - open: the core's spread over the corners and the error budget by corner
   * - DR34
     - The fair grid and the model's samples do not fit CI's 75 minutes on 8 cores.
     - high
     - CI takes the crest row at 200 mVrms on every shape, tone, phase and draw, with matched runs at the
       lower levels; the whole grid is the make loop target with recorded results.
     - make loop took 530 s on 8 workers for 42,120 rows of 4 s; CI's wall time in the README.
     - open: the model
   * - DR35
     - A solver ladder on 128-cycle closed-loop windows cannot resolve 0.1 %.
     - medium
     - The settings compared on the packets bench; closed-loop runs count wrong decisions only.
     - The ladder's table in the note on solver tolerance.
     - open: the exact reading and the solver ladder
   * - DR36
     - The loop was chosen on the schematic's coefficients; the first drawing's 212 fF across int1's
       capacitor lowers its coefficient by about 12 %.
     - medium
     - The loop checked over int1's coefficient down to 15 % less and each adder weight 3 % either way;
       the loop run on the drawn core's own capacitors.
     - Loop choice, section Sensitivity to the drawing: +0.137 to +0.199 % FS over int1's coefficient,
       +0.157 to +0.202 % FS over the adder's weights (bit-true loop). make coefficients on the extraction of
       the drawing with int2 over 11 units: int1 0.965, int2 1.10 to 1.12, adder shares 1.027, 1.003, 1.000
       and 0.969 of the chosen loop's; make loop on it reads the drawn core's row at +0.212 % FS, v2 0.72 V.
       On the final extraction (int2 over 12 units, the x plates in the reference array): int1 0.966, int2
       0.993 to 1.013, adder shares 0.975, 1.005, 1.002 and 0.972; make loop reads the drawn core's row at
       +0.139 % FS, v2 0.49 V (doc/loop_choice.rst). The first extractions read
       +1.14 % FS, until every branch of the main array was shielded (note "Tracks side by side put
       parasitic capacitance across the main array's branches").
     - fixed: the benches simulate the extraction with int2 over 12 units
   * - DR37
     - 2 kHz tones were inside the crest row.
     - medium
     - The row at 1 kHz and 990 to 1010 Hz; 500 Hz and 2 kHz printed beside it.
     - Loop choice, section Beside the row: +0.102 % FS at 500 Hz, +0.324 % FS at 2 kHz (bit-true loop).
       The datasheet states them.
     - fixed in the loop study; the datasheet is not written
   * - DR38
     - README readings under the CI solver setting read as gain, and no source or clock is named.
     - medium
     - Readings marked about 0.6 % low, and the port table states the source and clock.
     - None, documents only.
     - fixed
