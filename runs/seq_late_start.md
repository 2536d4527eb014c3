# Sequencer on a late bias_ok

The sequencer waits for a late bias_good at count N0 = 12 (rtl/seq.sv of the commit that adds this
file). Commands and results:

`signoff sim signoff/baudwake.toml seq_tb` (Icarus, the kit's functional cell models, a few seconds):

```
seq_reset: 0 unknown outputs, 0 unsafe start counts
seq_tb bias_early: bias_ok 5 clocks after en, 0 failures
seq_tb bias_default: bias_ok 15 clocks after en, 0 failures
seq_tb bias_late: bias_ok 41 clocks after en, 0 failures
seq_tb late_loss: bias_ok 15 clocks after en, 0 failures
seq_tb en_high: bias_ok 15 clocks after en, 0 failures
row seq_bench, met: 0 (at most 0) at tt
row seq_reset, met: 0 (at most 0) at tt
row seq_start_states, met: 0 (at most 0) at tt
```

The same benches on the sequencer of 4d8e7ba give 12, 116, 40 and 98 failures in bias_default,
bias_late, late_loss and en_high (266 in all), and 128 unsafe start counts, since every late start
there releases the integrators a few clocks after bias_good. The planted fault seq_ready_early
gives 15 failures on the new sequencer.

`signoff sim signoff/baudwake.toml seq_check --corner tt` on the synthesized netlist (bias_ok 2 us
after en), 166.6 s of user CPU:

```
seq_check tt: ready_clocks=92, rst_release_clocks=61, rst_int_pd=1, clk_cmp_pd_toggles=0, ipd_ua=0.04809, dout_errors=0
```

seq_tb checks every clock against its expectation: ready 92 clocks after en with bias_ok at 1 us
(5 clocks), and one clock later for each clock that bias_ok comes after the 12th (95 clocks at 3 us,
121 at 41 clocks); on both late starts the release at 47 and ready at 78 clocks after bias_good.

## Three corners

`signoff sim signoff/baudwake.toml seq_check --corner C --out build/seq_check_C` on 498bb77, whose
rtl/seq.sv is that of b2cae17, and seq_tb again on the same sequencer (0 failures, 0 unknown
outputs, 0 unsafe start counts). The planted fault seq_ready_early, applied to a copy of b2cae17 (the same
sequencer), still gives 15 failures in seq_tb and 128 unsafe start counts.

| corner | ready_clocks | rst_release_clocks | rst_int_pd | clk_cmp_pd_toggles | ipd_ua | dout_errors | user CPU, s |
|---|---|---|---|---|---|---|---|
| tt | 92 | 61 | 1 | 0 | 0.04809 | 0 | 186.1 |
| ss_cold | 92 | 61 | 1 | 0 | 0.04024 | 0 | 238.4 |
| ff_hot | 92 | 61 | 1 | 0 | 0.18144 | 0 | 197.1 |

The rows ready_count, rst_int_in_pd and cmp_clock_in_pd are met at every corner.

The wake bench at tt on 4cfccdb, the sequencer that waits at N0 with bias_ok on time
(`signoff sim signoff/baudwake.toml wake --corner tt`, 1073.7 s of user CPU):

```
wake tt: ready_us=17.966, ready_clocks=91.99, settle_err_pct=0, vcm_err_mv=1.949
```
