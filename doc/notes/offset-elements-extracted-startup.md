# Offset test elements slow the extracted start-up run

## Symptom

With the drawn core's extraction in every bench that uses the divider, bench startup_mismatch (six
samples of the kit's mismatch at tt) ran into its 60-minute time-out in all six samples (`signoff sim` on
the tree of this change before the fix, six samples and three converter runs side by side on 8 cores).
Each run had finished its offset test (16 cycles) and was inside the start-up transient. In the clean-clone
CI run of commit d3e4834 the same bench was still running when the run was stopped after 2 hours. On the
schematic core a sample took 298 to 511 s (CI of 53f94b8).

## Cause

The bench measured the sample's offsets and then ran the start-up in the same ngspice run, after
`alterparam test=0` and `reset`, with the test elements left in the circuit as switches open at 1e15 ohm.
Copies of the start-up transient of sample 1 over its first 16 cycles, run two or three at a time on the
idle machine, without mismatch, so that only the elements differ:

| variant | 16 cycles |
|---|---|
| every test element in, open | not finished after 8 minutes |
| the switches on inner nodes left out | 55 s |
| only the int1 servo's two switches on the OTA inputs a1p, a1n left out | 61 s |
| only the int2 servo's switches on vg2p, vg2n left out | stopped at 0.19 us: timestep too small in int1's OTA |
| only the filter servo's or the comparators' or the copies' switches left out | not finished after 3 to 8 minutes |
| servo gains set to zero, switches in | not finished after 5 minutes |
| the int1 servo's switches at 1e18 ohm, or as resistors of 1e15 ohm | not finished after 3 minutes |

So the two elements on int1's OTA inputs alone slow every step of the extracted converter, whatever their
value, while they cost nothing on the schematic core; leaving out another group changes the Newton path
enough to fail in the supply ramp. The mechanism inside the solver was not found. It is a property of the
bench, not of the circuit: the start-up without test elements (bench startup) runs at its usual speed on the
extraction.

## Fix

The offset test and the start-up are two decks now. `benches/startup_mismatch.sp` holds the start-up alone,
with no test elements, and is the row's bench; `benches/startup_offsets.sp` holds the offset test alone, as
a design bench that no row reads (`signoff sim signoff/trms.toml startup_offsets --samples 6`; on the
extraction each run takes over ten minutes). Both print the threshold shift of one transistor of each block
(`dvt_*_uv`): the test elements are not kit devices and draw no mismatch, so the same seed gives the same
draws in both decks, and the printed shifts show whether two runs are the same sample. The row and its limit
are unchanged.

## Result, and the row missed in one sample

`signoff sim signoff/trms.toml startup_mismatch --corner tt` (extraction, DAC at 125 units) took 7 minutes
for the six samples side by side, and `signoff sim ... startup_offsets --samples 6` 12 minutes. The threshold
shifts printed by both benches are equal sample by sample, so the offsets below belong to the start-ups
beside them:

| sample | comparator A (mV) | comparator B (mV) | int1 OTA (mV) | int2 OTA (mV) | filter OTA (mV) | drive ratio |
|---|---|---|---|---|---|---|
| 1 | +1.10 | +0.12 | +1.79 | -2.14 | -0.11 | 0.772 |
| 2 | -0.88 | -0.03 | -2.28 | +1.26 | +0.93 | 0.682 |
| 3 | +0.99 | +0.21 | +1.23 | +0.12 | -6.03 | 0.671 |
| 4 | -4.67 | +0.67 | +4.27 | -6.85 | +2.13 | 0.734 |
| 5 | +1.45 | -0.01 | +3.24 | +2.45 | -0.34 | 0.495 |
| 6 | +1.08 | -1.30 | +0.72 | -2.65 | +0.34 | 0.692 |

The extracted core changes the order of the kit's draws, so these are new draws against the schematic
core's table in note "Integrator reset and chopping clock at start-up". Sample 5 misses the row's 0.5 by
0.005. Split into 16-cycle parts, its drive reads -0.94, +0.35, +0.85, +0.80, +0.48, +0.45, +0.45 and +0.94;
samples 1 and 3 read +0.90 and -0.95 in the first part and about +0.9 in the second. A rerun of sample 5
that saved the integrators (same draws, same figure) shows the bit held at 0 from the reset's end to cycle
29 while the input, starting from its zero crossing, rose from 2.3 to 9.6 mV: v1 swings by 7 to 9 mV from
one cycle to the next with the chopping clock, and v2 falls to -38 mV by cycle 20 before the loop takes
over. A first guess was the int1 OTA's offset (+3.2 mV) chopped onto the extracted capacitance from the
virtual grounds to ground (331 and 334 fF, junctions included, benches/ota_int1_loads.inc). A rerun of
sample 5 with the 262 and 265 fF of wiring from vg1n and vg1p to vss cut to 5 fF in the extracted netlist
read 0.468, lower, so that capacitance is not the cause. The same run with every time step at most 20 ns
(100 ns in the bench) read 0.493, so the bench's step does not make the miss either; a run at reltol 1e-4
had not finished after an hour and was stopped. The cause is not found
and no fix is tried yet;
the row stays in `signoff/pending` with its figure. The clean-clone CI run of commit b37cc77 read the same
six figures.
