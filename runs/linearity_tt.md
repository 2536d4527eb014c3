# DC linearity of the transistor loop at tt

Run by `signoff sim signoff/baudwake.toml linearity --corner tt --out build/linearity_tt` on commit 3ae736b (the linearity bench added to the worktree's sign-off configuration), then `python3 scripts/linearity.py --report` on its records. Nine top-level runs, three at a time beside other simulations.

Each level is one top-level transient of the mod bench's deck (360 clocks, the extracted first integrator, the bias from the bias block), read as the triangular-weighted density of the 256 bits after ready. The ideal loop is analysis/ideal_loop.py stepped with the same sequence (one clock with the DAC low, 30 decisions before ready, the same window). INL is the density less its best straight line, in % FS as the dc error is given (100 times the density). The cubic is a least-squares fit D = c0 + c1 x + c2 x^2 + c3 x^3 with x = vin / 0.8 V, and the harmonics are those of a -6 dBFS sine (x = 0.5 sin) through it.

| input | transistors | ideal loop | difference, % FS | INL, % FS | ideal INL, % FS | user CPU |
|---|---|---|---|---|---|---|
| -0.700 V | -0.87028 | -0.87500 | +0.472 | -0.027 | -0.000 | 1265 s |
| -0.525 V | -0.65237 | -0.65625 | +0.388 | +0.009 | +0.000 | 1368 s |
| -0.350 V | -0.43484 | -0.43750 | +0.266 | +0.008 | -0.000 | 1401 s |
| -0.175 V | -0.21718 | -0.21875 | +0.157 | +0.019 | -0.000 | 1683 s |
| +0.000 V | +0.00024 | +0.00000 | +0.024 | +0.007 | +0.000 | 1635 s |
| +0.175 V | +0.21778 | +0.21875 | -0.097 | +0.006 | +0.000 | 1562 s |
| +0.350 V | +0.43520 | +0.43750 | -0.230 | -0.007 | +0.000 | 1507 s |
| +0.525 V | +0.65262 | +0.65625 | -0.363 | -0.019 | +0.000 | 1377 s |
| +0.700 V | +0.87040 | +0.87500 | -0.460 | +0.004 | +0.000 | 1345 s |

| fit | c0 | c1 | c2 | c3 | HD2 at -6 dBFS | HD3 at -6 dBFS |
|---|---|---|---|---|---|---|
| transistors | +0.00027 | 0.99406 | -0.00029 | +0.00076 | -82.6 dBc | -86.4 dBc |
| ideal loop | -0.00000 | 1.00000 | +0.00000 | +0.00000 | none | none |

## Resolution of the window

The ideal loop's 256-clock windowed density, over 2001 levels from -0.875 to +0.875 FS, is within 0.070 % FS of its input at worst and 0.012 % FS rms. At the nine levels themselves, all multiples of 7/32 FS, it is exact, so the ideal column shows no error and the floor comes from the sweep. Density errors of that rms at these nine levels give c2 and c3 standard errors of 0.00014 and 0.00030, which are a second harmonic of -88.9 dBc and a third of -94.4 dBc at -6 dBFS. That is the floor of this measurement, and a coefficient under twice its standard error is not read as a harmonic. The transistor densities leave 0.0073 % FS rms about their cubic (five degrees of freedom), within the window's own rms error.

c1 is the full-scale error, which the dc error row covers. c2 is 2.0 and c3 2.5 standard errors from zero.
The second harmonic that c2 implies, -82.6 dBc at -6 dBFS, is at the edge of what the window resolves.
The transistors' c3 of +0.00076 is above twice the floor, so the third harmonic it implies, -86.4 dBc at -6 dBFS, is a measured figure.
