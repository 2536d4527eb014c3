# CPU of the top-level deck at tt

Each variant is the mod deck at +0.4 V, cut to the first 128 clocks after en (stop at 26.0 us: the
wake-up and about 36 converting clocks), with one part taken out. They were written and run by
`python3 scripts/cpu_top.py build/linearity_tt/spec/linearity/tt build/cpu_top_tt` (`make cpu_top`)
at commit 1fdfb9b, with the tt header and cell netlist of run T (the extracted int1). The variants
are for measurement only, and no product deck was changed. User CPU is the kernel's count for each
ngspice process (wait4), written at the end of its log.

The first three ran side by side, the other two one at a time, while other simulations shared the
machine (a load of about 2 to 6 on 8 cores). User CPU grows under sharing, so the figures compare
with each other better than with a run alone.

| variant | user CPU | against the deck | decisions differing from the deck |
|---|---|---|---|
| the mod deck as it is | 396 s | | |
| without the breakpoints over the bias start-up | 318 s | -20 % | 0 of 67 |
| without the breakpoints after each clock edge | 212 s | -47 % | 26 of 64 |
| without either set of breakpoints | 154 s | -61 % | 25 of 64 |
| the sequencer's cells replaced by sources | 97 s | -75 % | 6 of 67 |

Decisions are q at the middle of each clock after the integrators' release. A variant that moves the
release edge has fewer clocks to compare.

## Where the CPU goes

- The sequencer's standard cells take about three quarters of the deck's CPU. With its six outputs
  (pd, pdb, rst_int, clk_cmp, dout, ready) replayed by PWL sources at the edges of the deck's own
  record, through 200 Ohm, the run took 97 s. The replay is not an equivalent circuit: its edges are
  0.1 ns ramps and it loads q and clk with nothing, so the comparator's clock edges move slightly
  and 6 near-threshold decisions differ. It bounds what a cheaper sequencer model could save.
- The edge breakpoints cost about 180 s of the 396 s. Without them 26 of 64 decisions change, which
  is the failure that the step control runs found (runs/step_control_tt.md), so they stay.
- The start-up breakpoints cost about 80 s, a 0.5 ns step over 1.4 us. They guard the release of
  the sequencer's clears at ff_hot, which this tt run does not exercise, so their cost is only
  measured here.

The same deck over 128 clocks took 485 s alone in the measurement of the plan ("Simulation cost").
The nine 360-clock runs of run T (runs/linearity_tt.md) took 1265 to 1683 s each, three at a time
beside other work, against 1185 s for a whole mod run alone on the extracted int1 in the same
measurement, so sharing added up to 40 % to the CPU of a run.
