# Transistor sine run at tt

Command: `make sine` (`signoff sim signoff/baudwake.toml sine --corner tt --out build/sine_tt`) in
a worktree of a0cd39a, whose blocks are those of 4d8e7ba: the comparator before the mend of its
output stage, without its power-down header, and the sequencer that waits at N1. int1 is its
extracted layout and the sequencer's flops run in Icarus. The run ran from 14:37 to 18:53 UTC beside
CI and helper runs; its top-level transient took 12485 s of user CPU for 8192 clocks after ready.

The input is a -6 dBFS sine of the corner's own full scale (0.40031 V) at 3125 Hz, bin 5 of 8192,
from t = 0 with en at 1 us. The transistors, the model (the run's own block parameters, noise off
and on, seed 1) and the ideal second-order loop take the same input, length and spectrum: a Hann
window over 8192 bits, 625 Hz bins, 32 bins in the 20 kHz band. The ideal loop reads 84.0 dB on
this method, with its HD2 and HD3 near -103 dBc, which is the method's floor.

```
sine tt: clocks=8192, tone_hz=3125, bin_hz=625, band_bins=32, amplitude_v=0.40031, ready_us=18.967, top_sndr_db=74.3, top_snr_db=80.41, top_hd2_dbc=-77.4, top_hd3_dbc=-86.9, top_signal_dbfs=-6.015, model_quiet_sndr_db=82.55, model_quiet_snr_db=86.92, model_quiet_hd2_dbc=-108.24, model_quiet_hd3_dbc=-100.82, model_quiet_signal_dbfs=-6.002, model_sndr_db=82.25, model_snr_db=84.83, model_hd2_dbc=-94.9, model_hd3_dbc=-93.32, model_signal_dbfs=-6.002, ideal_sndr_db=83.96, ideal_snr_db=88.79, ideal_hd2_dbc=-103.15, ideal_hd3_dbc=-102.29, ideal_signal_dbfs=-6, top_cpu_s=12485
```

| record | SNDR (dB) | SNR (dB) | HD2 (dBc) | HD3 (dBc) |
|---|---|---|---|---|
| transistors, old comparator | 74.3 | 80.4 | -77.4 | -86.9 |
| model of a0cd39a, no edge charge, noise off | 82.6 | 86.9 | -108.2 | -100.8 |
| the same, noise on | 82.3 | 84.8 | -94.9 | -93.3 |
| ideal loop | 84.0 | 88.8 | -103.2 | -102.3 |

## The gap

The transistor loop on the old comparator misses the sndr row's 78 dB at tt by 3.7 dB, and sits
8.3 dB under the model that lacked the edge charge. Its HD2 of -77.4 dBc is the largest term.
`python3 scripts/sine_model.py build/sine_tt/spec/sine/tt NAME --edges ...`, as in the commit that adds
this file, re-ran the model of 3b4ae46 on the run's own parameters with the old comparator's edge charges at tt (run A2 in
runs/dac_edge.md, DAC1 -0.02982 / +0.09727 %, DAC2 -0.24421 / +0.26365 % at a rising / falling
change):

| model of 3b4ae46, the run's parameters | SNDR (dB) | SNR (dB) | HD2 (dBc) | HD3 (dBc) |
|---|---|---|---|---|
| edge terms zero, noise off | 81.7 | 89.0 | -110.3 | -100.7 |
| old comparator's edge terms, noise off | 78.6 | 83.4 | -82.5 | -96.5 |
| old comparator's edge terms, noise on | 80.2 | 86.9 | -84.2 | -90.9 |

The edge charge accounts for 3.1 dB of SNDR and raises HD2 to -82.5 dBc, so it is a real part of
the gap, but 4 to 5 dB of SNDR and about 5 dB of HD2 stay unexplained: the transistor loop has
another even-order source, as run T2's DC transfer already suggested (its c2 fitted 0.05 to 0.08 %
a change against DAC1's 0.031 %). The model of 3b4ae46 with zero edge terms reads 0.9 dB under the
run's own model of a0cd39a on the same parameters; the two trees differ in the sequencer's RTL (N0)
and the model's edge term, and the cause of that difference is not read. One start and one noise
seed were run.

This run is not repeated on the mended comparator (signoff/pending, sine-mended), so the transistor
loop's SNDR after the mend is not measured.
