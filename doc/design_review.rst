Design review
=============

The plan was reviewed before any design work, and a second review of the plan followed later.
Each row gives the failing case, its severity, the fix or the reason for none, the test or run that covers it,
and its state in this cut. Figures name their source: the bit-true loop (model/loop.py),
or a schematic run of the benches named in signoff/trms.toml.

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
     - The y-side switches are minimum transmission gates and the wire estimate is 5 fF a plate.
       The definition by cL_eff and the sizing of cM from the extracted core wait for the drawn core.
     - Analog configuration of divider_sc with its cL_eff row, then gain_error.
     - not built, listed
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
     - Loop choice, section "Comparator offset in rectifier mode". No transistor start-up run with offsets exists yet.
     - fixed in the circuit, transistor run listed
   * - SR2
     - A reset held with 200 mVrms present leaves y near 0.9 V, and a fixed overload threshold might keep
       rectifier mode on.
     - medium
     - The DAC is blocked and the hold cleared while rst is asserted, so y does not rise during a reset.
       The bit-true loop started from y = 0.9 V falls to 203 mV within 100 ms with the fixed 0.5 V
       threshold, so the lock-up did not occur there.
     - Loop choice, section "Recovery from a high output".
     - fixed, the lock-up itself not reproduced
