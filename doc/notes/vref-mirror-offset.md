# Reference buffers off by tens of millivolts

## Symptom

In the first run of the vref testbench, VCM settled at 0.876 V and VCMI at 0.475 V at tt, 24 mV and 29 mV below their divider taps, which themselves sat within 0.1 mV of VDD/2 and 0.28 VDD.

## Cause

Each buffer is a current-mirror OTA with a current gain of 5, and its mirrors were drawn as one narrow diode (W 1 or 2) against one wide output device (W 5 or 10). These widths fall in different model bins, whose threshold voltages differ by tens of millivolts. With the mirrors in moderate inversion that is a ratio error of tens of percent, which the buffer's Gm of about 50 uS turns into an offset of 25 mV.

After the mirrors were rebuilt from equal units, a smaller error was left. The 1:1 mirror that feeds the opposite output device (xnb4 in the VCMI buffer, xpa4 in the VCM buffer) has its drain 0.6 V to 0.7 V away from its diode's, and that Vds difference moved VCMI by +6 mV at ff_hot and -3 mV at ss_cold.

## Fix

Every mirror is now made of repeated unit devices, and the two 1:1 legs have cascodes (xkb on the PMOS pair's tail, xka on the NMOS reference gate) that hold their drains near their diodes' voltage. VCM and VCMI now sit within 2.3 mV and 3.5 mV of their targets at tt, ss_cold and ff_hot. The finite loop gain of 38 dB to 42 dB leaves up to 1% of the output as an error. At these corners it partly cancels the remaining Vds error, so a buffer with more output resistance (cascoded outputs) is the next step if the model needs VCMI tighter than 3.5 mV.
