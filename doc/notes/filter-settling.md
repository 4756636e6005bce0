# Filter OTA missed settling at ss_cold

## Symptom

The filter OTA settled to 0.12 to 0.18% at ss_cold against 0.05%, while the two integrator OTAs settled to 0.01%.

## Cause

Three causes added up. The chopper used minimum switches, about 60 kOhm at ss_cold, in series with the 7.6 pF IDCT capacitor. The IDCT capacitor's own switches added 30 kOhm more. And the step came in cycle 3, while VCM and VCMI, which come from a resistive divider with about 10 pF of decoupling, were still recovering by 40 mV from the first switching cycles.

## Fix

A wide chopper cell (six switch units, 10 kOhm at ss_cold) around the filter OTA, doubled switches on the IDCT capacitors in the OTA loop, and a step taken after ten cycles of warm-up. The filter OTA then settles to 0.016% at ss_cold and 0.003% at tt. The slow VCM and VCMI recovery after power-up is still a property of the bias block. A buffered reference is the fix once start-up time is budgeted in the model.
