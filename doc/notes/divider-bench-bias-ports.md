# Divider bench stalled during power-up

## Symptom

The 16-cycle divider bench took time steps of a few picoseconds once the supply ramp passed 0.5 us, and reached 0.58 us in 10 minutes at tt.

## Cause

Two faults are involved, and only the first is found. The bias cell had moved to its new port list (ib1 ib2 ibf ibc1 ibc2 ibova ibovb ibref), with VCM and VCMI in the separate vref cell, while the bench still wired it by the old order, so the dividers' vcm and vcmi pins sat on current-sink outputs. With the bench corrected, the run still did not reach 2 us within 4 minutes at tt. In the last accepted steps before the stall, the nodes that reversed direction most often were inside the int2 OTA (second-stage and CMFB switch bodies), near 0.5 us where the ramp passes 0.9 V.

## Fix

Each divider run has its own bias and vref cells on the new ports, biased as in the converter. The testbench was then rebuilt as one divider a run, started by a split runner that puts the +0.5 and -0.5 runs on two cores, and with the comparator's latch loads of the note "Divider bench read the wrong bit density at tt" it runs at about 2.5 s a cycle at tt. The block that held the time step in the two-divider bench was not isolated.
