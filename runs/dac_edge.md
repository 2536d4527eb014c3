# DAC charge at a bit change

The dac_edge bench drives DAC1 and DAC2 from the comparator's own q and qb, with a 255-clock LFSR
pattern of +-15 mV on the comparator's inputs, both DACs and their references biased from the bias
block, and each DAC output held at vcm by an ideal source. analysis/dac_edge.py fits each clock's
differential charge to the bit, the bit before and a change term, and gives the figures below in
percent of a full-scale clock's charge, with the sign of a q-high clock's charge:

- **rise** and **fall**: the charge of a rising or falling clock beyond that of an ideal DAC that
  switches at q's mean crossing of vdd/2 over all changes, as the model switches its DACs t_cmp
  after the clock. These are the model's dac1_edge_rise and so on.
- **change**: the part that has one sign at every change, whatever its direction. The rows dac1_edge
  (at most 0.01 %) and dac2_edge (at most 0.1 %) read its size. rise and fall also carry twice the
  DAC's delay beyond q's crossing, with opposite signs, which is linear.
- **se**: the change term's standard error from the fit's residual.

Every run is `signoff sim signoff/baudwake.toml dac_edge --corner X --out build/NAME` under
`nice -n 19`, beside a CI run on the same machine. CPU is ngspice's user CPU.

## Runs

| run | circuit and bench | corner | DAC1 rise | DAC1 fall | DAC1 change (se) | DAC2 rise | DAC2 fall | DAC2 change (se) | CPU |
|---|---|---|---|---|---|---|---|---|---|
| A | 20e2ea7 | tt | +0.01404 | +0.08962 | +0.05183 (0.00007) | -0.20629 | +0.26642 | +0.03006 (0.00020) | 242 s |
| A | 20e2ea7 | ss_cold | +0.04253 | +0.12664 | +0.08458 (0.00031) | -0.13405 | +0.27969 | +0.07282 (0.00006) | 244 s |
| A | 20e2ea7 | ff_hot | -0.06845 | +0.09730 | +0.01442 (0.00010) | -0.36989 | +0.33335 | -0.01827 (0.00002) | 429 s |
| A2 | 20e2ea7, switch steps | tt | -0.02982 | +0.09727 | +0.03373 (0.00004) | -0.24421 | +0.26365 | +0.00972 (0.00005) | 371 s |
| A2 | 20e2ea7, switch steps | ss_cold | +0.00996 | +0.12010 | +0.06503 (0.00032) | -0.16910 | +0.26658 | +0.04874 (0.00006) | 399 s |
| A2 | 20e2ea7, switch steps | ff_hot | -0.07161 | +0.11191 | +0.02015 (0.00003) | -0.34793 | +0.29785 | -0.02504 (0.00002) | 615 s |
| B | c6aa4cf, first mend | tt | -0.12180 | +0.12302 | +0.00061 (0.00005) | -0.10979 | +0.10758 | -0.00110 (0.00002) | 261 s |
| B | c6aa4cf, first mend | ss_cold | -0.27241 | +0.26063 | -0.00589 (0.00013) | -0.24735 | +0.24285 | -0.00225 (0.00006) | 275 s |
| B | c6aa4cf, first mend | ff_hot | -0.07481 | +0.07283 | -0.00099 (0.00004) | -0.08010 | +0.07056 | -0.00477 (0.00004) | 504 s |
| B2 | c6aa4cf, switch steps | ss_cold | -0.29422 | +0.29736 | +0.00157 (0.00006) | -0.26082 | +0.26206 | +0.00062 (0.00004) | 447 s |
| C | 713cc08, qd tapped from q | ss_cold | -0.26859 | +0.25436 | -0.00712 (0.00012) | -0.25768 | +0.25284 | -0.00242 (0.00004) | 264 s |
| D | 713cc08, 25 ps steps from 8.8 to 10.8 ns | ss_cold | -0.28156 | +0.28156 | +0.00000 (0.00005) | -0.26854 | +0.26849 | -0.00002 (0.00003) | 426 s |
| E | 1d18356 | tt | -0.12985 | +0.12961 | -0.00012 (0.00004) | -0.12276 | +0.12219 | -0.00029 (0.00008) | 449 s |
| E | 1d18356 | ss_cold | -0.27924 | +0.27919 | -0.00003 (0.00006) | -0.26742 | +0.26779 | +0.00018 (0.00003) | 497 s |
| E | 1d18356 | ff_hot | -0.08378 | +0.08416 | +0.00019 (0.00003) | -0.09966 | +0.10253 | +0.00143 (0.00003) | 730 s |

- **A** is the circuit of 4d8e7ba (no block changed since fd9bd5a) with the bench of 20e2ea7, run in
  a temporary worktree of 20e2ea7. That bench saves q but not qb, so rise and fall were computed
  from its record with the fit of f3b67ed; the change terms are those its own post printed.
- **A2** is A with the switch steps of 1d18356 added to its deck.
- **B** is the first mend (one register per side of the SR latch, outputs that fall only after the
  other has risen, qd tapped from qn), with the bench and analysis of f3b67ed.
- **B2** is B on the bench of 1d18356, run with c6aa4cf's cmp put back in the working tree.
- **C** takes qd from q through two inverters of its own, with a dummy pair on qb, on the bench of
  f3b67ed.
- **D** is C with 20 more pulses in the deck, putting a breakpoint every 25 ps from 8.8 to 10.8 ns
  after each clock edge, a one-off that was not committed.
- **E** is the circuit of C on the bench with its switch steps, a breakpoint every 50 ps from 4.4
  to 10.4 ns after each clock edge. These are the figures of the rows and of the model's terms.

B2 puts q's falling edge 3 ps after qb's at ss_cold and E puts them within 1 ps, so the tap on qn
did leave a small change term (+0.0016 %) that the tap on q removes.

With E, q and qb cross at 1.71, 1.56 and 1.84 V at tt, ss_cold and ff_hot (lowest over all
changes), so one switch of each pair is fully on through every change, and DAC1's tail moves by at
most 12 mV at a change.

## Against the design review

The design review's measurement read DAC1 +0.031, +0.061 and +0.015 % and DAC2 -0.012, +0.047 and
-0.060 % at tt, ss_cold and ff_hot, on the same blocks. Run A2 reads DAC1 +0.034, +0.065 and
+0.020 % and DAC2 +0.010, +0.049 and -0.025 %, and run A, without the switch steps, +0.052, +0.085
and +0.014 % for DAC1. Every one of them puts DAC1 over its 0.01 % limit at every corner. The
benches differ: the review's held the DAC outputs at 0.8 V, loaded q and qb with 50 fF only and ran
its own pattern, while this one holds them at the bias block's vcm and loads q with the dout flop's
pin as well. With the switch steps the two agree within 0.005 % for DAC1 at every corner, and
within 0.002 % for DAC2 at ss_cold, while DAC2's smaller terms at tt and ff_hot differ by 0.02 to
0.035 %.

## Resolution

The fit's standard error is 0.00002 to 0.0003 %, 30 to 500 times under the 0.01 % limit, and its
residual is 0.0002 to 0.0024 % of a clock's charge. The step control, not the fit, set the floor
of the bench of f3b67ed. With the 0.4 ns edge steps alone, run C read -0.0071 % at ss_cold, all of
it gathered within 0.6 ns of the switch edges, and runs D and E, which only add breakpoints there,
read 0.0000 and -0.00003 %. The figures of runs A, B and C therefore carry an error of up to about
0.025 % (A against A2). With the switch steps the mended circuit reads at most 0.0002 % for DAC1
and 0.0014 % for DAC2, 50 and 70 times under their limits.
