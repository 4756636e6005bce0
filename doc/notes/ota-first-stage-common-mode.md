# OTA first stage ran into its rail

## Symptom

With the first-stage NMOS loads biased from a replica diode, the first-stage outputs sat at 68 mV and both OTA outputs at the rail in the operating point.

## Cause

The first-stage common mode had no feedback of its own. The tail current and the replica-biased loads differ by a few percent through channel-length modulation, and the high output resistance turns that into a rail-to-rail shift. The switched-capacitor CMFB acts on the second stage and cannot reach it, and through both stages its sign would be positive.

## Fix

Two 4 MOhm res_high_po strings sense the first-stage common mode and drive the load gates, so the loads are diode-connected for common mode and current sources for the differential signal. The open-loop gain is 72 to 75 dB at tt and ss_cold and 70 dB at ff_hot with a 3 pF load.
