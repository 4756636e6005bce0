# whisperlevel true-rms converter

This IP is an on-chip true-rms-to-DC converter for the surface-EMG envelope channel of a wearable
rehabilitation chip, on SKY130 at 1.8 V. It is a fully differential delta-sigma multiplier-divider. A
second-order divider produces a bit `d` whose mean is `x/(K*y)` with `K = 5`, a multiplying DAC delivers
`cM*x*d` to the averaging node, and an indirect-charge-transfer (IDCT) filter moves that charge onto one
off-chip capacitor, from which the divider's reference capacitors take `cL*y` each cycle. The charges
balance when `y^2 = cM/(K*cL) * mean(x^2)`, so with `cM = K*cL` the output is the input's rms and the
gain is a ratio of on-chip MIM capacitors. The approach follows "A CMOS Delta-Sigma True RMS Converter"
(Wey and Huang, IEEE Journal of Solid-State Circuits, 2000), sections II to V.

This is a first cut. Every block is a transistor circuit, and the whole converter runs in ngspice. The
Python model, the drawn divider core and the datasheet are not built yet (see `signoff/pending`).

## Block diagram

```
            +-------------------------- divider ----------------------------+
inp/inn --+-> int1 (chopped OTA) --> int2 (OTA) --+                          |
          |      ^  -K*y*d             |           v                          |
          +------|---------------------|--> adder x:v1:v2 = 1:6:6 --> comparator --> d
          |      |                     +--> overload detectors --> rectifier hold
          |      +-- reference capacitors, 20 units a side, sample y from avgp/avgn
          |
          +-> multiplying DAC, 100 units a side --> IDCT filter (chopped OTA) --> avgp/avgn
                                                                                 |
                                                                        C_avg 4.1 nF, off-chip
clk --> clockgen: p1 p1d p2 p2d, chopping clock at fs/2       ibias --> bias: mirrors, VCM, VCMI
```

## Ports of trms

| port | direction | function |
|---|---|---|
| inp, inn | in | differential input, common mode VDD/2, 200 mVrms full scale |
| avgp, avgn | out | differential output y, with C_avg across the pins |
| clk | in | 256 kHz clock |
| rst | in | high: integrators reset, rectifier hold cleared, DAC blocked |
| ibias | in | 5 uA bias current into the pin |
| d | out | divider bit |
| vdd, vss | supply | 1.62 to 1.98 V |

## Results

Figures are from schematic simulations with junction areas and estimated wire loads. Each names its run:
a bench of `signoff/trms.toml`, run by `signoff run signoff/trms.toml` (the test command), at the corners
tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C) and ff_hot (ff, 1.98 V, 70 C).

The figures below come from `signoff run signoff/trms.toml` on a clean clone of this commit's design
(the startup figures from the same decks with the window moved to the release of rst, evaluated on that run's
charge records). Rows of the model wait for the model and are listed in `signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| reading_tt, reading (implied rms at 100 mVrms, 512 cycles) | within 1 % | -0.16 % | -0.95 % | -0.68 % | schematic, bench converter |
| power (512 cycles, 27 C) | at most 470 uW | 369 uW | (308 uW) | (476 uW) | schematic, bench converter; only tt is a row |
| startup (drive ratio, worst of 10 and 200 mVrms) | at least 0.5 | 0.970 | 0.966 | not yet evaluated | schematic, bench startup, 248 cycles after reset |
| bit_density (divider at +0.5 and -0.5) | at most 0.01 | 0.498 (missed) | 0.078 (missed) | 0.0036 | schematic, bench divider; the row asks for the extracted core |
| int1_phase_margin, lower of both phases | at least 60 deg | 92.8 | 88.8 | 95.5 | schematic, bench ota_int1 |
| int2_phase_margin | at least 60 deg | 99.2 | 109.0 | 99.4 | schematic, bench ota_int2 |
| filter_phase_margin | at least 60 deg | 80.9 | 91.6 | 93.5 | schematic, bench ota_filter |
| int1_settling, full-scale step | at most 0.05 % | 0.0024 % | 0.0018 % | 0.0003 % | schematic, bench ota_int1 |
| int2_settling | at most 0.05 % | 0.014 % | 0.0024 % | 0.0032 % | schematic, bench ota_int2 |
| filter_settling | at most 0.05 % | 0.0033 % | 0.016 % | 0.0014 % | schematic, bench ota_filter |

The bit-true loop behind the loop choice reads the square wave +1.34 % FS and the sharp crest-factor-3 pulse
-1.09 % FS from the sine at 200 mVrms, against a crest row of 0.2 % FS (model, Loop choice). The first cut's
supply current at tt splits into about 50 uA for each of the three OTAs, 25 uA for the quantizer, 10 uA for the
two overload comparators, 8 uA for the bias block and a few uA for the clock generator.

CI runs nine 512-cycle transistor runs (three benches at three corners) at about 3 s a converter cycle at tt on
one core each, which takes about 80 minutes on 8 cores. On a 2-core machine it would take about four times as long.

## Using it

Two commands do all the set-up on a fresh machine, from the checkout:

| command | what it does |
|---|---|
| `make run` | the whole converter at tt with a 100 mVrms, 1 kHz sine for 528 cycles; prints the reading error, the power and the run's folder |
| `make test` | `signoff run`, whole, on each configuration in `signoff/`, then the pytest cases in `tests/` |
| `make tables` | gm/ID and delay tables of the devices used, at the three corners, into `tables/data/` |
| `make loop` | the bit-true loop sweep behind the Loop choice document |
| `make timing` | the cost of a 16-cycle converter run at tt |

`bash .ci/run` makes a Python venv under the checkout and runs `make test`.

The project needs `signoff`, the sign-off command installed on this machine. It judges the benches
against the limits in `signoff/trms.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`, which
CI prints. It also needs ngspice and the SKY130 kit under `PDK_ROOT`.

## Layout of the project

| path | contents |
|---|---|
| `cells/` | one subcircuit a file; `divider_sc` and `filter_sc` are written by `cells/netgen.py` |
| `top/` | `divider` and `trms` |
| `benches/` | ngspice decks, `measure.py` for what is computed after ngspice, `timing.py` |
| `model/` | the bit-true loop used for the loop choice |
| `tables/` | the gm/ID and delay table generator and its tables |
| `signoff/` | `trms.toml`, the locked limits, `pending` |
| `tests/` | pytest cases, `cases/`, `faults/` with the planted fault |
| `doc/` | `loop_choice.rst`, `design_review.rst`, `notes/` |
