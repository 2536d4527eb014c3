# Supply dip at tt

Command: `signoff sim signoff/baudwake.toml dip --corner tt --out build/dip_tt`, the run that
`make dip DIP_CORNER=tt` makes, started by hand under nice 19 on a working tree whose blocks, rtl
and dip bench equal those of 498bb77 (the bias block with the seen latch and the sequencer that
waits at N0 = 12, both from b2cae17). int1 is its extracted layout and the sequencer is the whole
cell netlist. The top level converts +0.4 V through a normal wake-up, then vdd falls from 70 to
71 us, holds 0.6 V for 5 us and is back at 77 us, with en held high. It took 4768.6 s of user CPU
for 147 us.

```
dip tt: ngspice_user_cpu_s=4768.6, ready_clocks=92, settled_density=0.49964, dip_ready_fall_us=3.4978, dip_bias_ok_us=0.2013, dip_ready_us=18.139, dip_ready_clocks=92, dip_density=0.50036, dip_settle_err_pct=0.0727, dip_dac1_err_pct=0.1372, dip_iref_shift_mv=-0.034, dip_ng_shift_mv=-0.729
```

| figure | value |
|---|---|
| rising clock edges from en to ready, normal wake-up | 92 |
| density of the 256 bits after that ready (settled value) | 0.49964 |
| ready falls, from the start of the dip | 3.50 us, with vdd at 0.6 V |
| bias_ok back, from the end of the rising edge | 0.20 us |
| ready back, from the end of the rising edge | 18.14 us |
| rising clock edges from bias_ok's return to ready | 92, a full wake-up |
| density of the 256 bits after ready returns | 0.50036 |
| difference, % FS (at most 1) | 0.073 |
| DAC1's current over the last 10 us against the 10 us before the dip, % (at most 1) | 0.137 |
| iref shift over the same windows | -0.034 mV |
| ng shift over the same windows | -0.729 mV |

DAC1's current is the drop across both half sources' degeneration (2 vdd - psp - psn). Read in
4 us windows from the same record, it fell 91 % during the dip, was 15 % low from 80 to 84 us and
1.2 % low from 84 to 88 us, and from 88 us to the end of the record it stayed between 0.18 and
0.14 % low, so it had settled before ready returned at 95.1 us. The remaining 0.14 % is the held
gate: ng sat 0.5 mV above iref before the dip and 0.2 mV below it after, while iref itself came
back within 0.04 mV. The bypass control (filter_on) is not saved in this deck, so the restart of
DAC1's timer is seen here only through ng following iref after the dip.

The dout register matched the DAC drive q in all 512 judged bits.

The restart latch in the bias of this run is backed out of the product since (signoff/pending,
dac1-dip-restart), so DAC1's figure here is that of the latch, not of the bias in main.
