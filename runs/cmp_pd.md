# Comparator power-down

The comparator runs from its own rail behind a high-threshold PMOS header gated by pd (W = 200 um
in four fingers, L = 0.15 um). In power-down an NMOS on pd clamps the rail to vss, and two more hold
q and qb low, so the DAC switches are all off. clk_cmp, v2p and v2n are at vss then as well, so
every node inside the comparator is held at vss and none is left to leakage (the wake record below
reads clk_cmp, v2p and v2n within 10 nV of vss in power-down). The rail has no decoupling
capacitor.

The runs below were made on the comparator netlist of 3d4907b, which later commits change only in
a comment, with the cmp bench of c737897 and the wake deck of 66a8f29, one ngspice run at a time at
nice 19 beside a CI run. The 4d8e7ba figures come from the same commands
in an export of that commit, whose cmp bench carried the same timing probes.

## Header size

Own deck: the cmp bench's run.sp at ss_cold with the header's width and the rail's MIM capacitance
changed, everything else as in the bench. The table compares variants within this deck only. Its
device order differs from the cell's, and that alone moved t_q_1mv by 13 ps, so the bench's own
figures are in the next table. Delay is t_q_1mv, drop is supply minus the rail's lowest level while
running, and q - qb is the lead of qb's edge over q's in the first clock.

| header W (um) | MIM on the rail | t_q_1mv (ns) | drop (mV) | q - qb (ps) |
|---|---|---|---|---|
| 20 | 1.8 pF (30 x 30 um) | 9.3724 | 58.6 | 88.2 |
| 50 | none | 9.3810 | 57.9 | 94.3 |
| 50 | 1.8 pF (30 x 30 um) | 9.3677 | 37.7 | 85.9 |
| 100 | 0.45 pF (15 x 15 um) | 9.3671 | 28.4 | 85.9 |
| 200 | none | 9.3617 | 15.5 | 82.8 |
| 200 | 0.45 pF (15 x 15 um) | 9.3613 | 15.0 | 82.7 |
| 200 | 1 pF (22 x 22 um) | 9.3609 | 14.4 | 82.4 |
| 200 | 1.8 pF (30 x 30 um) | 9.3603 | 13.5 | 82.0 |
| 200 | 7.2 pF (four 30 x 30 um) | 9.3579 | 9.7 | |
| 400 | none | 9.3582 | 7.8 | 80.9 |

Without the header the bench reads 9.3425 ns and a qb lead of 79.2 ps at ss_cold. The rail's drop
comes from the output drivers' edge current through the header. Even 7.2 pF of MIM (3600 um2 of
plate) gains only 4 ps on q, and at release it charges from vdd. The same deck at ff_hot:

| header W (um) | MIM on the rail | t_q_1mv (ns) | drop (mV) | charge from vdd at release (pC) | peak current at release (mA) |
|---|---|---|---|---|---|
| 200 | none | 4.7175 | 26.8 | 1.5 | 2.0 |
| 200 | 7.2 pF (four 30 x 30 um) | 4.7160 | 17.1 | 14.2 | 24.5 |

We keep W = 200 um without decoupling. The charge and peak are read over the 10 ns after pd falls
with the bench's 1 ns edge on pd.

Off-state current of the header devices, from an own DC deck at ff_hot (gate, source and body at
1.98 V, drain at 0 V, 125 C):

| device | nA per um of width |
|---|---|
| pfet_01v8_hvt, L = 0.15 | 0.095 |
| pfet_01v8_hvt, L = 0.35 | 0.009 |
| pfet_01v8, L = 0.15 | 183 |

The standard PMOS at L = 0.15 leaks about 2000 times more, which is why the comparator drew
2.78 uA before the header.

## cmp bench

`signoff sim signoff/baudwake.toml cmp --corner X --out build/cmp_X`. Both rows stay met.

| figure | tt 4d8e7ba | tt header | ss_cold 4d8e7ba | ss_cold header | ff_hot 4d8e7ba | ff_hot header |
|---|---|---|---|---|---|---|
| t_resolve_1mv_ns | 0.2471 | 0.248 | 0.6234 | 0.624 | 0.1521 | 0.152 |
| t_q_1mv_ns (cmp_resolve, at most 10) | 6.2373 | 6.2421 | 9.3425 | 9.3488 | 4.7064 | 4.7121 |
| t_q_300mv_ns | 6.2374 | 6.2422 | 9.3427 | 9.3488 | 4.7064 | 4.7120 |
| q_spread_ps (cmp_edge_spread, at most 100) | 0.4 | 0.3 | 0.7 | 0.8 | 0.5 | 0.2 |
| icmp_ua | 2.9804 | 2.9781 | 2.3468 | 2.3467 | 8.4796 | 8.4669 |
| errors | 0 | 0 | 0 | 0 | 0 | 0 |
| rail_drop_mv | | 20.8 | | 15.4 | | 26.8 |
| park_mv | | 1e-11 | | 2e-13 | | 4e-5 |
| user CPU (s) | 45.3 | 58.0 | 41.8 | 59.5 | 42.9 | 55.8 |

The header bench releases pd 10 ns before the first clock edge and counts that first decision
with the errors. The version with 7 pF of MIM on the rail read 6.2402, 9.3455 and 4.7105 ns.

## Power-down current

`signoff sim signoff/baudwake.toml pd --corner ff_hot --out build/pd_ff_hot` (the deck runs the
three inputs itself) and `... pd_parts --corner ff_hot --out build/pd_parts_ff_hot`, with the
whole cell netlist of the sequencer and the extracted int1.

| pd, ff_hot | b803156 (runs/pd_breakdown_ff_hot.md) | header |
|---|---|---|
| ipd_ua at -0.8 V | 3.83 | 1.0696 |
| ipd_ua at 0 V | 3.83 | 1.0696 |
| ipd_ua at +0.8 V | 3.83 | 1.0696 |
| ipd_in_ua | 0.00013 | 0.00013 |
| user CPU (s) | | 208.7 |

pd_stretch (at most 2 uA at ff_hot) is met with 0.93 uA to spare, and pd_current and
pd_input_current stay met.

| pd_parts, ff_hot, vin = 0 | b803156, nA | header, nA |
|---|---|---|
| bias | 32.7 | 32.7 |
| int1 with OTA1 and DAC1 | 437.1 | 437.6 |
| int2 | 428.6 | 428.6 |
| cmp | 2778.8 | 19.0 |
| seq | 152.3 | 151.7 |
| seq, clock held low | 75.1 | 74.4 |
| inputs inp and inn | 0.15 | 0.13 |
| total from vdd | 3829.5 | 1069.5 |
| user CPU of the run, s | 134.8 | 126.5 |

The comparator's 19 nA is the header's off current. The integrators are now most of what is left.

## Release

`signoff sim signoff/baudwake.toml wake --corner tt --out build/wake_tt`, and the same command in the export of 4d8e7ba with the same
two lines added to its wake deck (they save and write the comparator's pd, clock, outputs and
input, and change no figure). Then `python3 scripts/cmp_release.py
build/wake_tt/spec/wake/tt/wake_cmp.txt --vdd 1.8` on each record, and again with `--clocks 540`
for the whole run.

| wake, tt | 4d8e7ba | header |
|---|---|---|
| ready_us (wake_time, at most 25) | 17.9663 | 17.9663 |
| ready_clocks | 91.99 | 91.99 |
| settle_err_pct (wake_settle, at most 1) | 0.0121 | 0.0121 |
| vcm_err_mv (vcm_at_ready, at most 50) | 1.949 | 1.949 |
| user CPU (s) | 1121.4 | 853.3 |

ready rises on the same clock, and the three rows are met with the same figures.

| cmp_release, tt | 4d8e7ba | header |
|---|---|---|
| pd falls (us) | 1.001 | 1.001 |
| highest of q and qb in power-down (mV) | 1800 | 0.01 |
| first comparator clock (us) | 13.11 | 13.11 |
| q from release to the first clock | low | high |
| clocks from release to the first clock with q and qb not at complementary rails | 0 | 0 |
| q edges from release to the first clock | 0 | 0 |
| first 64 clocks ending with q and qb not at complementary rails | 0 | 0 |
| first 64 clocks judged, abs(v2p - v2n) over 5 mV | 63 | 63 |
| of them decided against the sign of v2p - v2n | 4 | 6 |
| largest such input (mV) | 40.0 | 38.9 |
| whole run: judged, against the sign, largest (mV) | 528, 33, 43.4 | 528, 40, 44.1 |

Before the header one DAC switch stayed on through power-down. Now q and qb are low there, and
after release they stand at complementary rails until the first comparator clock, 12.1 us later,
and at the end of every clock from it on. The comparator's decisions from its first clock on
follow v2 as they do later in the run and as they did at 4d8e7ba.

Every decision against the sign has abs(v2p - v2n) of 44 mV or less, in both records and all
through the run, so this comes with the top-level deck and not with the release. An own run of the
cmp bench at tt with the wake deck's step settings (`tran 10n`, no step limit) decides 1 mV inputs
wrong in three of six clocks and 40 mV inputs right, so the step alone does not account for 30 to
44 mV. Its cause is not found.
