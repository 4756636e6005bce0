# Converter runs were too slow for 512 cycles

## Symptom

The first whole-converter run took 417 s for 16 cycles at tt, about 26 s a cycle, which would make one 512-cycle bench take almost four hours.

## Cause

About 530 BSIM4 devices needed five Newton iterations at 1,500 time points a cycle. Most of the points fell in the 60 ns after each clock edge, and the transmission gates on the virtual-ground side and the parallel switch copies in the filter added devices without adding function.

## Fix

NMOS-only switches where the nodes stay within 0.6 V of ground (virtual grounds, VCMI and the CMFB), single wide switches instead of parallel copies in the filter, and .option klu method=gear reltol=2e-3 trtol=20 with a 100 ns maximum step. A cycle then costs about 3 s at tt. make timing measured 44 s for 16 cycles including 12 s of set-up.

The double-sampled converter has about twice the switching events. make timing measured 50 s for 16 cycles at tt, 3.1 s a cycle including set-up, and a 528-cycle run at tt took about 36 minutes on one core while other runs shared the machine. The startup and divider testbenches run their two cases side by side through benches/parallel.py, so that their wall time is that of one case.

