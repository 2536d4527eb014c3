# Step control of the top-level transient at tt

Each run is the mod deck of commit 9c5c853 at tt, cut to 120 clocks after en (stop at 24.44 us),
with the step control in the table and nothing else changed. Each ran alone by `ngspice -b` in its
own folder under build/, under `/usr/bin/time`, while other simulations shared the machine. The
CPU figure is user time over 120 clocks, so it includes the 1 us before en and the wake-up.

We compare at 0.23 V, where no decision of the ideal loop falls within 15 mV of the comparator's
threshold in the first 60 clocks. At 0 V the loop idles in 0011 and every fourth decision is taken
on a few millivolts of v2 or less, so any change of step flips some of them. Such a flip is a valid
decision of the loop and tells nothing about the step control. At 0.23 V the transistor loop still
met one decision on 0.1 mV (the 14th), and only the reference and the chosen control agree on it.

The reference has chgtol=1e-16 and breakpoints every 0.1 ns from 0 to 1.5 ns and from 4.6 to
7.5 ns after every clock edge. "Bits" compares q in the middle of each of the 57 clocks from the
first decision on, and every run had dout equal to q in each of them.

| step control | CPU a clock | bits as the reference | q rise after clk, ns (min to max) | q fall after clk, ns (min to max) |
|---|---|---|---|---|
| reference | 3.36 s | | 6.758 to 6.760 | 6.783 to 6.786 |
| chgtol=1e-16, as before | 1.57 s | no, from the 14th | 5.764 to 6.884 | 5.980 to 6.791 |
| default chgtol, breakpoints every 0.4 ns over 0 to 1.2 and 4.0 to 10.8 ns (chosen) | 1.63 s | yes | 6.807 to 6.811 | 6.854 to 6.855 |
| the same every 0.8 ns over 0 to 0.8 and 4.0 to 11.2 ns | 1.19 s | no, from the 5th | 6.612 to 6.725 | 6.740 to 6.806 |
| default chgtol, maximum step 0.5 ns throughout | 3.09 s | no, from the 14th | 6.226 to 6.709 | 6.174 to 6.634 |

Two runs of the same length at 0 V add to this. The sequencer's own breakpoints (every 0.1 ns over
the first 1.5 ns of each edge, default chgtol) cost 1.45 s a clock and left q at 5.53 to 7.28 ns.
Breakpoints every 0.2 ns over 0 to 1.4 and 4.0 to 11.0 ns cost 2.47 s a clock, and the 0.4 ns grid
1.67 s a clock.

We took the 0.4 ns grid (benches/edge_steps.spice). It costs about 4 % more than chgtol=1e-16,
where a saving had been hoped for, but it is the cheapest control that gives the reference's bits
and puts the DAC edges of each direction within 5 ps. Its edges sit 50 to 70 ps later than the reference's, and
its rising and falling edges differ by 21 ps more than the reference's, 0.01 % of a clock. No control tried was both
cheaper and right.

## Whole benches with the chosen control

Both ran at commit 13090e1 while other simulations shared the machine (two to five other ngspice
processes).

| command | figures | wall time |
|---|---|---|
| `signoff sim signoff/baudwake.toml mod --corner tt` | -0.49964, -0.00024, +0.49952, dc_err_pct 0.0484, mid_err_pct 0.0182, idd_ma 0.4904 | 13.0 min |
| `signoff sim signoff/baudwake.toml wake --corner tt` | ready_us 17.966, settle_err_pct 0, vcm_err_mv 0.42 | 21.8 min |

Each of the three mod runs used about 12.8 minutes of CPU for its 360 clocks, about 2.1 s a clock
over the whole run. `signoff sim` exits non-zero after mod because it finds no agreement
figure, a row that waits for the model.
