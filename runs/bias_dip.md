# Bias start-up, supply check and supply dips

Runs of the bias bench, `signoff sim signoff/baudwake.toml bias --corner C`, one corner at a time
on the schematic. The bench steps en, ramps the supply with en high, and dips vdd with en high to
0.6 V and to 1.2 V for 5 us with 1 us edges, 9 us after pd fell. A dip fails when bias_ok never
falls below half the momentary supply from the start of the falling edge to the end of the rising
edge, or when bias_ok is not high over the last 4 us. dip_ok_us is the worst time from the end of
the rising edge to the last rise of bias_ok through vdd/2, and 0 when it rose on the edge itself.

| figure | b3844f1 tt | b3844f1 ss_cold | b3844f1 ff_hot | e0c1b49 tt | e0c1b49 ss_cold | e0c1b49 ff_hot | 86e9945 tt | 86e9945 ss_cold | 86e9945 ff_hot |
|---|---|---|---|---|---|---|---|---|---|
| start_us (row startup, at most 5) | 1.215 | 1.136 | 1.244 | 1.364 | 1.248 | 1.426 | 1.376 | 1.249 | 1.437 |
| bias_ok_en_us | 0.762 | 1.117 | 0.661 | 0.831 | 1.174 | 0.738 | 0.827 | 1.172 | 0.742 |
| vdd_ok_v, supply at bias_ok on the ramp | 1.448 | 1.475 | 1.490 | 1.455 | 1.481 | 1.494 | 1.456 | 1.482 | 1.494 |
| ok_low_max_v, bias_ok below vdd = 1.2 V | 0.162 | 0.252 | 0.036 | 0.156 | 0.243 | 0.036 | 0.156 | 0.243 | 0.036 |
| ib_ua, OTA bias | 10.054 | 7.223 | 14.545 | 10.054 | 7.223 | 14.545 | 9.871 | 7.008 | 14.387 |
| ibias_ua, bias block running | 36.85 | 28.49 | 49.82 | 37.04 | 28.61 | 50.06 | 36.67 | 28.18 | 49.74 |
| ipd_bias_ua, bias block in power-down | 0.00014 | 0.00004 | 0.1495 | 0.00015 | 0.00004 | 0.1521 | 0.00007 | 0.00004 | 0.0323 |
| vcm_pd_mv (row vcm_in_pd, at most 20) | 0.0004 | 0.0004 | 0.0126 | 0.0004 | 0.0004 | 0.0126 | 0.0004 | 0.0004 | 0.0126 |
| dip_ok_us | | | | 0.195 | 0.627 | 0.016 | 0.195 | 0.627 | 0.016 |
| dip_failures | | | | 0 | 0 | 0 | 0 | 0 | 0 |
| user CPU of the ngspice run, s | | 3.1 | | 10.8 | 10.4 | 145.7 | 10.8 | 9.0 | 84.1 |

At b803156 (matched source switches on the OTA bias mirror), with the same bench:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| start_us (row startup, at most 5) | 1.388 | 1.261 | 1.449 |
| bias_ok_en_us | 0.833 | 1.164 | 0.736 |
| vdd_ok_v | 1.454 | 1.481 | 1.494 |
| ok_low_max_v | 0.156 | 0.243 | 0.036 |
| ib_ua | 10.055 | 7.218 | 14.523 |
| ibias_ua | 37.04 | 28.60 | 50.01 |
| ipd_bias_ua | 0.00007 | 0.00004 | 0.0327 |
| vcm_pd_mv (row vcm_in_pd, at most 20) | 0.0004 | 0.0004 | 0.0126 |
| dip_ok_us | 0.195 | 0.627 | 0.016 |
| dip_failures | 0 | 0 | 0 |
| user CPU of the ngspice run, s | | | 93.4 |

The b3844f1 columns are the bench before the dips were added. At b3844f1 and ss_cold the 0.6 V dip
left bias_ok at the supply through the flat part of the dip, and it fell only on the rising edge,
when the supply check saw vdd below 1.4 V. Both designs therefore pass the dip count, and the case
that tells them apart is a core that has died while sense stayed high. The bias_dead deck sets that
state by .ic (vbn at 0, vbp and the mirror gates at vdd, sense and run high, en high, supply steady).

| design | corner | OTA bias current from 16 to 20 us, uA | bias_ok min, V | bias_ok at the end, V | settled within 5 % after, us |
|---|---|---|---|---|---|
| b3844f1 | ss_cold | 0.0000014 | 1.62 | 1.62 | never ran |
| b3844f1 | ff_hot | 0.063 | 1.98 | 1.98 | never ran |
| 86e9945 | tt | 9.871 | 0.000 | 1.80 | 1.313 |
| 86e9945 | ss_cold | 7.008 | 0.000 | 1.62 | 1.282 |
| 86e9945 | ff_hot | 14.387 | 0.000 | 1.98 | 1.418 |

These are `signoff sim signoff/baudwake.toml bias_dead --corner C`, the b3844f1 rows on a scratch copy
of the tree with that commit's bias and the .ic of run removed, since that design has no run node.

The user CPU at ff_hot is not steady from one netlist to the next. In signoff's compatibility mode
the bench at b3844f1 took 34 s, the first running detector (twelve L=8 devices) 146 to 190 s,
six L=16 devices more than 360 s (stopped), and five L=20 devices failed the operating point at
ss_cold. In ngspice's default mode the b3844f1 bench took 404 s at ff_hot. The steps are short in
the first microsecond, where the ramp instance sits near 0 V.
