# Edge residue in the multiplier

## Symptom

In the bit-true model at 200 mVrms and 1 kHz, a square wave reads about 1.3 % FS above the sine,
and the 30 kHz edge pulse train up to about 0.4 % FS, against a limit of 0.2 % FS.
The error does not settle to 0.02 % FS within 256 ms.
Sines, triangles and clipped sines stay within about 0.04 % FS.

## Cause

With d[n] = x[n]/(K y) + e[n], the first integrator gives e[n] = -(v1[n+1] - v1[n])/(a1 K y).
Summing by parts over a period, the multiplier error is sum(v1[n] (x[n] - x[n-1]))/(a1 K y).
So each step of x leaves an error equal to the step times the first-integrator residue at that instant.
A smooth input spreads this over many cycles, where the residue averages out, but a sharp edge takes it in one sample.
At 1 kHz the input is coherent with the 256 kHz clock and the level ratio x/(K y) is rational (0.2 for the square),
so the 1-bit loop repeats a pattern and the residue at the edges does not average to zero.
The sharp pulse adds a sampling error of its own, since its high level lasts 25.6 clock cycles and is sampled 25 or 26 times.

## Fix

Not fixed in this pass.
Dither of 10 mV at the comparator input did not remove it and made rectifier mode trigger,
and the one-clock-late multiplicand adds a -sum((x[n+1] - x[n])^2)/2 term of its own.
Options to study are a dither that scales with K y and band-limiting the input before the sampler.
Scaling a1 alone does not help, because the residue v1/a1 is a charge that does not depend on a1.
