# DAC1 after the bias bench's supply dips

Runs of the bias bench, `signoff sim signoff/baudwake.toml bias --corner C --out build/bias_C`, on
the schematic. The dips now start 20 us after pd falls, so DAC1's bypass has opened on every dip
instance before vdd falls, and the run is 46 us long. vdd falls from 20 to 21 us, holds 0.6 V or
1.2 V and is back at 27 us. DAC1's differential output current on each dip instance is read from
42 to 46 us against the en-step instance, which saw no dip, and dip_dac1_err_pct, the worse of the
two dips, is read by the row dip_dac1 (at most 1 %). The bias_ok figures keep their meaning, with
every time taken from the new dip edges.

The "before" column is the bias block of 4d8e7ba on the same bench. The "after" columns are the
blocks of b2cae17 (the seen latch and the pull-down on idac1 in the bias block), run on the bench
as committed with this record.

| figure | before ff_hot | after tt | after ss_cold | after ff_hot |
|---|---|---|---|---|
| dip_dac1_06_err_pct, after the 0.6 V dip | 75.13 | 0.0100 | 0.0267 | 0.0122 |
| dip_dac1_12_err_pct, after the 1.2 V dip | 3.417 | 0.0050 | 0.0231 | 0.0058 |
| dip_dac1_err_pct (row dip_dac1, at most 1) | 75.13 | 0.0100 | 0.0267 | 0.0122 |
| start_us (row startup, at most 5) | 1.438 | 1.401 | 1.270 | 1.449 |
| bias_ok_en_us | 0.742 | 0.830 | 1.168 | 0.740 |
| dac1_settle_bias_us | 6.99 | 8.96 | 11.13 | 7.11 |
| vdd_ok_v | 1.494 | 1.454 | 1.482 | 1.494 |
| ok_low_max_v, bias_ok below vdd = 1.2 V on the ramp | 0.036 | 0.243 | 0.369 | 0.063 |
| ok_low_max_frac, the same against the momentary vdd, above vdd = 0.4 V | | 0.487 | 0.489 | 0.0009 |
| ok_low_frac_vdd_v, vdd where that fraction first comes within 1 % of its peak | | 0.403 | 0.400 | 0.400 |
| ok_low_max_frac_06, the fraction above vdd = 0.6 V | | 0.318 | 0.487 | 0.00002 |
| idac1_ua | 4.381 | 3.997 | 3.728 | 4.380 |
| ipd_bias_ua | 0.03267 | 0.00008 | 0.00005 | 0.03285 |
| vcm_pd_mv (row vcm_in_pd, at most 20) | 0.0126 | 0.0004 | 0.0004 | 0.0126 |
| dip_ok_us (row dip_bias_ok_return, at most 5) | 0.016 | 0.195 | 0.627 | 0.016 |
| dip_failures (row dip_bias_ok_failures, at most 0) | 0 | 0 | 0 | 0 |
| user CPU of the ngspice run, s | 53.8 | 17.4 | 16.4 | 89.4 |

Every bias row is met at the three corners. Before the restart, DAC1 at ff_hot ended the run with
75 % less current after the 0.6 V dip and 3.4 % less after the 1.2 V dip, with its bypass open and
its gate on the hold chain, so it would have taken the chain's time constant of tens of
milliseconds to come back. bias_ok itself returned within 16 ns in both runs, so the dip rows alone
cannot tell the two designs apart.

## bias_ok on the supply ramp

ok_low_max_v rose on the ramp instance at every corner against the earlier columns of
runs/bias_dip.md (0.156, 0.243 and 0.036 V at tt, ss_cold and ff_hot at b803156). The three
fractions, which no row reads, show where it sits against the logic that reads it:

- At ff_hot bias_ok stays below 0.1 % of the supply everywhere above 0.4 V, so its 0.063 V peak
  falls where vdd is below 0.4 V.
- At tt and ss_cold bias_ok reaches 0.49 of the supply at vdd = 0.40 V, the bottom of the window,
  where the output inverter (skewed low) and the sequencer's flops barely switch.
- Above 0.6 V it falls to 0.32 of the supply at tt, but stays at 0.49 at ss_cold. The supply at
  which that ss_cold peak falls was not read.

So at ss_cold bias_ok comes within a few percent of half the momentary supply somewhere above
0.6 V, and whether the synchronizer can take it for a high is open. In rtl/seq.sv a low bias_ok
clears bias_good, sets rst_int and clears ready asynchronously, so a false high there would be
undone by the low bias_ok that follows until vdd reaches vdd_ok_v, and the integrators would still
be released N1 - N0 clocks after the real bias_good. That is read from the RTL; no run at ss_cold
drives it, and the power-up run with en tied high (runs/powerup_tt.md) is at tt only.
