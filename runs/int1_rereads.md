# First integrator re-read after the input cut, the held gate and the shield

Every block figure below is from `signoff sim -j 1 signoff/baudwake.toml BENCH --corner X`, one
ngspice run at a time, on the extracted int1 of commit 539de6d (the layout of that commit with the
schematics and benches of 1ed809a, which changed only the design notes). The figures of run G are
those of the README at b3844f1.

## Stability, power-down and offset

| figure | limit | tt | ss_cold | ff_hot | run G (tt, ss_cold, ff_hot) |
|---|---|---|---|---|---|
| ugf_mhz (int1_ac) | at least 25 | 33.709 | 29.053 | 38.81 | 35.5, 30.1, 41.2 |
| pm_deg (int1_ac) | at least 45 | 58.276 | 65.722 | 52.115 | 59.6, 66.6, 53.2 |
| pm_cm_deg (int1_ac) | at least 45 | 62.222 | 67.812 | 53.719 | 62.2, 66.9, 54.2 |
| ipd_ua, worst of -0.8, 0 and +0.8 V (pd) | at most 10 | | | 4.164 | 12.75 at +0.8 V (design review, R13) |
| ipd_in_ua, worst input (pd) | at most 0.1 | | | 0.00013 | 8.58 at +0.8 V |
| vos_mv, mean and 3 sigma of 30 samples (offset) | at most 8 | | 5.200 at -40 C | | 5.83 |

pd reads 4.164 uA at each of the three inputs. The offset run gives sigma 1.56 mV at -40 C and
1.34 mV at 125 C. On the layout of 49ac04e, which differs only in where the hold chain sits, the
same bench read 6.383 mV (sigma 1.97 mV at -40 C), because the extracted device order sets each
sample's draw.

The user CPU of these runs, read by `/usr/bin/time`: int1_ac 37 to 40 s a corner, pd 254 s at
ff_hot, offset 136 s for the 60 samples.

## In-band noise

The noise_int1 deck, run at each corner by `signoff sim`, was rerun by `ngspice -b` from its own
folder with the analysis starting at 100 Hz (`noise ... dec 20 100 20k 1`), so the total is the
in-band figure that the model and the datasheet quote from 100 Hz.

| int1 input noise, 100 Hz to 20 kHz | tt | ss_cold | ff_hot |
|---|---|---|---|
| this layout, uV rms | 18.18 | 16.63 | 19.83 |
| run G, uV rms | 17.96 | 16.97 | 20.15 |

From 1 Hz the same decks read 38.8, 34.4 and 54.6 uV rms, most of it below 10 Hz, where the
filter corner (2.6, 2.7 and 7.9 Hz) passes the reference's 1/f noise and the hold chain's own noise.

## Modulator at tt

The +0.4, -0.4 and 0 V decks are mod's own (benches/mod.py, DECK), written with the tt header and
a netlist of the extracted int1 of 539de6d (`signoff extract signoff/baudwake.toml int1`), the
block schematics and build/seq.spice. They were run by `ngspice -b`, two at a time, and read by
mod's own `measure` (256 bits after ready, triangular window).

| input | density | run G, extracted | schematic (design notes) | user CPU |
|---|---|---|---|---|
| -0.4 V | -0.49939 | -0.49697 | -0.49976 | 1751 s |
| 0 V | +0.00036 | +0.00036 | | 1635 s |
| +0.4 V | +0.50000 | +0.49746 | +0.49976 | 1759 s |

dc_err_pct is 0.061 and mid_err_pct 0.006 by mod's own definitions (run G: 0.30 and 0.012). The
full-scale gap of 0.25 % FS at +0.4 V against the schematic is closed. The schematic figures are
older than the input cut, whose on-resistance is taken out of R1 at tt only, so the ends are not
expected to match them to better than a few hundredths of a percent. The model's densities and
agree_pct were not run, since the mod bench starts three top runs and its block runs at once, more
than the one or two runs allowed here at a time. The CPU times were taken with other work sharing
the machine.
