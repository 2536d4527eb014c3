# Model with OTA gain against swing

The model now takes each OTA's loaded gain against differential output from the loop block run's
output-range sweep (17 points, 0 to 1.6 V, gain at 10 Hz with the output held by a DC servo), and
adds the summing-node voltage that the falling gain leaves beyond the linear gain as an input to its
loop equations. The integrators are fully differential, so the term is odd in the output and gives
odd harmonics only. Its noise fit now starts at 1 Hz.

Run R: `signoff sim signoff/baudwake.toml model --corner X --out build/model_X` at ff_hot, tt and
ss_cold in turn, on commits e0a2d50 to 467045b (they differ only in how the block runs are reaped),
int1 extracted, the other blocks on their schematics, beside other simulations.

| figure | tt | ss_cold | ff_hot | run G, tt / ss_cold / ff_hot |
|---|---|---|---|---|
| SNDR, -6 dBFS sine | 80.74 dB | 81.27 dB | 79.90 dB | 80.73 / 81.04 / 80.00 |
| SNDR with the noise sources off | 83.91 dB | 84.56 dB | 82.05 dB | 83.17 / 83.78 / 82.51 |
| largest harmonic | -92.0 dBc | -98.7 dBc | -94.6 dBc | -93.2 / -93.6 / -94.6 (flat gain) |
| k2/k1 | 1.594 | 1.938 | 1.300 | |
| OTA1 output range (gain 6 dB down) | 1.210 V | 1.167 V | 1.189 V | |
| int1 noise: first-order term, corner | 33.3 uV/rtHz, 0.1 Hz | 24.2 uV/rtHz, 0.1 Hz | 28.8 uV/rtHz, 2.82 Hz | ff_hot 822 uV/rtHz at 0.1 Hz |

At ff_hot the fit from 1 Hz now places the leaker's corner at 2.82 Hz, which the design review put
at 2 to 3 Hz, in place of the 822 uV/rtHz plateau pinned at the grid floor. At tt and ss_cold the
kit gives DAC1's filtered gate no DC path, so that term falls as 1/f^2 through the whole fitted range
and still reads as a corner at the grid floor. One noise seed a record scatters SNDR by a few tenths
of a dB, so the changes against run G are within a record's spread.

## DC transfer of the model against the transistors

The model's quiet parameters of run R, with and without the gain table, were run at the nine levels
of run T (runs/linearity_tt.md) over the same window, and fitted the same way.

| corner | model, gain table | model, flat gain | transistors (run T) |
|---|---|---|---|
| tt, c3 | +0.00025 | +0.00012 | +0.00076 |
| tt, HD3 at -6 dBFS | -95.9 dBc | -102.7 dBc | -86.4 dBc |
| ff_hot, c3 | -0.00060 | -0.00062 | |
| ff_hot, HD3 at -6 dBFS | -88.3 dBc | -88.0 dBc | |

The standard error of c3 from the window alone is 0.00030, so none of the model's cubics is
resolved, and the gap between the model and the transistors at tt (0.00051) is 1.2 combined standard
errors. The gain tables move the model's densities at ±0.7 V by about 1e-4, so OTA gain against
swing cannot account for a cubic as large as the transistors' at tt, if that cubic is real. Its
source is not identified. A longer window (1024 clocks, about 12 dB less error) at the same levels
would tell.

## Agreement with the noise off

The agreement row now runs the model with its noise sources off, since the transistors make no noise
in a transient. The whole mod bench was not rerun. The tt parameters of run R, with and without noise,
were run at -0.4, 0 and +0.4 V with en at 1 us and the same window, against the transistor densities
of run M of the datasheet (-0.49697, +0.00036, +0.49746).

| model | -0.4 V | 0 V | +0.4 V | worst difference |
|---|---|---|---|---|
| noise off | -0.49806 | 0.00000 | +0.49818 | 0.109 % FS |
| noise on, seed 1 | -0.49818 | 0.00000 | +0.49818 | 0.121 % FS |
