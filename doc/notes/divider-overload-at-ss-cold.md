# Rectifier mode in the divider at ss_cold

## Symptom

In the clean-clone CI run the divider at +0.5 read a density of +0.539 at ss_cold over 512 cycles, against +0.500 at tt and ff_hot. Split into blocks of 64 cycles, every block read +0.500 except the seventh, which read +0.81.

## Cause

The divider entered rectifier mode in cycle 399 and spent about 40 cycles in it (7.7 % of the window), while the comparator decided on x alone. Before that, v2 reached 0.70 V differential. The detectors' threshold is 7/4 of VCM less VCMI, 0.385 VDD, so 0.62 V at 1.62 V. A DC ratio of 0.5 is a tonal input for the 1-bit loop, and with the dither its v2 excursions are larger than the crest grid's 0.48 V peak for AC inputs. The threshold was set from the bit-true loop at 0.69 V, the tt value, and the margin it left at 1.62 V was too small. This was read from a saved run of the +0.5 divider at ss_cold with the CI settings.

## Fix

Not made yet. The threshold ratio must rise (9/4 gives 0.80 V at 1.62 V, within the int2 OTA's output range there) or the dither must be scaled down at large v2, and the bit-true loop's start-up and recovery cases must be rerun with the new threshold. The row stays listed until then.
