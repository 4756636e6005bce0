# Feed-forward adder kept v1 and v2 in rectifier mode

## Symptom

In rectifier mode the comparator input stayed near x/13, and in normal mode near x alone, the reverse of what was meant.

## Cause

The switch control for the v1 and v2 adder capacitors was taken from an extra inverter after rectb, so it was the rect signal itself.

## Fix

The adder switches take rectb and rect directly. The extra inverters were removed.
