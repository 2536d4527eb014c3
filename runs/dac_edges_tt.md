# DAC edges in the top-level run at tt

The DAC drive q was compared edge by edge between two top-level transients at tt that differ
only in their step control. Both are the mod deck of commit 9c5c853 at 0 V (en at 1 us, 360 clocks,
`tran 10n`, chgtol=1e-16), run alone by `ngspice -b` in its own folder under build/, with clk,
clk_cmp, q, qb, dout, rst_int, v1 and v2 saved as well.

- **base**: the deck as it stood.
- **fine**: the same deck with breakpoints every 0.1 ns from 0 to 1.5 ns and from 4.6 to 7.5 ns
  after every clock edge, rising and falling, placed by unconnected pulse sources as in the
  sequencer's bench.

The delay is taken from clk crossing vdd/2 to q crossing vdd/2, over every q edge from the release
of the integrators to the end of the run. The comparator bench reads 6.24 ns from its own clock,
which is clk_cmp here, and clk_cmp follows clk by 0.61 ns in both runs.

| run | q edges (rise, fall) | q rise after clk, ns (min, mean, max, std) | q fall after clk, ns (min, mean, max, std) | dout against q, clocks that differ | density at 0 V from dout | density from q | CPU |
|---|---|---|---|---|---|---|---|
| base | 80, 80 | 5.700, 6.350, 6.922, 0.330 | 5.803, 6.485, 6.875, 0.293 | 1 | +0.01332 | -0.00048 | 611 s |
| fine | 80, 79 | 6.758, 6.760, 6.761, 0.0008 | 6.783, 6.784, 6.785, 0.0006 | 0 | -0.00024 | -0.00024 | 1302 s |

With the default step the edge spreads over 1.2 ns and comes 0.3 to 0.4 ns early on average, with
rising edges 0.14 ns earlier than falling ones. The spread is step placement and not the circuit,
since the fine run puts every edge within 3 ps. An edge 1 ns off moves the DAC charge of its clock by
0.5 %, and the errors of many edges largely average out, so the spread is not what moves the 0 V
density by 1.6 % FS.

## The dout register in the base run

In the base run one clock after ready (the clock at 46.70 us, bit 143 of the 256) has q low all
through, and dout registers 0 at 98.4 ns after clk as it should. At 103.7 ns dout goes back to 1
within one time step of 0.94 ns, with its clock and D input quiet. That step crosses the falling
edge of the comparator's delayed clock (103.9 ns), and the solver lands the flop's storage nodes in
their other state. dout then shows a 1 that the DAC never carried, and this one bit near the middle
of the triangular window is worth 2 x 114 / 16512 = 1.38 % FS. It explains the whole 0 V error of
the last CI run. The same fault appears once at -20 mV and twice at +20 mV in runs with the base
step control (once before ready), every time within a step across that edge.

## Step control set from this comparison

The top-level decks (mod and wake) now include benches/edge_steps.spice in place of chgtol=1e-16.
It puts a breakpoint every 0.4 ns from 0 to 1.2 ns and from 4.0 to 10.8 ns after every clock
edge, which covers the retiming clock from ff_hot (4.7 ns) to ss_cold (9.3 ns plus the gate). At
0.23 V over 120 clocks this gives the bits of a reference run with breakpoints every 0.1 ns, with
q 6.808 ns after clk on rising edges and 6.854 ns on falling ones, each direction within 5 ps. The cost of
the choice is in runs/step_control_tt.md.

## The other corners

The window of breakpoints must hold the retiming clock at every corner. The mod runs at ff_hot
(`signoff sim signoff/baudwake.toml mod --corner ff_hot`, commit 13090e1) put q 5.08 to 5.09 ns
after clk on rising edges and 5.09 to 5.11 ns on falling ones, over the three inputs. A 120-clock
run of mod's deck at ss_cold and 0.23 V with the same breakpoints put q 10.33 to 10.37 ns after clk
on rising edges and 10.37 to 10.42 ns on falling ones, with clk_cmp 1.11 ns after clk and dout
equal to q in every clock. The last breakpoint, at 10.8 ns, leaves 0.4 ns of margin there, and the
spread of about 50 ps at ss_cold is under the comparator's own 100 ps limit on edge spread. The
mod runs at ss_cold and ff_hot passed their check of dout against q.

The window was then widened to 12.4 ns (two more breakpoints), because the drawn first integrator
loads q and qb further and 0.4 ns of margin at ss_cold is thin. The runs above were made with the
10.8 ns window, and the CI run named in the README with the 12.4 ns one.
