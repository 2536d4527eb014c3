# DC linearity of the transistor loop at tt

Run by make linearity LINEARITY_RUNS=3 (signoff sim signoff/baudwake.toml linearity --corner tt) on a0a3414, the comparator's mend and header merged; the report re-read from its records by the scripts/linearity.py of the commit that adds this file.

Each level is one top-level transient of the mod bench's deck (360 clocks, the extracted first integrator, the bias from the bias block), read as the triangular-weighted density of the 256 bits after ready. The ideal loop is analysis/ideal_loop.py stepped with the same sequence (one clock with the DAC low, 30 decisions before ready, the same window). INL is the density less its best straight line, in % FS as the dc error is given (100 times the density). The cubic is a least-squares fit D = c0 + c1 x + c2 x^2 + c3 x^3 with x = vin / 0.8 V, and the harmonics are those of a -6 dBFS sine (x = 0.5 sin) through it.

| input | transistors | ideal loop | difference, % FS | INL, % FS | ideal INL, % FS | user CPU |
|---|---|---|---|---|---|---|
| -0.700 V | -0.87561 | -0.87500 | -0.061 | -0.128 | -0.000 | 546 s |
| -0.525 V | -0.65492 | -0.65625 | +0.133 | +0.076 | +0.000 | 642 s |
| -0.350 V | -0.43653 | -0.43750 | +0.097 | +0.050 | -0.000 | 609 s |
| -0.175 V | -0.21839 | -0.21875 | +0.036 | -0.001 | -0.000 | 682 s |
| +0.000 V | +0.00048 | +0.00000 | +0.048 | +0.022 | +0.000 | 691 s |
| +0.175 V | +0.21911 | +0.21875 | +0.036 | +0.020 | +0.000 | 679 s |
| +0.350 V | +0.43786 | +0.43750 | +0.036 | +0.030 | +0.000 | 705 s |
| +0.525 V | +0.65613 | +0.65625 | -0.012 | -0.009 | +0.000 | 685 s |
| +0.700 V | +0.87427 | +0.87500 | -0.073 | -0.059 | +0.000 | 644 s |

| fit | c0 | c1 | c2 | c3 | HD2 at -6 dBFS | HD3 at -6 dBFS |
|---|---|---|---|---|---|---|
| transistors | +0.00071 | 0.99880 | -0.00139 | +0.00131 | -69.1 dBc | -81.7 dBc |
| ideal loop | -0.00000 | 1.00000 | +0.00000 | +0.00000 | none | none |

## Resolution of the window

The ideal loop's 256-clock windowed density, over 2001 levels from -0.875 to +0.875 FS, is within 0.070 % FS of its input at worst and 0.012 % FS rms. At the nine levels themselves, all multiples of 7/32 FS, it is exact, so the ideal column shows no error and the floor comes from the sweep. The transistor densities leave 0.0521 % FS rms about their cubic (five degrees of freedom), 4.3 times the window's own rms error, so that scatter, and not the window's, sets the standard errors. Density errors of that rms at these nine levels give c2 and c3 standard errors of 0.00062 and 0.00132, which are a second harmonic of -76.2 dBc and a third of -81.6 dBc at -6 dBFS. That is the floor of this measurement, and a coefficient under 3 times its standard error is not read as a harmonic.

c1 is the full-scale error, which the dc error row covers. c2 is 2.2 and c3 1.0 standard errors from zero.
The transistors' c2 of -0.00139 is under 3 times its standard error, so this run does not resolve that harmonic. It bounds it: under about -61.8 dBc at -6 dBFS.
The transistors' c3 of +0.00131 is under 3 times its standard error, so this run does not resolve that harmonic. It bounds it: under about -69.7 dBc at -6 dBFS.
