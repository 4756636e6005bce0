# Converter read 4% high from its own charge measurement

## Symptom

The first converter run at tt read +4.1%, with the reference side drawing 0.886 pF per volt a side against the 1.06 pF of its 20 units.

## Cause

The bench integrated the probe currents at the simulator's time points. With gear integration, 100 ns steps and the charge arriving in nanosecond spikes, the trapezoidal sum of those samples is not the charge the simulator moved. A single 10-unit branch read 0.256 pF with the bench's solver settings and 0.532 pF with tight trapezoidal settings.

## Fix

Current-controlled sources copy the probe currents into 1 pF bench capacitors, so the simulator integrates the charge with its own method. The same branch then reads 0.532 pF with either setting, and the converter's reference side reads 1.068 pF a side. The measurement code takes these cumulative charges (benches/measure.py, --cumulative).
