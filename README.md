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

This cut is transistors throughout, simulated as schematics. The Python model, the drawn divider core
and the datasheet are not built yet (see `signoff/pending`).

## Block diagram

```
             +------------------------------ divider -------------------------------+
inp/inn --+-> int1 (chopped OTA) --> int2 (OTA) --+                                  |
          |      ^  -K*y*d, copies A and B        |                                  |
          |      |                                +--> adders A, B (x:v1:v2:dither   |
          +------|----------------------------------->  = 3:15:24:4) --> comparators A, B --> d1, d2
          |      |                                +--> overload detectors --> rectifier hold
          |      +-- reference capacitors, 20 units a side a copy, sample y from avgp/avgn
          |                                         prbs (x^15 + x^14 + 1) --> dither selects
          |
          +-> multiplying DAC, 119 units a side a copy --> IDCT filter, two CI sets (chopped OTA) --> avgp/avgn
                                                                                                 |
                                                                                  C_avg 16.4 nF, off-chip
clk --> clockgen: p1 p1d p2 p2d, chopping clock at fs/2      ibias --> bias --> vref: VCM, VCMI buffered
```

## Ports of trms

| port | direction | function |
|---|---|---|
| inp, inn | in | differential input, common mode VDD/2, 200 mVrms full scale |
| avgp, avgn | out | differential output y, with C_avg across the pins |
| clk | in | 256 kHz clock |
| rst | in | high: integrators reset, rectifier hold cleared, DAC blocked, dither register seeded |
| ibias | in | 5 uA bias current into the pin |
| d | out | divider bit of copy A, decided at the end of p1 |
| vdd, vss | supply | 1.62 to 1.98 V |

## Results

RESULTS_TABLE

## Running it

The project needs ngspice, the SKY130 PDK under `PDK_ROOT` (`/opt/pdk` by default), GNU make, Python 3
with the packages of `requirements.txt`, and `signoff`, the sign-off command that judges every bench
against the specification's limits. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF
OPEN means that everything that failed is listed in `signoff/pending`.

On a fresh machine, two commands set up and run everything:

| command | what it does |
|---|---|
| `make run` | the main job: the whole converter at tt, 100 mVrms at 1 kHz, 512 cycles |
| `bash .ci/run` | the tests: installs what it uses, then `make test`, which runs `signoff run` whole on each configuration in `signoff/` and the pytest cases of the measurement code |

Further make targets, outside CI: `make loop` regenerates the loop study, `make tables` the gm/ID and delay
tables, `make timing` times 16 converter cycles, and `make crossings` runs the block benches at the
crossings of the specification's ranges (`doc/crossings.rst`).
