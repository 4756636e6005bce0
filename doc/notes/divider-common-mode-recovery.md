# Divider integrators took tens of cycles to recover

## Symptom

Started from the rails, the integrator outputs stayed near 1.5 V common mode for more than ten cycles and the first virtual grounds near 1.1 V, so the divider's first decisions were wrong and rectifier mode held on.

## Cause

The CMFB sense capacitors (0.1 pF) faced about 0.9 pF of load-transistor gate, so each refresh moved the control node by only 5% of its error. The reset shorted the two virtual grounds to each other, which clears the differential charge but leaves the common-mode charge on the floating virtual grounds.

## Fix

Sense capacitors of 0.85 pF and refresh capacitors of 0.42 pF correct a fifth of the error each cycle. The reset now ties each virtual ground to VCMI and shorts the outputs together. From the rails the common mode settles within about ten cycles, inside the eight reset cycles and the rectifier hold that follows.
