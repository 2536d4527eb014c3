Design review
=============

The plan was reviewed before design work, by hand calculation and by stepping the loop equations,
and the fixes below were folded into it. A second reading of the plan added the cases R1 to R5,
and a reading of the first transistor cut and its CI records added R6 to R9 and the smaller points
after the table. Each row names the test or run that covers it. "Open" means that the covering part is not built yet,
and the item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Read as -v(out)/v(sum1), C1's feedforward inflates the first OTA's loaded crossover
       (a 26 MHz loop reads 42 MHz), so a slow OTA passes and a good one can fail its margin.
     - serious
     - g and sum are separate ports of int1 and int2, joined at the top. A Tian probe in the join
       measures crossover and margin in place. The common-mode margin comes from a CM step.
     - int1_ac and int2_ac benches, rows ugf1, pm1, pm1_cm, pm2, pm2_cm at tt, ss_cold, ff_hot
   * - 2
     - PMOS halves at 0.4% and the pair at 1.5 mV give 3 sigma of 9.4 to 9.7 mV at -40 C against 8 mV.
     - serious
     - Sigma budget of 2.2 mV at -40 C: PMOS halves of at least 230 um^2, an LVT pair of at least
       45 um^2 each, long first-stage loads, every matched device its own instance.
     - offset bench, row offset, 30 fixed-seed samples at ss_cold, -40 and 125 C
   * - 3
     - DAC-source flicker was missing from the noise budget and is as large as the thermal part.
     - serious
     - DAC sources of L 16 um or more, degenerated, with RC-filtered gates. The in-band noise of
       int1, thermal and flicker of R1, DAC1 and OTA1, is taken from .noise.
     - ``make noise`` (bench noise_int1 at tt): 20.4 uV rms from 1 Hz to 20 kHz, DAC1 17.2 uV,
       recorded in runs/noise_int1_tt.txt. The model bench runs .noise of the extracted int1 and of
       int2 at every corner and adds their thermal and flicker parts to the model as seeded
       sequences, labelled estimates: 17.2, 15.7 and 18.8 uV rms from 100 Hz to 20 kHz at tt,
       ss_cold and ff_hot, row sndr 80.6, 80.9 and 79.6 dB (CI run K, README). The planted
       fault dac1_bypass_on raises the ff_hot noise to 147 uV (runs/model_corners.md), and sndr
       fails at every corner (66.2 to 68.8 dB in run K).
   * - 4
     - The real 1-bit loop's quantization noise is about 84 dB, not 88 dB, so the SNDR margin is
       about 2 dB and the stretch cannot be met.
     - moderate
     - Budget 84 dB, DAC currents as V/R with R1's resistor type, -6 dBFS of each corner's own full
       scale. The stretch is expected to stay unmet.
     - model bench at every corner, row sndr on a -6 dBFS sine of each corner's own full scale,
       and sqnr_db, the same record with the noise sources off, for the quantization margin per
       corner: 84.2, 83.8 and 82.4 dB at tt, ss_cold and ff_hot in CI run K. sndr_stretch is printed and unmet (signoff/pending, sndr-stretch). The model with
       ideal blocks gives 84.8 dB of SQNR against 85.0 dB of the difference-equation loop
       (runs/model_ideal.md).
   * - 5
     - Top-level transients cost 1.5 s a clock, so the plan's benches overran 30 minutes of CI.
     - serious
     - One command bench (mod) runs three top-level transients in parallel. Faults aim at short
       benches. Each bench's time limit comes from a timed run.
     - CI wall time per bench and in total, recorded in runs/ci_times.md. CI still takes longer
       than 30 minutes (111 min in run K), because the top-level transients need breakpoints
       around every clock edge and a wake run on the extracted int1 needs 69.5 min of user CPU,
       and that stands in signoff/pending (ci-time). The model bench, which the model's fault
       reruns at every corner, takes 2.3 min of CPU at the longest (run K).
   * - 6
     - The sequencer has no power-on reset, so a supply ramp with en high can leave ready asserted.
     - serious
     - bias gives seq a bias_ok flag. rst_int and ready are forced safe while en or bias_ok is low,
       and the counter waits at N1 until bias_ok has passed its synchronizer.
     - bias bench (bias_ok on a supply ramp at every corner), and the Icarus reset test in the
       seq_tb bench: unknown flops with en low and with en high from time zero and bias_ok late,
       row seq_reset, and each of the 128 start counts with en high, row seq_start_states. The
       counter now waits at N1 from any count while bias_good is low (design notes, sequencer).
   * - 7
     - With R1*C1 = 2T the first integrator swings about twice the planned range and clips at slow
       and cold.
     - moderate
     - R1*C1 = 4T (C1 about 8 pF), I2 0.75 uA and C2 about 1.5 pF to keep k2/k1 = 1.5.
     - The -6 dBFS transistor run at ss devices, res and cap low, 1.62 V, -40 C (swing bench, runs/crossings.md):
       v1 peaks at 0.667 V differential, 59 % of OTA1's range, and v2 at 0.971 V, 87 % of OTA2's.
   * - 8
     - Clocking every flop in power-down costs about 2 uA at 5.12 MHz and misses the 2 uA stretch.
     - moderate
     - Only the en synchronizer is clocked in power-down. An ICG on the synchronized en clocks the
       rest.
     - pd bench, rows pd_current (4.25 uA) and pd_stretch at ff_hot. The stretch is unmet and
       listed (pd-stretch).
   * - R1
     - The DAC edges follow the StrongArm's input-dependent regeneration time. A spread of 0.1 ns
       alone limits SNDR to about 74 dB, and no DC row sees it.
     - serious
     - The comparator's q and qb come from a register clocked by a fixed delay after clk (4.7 to
       9.4 ns over corners), and both DACs take them. The remaining spread is under 1 ps.
     - cmp bench, rows cmp_edge_spread and cmp_resolve at tt, ss_cold, ff_hot. The model bench
       measures the comparator's delay and offset at each corner and the model switches its DACs
       that long after clk_cmp (6.2, 9.3 and 4.7 ns, runs/model_corners.md).
   * - R2
     - The SNDR budget leaves out OTA1's noise, its flicker included, and the model would not see it.
     - serious
     - The noise run of int1 takes R1, DAC1, OTA1 and the bias, thermal and flicker, from 1 Hz to
       20 kHz. OTA1 contributes 5.8 uV rms (the plan had 2.8 uV, thermal only).
     - ``make noise``, recorded in runs/noise_int1_tt.txt, and the model bench's .noise run of int1
       at every corner, which includes OTA1 and sizes the model's noise (row sndr).
   * - R3
     - ready came a number of clocks after bias_ok, not after en, so its count moved with the bias
       start-up time.
     - serious
     - The counter runs from the synchronized en. N1 = 58 and N2 = 90 cover a 5 us start-up. The
       count waits at N1 only if bias_ok is later than that.
     - seq_check bench, row ready_count (92 clocks with bias_ok 2 us after en), and the wake bench
   * - R4
     - The in-amp's common mode follows vcm, which is off in power-down and slow under load, so it
       could arrive after ready.
     - moderate
     - The largest vcm load is 10 pF. The wake bench derives the input common mode from the loaded
       vcm and reads vcm when ready rises.
     - wake bench, row vcm_at_ready at tt, ss_cold, ff_hot
   * - R5
     - A sequencer that clears rst_int in power-down opens the capacitor shorts that power-down needs.
     - serious
     - rst_int is set asynchronously while en or bias_ok is low.
     - seq_check bench, row rst_int_in_pd at tt, ss_cold, ff_hot
   * - R6
     - The transistor loop read +0.013 at 0 V at tt, 1.6 % FS off the line through -0.4 and +0.4 V,
       where an ideal loop in the same window is exact.
     - serious
     - The cause was in the simulation: a time step of about 1 ns across the falling edge of the
       comparator's retiming clock flipped the dout register after it had stored the bit, about
       once in 300 clocks, so dout showed a 1 that the DAC never carried. The top-level decks put
       breakpoints around the clock and retiming edges, and mod and wake fail a record in which
       dout differs from the DAC drive q.
     - mod at every corner, row mid_scale (at most 0.25 % FS), held against analysis/ideal_loop.py
       in runs/mid_scale_tt.md
   * - R7
     - The DAC edges of the top-level runs moved 5.0 to 6.4 ns after clk, against 6.24 ns with
       0.4 ps of spread in the comparator bench.
     - serious
     - The spread was step placement. With breakpoints every 0.4 ns over the first 1.2 ns and from
       4 to 12.4 ns after each clock edge, each edge direction lies within 5 ps, and the bits equal
       those of a run with 0.1 ns breakpoints.
     - runs/dac_edges_tt.md and runs/step_control_tt.md, and the step control of mod and wake
   * - R8
     - In power-down about 42 uA flowed from the input driver through R1 and the reset switches
       to the OTA outputs held at vss, and the pd bench counted the vdd current only.
     - serious
     - The vcm divider's switch heads the string, so vcm falls to vss in power-down with the
       summing nodes and the integrator outputs, and the driver follows it. The pd bench adds the
       input currents to ipd_ua.
     - pd bench at ff_hot, rows pd_current and pd_input_current; bias bench, row vcm_in_pd
   * - R9
     - The stability and offset benches biased the OTAs and DACs from ideal sources, about 0.65
       times the chip's current at ss_cold and 1.5 times at ff_hot.
     - moderate
     - int1_ac, int2_ac and offset take their currents from the bias block, as noise_int1 does.
     - rows ugf1, pm1, pm1_cm (on the extracted int1), pm2, pm2_cm and offset

Smaller points from the reading of the first cut:

- k2/k1 moves with the R C product, not with C1 alone, from about 1.25 at ff_hot to 2.0 at ss_cold.
  The model bench measures each corner's R, C and DAC currents and reads k2/k1 as 1.59, 1.94 and
  1.30 at tt, ss_cold and ff_hot (runs/model_corners.md).
- Two comments gave wrong values. DAC1's gate filter comment now says that XCF (2.1 pF) is smaller
  than the 5.2 pF of gate on ng, most of which the degeneration bootstraps. OTA1's sense resistors
  read 366 kOhm a side at tt in ngspice with the kit's models (342 to 392 kOhm over corners), not the
  405 kOhm of the reading, and the comment now gives the simulated values.
- CI time: the breakpoints that fixed R6 cost about as much as the 0.1 fC charge tolerance that they
  replace (1.63 against 1.57 s of CPU a clock, runs/step_control_tt.md), so CI still takes longer
  than 30 minutes and stays listed (ci-time).

Review of the drawn first integrator and the model
--------------------------------------------------

A reading of the commit that met every row (b3844f1), with its CI records, added R10 to R14. A
reading of the plan's extensions added P1 to P5, of which P1, P3 and P5 bear on this work and P2 and
P4 on the third-order mode, which is not built yet. The runs named here are listed in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10, P3
     - A supply dip with en high left the start-up's sense node high and its leaker off, so the
       core regrew from leakage over seconds while bias_ok, comparing against a copy of the dead
       core current, read 1. The sequencer parked at N1 and raised ready 31 clocks after bias_ok.
     - serious
     - A static running detector on a half copy of the core current. bias_ok needs it, and the
       kick fires whenever pd is low and either it or the sense node is low. A 15th flop
       (bias_seen) makes the sequencer hold its count at zero after a loss of bias_ok, so ready
       returns a full wake-up later, while a first start still gives 92 clocks from en. DAC1's
       bypass timer restarts on a loss of its reference current.
     - bias bench, dips to 0.6 and 1.2 V with en high at every corner, rows dip_bias_ok_return
       and dip_bias_ok_failures (run K: bias_ok back at most 0.63 us after vdd, no failed dip);
       bias_dead deck (a dead core with sense high, by .ic, comes back in
       1.3 to 1.4 us); seq_tb drops bias_ok while converting (row seq_bench); run D1 at ss_cold,
       the top level through a 0.6 V dip (runs/dip_ss_cold.md); run H1 for the timer restart
   * - R11, P1
     - DAC1's current was held on ng, whose only DC path was an off transistor's leakage, a corner
       of 2 to 3 Hz at ff_hot and none at -40 C in the kit's models.
     - serious
     - A chain of four standard PMOS units from iref to ng, gated one replica Vsg below iref by
       sixteen replicas of the same unit on 0.28 nA, conducts Ib / (64 UT) with no DC current.
       ng carries 8.4 pF, which puts the corner at 2.6, 2.7 and 7.9 Hz at tt, ss_cold and ff_hot
       and keeps the chain's own noise below the leaker's figure. No clocked path is used, so P1's
       residual charge does not arise. The bypass opens after iref has settled. ng is shielded by
       vss guards in met1 and met3 over its tracks. The model decays the release step with the
       time constant of a small-signal block run at the same corner.
     - run H1 (runs/dac1_hold.md): release step -0.042, -0.059 and -0.048 %, decaying with 62, 59
       and 20 ms; the tau block run of the model bench at every corner (row sndr); run E1, int1's
       in-band noise 18.18, 16.63 and 19.83 uV rms; the extracted full scale now equals the
       schematic's (+0.50000 at +0.4 V at tt, run E1, and row function_tt)
   * - R12
     - The PMOS half sources' degeneration resistors were single segments with unequal neighbours.
     - serious
     - Each is two series halves, drawn P N N P between dummies, with psp and psn drawn by the same
       generator. OTA1's sense capacitors have their bottom plates on the outputs.
     - row offset on the redrawn, extracted int1: 5.20 mV (run E1), 5.28 mV in run K. The kit gives two halves the
       spread of the whole, so the split cannot show in this bench, and the systematic part is not
       in a capacitance-only extraction.
   * - R13
     - In power-down an in-amp holding 0.8 V differential pushed 8.58 uA through R1 at ff_hot,
       12.75 uA in all.
     - serious
     - R1 is cut at its summing-node end by an LVT PMOS with its gate on pd and its well on vdd,
       off for every input down to -0.4 V. Its on-resistance is taken out of R1's segments.
     - pd bench at -0.8, 0 and +0.8 V, rows pd_current and pd_input_current at ff_hot: 3.83 uA
       and 0.13 nA at every input (run K)
   * - R14
     - Odd-order distortion was verified nowhere. The model was linear up to its clip.
     - serious
     - A transistor DC transfer at nine levels to +-0.7 V with INL and a fitted cubic. The model
       takes OTA1's and OTA2's loaded gain against output swing from its block runs' sweep.
     - run T2 (``make linearity LINEARITY_RUNS=9`` on the final first integrator,
       runs/linearity_tt.md, the datasheet's INL plot): INL within 0.044 % FS, the third harmonic
       under about -82.8 dBc at -6 dBFS (c3 1.8 standard errors), and an even-order term, c2 4.4
       standard errors, that gives -76.0 dBc of HD2 if a sine follows the DC transfer, about 75 dB
       of SNDR at tt against the row's 78 dB. The model's odd gain tables give no such term
       (largest harmonic -92.6 dBc at tt, run K). Its source is not found and it stands open
       (signoff/pending, linearity-hd2; design notes). Run T, before the input cut and the held
       gate, read a third harmonic of -86.4 dBc and c2 at 2.0 standard errors. The datasheet labels
       each harmonic by its source.
   * - P2, P4
     - The shared second integrator and the overload detector of a third-order loop.
     - moderate
     - In the plan's third-order mode.
     - open: the third-order mode is not built
   * - P5
     - The simulation-cost plan measured durations under contention, not CPU.
     - moderate
     - Every ngspice run prints or records its own user CPU, and scripts/bench_times.py prints it
       beside the wall time. The top-level deck's CPU was split by variants.
     - runs/ci_times.md (CPU per ngspice run of CI run K) and run U1 (runs/cpu_top_tt.md): the
       sequencer's cells take about three quarters of a top-level deck's CPU, the edge breakpoints
       180 s of 396 s

Smaller points from the same readings:

- The agreement row reads the model with its noise sources off, and the noise fit starts at 1 Hz
  (row agreement, run R).
- The model bench ran at res and cap low, -40 C, where k2/k1 is lowest: 1.135, SNDR 79.21 dB
  (run X3, runs/crossings.md).
- The check of dout against q counts q's edges in every clock (analysis/bitstream.py, drive_errors,
  used by mod and wake, with tests).
- The two slips are corrected: the start-up's sense capacitor is about 0.1 pF in the design notes,
  and the datasheet gives k2/k1 of 1.59, 1.94 and 1.30.
- The start-up fault that the pd bench could not afford now runs in CI as bias_kick_in_pd, aimed at
  pd_current (58.9 uA at ff_hot when planted, run K).
- The bias bench at the crossing ff_hot_low was run again after the held gate: it ran past its then
  20-minute limit in ngspice's HSPICE compatibility mode and meets every row without that mode (runs
  X4 and X5, runs/crossings.md). It has not been rerun under the bias time-out raised after run K,
  and stays open as crossing-bias-time in signoff/pending.
- The routed sequencer's extra cells and a coupling audit of the other high-impedance nodes belong
  to the drawn macro and are not done.

Review of the core at its edges
-------------------------------

A reading of the core at its edges (fd9bd5a, with CI run K) added R15 to R21 and three smaller
points. Each is now closed by a part and a test or run, named below; what still stands open is in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - DAC1's rising and falling bit changes carried different charge, an even-order error that the
       model lacked. The dac_edge bench read DAC1's change term at +0.034, +0.065 and +0.020 % of a
       full-scale clock's charge at tt, ss_cold and ff_hot on the old comparator (run A2 in
       runs/dac_edge.md).
     - serious
     - One retiming register per side of the SR latch, outputs that fall only after the other has
       risen (one switch of each DAC pair on through every change) and dout's flop on its own tap
       (qd). The model adds each DAC's charge at a rising and at a falling change from the same
       deck, run among the model bench's block runs at the corner.
     - rows dac1_edge (at most 0.01 %) and dac2_edge (at most 0.1 %) at every corner, read from the
       model bench's edge run; runs/dac_edge.md (run E: DAC1 at most 0.0002 %, DAC2 at most
       0.0014 %); the model's edge term in tests/test_model_run.py; make linearity on the mended
       loop (runs/linearity_tt.md); the transistor sine run at tt on the old comparator (run S1,
       runs/sine_tt.md: 74.3 dB, HD2 -77.4 dBc, of which the edge charge explains about 3 dB), not
       yet on the mended one (signoff/pending, sine-mended and model-even-order)
   * - R16
     - mid_scale cannot see an even-order error that breaks the specification.
     - serious
     - The edge-charge rows guard the mechanism, and mid_scale's about text says that it catches
       gross bows only.
     - rows dac1_edge and dac2_edge; mid_scale's about text in signoff/baudwake.toml
   * - R17
     - DAC1's held gate after a supply dip at tt and ff_hot was read by no bench. The bias bench now
       reads DAC1's current after its dips: 42.6, 8.6 and 75.1 % off at the end of its run at tt,
       ss_cold and ff_hot (run Q).
     - serious
     - A latch in the bias, set by bias_ok and cleared by pd, that pulls idac1 low while bias_ok is
       lost, so DAC1's own loss detector restarts its bypass timer, met 0.027 % at every corner on
       the bias bench and 0.14 and 0.07 % in the top-level dips at tt and ff_hot. It is backed out
       of the product, because with it the DC operating points of the model's block runs at ff_hot
       settled on a railed first integrator.
     - open (signoff/pending, dac1-dip-restart); the bias bench reads DAC1's current after its dips
       (dip_dac1_err_pct, no row); the top-level dip at tt (runs/dip_tt.md) and ff_hot
       (runs/dip_ff_hot.md), run with the latch, beside ss_cold (runs/dip_ss_cold.md)
   * - R18
     - The top-level transients cost too much for a smaller machine, and mod ran three ngspice
       runs a worker.
     - serious
     - The sequencer's flops and logic run in d_cosim under Icarus in mod, wake and linearity; the
       en drivers and the three clock gates stay transistor cells, the bridges switch at vdd/2,
       drive through 4.5 kOhm from 30 ps edges, and leave the co-simulated cells' input pin loads
       on en, bias_ok, q and the gated clocks. The decks keep trtol at 7 and drop the start-up
       steps, which served the cell flops' clears. mod runs its three
       inputs, a short run of the whole cell netlist for the cells' converting current
       (idd_cells_ma, added to idd) and its block runs one at a time, and so does the model bench.
       pd, pd_parts, dip, bias_dead and seq_check keep the whole cell netlist.
     - run V (runs/cosim_compare.md): every judged bit at -0.4, 0 and +0.4 V and the wake record
       at every corner, cells against co-simulation; runs L and M against run K in the README
       (agreement, function, mid_scale, wake_time, wake_settle and idd); runs/ci_times.md (the
       user CPU of every run of CI runs L and M); the equivalence test of the co-simulated cells
       in make check (tests/test_seq_cosim.py)
   * - R19
     - layout/int1.py drew different tracks under different Python hash seeds.
     - serious
     - Track-order sorts break ties by net name.
     - tests/test_int1_layout.py in make check: int1 drawn under PYTHONHASHSEED 1 and 2 gives the
       same shapes on every layer
   * - R20
     - The comparator leaked 2.78 uA in power-down at ff_hot.
     - moderate
     - The comparator runs from its own rail behind a high-threshold PMOS header (W = 200 um),
       clamped to vss in power-down with q and qb held low.
     - pd at ff_hot at -0.8, 0 and +0.8 V (rows pd_current and pd_stretch, 1.07 uA) and pd_parts
       at ff_hot (comparator 19 nA), runs/cmp_pd.md; the wake run's park, release and first 64
       clocks judged by scripts/cmp_release.py (tests/test_cmp_release.py)
   * - R21
     - A bias_ok that came after the count had parked at N1 gave ready 34 clocks after it.
     - moderate
     - Until bias_good the count waits at N0 = 12, so the integrators are released 47 clocks and
       ready rises 78 clocks after a late bias_good on every path, and 92 clocks after en when the
       bias is on time.
     - seq_tb with bias_ok at 1 us, 3 us and 41 clocks, a loss in the clock after bias_good and a
       power-up with en tied high (runs/seq_late_start.md); seq_check at every corner; the
       top-level power-up with en tied high at tt (make powerup, runs/powerup_tt.md)

Smaller points from the same reading:

- The README's table of results follows the block diagram, and the list of runs follows the table.
- cmp's driver comments say what q and qb drive (two switch gates, DAC1 W = 2 and DAC2 W = 1, and
  50 fF of wire), and the cmp bench and the model's comparator deck load them with exactly that.
- scripts/linearity.py reads c2 and c3 against one threshold of three standard errors
  (RESOLVED_SIGMAS), as its report of the mended loop in runs/linearity_tt.md shows. No test reads
  the threshold itself.
