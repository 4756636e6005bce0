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

The figures below come from `make test` (`signoff run signoff/trms.toml`) in a clean-clone CI run of commit
20b80dc, whose circuits and benches are unchanged in this one. Rows of the model wait for the model and are
listed in `signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| reading_tt, reading (implied rms at 100 mVrms, 512 cycles) | within 1 % | -0.16 % | -0.95 % | -0.68 % | schematic, bench converter |
| power (512 cycles, 27 C) | at most 470 uW | 369 uW | (308 uW) | (476 uW) | schematic, bench converter; only tt is a row |
| startup (drive ratio, worst of 10 and 200 mVrms) | at least 0.5 | 0.966 | 0.962 | 0.957 | schematic, bench startup, 256 cycles after reset |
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

CI runs nine long transistor runs (three benches at three corners), each on one core. In that run they took 17
to 36 minutes each, and `make test` took 42 minutes on 8 cores. A 2-core machine would take about three times as long.
