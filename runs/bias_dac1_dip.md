# DAC1 after the bias bench's supply dips

Runs of the bias bench, `signoff sim signoff/baudwake.toml bias --corner C`, on the schematic. The
dips now start 20 us after pd falls, so DAC1's bypass has opened on every dip instance before vdd
falls, and the run is 46 us long. vdd falls from 20 to 21 us, holds 0.6 V or 1.2 V and is back at
27 us. DAC1's differential output current on each dip instance is read from 42 to 46 us against
the en-step instance, which saw no dip, and dip_dac1_err_pct is the worse of the two dips. The
bias_ok figures keep their meaning, with every time taken from the new dip edges.

The "before" column is the bias block of 4d8e7ba on the same bench. The "after" columns are the
working tree on top of 4d8e7ba with the DAC1 restart in blocks/bias.spice (the seen latch and the
pull-down on idac1).

| figure | before ff_hot | after tt | after ss_cold | after ff_hot |
|---|---|---|---|---|
| dip_dac1_06_err_pct, after the 0.6 V dip | 75.13 | 0.0100 | 0.0267 | 0.0122 |
| dip_dac1_12_err_pct, after the 1.2 V dip | 3.417 | 0.0050 | 0.0231 | 0.0058 |
| dip_dac1_err_pct (proposed row, at most 1) | 75.13 | 0.0100 | 0.0267 | 0.0122 |
| start_us (row startup, at most 5) | 1.438 | 1.401 | 1.270 | 1.449 |
| bias_ok_en_us | 0.742 | 0.830 | 1.168 | 0.740 |
| dac1_settle_bias_us | 6.99 | 8.96 | 11.13 | 7.11 |
| vdd_ok_v | 1.494 | 1.454 | 1.482 | 1.494 |
| ok_low_max_v, bias_ok below vdd = 1.2 V on the ramp | 0.036 | 0.243 | 0.369 | 0.063 |
| idac1_ua | 4.381 | 3.997 | 3.728 | 4.380 |
| ipd_bias_ua | 0.03267 | 0.00008 | 0.00005 | 0.03285 |
| vcm_pd_mv (row vcm_in_pd, at most 20) | 0.0126 | 0.0004 | 0.0004 | 0.0126 |
| dip_ok_us (row dip_bias_ok_return, at most 5) | 0.016 | 0.195 | 0.627 | 0.016 |
| dip_failures (row dip_bias_ok_failures, at most 0) | 0 | 0 | 0 | 0 |
| user CPU of the ngspice run, s | 53.8 | 19.3 | 18.0 | 126.7 |

Before the restart, DAC1 at ff_hot ended the run with 75 % less current after the 0.6 V dip and
3.4 % less after the 1.2 V dip, with its bypass open and its gate on the hold chain, so it would
have taken the chain's time constant of tens of milliseconds to come back. bias_ok itself returned
within 16 ns in both runs, so the dip rows alone cannot tell the two designs apart.

ok_low_max_v has no row. It rose on the ramp instance at every corner against the earlier columns
of runs/bias_dip.md (0.156, 0.243 and 0.036 V at tt, ss_cold and ff_hot at b803156). The supply
at which the peak falls was not read, so whether the sequencer's input can see it is open.
