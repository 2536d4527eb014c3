# Supply dip at ss_cold

Command: `signoff sim signoff/baudwake.toml dip --corner ss_cold --out build/dip_ss_cold`, the run
that `make dip` makes, started by hand on the working tree on top of e0c1b49 (the bias and sequencer
of e0c1b49, the dip deck and post script as committed in 19896de). int1 is its extracted layout.
The top level converts +0.4 V through a normal wake-up, then vdd falls from 70 to 71 us, holds
0.6 V for 5 us and is back at 77 us, with en held high. It took 3482 s of user CPU for 147 us.

```
dip ss_cold: ready_clocks=92, settled_density=0.49092, dip_ready_fall_us=6.4202, dip_bias_ok_us=0.6344, dip_ready_us=18.53, dip_ready_clocks=92, dip_density=0.49079, dip_settle_err_pct=0.0121
```

| figure | value |
|---|---|
| rising clock edges from en to ready, normal wake-up | 92 |
| density of the 256 bits after that ready (settled value) | 0.49092 |
| ready falls, from the start of the dip | 6.42 us, on the rising edge at vdd near 1.0 V |
| bias_ok back, from the end of the rising edge | 0.63 us |
| ready back, from the end of the rising edge | 18.53 us |
| rising clock edges from bias_ok's return to ready | 92, a full wake-up |
| density of the 256 bits after ready returns | 0.49079 |
| difference, % FS (at most 1) | 0.012 |

At 0.6 V, -40 C and the slow corner nothing switches: bias_ok and ready sat at the supply (0.61 and
0.66 V at 75.9 us) and rst_int stayed low. As vdd came back through 1.0 V at 76.4 us the supply check
pulled bias_ok low, ready fell and rst_int rose within 0.2 us, bias_ok returned at 77.63 us once the
supply was above the check, and the sequencer ran the whole wake-up again. The dout register matched
the DAC drive q in all 512 judged bits.
