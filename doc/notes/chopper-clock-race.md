# Chopping clock stuck at mid-supply

## Symptom

In the divider bench the chopping clock sat at 0.77 V during p2 and at 0 V during p1 from cycle 4 on, instead of toggling at fs/2. Both halves of int1's choppers were then partly on, and the divider's bit densities read -0.08 and -0.64 where +0.5 and -0.5 were set.

## Cause

The divide-by-two's master and slave latches were clocked by p1 and its complement. For the length of one inverter delay at every p1 edge both latches were transparent, which closed the toggle loop, an odd ring of inverters, end to end. Its equilibrium is every node at mid-supply. With gear integration and time steps far longer than the ring's regeneration time, that unstable equilibrium becomes numerically stable and the simulation stayed there. In silicon the same overlap is a race that can double-toggle.

## Fix

The master is transparent in p2 and the slave in p1. The two phases never overlap, so the loop is never open end to end.
