# DC linearity of the transistor loop at tt

Run by `LINEARITY_RUNS=9 signoff sim signoff/baudwake.toml linearity --corner tt --out build/linearity_tt` (what `make linearity LINEARITY_RUNS=9` runs) on commit 97c83ee, at nice 19 beside CI run K, then `python3 scripts/linearity.py --report` on its records.

Each level is one top-level transient of the mod bench's deck (360 clocks, the extracted first integrator, the bias from the bias block), read as the triangular-weighted density of the 256 bits after ready. The ideal loop is analysis/ideal_loop.py stepped with the same sequence (one clock with the DAC low, 30 decisions before ready, the same window). INL is the density less its best straight line, in % FS as the dc error is given (100 times the density). The cubic is a least-squares fit D = c0 + c1 x + c2 x^2 + c3 x^3 with x = vin / 0.8 V, and the harmonics are those of a -6 dBFS sine (x = 0.5 sin) through it.

| input | transistors | ideal loop | difference, % FS | INL, % FS | ideal INL, % FS | user CPU |
|---|---|---|---|---|---|---|
| -0.700 V | -0.87452 | -0.87500 | +0.048 | -0.044 | -0.000 | 2445 s |
| -0.525 V | -0.65540 | -0.65625 | +0.085 | +0.010 | +0.000 | 2454 s |
| -0.350 V | -0.43677 | -0.43750 | +0.073 | +0.016 | -0.000 | 2529 s |
| -0.175 V | -0.21814 | -0.21875 | +0.061 | +0.021 | -0.000 | 2507 s |
| +0.000 V | +0.00036 | +0.00000 | +0.036 | +0.015 | +0.000 | 2560 s |
| +0.175 V | +0.21887 | +0.21875 | +0.012 | +0.008 | +0.000 | 2556 s |
| +0.350 V | +0.43738 | +0.43750 | -0.012 | +0.002 | +0.000 | 2495 s |
| +0.525 V | +0.65589 | +0.65625 | -0.036 | -0.005 | +0.000 | 2454 s |
| +0.700 V | +0.87427 | +0.87500 | -0.073 | -0.023 | +0.000 | 2406 s |

| fit | c0 | c1 | c2 | c3 | HD2 at -6 dBFS | HD3 at -6 dBFS |
|---|---|---|---|---|---|---|
| transistors | +0.00042 | 0.99887 | -0.00063 | +0.00056 | -76.0 dBc | -89.1 dBc |
| ideal loop | -0.00000 | 1.00000 | +0.00000 | +0.00000 | none | none |

## Resolution of the window

The ideal loop's 256-clock windowed density, over 2001 levels from -0.875 to +0.875 FS, is within 0.070 % FS of its input at worst and 0.012 % FS rms. At the nine levels themselves, all multiples of 7/32 FS, it is exact, so the ideal column shows no error and the floor comes from the sweep. Density errors of that rms at these nine levels give c2 and c3 standard errors of 0.00014 and 0.00030, which are a second harmonic of -88.9 dBc and a third of -94.4 dBc at -6 dBFS. That is the floor of this measurement, and a coefficient under twice its standard error is not read as a harmonic. The transistor densities leave 0.0079 % FS rms about their cubic (five degrees of freedom), within the window's own rms error.

c1 is the full-scale error, which the dc error row covers. c2 is 4.4 and c3 1.8 standard errors from zero.
The transistors' c2 of -0.00063 is more than three times its standard error, so the second harmonic it implies, -76.0 dBc at -6 dBFS, is a measured figure of the DC transfer.
The transistors' c3 of +0.00056 is under twice the floor (0.00061), so this run does not resolve a third harmonic. It bounds it: HD3 at -6 dBFS lies under about -82.8 dBc.
