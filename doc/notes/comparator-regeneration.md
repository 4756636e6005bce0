# Comparator decisions lost in the regenerative latch

## Symptom

The first comparator, a preamp with cross-coupled PMOS loads driving a StrongARM latch and a NAND SR hold, decided correctly at tt and ss_cold but returned the inverted sign in every cycle at ff_hot. Its bench resolved 1 mV only with trapezoidal integration and a 0.05 ns maximum step. A second try, a diode-loaded preamp on the dynamic latch, followed the previous decision at 0.5 to 1 mV with the converter's solver settings (gear, 100 ns maximum step).

## Cause

A latch that regenerates from a millivolt imbalance within tens of picoseconds needs time steps far below what a 512-cycle converter run can afford, so the decision depended on the integration history rather than the input. At ff_hot the cross-coupled preamp also sat at 1.52 V, which drove the latch pair hard.

## Fix

The quantizer is now a continuous-time two-stage preamp (NMOS pair with mirror load, then a PMOS gain stage) whose full-swing output is taken by a master-slave latch of transmission gates on the rising clock edge. Nothing regenerates from a small signal. It decides plus and minus 0.5 mV correctly at tt, ss_cold and ff_hot with the converter's solver settings, and draws 25 uA at tt. The same cell, run from 1 uA legs of the bias block, replaced the dynamic latches of the overload detectors.
