# OTA benches ran unbiased after the bias port change

## Symptom

In the first crossing runs, every OTA testbench printed a settling error of 70% to 10,000% and a low-frequency loop gain near 1 dB, and the phase-margin script found no unity crossing at the slow crossings.

## Cause

The bias block lost its VCM and VCMI outputs to vref and gained ibc2 and ibref, so its port list changed from ibias vcm vcmi ib1 ib2 ibf ibc ibova ibovb vdd vss to ibias ib1 ib2 ibf ibc1 ibc2 ibova ibovb ibref vdd vss. Both lists have eleven ports, so ngspice accepted the OTA benches' old instance line without a warning. Their vcm and vcmi nets were then tied to current-mirror outputs, and the OTAs' bias pins to the wrong legs.

## Fix

Every instance of bias takes the new order, and VCM and VCMI come from a vref instance on the ibref leg:

    xbias ibias ib1 ib2 ibf ibc1 ibc2 ibova ibovb ibref vdd 0 bias
    xvref ibref vcm vcmi vdd 0 vref

With these two lines in scratch copies of the three OTA benches, every OTA met 60 degrees and 0.05% at ss_cold and at the four crossings (77 to 114 degrees, 0.015% or less). Because a port list of the same length hides such a change, check a changed block's instances with grep before a run.
