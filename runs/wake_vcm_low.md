# Wake-up with vcm at vss in power-down

In power-down the divider switch now heads the string, so vcm, the in-amp's inputs, the summing
nodes and the integrator outputs all start from vss when en rises, where vcm and the inputs used
to start from vdd. The wake bench was rerun on the schematic at the three sign-off corners:

- **W1**: `signoff sim signoff/baudwake.toml wake --corner tt -j 1`, commit 0b7f5f7, 21.7 min.
- **W2**: the same at ss_cold, commit ca7c597, 21.9 min.
- **W3**: the same at ff_hot, commit ca7c597, 22.5 min.
- **W4**: `ngspice -b` on the deck that W1 wrote, with vcm, inp, sum1p, sum1n, v1, v2, idac1,
  ib1, q, rst and DAC1's ng, pg and filter_on saved as well, 18.0 min.
- **W5**: W1's command on a copy of commit 9c5c853, where vcm rises to vdd in power-down,
  26.4 min.

| figure | limit | tt (W1) | ss_cold (W2) | ff_hot (W3) | tt, vcm to vdd (W5) |
|---|---|---|---|---|---|
| ready_us | at most 25 | 17.966 | 17.967 | 17.966 | 17.966 |
| settle_err_pct | at most 1 | **1.417** | 0.182 | 0.000 | 0.024 |
| vcm_err_mv | at most 50 | 1.95 | 2.05 | 2.09 | 0.42 |

The tt run misses wake_settle. The triangular-weighted density of 256 bits, read every 32 bits
after ready from each run's wake.txt with analysis.bitstream (valid_bits, then density of
bits[s:s+256]), gives:

| start bit | 0 | 32 | 64 | 96 | 128 | 160 | 192 | 224 | 256 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.4998 | 0.5038 | 0.5078 | 0.5117 | 0.5149 | 0.5088 | 0.5011 | 0.4931 | 0.4856 |
| ss_cold | 0.4922 | 0.4920 | 0.4919 | 0.4919 | 0.4916 | 0.4913 | 0.4909 | 0.4907 | 0.4904 |
| ff_hot | 0.4956 | 0.4958 | 0.4956 | 0.4956 | 0.4956 | 0.4956 | 0.4958 | 0.4956 | 0.4956 |
| tt, W5 | 0.4995 | 0.4996 | 0.4994 | 0.4999 | 0.4996 | 0.4994 | 0.4995 | 0.4992 | 0.4993 |

At tt the density swings by 1.5 % FS up and back down across the whole record and does not
approach a settled value. W4 found the slow nodes (vcm, inp, DAC1's gate ng and its bias pg,
ib1 and idac1) each within 0.2 mV of its final value from 10 us on, 9 us before ready, so the
wander is not a slow settling of those nodes. At tt the input of +0.4 V is exactly half of the
full scale (I1 R1 = 0.39998 V), so the loop sits on the 1011 pattern. The bits after ready show
that pattern broken by runs of five and six ones in W1 and in W5 alike, yet W5's windows hold
within 0.07 % FS. After ready the two netlists differ only in the divider switch and in a vcm
about 1.5 mV lower, so the same loop at the same input gives a steady density from one start
and a wandering one from another. An ideal second-order loop would not do so. The cause was not
found. The nodes not saved in W4 include the OTAs' inner nodes, DAC2 and the comparator.
At ss_cold and ff_hot the density lies off that rational point and holds within 0.2 % FS.
