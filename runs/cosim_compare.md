# Sequencer cells against co-simulation

Run V compares the top-level decks with the sequencer's whole cell netlist (the cell decks) and with
its flops and logic co-simulated in Icarus (the co-simulated decks), bit by bit, at the three mod
inputs and for the wake record, at every corner.

- Cell decks: `signoff sim signoff/baudwake.toml mod --corner X` and `... wake --corner X` at
  fd9bd5a, one run a corner at nice 19, beside the other runs below.
- Co-simulated decks: `signoff sim -j 1 signoff/baudwake.toml mod --corner X` and `... wake
  --corner X` on the decks of 625a284 (their decks also held an `unset norefvalue` line, which
  changes no result), one signoff run a corner, beside about twelve other ngspice runs on 8 cores.
- Both sets ran on the same drawn int1: the two build/int1.gds files gave equal klayout shape lists
  on every layer. That drawing was made before the tie-break of R19, under a hash seed that was not
  recorded, and its tracks differ from the drawing of 625a284 on, which CI runs L and M use (the model bench at
  tt reads OTA1's crossover at 34.17 MHz and sndr at 80.35 dB on it, against 34.23 MHz and 80.61 dB
  in run L), so the row figures of run V are compared with each other here,
  and the README compares those of runs L and M with run K.
- Tables: `python3 scripts/cosim_compare.py` on the two sets of records, one call a corner.

## Findings

- Densities, ready times and supply currents agree. The densities differ by at most 0.061 % FS
  (five steps of the 256-clock triangular window, whose step is 0.0121 % FS), ready rises on the
  same clock in every run (within 0.2 ns), and the supply without the co-simulated cells is 0.07 to
  0.2 % lower, the cells' own current, which mod adds from its cells' run (0.0010, 0.0008 and
  0.0014 mA at tt, ss_cold and ff_hot).
- Individual decisions differ, 26 to 122 of 268 judged clocks a run, in runs whose first few
  decisions agree or not. This is the loop's sensitivity, not a fault of either deck: the
  co-simulated deck at 0 V and tt run again with d_cosim's output delay at 0.36 ns instead of 0.35
  ns (a change on no sampling path) differs from itself in 67 of the 268 decisions, from bit 73 on,
  with the same density (0.00061) and ready time. A near-threshold decision that moves with a few
  microvolts or picoseconds changes the integrators' state, and the sequences part while their
  densities, which the rows judge, stay within the window's resolution.
- The rows read from these records move within their noise: see the README's comparison with run
  K.

## Row figures

The benches' own figures from the same runs (cells / co-simulated).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| agreement, agree_pct (% FS) | 0.1211 / 0.0969 | 0.1575 / 0.1696 | 0.2422 / 0.2422 |
| function, dc_err_pct (% FS) | 0.0727 / 0.0606 | 1.3566 / 1.3687 | 0.4845 / 0.4845 |
| mid_scale, mid_err_pct (% FS) | 0.0182 / 0.0242 | 0.0121 / 0.0000 | 0.0061 / 0.0121 |
| idd, idd_ma (mA), the cosim deck's with its cells' run | 0.4903 / 0.4904 | 0.3554 / 0.3555 | 0.7048 / 0.7049 |
| wake_time, ready_us (us) | 17.966 / 17.966 | 17.967 / 17.967 | 17.966 / 17.966 |
| wake_settle, settle_err_pct (% FS) | 0.0121 / 0.0000 | 0.0121 / 0.0121 | 0.0121 / 0.0000 |
| vcm_at_ready, vcm_err_mv (mV) | 1.948 / 1.949 | 2.047 / 2.042 | 2.095 / 2.098 |

## mod

Decisions are compared on the bench clock: the bit that a deck samples before rising edge k (FIRST_EDGE + k PERIOD) against the other deck's bit at the same edge, from the later ready to the end of the shorter record. The ready shift is the cosim deck's first valid edge minus the cells deck's, in whole clocks, and ready times count from the en crossing. A differing bit is numbered from the cells deck's first valid bit, with its edge k in brackets. Densities and supply currents are each deck's own, over its first 256 clocks after ready.

| corner | vin (V) | ready cells (us) | ready cosim (us) | ready cosim - cells (ns) | ready shift (clocks) | first edge compared | clocks compared | differing decisions | first differing bit (edge) | density cells | density cosim | density difference (% FS) | idd cells (mA) | idd cosim (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -0.4 | 17.9662 | 17.9663 | +0.09 | +0 | 98 | 268 | 80 | 1 (99) | -0.49927 | -0.49952 | 0.0242 | 0.4901 | 0.4892 |
| tt | +0.0 | 17.9662 | 17.9663 | +0.09 | +0 | 98 | 268 | 122 | 0 (98) | 0.00036 | 0.00061 | 0.0242 | 0.4903 | 0.4894 |
| tt | +0.4 | 17.9662 | 17.9663 | +0.09 | +0 | 98 | 268 | 100 | 8 (106) | 0.49964 | 0.50024 | 0.0606 | 0.4901 | 0.4892 |
| ss_cold | -0.4 | 17.9669 | 17.9667 | -0.19 | +0 | 98 | 268 | 52 | 22 (120) | -0.48643 | -0.48631 | 0.0121 | 0.3552 | 0.3545 |
| ss_cold | +0.0 | 17.9669 | 17.9667 | -0.19 | +0 | 98 | 268 | 100 | 0 (98) | 0.00036 | 0.00024 | 0.0121 | 0.3554 | 0.3547 |
| ss_cold | +0.4 | 17.9669 | 17.9667 | -0.19 | +0 | 98 | 268 | 86 | 3 (101) | 0.48692 | 0.48680 | 0.0121 | 0.3552 | 0.3544 |
| ff_hot | -0.4 | 17.9660 | 17.9661 | +0.10 | +0 | 98 | 268 | 26 | 72 (170) | -0.49516 | -0.49516 | 0.0000 | 0.7047 | 0.7033 |
| ff_hot | +0.0 | 17.9660 | 17.9661 | +0.10 | +0 | 98 | 268 | 64 | 121 (219) | 0.00048 | 0.00048 | 0.0000 | 0.7048 | 0.7035 |
| ff_hot | +0.4 | 17.9660 | 17.9661 | +0.10 | +0 | 98 | 268 | 68 | 2 (100) | 0.49600 | 0.49588 | 0.0121 | 0.7047 | 0.7033 |

## wake

Decisions are compared on the bench clock: the bit that a deck samples before rising edge k (FIRST_EDGE + k PERIOD) against the other deck's bit at the same edge, from the later ready to the end of the shorter record. The ready shift is the cosim deck's first valid edge minus the cells deck's, in whole clocks, and ready times count from the en crossing. A differing bit is numbered from the cells deck's first valid bit, with its edge k in brackets. Settling errors are each deck's own, over its first 512 clocks after ready.

| corner | ready_us cells | ready_us cosim | ready cosim - cells (ns) | ready shift (clocks) | first edge compared | clocks compared | differing decisions | first differing bit (edge) | settle_err_pct cells | settle_err_pct cosim | settle_err_pct cosim - cells |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 17.9662 | 17.9663 | +0.09 | +0 | 98 | 527 | 192 | 8 (106) | 0.0121 | 0.0000 | -0.0121 |
| ss_cold | 17.9669 | 17.9667 | -0.19 | +0 | 98 | 527 | 161 | 3 (101) | 0.0121 | 0.0121 | -0.0000 |
| ff_hot | 17.9660 | 17.9661 | +0.10 | +0 | 98 | 527 | 174 | 2 (100) | 0.0121 | 0.0000 | -0.0121 |

## Without the start-up steps

The co-simulated decks of 29cd570 dropped the start-up steps (0.5 ns from 1.2 to 2.6 us), which
served the cell flops' clears. CI run L (f2f0908, with the steps) and CI run M (29cd570, without
them) ran the co-simulated decks on the same drawn int1, the one of 625a284 on, so their records
compare the step control alone, on the same clock alignment as above ("M - L" in place of "cosim -
cells"). Ready rises at the same instant to 0.01 ns, the densities differ by at most 0.085 % FS
(seven window steps) and the decisions part as between the cell and co-simulated decks.

| corner | vin (V) | ready L (us) | ready M (us) | ready M - L (ns) | ready shift (clocks) | first edge compared | clocks compared | differing decisions | first differing bit (edge) | density L | density M | density difference (% FS) | idd L (mA) | idd M (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -0.4 | 17.9663 | 17.9663 | +0.00 | +0 | 98 | 268 | 69 | 73 (171) | -0.49927 | -0.49939 | 0.0121 | 0.4892 | 0.4892 |
| tt | +0.0 | 17.9663 | 17.9663 | -0.00 | +0 | 98 | 268 | 37 | 109 (207) | 0.00048 | 0.00048 | 0.0000 | 0.4894 | 0.4894 |
| tt | +0.4 | 17.9663 | 17.9663 | +0.00 | +0 | 98 | 268 | 82 | 23 (121) | 0.50000 | 0.50012 | 0.0121 | 0.4892 | 0.4892 |
| ss_cold | -0.4 | 17.9667 | 17.9667 | +0.00 | +0 | 98 | 268 | 78 | 22 (120) | -0.48643 | -0.48631 | 0.0121 | 0.3545 | 0.3545 |
| ss_cold | +0.0 | 17.9667 | 17.9667 | +0.00 | +0 | 98 | 268 | 64 | 25 (123) | 0.00012 | 0.00024 | 0.0121 | 0.3547 | 0.3546 |
| ss_cold | +0.4 | 17.9667 | 17.9667 | -0.00 | +0 | 98 | 268 | 95 | 1 (99) | 0.48704 | 0.48692 | 0.0121 | 0.3545 | 0.3545 |
| ff_hot | -0.4 | 17.9661 | 17.9661 | -0.00 | +0 | 98 | 268 | 91 | 0 (98) | -0.49516 | -0.49600 | 0.0848 | 0.7033 | 0.7033 |
| ff_hot | +0.0 | 17.9661 | 17.9661 | -0.00 | +0 | 98 | 268 | 0 | none | 0.00048 | 0.00048 | 0.0000 | 0.7035 | 0.7035 |
| ff_hot | +0.4 | 17.9661 | 17.9661 | +0.00 | +0 | 98 | 268 | 84 | 16 (114) | 0.49588 | 0.49625 | 0.0363 | 0.7033 | 0.7033 |

| corner | ready_us L | ready_us M | ready M - L (ns) | ready shift (clocks) | first edge compared | clocks compared | differing decisions | first differing bit (edge) | settle_err_pct L | settle_err_pct M | settle_err_pct M - L |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 17.9663 | 17.9663 | +0.00 | +0 | 98 | 527 | 171 | 23 (121) | 0.0000 | 0.0121 | +0.0121 |
| ss_cold | 17.9667 | 17.9667 | -0.00 | +0 | 98 | 527 | 186 | 1 (99) | 0.0000 | 0.0000 | +0.0000 |
| ff_hot | 17.9661 | 17.9661 | +0.00 | +0 | 98 | 527 | 179 | 16 (114) | 0.0121 | 0.0000 | -0.0121 |

## User CPU

Each figure is the kernel's count for one ngspice run, in seconds. The cell decks ran at nice 19
beside the co-simulated ones and each other (up to eighteen runs on 8 cores), so both columns carry
the sharing, the cell decks' more.

| run | tt cells | tt cosim | ss_cold cells | ss_cold cosim | ff_hot cells | ff_hot cosim |
|---|---|---|---|---|---|---|
| mod, vin = -0.4 V | 2544 | 561 | 2585 | 505 | 2523 | 522 |
| mod, vin = 0 V | 2526 | 600 | 2656 | 570 | 2551 | 579 |
| mod, vin = +0.4 V | 2525 | 545 | 2519 | 557 | 2449 | 551 |
| mod, the cells' current run | | 267 | | 310 | | 328 |
| wake | 4001 | 872 | 4163 | 936 | 4006 | 851 |

The cells' current run is the whole cell netlist of the sequencer alone, to ready and 32 clocks
after it, and only the co-simulated decks need it.
