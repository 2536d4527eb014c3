# Supply dip at ff_hot

Command: `signoff sim signoff/baudwake.toml dip --corner ff_hot --out build/dip_ff_hot`, the run
that `make dip DIP_CORNER=ff_hot` makes, started by hand on 498bb77 (the bias block with the seen
latch and the sequencer that waits at N0 = 12, both from b2cae17, and the comparator of 4d8e7ba).
int1 is its extracted layout and the sequencer is the whole cell netlist. The top level converts
+0.4 V through a normal wake-up, then vdd falls from 70 to 71 us, holds 0.6 V for 5 us and is back
at 77 us, with en held high. It took 5053.3 s of user CPU for 147 us.

```
dip ff_hot: ngspice_user_cpu_s=5053.3, ready_clocks=92, settled_density=0.49612, dip_ready_fall_us=0.9305, dip_bias_ok_us=0.0187, dip_ready_us=17.943, dip_ready_clocks=92, dip_density=0.49625, dip_settle_err_pct=0.0121, dip_dac1_err_pct=0.0693, dip_iref_shift_mv=0.046, dip_ng_shift_mv=-0.391
```

| figure | value |
|---|---|
| rising clock edges from en to ready, normal wake-up | 92 |
| density of the 256 bits after that ready (settled value) | 0.49612 |
| ready falls, from the start of the dip | 0.93 us |
| bias_ok back, from the end of the rising edge | 0.019 us |
| ready back, from the end of the rising edge | 17.94 us |
| rising clock edges from bias_ok's return to ready | 92, a full wake-up |
| density of the 256 bits after ready returns | 0.49625 |
| difference, % FS (at most 1) | 0.012 |
| DAC1's current over the last 10 us against the 10 us before the dip, % (at most 1) | 0.069 |
| iref shift over the same windows | +0.046 mV |
| ng shift over the same windows | -0.391 mV |

At ff_hot the supply check pulled bias_ok low 0.93 us into the dip, against 3.5 us at tt, and
bias_ok was back 19 ns after the supply. The latch in the bias then restarted DAC1's timer, and
DAC1 ended the run within 0.069 % of its level before the dip, where the bias block of 4d8e7ba left
it 75 % low after the same dip on the bias bench (runs/bias_dac1_dip.md). The post script compares
dout with the DAC drive q over the judged bits and found no difference.

The restart latch is backed out of the product since this run (signoff/pending, dac1-dip-restart),
so DAC1's figure here is that of the latch, not of the bias in main.
