# Bias mirror: bottom devices in triode

Symptom: with the self-biased cascode (both the W/L 2/4 bottom and the lvt cascode gates tied to ibias), ib_error_pct was 0.33 % at ff_hot and 0.17 % at tt. Widening the bottom devices made it worse (W 8: 1.3 %).

Cause: the bottom Vds is Vgs(bottom) - Vgs(cascode). That came to only 0.28 V, against a Vdsat of 0.30 V, so the bottom devices were in triode (gds/ID 0.8 /V), and the few mV of Vds difference between the reference and output stacks turned into current error. Widening the bottom lowers its Vgs more than it lowers Vdsat.

Fix: four res_high_po units (w 1, l 30, about 40 k) between ibias and the bottom gates move the cascode gates about 0.2 V up. The bottom Vds is now 0.42 V against a Vdsat of 0.26 V (W/L 4/8, gm/ID 6.5), and the error is 0.035 % or less at every corner and at 1.62 to 1.98 V. The ibias pin now sits at 0.98 to 1.07 V.
