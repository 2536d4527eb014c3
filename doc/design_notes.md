# Design notes

Each failure met while designing the first transistor cut, with its cause and fix. The runs are
`signoff sim` runs of the named bench at the named corner, schematic level.

## Bias

- **False running state at ss, 125 C.** The DC solution kept the start-up kick on and the bias
  currents were about 20 times normal, because a W=0.42 L=20 leaker out-drove the sense device. The
  leaker is now a stack of three W=0.42 L=8 devices gated by the start-up signal, so it also draws
  nothing once the bias runs.
- **Start-up latched with the core off on a supply ramp.** The sense node followed vdd through the
  sense device's junction and overlap capacitance and bias_ok rose at 1.04 V. A 0.1 pF MIM
  capacitor on the sense node and a narrow LVT sense device fixed it.
- **bias_ok early at ff_hot.** The core crawled up slowly after the kick with about 20 pF of mirror
  gate on its PMOS node, and bias_ok rose between 0.9 and 1.15 V. The OTA outputs now have their own
  diode, and the supply check is held low until the start-up signal falls.
- **Supply threshold spread.** A threshold set by a standard PMOS Vsg moved from 1.12 to 1.49 V over
  corners. An NMOS on a 0.69 vdd tap with a PTAT drop moves from 1.38 to 1.49 V.
- **A weak kick stayed on** and gave I1 R1 of 1.6 to 2.3 V. The kick is now W=1 L=0.5.
- **Supply sensitivity.** With L=4 mirrors I1 R1 moved 21 %/V. L=8 mirrors bring it to 7 %/V.
- **Ringing in the bench.** Trapezoidal integration toggled the OTA bias by 5 %. The bias bench runs
  with gear integration.
- **Input current in power-down.** The divider's foot switch let vcm rise to vdd, and the in-amp
  followed it, while the reset switches held the summing nodes at the OTA outputs near vss. About
  21 uA a side flowed through R1 at ff_hot (pd bench, 46.7 uA in all with 4.25 uA from vdd), and
  the bench had averaged the vdd current only. The switch is now a PMOS at the top of the divider,
  so vcm, the summing nodes and the integrator outputs all sit at vss in power-down, and the pd
  bench adds the currents through inp and inn to ipd_ua. It reads 4.25 uA, of which 0.15 nA
  flows through the inputs.

## DACs

- **No headroom for the PMOS halves at ss_cold.** pfet_01v8 at L=16 needs 1.47 V of Vsg there. The
  halves and their bias mirror are pfet_01v8_lvt (1.03 V).
- **Common-mode error from mirror widths.** W=4 against W=8 NMOS mirrored 3 % low, a 0.23 uA CM
  error. Every NMOS is now one W=4 L=16 unit with 0.1 V of degeneration, and the error is a few nA.
- **In-band noise eight times the budget.** With the bias block as reference, DAC1 alone read
  145 uV rms in band and 1560 nV/rtHz at 1 kHz (dac_noise bench at tt). The idac1 reference noise was
  copied twice into the steered source, and a gate filter that settles within the wake-up time sits
  near 1 MHz, far above the band. The NMOS units are now W=8 L=20 with 0.35 V of degeneration, and
  the gate filter is a long-L PMOS leaker with 2 pF. A bypass switch holds the gate on the diode for
  the first 7 to 10 us after power-up, opened by a local timer that charges from the reference copy,
  so it also works on a supply ramp with en high. DAC1 now reads 15.9 uV rms and 137 nV/rtHz.
- **Step when the filter opens.** The bypass switch dropped 0.8 mV on the gate, a 0.2 % current
  step. A half-size dummy switch on the complementary gate takes the charge back (under 0.1 mV).
- **DC error through gmin.** In the operating point any junction from the filtered gate to a rail
  pulled the gate through the leaker's teraohm resistance. Power-down uses foot switches, and every
  junction on the gate sits in an n-well tied to iref.
- **A level-shifted PMOS diode was tried and dropped.** nfet_03v3_nvt has no model in the corner
  libraries, and an LVT follower's Vgs does not track the PMOS Vsg, so the diode went into triode at
  ff_hot. The PMOS halves keep 0.1 V of degeneration, which leaves DAC1 at 104 nV/rtHz at 10 kHz
  against the plan's 90 nV/rtHz.

## OTAs and integrators

- **Standard PMOS loads could not carry the tail.** |Vth| of 1.0 V (1.14 V at ss, -40 C) left the
  CM loop latched with the outputs at vdd. The OTA uses LVT PMOS throughout.
- **Low CM margin.** With the CMFB driving the long loads, their 0.6 pF of gate made a pole near
  19 MHz and 27 deg of CM margin. The CMFB now trims the tail through a small mirror, and the loads
  sit on a quiet bias.
- **Gain loss at ff_hot.** The LVT output device's Vth of 0.15 V put the first-stage loads into
  triode and gain fell to 46 dB. Loads at W/L 56/4, output devices at L=0.8 and sense resistors of
  about 366 kOhm a side at tt (342 kOhm at ff_hot) fixed it.
- **Output CM up to 67 mV low.** Narrow-width Vth shift and channel-length modulation at the tail
  spoiled the mirror ratios. Unit-width mirrors and a self-cascoded CMFB diode fixed it.
- **The OTA did not wake from power-down.** With the outputs pulled to vss the pair was off and the
  tail-driven CMFB could not act. A start-up detector compares a copy of the CMFB pair current with
  0.2 uA and pulls the first stage down until the outputs return.
- **Reset switches nearly open at mid-rail.** Standard devices at ss_cold and 1.62 V dropped 85 mV
  and oscillated at wake-up. The switches are LVT, W=4.
- **Leakage in power-down.** LVT output devices leaked 0.7 uA each at ff, 125 C. A standard PMOS
  supply switch for the output stage brings an integrator to 0.44 uA.
- **Servo ran away at ff_hot.** The bench servo drove the inputs beyond the rails and read -58 dB.
  The servo output is limited with tanh.

## Comparator

- **Retiming delay moved with the corner.** A starved-inverter delay put q at 9.4, 15.9 and 6.9 ns
  after clk (tt, ss_cold, ff_hot), over the 10 ns loop-delay budget at ss_cold. A poly resistor of
  about 100 kOhm into a 60 fF MIM capacitor with short-channel trip inverters gives 6.2, 9.3 and
  4.7 ns.
- **DAC pulses cut short.** The first top-level run at tt read a 4.6 % FS density error, and the
  plain bit average drifted by 4 % between the two halves of the record. The DAC drive q changed a
  second time in about one clock in five, 6 ns after clk fell. The retiming element was a latch that
  stayed open until the delayed clock fell, after the StrongArm had started to precharge, and the
  stored bit flipped as it closed. The DAC then carried a pulse that the bit did not show. The latch
  became a master-slave register on the delayed clock.
- **The register's keeper flipped the bit.** With static keepers the register still flipped its
  slave node as the delayed clock fell, from a full 1.8 V to 0.3 V within one time step, with no
  current in the circuit that could do it. The run ended at -0.81 in place of -0.5 at -0.4 V. A
  bistable node let the simulator land in its other state across a large step. Both stages are now
  dynamic, each holding its node for half a clock, and q changes only 5.0 to 6.4 ns after clk in the
  top-level run.
- **Decisions that depended on the time step.** With a fixed 0.1 ns step, a standalone run decided
  at random on 20 mV inputs, because the StrongArm resolves within 0.3 ns at tt. The comparator's
  bench uses a 5 ps step. The top-level runs use the adaptive step with a lowered charge tolerance.
- **DAC charge at a bit change depended on its direction.** q ran through three gates from the
  retiming register's slave node and qb through two, so qb led q by a gate. DAC1's two switches
  share one tail, which floated for a moment at a change to 1 and saw both switches on at a change
  to 0. The dac_edge bench read a change term of +0.034, +0.065 and +0.020 % of a full-scale
  clock's charge for DAC1 at tt, ss_cold and ff_hot, against a limit of 0.01 % (runs/dac_edge.md). Each side of the SR
  latch now has its own register, so lq and lqb change together, and each output is a NAND of its
  pre-driver and a two-inverter copy of the other output. An output then falls only after the
  other is up, so one switch of each pair conducts through every change. The change term is now at
  most 0.0002 % for DAC1 and 0.0014 % for DAC2.
- **dout's flop on the feedback path.** The first tap drove qd from qn, which also feeds qb's NAND,
  and left its dummy on qbn unloaded. q then fell 3 ps after qb at ss_cold, and DAC1 kept +0.0016 %.
  qd now comes from q through two inverters of its own, with the same pair on qb as a dummy, and
  the edges agree within 1 ps.
- **The bench's step set its floor.** With only the top-level edge steps of 0.4 ns, the fit read
  -0.006 to -0.007 % for DAC1 at ss_cold on both taps, all of it within 0.6 ns of the DAC switches'
  edges, and it overstated the old circuit's term by up to 0.02 %. A run with 25 ps steps over
  the edges read 0.0000 %. The bench now puts a breakpoint every 50 ps from 4.4 to 10.4 ns after
  each clock edge, which costs about 60 % more CPU.

## Sequencer

- **The kit's cell netlists have no junction areas.** The netlister adds ad, as, pd and ps (0.29 um
  of diffusion) to every transistor of its copies of the cells, and says so in the generated file.
- **Yosys scripts do not expand environment variables.** The make rules link the typical Liberty
  file into build/seq/ before synthesis.

- **The counter skipped states in the top-level run.** ready rose 64 clocks after en instead of 92,
  fell again, and clk_cmp glitched while rst_int was high. The default charge tolerance of ngspice
  (10 fC) is larger than the charge on the standard cells' inner nodes, so the step control stepped
  over the flops' internal transitions. The same netlist counts correctly in Icarus and with a
  0.05 ns maximum step. The top-level decks set chgtol=1e-16, which costs about 40 % more CPU time.
  The sequencer's own bench puts breakpoints every 0.2 ns over 1.5 ns of each clock edge instead,
  which ran clean at four corners.
- **The power-down run at ff_hot did not finish in 20 minutes.** With chgtol=1e-16 it ran at about
  7 s of CPU a clock, about six times slower than the converting runs. Which node held the step
  small was not traced. With en low every flop but the en synchronizer is held cleared, so the pd
  bench keeps the default tolerance and took 12 minutes under full load (run B) and 24.0 and 24.6
  minutes in the whole CI runs D and E (runs/ci_times.md).
- **A dout bit that the DAC never carried.** The top-level run at tt read +0.0133 at 0 V, 1.6 % FS
  off the line through -0.4 and +0.4 V, where an ideal second-order loop in the same window is
  exact. In one clock near the middle of the window dout registered 0 correctly and went back to 1
  about 5 ns later, within one time step of about 1 ns that crossed the falling edge of the
  comparator's retiming clock. The same happened about once in 300 clocks at -20 and +20 mV. The
  same steps placed q anywhere from 5.7 to 6.9 ns after clk, against 6.76 ns with fine steps. The
  top-level decks now put breakpoints every 0.4 ns over the first 1.2 ns and from 4 to 12.4 ns
  after every clock edge with the default charge tolerance, and mod and wake fail when dout differs
  from q in any judged bit (runs/dac_edges_tt.md, runs/step_control_tt.md).

## Layout of the first integrator

The runs below are `signoff run signoff/int1.toml --only drc,lvs,pex` and `signoff sim` of int1_ac on
the extracted layout, at ff_hot unless named. The margins are those that int1_ac prints (pm_deg and
pm_cm_deg), which the rows pm1 and pm1_cm of the main configuration read.

- **Resistor implant too narrow.** The 0.35 um resistors failed rpm.1a, because the RPM layer drawn
  0.29 um around the body is under its 1.27 um minimum width. RPM is now at least 1.27 um wide.
- **Latch-up distance.** Magic's LU.2 and LU.3 flagged every diffusion more than 15 um from a
  contacted tap, since the only tap was a strip along the top of each row and the rows are up to
  30 um tall. Devices in tall rows now hang from the strip, devices wider than 12 um get a contacted
  tap column on their left, and long ones (L over 8 um) one on their right too. A bare tap column
  without contacts does not count for Magic.
- **Tap column contacts and implants.** The column's li ended 0.015 um past its last contact (li.5),
  and two columns side by side left 0.15 um between their implants (nsdm.1). The li now ends 0.1 um
  past the contact, and a column's implant spans its whole pitch so that neighbours merge.
- **The first cut wrecked the common-mode margin.** Its wiring came to 8.4 pF, ugf1 fell to 27.3 MHz
  and pm_cm_deg to 5 deg at ff_hot (60.4 deg on the schematic). Every net had its own track under
  its row and a spine up to 700 um long at the right edge, so cms, nb and cd carried 150 to 210 fF.
  Removing the extracted capacitance of single nets from the netlist showed that 20 fF on cms costs
  the common-mode loop about 3.5 deg and 15 fF on cd about 2.5 deg. Two rows now share each
  channel, with the row below mirrored and shifted by half a pin pitch so that their straps never
  meet. The OTA is one channel, with the sense resistors, sense capacitors and the CMFB devices at
  the left end of both rows. Small devices line up on their pins, terminals on a rail go straight up
  to the tap strip, and the spines run on the left. The CMFB nodes now carry 7 to 19 fF and the wiring 3.8 pF.
  pm_cm_deg is 46.3 deg at ff_hot with the deck's own wire loads and 47.8 deg without them.
- **MIM top plate counted twice.** Magic extracts met4 over met3 at 84 aF/um2 even where capm lies
  between them, so a full met4 top plate put 41 fF of wiring across every 1 pF unit, 411 fF between
  sump and outn in all. Each unit's top plate is now reached through one 1 um met4 strap.
- **Common-mode margin at ff_hot on the extracted layout.** With the bias block in place of the
  ideal bench currents, pm_cm_deg read 45.6 deg at ff_hot on the extracted int1 (int1_ac, 0.6 deg
  over the limit), since the drawn cms node and the faster bias at ff_hot both pull the CM loop's
  second pole in. The sense capacitors XCSP and XCSN went from 0.1 to 0.4 pF, so the capacitive
  divider onto cms swamps its wiring. pm_cm_deg is now 54.2, 62.2 and 66.9 deg at ff_hot, tt and
  ss_cold, at a cost of 1.6 MHz of crossover and 3 deg of differential margin at ff_hot
  (`signoff sim signoff/baudwake.toml int1_ac` at each corner on the extracted layout).
- **Full scale 1.5 % high on the extracted layout.** mod at tt read -0.49249 and +0.49273 on the
  extracted int1 against -0.49976 and +0.49976 on its schematic, while the offset bench's static
  full scale was 0.7987 V on both. Runs of the +0.4 V deck with the extracted wiring capacitors
  removed read +0.49964 with all of them gone and with only those on DAC1's nets gone. DAC1's
  filtered gate ng is held by its leaker alone once the bypass opens, about 8 us after en, and its
  spine and tracks ran beside rstb (13.7 fF), the steered tail (21.6 fF) and pdg (23 fF). rstb rises
  at the integrator release, after the bypass has opened, so the step stayed on ng and raised the
  DAC current. The script now keeps four empty places on each side of ng's tracks and spine, which
  brings those couplings to 2.7, 7.3 and 5.8 fF, and mod at tt reads -0.49697, +0.00036 and
  +0.49746 (dc_err_pct 0.30, mid_err_pct 0.012). The 0.25 % FS left against the schematic is
  taken to be the remaining coupling into ng, which a grounded shield would cut further.

## Real-number model

The runs are `signoff sim signoff/baudwake.toml model` at the named corner and
`python3 scripts/model_ideal.py`, with int1 extracted.

- **Integration through the reset.** The first model runs clipped both integrators and gave runs of
  twenty equal bits at 0.2 V. The step that ends on rst_int falling read rst_int after it had
  fallen, so it integrated the whole reset period with the loop open. The model now keeps whether
  the integrators were held over each step and sets it again at the end of the step.
- **Parameter file in Icarus.** Icarus 13 leaves a string empty when `$sscanf` scans `%s` into it,
  and a `case` on a string fails at run time. Names are scanned into a vector and compared with an
  `if` chain, so an unknown name still ends the run.
- **Testbench start order.** The bits file was opened by one `initial` block and named by another,
  so a run could write bits.txt in the working folder. The options, the file and the input now start
  from one block.
- **Swing sweep in ngspice.** A `let` vector made before an `op` is not found after it, so the sweep
  loop stopped at "RHS k + 1 invalid". The script now writes the sweep out point by point and
  computes the 6 dB range itself.
- **Noise shape at 125 C.** A fit of floor and 1/f missed the int1 .noise density by up to 84 % at
  ff_hot, where DAC1's filtered gate adds a first-order term below about 100 Hz (9.5 uV/rtHz at
  10 Hz). The fit now has a first-order term of its own, and the model a matching noise section. The
  fitted and the .noise densities integrate to within 2.5 % of each other from 100 Hz to 20 kHz at
  all three corners. From 10 Hz the fit reads 11 % low at ff_hot, where the term falls faster than
  the fit below 25 Hz, under the record's lowest bins.
- **Full scale after the integrator release.** With its static full scale the model read -0.50085
  and +0.50073 against the transistors' -0.49697 and +0.49746 at tt (the mod records of the design
  notes' layout section), 0.39 % FS apart. DAC1's current moves by about 0.5 % when rstb rises after
  the gate-filter bypass has opened, and its gate holds the step. The wake-up block run now releases
  the integrators at the sequencer's count with a bench servo on the input and reads DAC1's current
  from the input current, and the model applies that step at the later of the bypass release and
  the integrator release. The same records then agree within 0.12 % FS.

- **ready high for one clock after bias_ok at ff_hot.** The mod run at ff_hot with the rebuilt
  sequencer failed its own check that ready never falls once risen: at +0.4 V, ready rose 3 ns
  after bias_ok, 83 ns before any clock edge, and fell at the next one. bias_ok rises in under
  1 ns between the clock edges' breakpoints, and the solver stepped across it by several
  nanoseconds, so the ready register's reset release left it at 1 with its D input low. The
  first 2.2 us of the same deck with ngspice's hsa mode repeated it, and the same with a 1 ns
  step limit, or with breakpoints every 0.5 ns from 1.2 to 2.6 us after time zero, did not. mod
  and wake now include those breakpoints (benches/start_steps.spice, written by
  scripts/start_steps.py), which cost about 80 s of CPU a run.

## Sequencer bench and flow

The flow runs are `signoff sim signoff/baudwake.toml seq_flow` (the stock OpenROAD flow on
sky130hd with slow and fast corners), and the bench runs are `signoff sim signoff/baudwake.toml
seq_tb`, both through the scripts that the benches name.

- **Clock tree builder stopped on the clock gates.** With the kit cells that rtl/seq.sv places by
  name all set dont_touch, CTS failed with ODB-0370, since it must reconnect the CLK pins of the
  run gate and the comparator gate. Only the power-down drivers and the pd, pdb and clk_cmp nets
  are dont_touch now. The gates kept their sizes in every run.
- **A delay buffer on the comparator clock.** Port buffering put a clkdlybuf4s15_1 between the
  comparator gate and clk_cmp, which would add its delay to the DAC edge. The clk_cmp net is
  dont_touch, so the gate drives the port directly.
- **Seventeen clkbuf_16 on 14 flops.** The stock CTS settings balanced the latency of the en
  synchronizer against the gated flops with five delay buffers and built trees on clk as well,
  and the buffers on clk toggle in power-down. The tree is now built on the gated clock alone,
  with clkbuf_2 and clkbuf_4, no delay buffers and no dummy loads. Three clkbuf_4 remain, clk
  drives the synchronizer and the run gate directly, and hold slack stays above 0.2 ns.
- **Unknown comparator clock at the first edge in the bench.** en was given its low level by a
  declaration, which Icarus applies before any process waits for it, so the asynchronous clears
  never saw a falling edge and the run gate passed an unknown clock. en now starts unknown and
  falls 1 ns after time zero, as it would behind a supply ramp.
- **Model parameters.** The model's first +params reader compared a string with constants in
  a case statement, which stops with a VVP error on every line in Icarus 13. The reader now
  compares with if statements. The bench sets the model's t_bias_ok through its own +t_bias_ok
  plusarg, so that one compiled bench runs every bias case.
- **Counter unknown with en tied high.** The reset test starts the sequencer from unknown
  flops with en high from time zero and bias_ok rising after 37 clocks. The counter was cleared
  only by en, and a count above N1 was cleared while bias_ok was low, so an unknown count stayed
  unknown, and rst_int and ready were unknown from the third clock after bias_ok
  (`unknown_outputs = 2`). A count that counts from en cannot be cleared by bias_ok without
  timing ready from bias_ok, because bias_ok is low for the first microsecond after every en as
  well as on a supply ramp. The counter now waits at N1 by setting any count at or above N1 to N1
  while bias_good is low, so an unknown count takes that branch in simulation as well
  (`unknown_outputs = 0`). A normal wake-up never reaches that branch before N1, so ready stays 92
  clocks after en. The reset test also starts 128 copies from each concrete count, and every one
  holds rst_int until bias_ok has passed the synchronizer and gives the loop 31 clocks from the
  reset release to ready, as after a rising en (`unsafe_starts = 0`, the old counter as well).
  The test runs on the RTL. With the old counter the synthesized netlist gave the same two
  unknown outputs, and it has not been run with the new one, whose gates can only propagate an
  unknown count through the comparison.

## Model checks and simulation cost

- **Noise corner pinned at the grid floor at ff_hot.** Fitted from 10 Hz, int1's first-order noise
  term at ff_hot sat at the fit's lowest corner (0.1 Hz) with an 822 uV/rtHz plateau, since the
  leaker's corner of a few hertz lay below the fitted range. The fit now starts at 1 Hz and places
  it at 2.82 Hz with 28.8 uV/rtHz (runs/model_gain_swing.md, run R).
- **One q sample a clock.** The check of dout against the DAC drive q read q once a clock, so a
  second q edge late in a clock would have passed. The check now counts q's edges in the clock that
  carries each bit and reads q at the registering edge and at the clock's end. The nine records of
  the linearity run pass it.
- **ngspice's rusage is wall time here.** `rusage time` and `rusage totalcputime` both followed the
  wall clock when an ngspice run shared its core with a busy process (14.8 s against 5.0 s of user
  CPU from time(1)). User CPU is now read from the kernel's count for each ngspice process.
- **The planted bypass fault gave no figure.** The model's tau run measured ng's -3 dB corner in a
  sweep that ended at 100 kHz. With DAC1's bypass held on (the fault dac1_bypass_on), ng follows the
  reference diode and its corner lies above the sweep, so the measure failed, the model exited 1
  and the fault read as an error rather than as a missed sndr (the project's CI on 0b2c8ef). The
  sweep now runs to 1 GHz: the fault reads sndr 67.2 dB at tt, and the clean design 80.61 dB with
  a 75.7 ms time constant (signoff sim model at tt, with the fault's patch on a copy and without).
- **Block-run slots held by finished runs.** The model's block runs waited for the first run they
  had started before starting another, so finished runs held their slots. A slot is now freed when
  any run ends.
- **Time-outs at their runs' CPU.** In CI run K the bias run at ff_hot needed 9.9 min of user CPU
  (0.4 min at tt; its CPU at ff_hot moves from one netlist to the next, runs/bias_dip.md) and
  18.1 min of wall time under its doubled 10-minute time-out, and the longest mod run needed
  45.5 min of CPU under a 45-minute time-out. Neither failed, but a busier machine would have
  stopped them. The bias time-out is now 20 minutes and mod's 50, above each run's CPU
  (runs/ci_times.md, run K).

## Robustness of the first integrator

The runs named here are `signoff sim -j 1 signoff/baudwake.toml BENCH --corner X` on the extracted
int1, except where a note says that the circuit was run by `ngspice -b` from a scratch copy of a
bench deck (the dac_noise and dac1_tau circuits with one device changed).

- **Input current in power-down.** With vcm and the summing nodes at vss, an in-amp that held
  the inputs at vcm +-0.4 V pushed about 8.6 uA through R1 at ff_hot (the design review, finding
  R13). R1 is now cut at its summing-node end by an LVT PMOS, W=40, with its gate on pd and its
  well on vdd, which stays off for every input down to -0.4 V. Its on-resistance (0.36 kOhm at tt,
  1.5 kOhm at ss_cold, 0.25 kOhm at ff_hot, from a scratch .op) is taken out of R1's segments at
  tt. pd at ff_hot now reads 4.164 uA, of which 0.13 nA through the inputs, at all three inputs.
  The switch's junctions on the summing node cost 1 to 2.5 MHz of crossover (int1_ac).
- **A leakage-free hold for DAC1's gate.** The leaker at Vgs = 0 is replaced by a chain of four
  PMOS units in series from iref to ng whose gates sit one replica Vsg below iref. Sixteen parallel
  replicas of the same unit carry about 0.28 nA from a copy of the half-source bias, so the chain
  conducts Ib / (64 UT) with both ends at iref and no DC current. Three earlier cuts failed:
  - An LVT replica at ff_hot carried more at Vgs = 0 than the bias current, so vr sat 3 mV under
    iref and the corner rose to 390 Hz (scratch dac1_tau circuit). The units are standard PMOS.
  - A replica of W/L 21/1 against two hold devices of 0.42/20 in series put the corner at 52 Hz
    at tt and 170 Hz at ss_cold, since narrow and long devices have other thresholds. The replica and the
    chain are now the same unit, W=0.42 L=2, so only their count sets the ratio.
  - A chain of sixteen units read 37 Hz at ff_hot, because the zero-bias junction of each inner
    node to the iref well (about 30 pS at 125 C) shunts the chain. Four in series with sixteen
    replicas hold the corner at 6 to 7 Hz at tt and ss_cold on the old 4 pF.
  The sink XGS at W=0.42 L=20 gave a false operating point at ss_cold (0.77 uA with vr at 40 mV),
  so it is L=16.
- **The hold path's own noise.** At 6 Hz on 4 pF, the chain's current noise raised DAC1's in-band
  noise (100 Hz to 20 kHz, dac_noise circuit with the band changed) from 15.5 to 17.2 uV rms at tt.
  ng now carries four MIM units (8.4 pF) in place of one, which puts the corner at 2.55 Hz at tt,
  2.72 Hz at ss_cold and 7.9 Hz at ff_hot (dac1_tau). DAC1 then reads 14.7, 13.0 and 17.1 uV rms
  against 15.5, 13.6 and 18.4 uV with the leaker, and the extracted int1 reads 18.18, 16.63 and
  19.83 uV rms from 100 Hz (noise_int1 with the band changed) against 17.96, 16.97 and 20.15 uV in
  run G. At ff_hot the zero-bias junctions on ng carry about as much as the chain. They lead to
  the iref well and so move no DC level (5.7 uV between ng and iref in dac1_tau).
- **Release step from an unsettled reference.** The bypass opened 12 us after pd at ss_cold while
  iref was still rising, so ng was left 2.4 mV low and DAC1's current stepped by -0.46 %, decaying
  with the 58 ms time constant (dac1_hold at ss_cold). iref settles about 13 us after pd there. The
  timer capacitor went from 1 to 1.5 pF, which opens the bypass at 13.1, 15.2 and 11.2 us after pd
  at tt, ss_cold and ff_hot, and the step is now -0.042, -0.059 and -0.048 % (runs/dac1_hold.md).
  With the default tolerances the same run read +0.80 %, so the hold deck sets reltol to 1e-5.
- **Bypass timer on a loss of the reference.** The timer was cleared only by pd. A detector now
  pulls lost high through a weak PMOS whenever iref falls below about one NMOS threshold and
  discharges the timer. With the bias block alone powered down for 20 us at 300 ms, the bypass
  closes within 0.3 us and reopens 10 to 12.5 us after the bias returns, and the current ends
  within 0.0002 % of its value before the loss (dac1_hold). The detector draws 0.3 to 0.8 uA while
  DAC1 runs and nothing in power-down. A real supply dip with en high has not been run.
- **Shield on ng.** ng's tracks get vss guards in met1 two places to each side, and met3 tied to the
  vss spine covers its tracks, spine and straps up to 1 um from each pin. The bypass and the hold
  chain sit in a row of their own under ng's capacitors, so ng's wiring stays in one channel.
- **Sense capacitors and degeneration resistors.** OTA1's sense capacitors now have their bottom
  plates on the outputs, and pm_cm_deg went from 61.4 to 62.2 deg at tt. XRHP and XRHN are each two
  series halves drawn P N N P between dummies. The offset row reads 5.20 mV at ss_cold (sigma
  1.56 mV at -40 C and 1.34 mV at 125 C) against 5.83 mV before. The same circuit read 6.38 mV
  (sigma 1.97 mV) on the layout one commit earlier, where only the hold chain's place differed,
  because the extracted netlist's device order sets each sample's draw. The kit's mismatch model
  gives two halves of one resistor the same spread as the whole, so the split cannot show in this
  bench, and its systematic part is not in a capacitance-only extraction.
- **Even-order term of the DC transfer (open).** The linearity run on the final first integrator
  (run T2, runs/linearity_tt.md) reads c2 = -0.00063 in its cubic, 4.4 standard errors under the
  256-clock window's rms error, against 2.0 in run T before the input cut, the held gate and the
  redrawn layout. If a 20 kHz sine follows the DC transfer, that is -76.0 dBc of HD2 at -6 dBFS and
  about 75 dB of SNDR at tt, under the sndr row's 78 dB that the model meets. The even part of the
  density error falls from +0.036 % FS at 0 V to -0.013 % FS at +-0.7 V. It follows the bits'
  transition density (0.62 at 0 V, 0.13 at +-0.7 V, read from the same records) to within the
  window's rms error, as an NRZ DAC whose rising and falling pulses carry unequal charge would give,
  but a plain x^2 term fits as well, so the records do not tell the two apart. mid_scale at tt in run
  K (0.018 % FS) agrees with c2 (0.016 % FS); at ss_cold and ff_hot it reads 0.012 and 0.006 % FS,
  near the window's own spread. Not yet done: the check of each DAC pulse against its bit with q,
  qb, clk and the integrator outputs saved over a few clocks at +-0.7 V, and a transistor sine run.
  It stands in signoff/pending (linearity-hd2).

## Bias and sequencer after a supply dip

The runs are `signoff sim signoff/baudwake.toml BENCH --corner C` on the schematic of the bias
(runs/bias_dip.md) and the sequencer's own benches.

- **A dead core read as running.** With en high, a core that has died during a dip to about 0.6 V
  comes back with sense still high, so no kick came and bias_ok read 1 with no bias current (the
  design review, finding R10). A scratch deck that set that state by .ic at ss_cold kept the core
  off for the whole run with bias_ok at 1.62 V. A half copy of the core current (XPR) now meets a
  sink of twelve W=0.42 L=8 devices on the divider tap nt5, about 100 to 200 nA and the only current
  drawn once running. run is low whenever pd is low and the core carries no current, the kick fires
  on run or sense low, and bias_ok needs sense, run, the supply check and pdb. The same state now
  now restarts and settles to 5 % of its current within 1.31, 1.28 and 1.42 us at tt, ss_cold
  and ff_hot with bias_ok low until it runs (bias_dead), where the same deck on b3844f1 leaves it off.
- **The first sink shared the supply check's degeneration.** With nz low, XNZ sat in triode, its
  source fell, and the extra gate drive went into the sink, which then matched the copy. run sat
  near 0.9 V at tt and ff_hot, with the kick half on at ff_hot. The sink is a stack of its own.
- **The kick ended too early on a slow supply ramp.** With run alone deciding the kick, a sink
  driven from vcm was still off at 0.6 V of supply, because vcm lags the ramp behind its 10 pF. The
  kick stopped with the core at a few percent of its current, the core crept up over 4 us, and the
  supply check, which compares against a copy of that current, let bias_ok rise at 0.86 V at ff_hot
  and fall again at 1.22 V. The old sense node is kept for that reason: an eighth of the core
  current must beat the start-gated leaker, so the kick lasts until the core is near its current,
  and run only adds the restart. bias_ok rises at 1.45 to 1.49 V on the ramp again.
- **bias_ok pulsed at 0.8 V on the ramp at tt.** The flag gate first took startb, which is mushy
  below 0.9 V where the standard PMOS barely conduct, and bias_ok reached 0.89 V. It now takes sense
  and run directly in a four-input NAND.
- **Bench time at ff_hot.** The bias bench's user CPU at ff_hot moves a lot with small netlist
  changes, most of it in the first microsecond where the ramp instance sits near 0 V: 34 s at
  b3844f1 in signoff's compatibility mode, 146 to 190 s with the twelve-device sink, more than 360 s
  with six L=16 devices, and an operating point that failed at ss_cold with five L=20 devices. The
  twelve L=8 devices stay. The bench's time-out needs room for 3 minutes of CPU at ff_hot.
- **The bias bench stalls at ff_hot_low in hsa mode.** At the crossing ff_hot_low the bias bench
  ran past its 20-minute limit with 1200 s of user CPU (run X5, runs/crossings.md). The deck that
  it wrote met every row in 137 s of user CPU once `set ngbehavior=hsa` was left out of its
  .spiceinit, and crept with small steps with that line alone kept, so the stall goes with
  ngspice's HSPICE compatibility mode rather than with the machine's load. The cause inside that
  mode is not found, and the row stays pending (crossing-bias-time).
- **The sequencer needs a fifteenth flop.** After a loss of bias_ok the count must restart, but a
  normal wake-up also sees bias_ok low for its first microsecond and must still give ready 92 clocks
  after en, so the sequencer has to remember that bias_good has been high since en rose. No existing
  flop holds that: the count, rst_int and ready are all cleared or set by the loss itself, and the en
  synchronizer stays high. bias_seen is set by bias_good and cleared by en. While bias_seen is set
  and bias_good is low the count is held at zero, so ready comes 92 clocks after bias_ok returns, as
  after en. seq_tb drops bias_ok for 12 clocks while converting and checks that rst_int and ready
  follow within two clocks and that ready returns exactly 92 clocks after bias_ok (0 failures; 348
  with the sequencer of b3844f1). The reset test still finds no unknown output and no unsafe start,
  since an unknown bias_seen takes the branch that the comparison does not select, like the count.
- **DAC1's bypass timer is not restarted by a lost bias_ok.** It sits in dac1, which has no bias_ok
  input. The restart is made in dac1 itself instead: its loss detector clears the timer whenever its
  reference current falls (Robustness of the first integrator, bypass timer on a loss of the
  reference).

## Power-down current toward the stretch

The breakdown is runs/pd_breakdown_ff_hot.md (pd_parts at ff_hot, vin = 0). Of 4.17 uA at the start,
the comparator draws 2.78 uA, the integrators 0.87 uA, the sequencer 0.37 uA and the bias 0.16 uA,
so the stretch of 2 uA cannot be met in the bias and the sequencer alone. Three attempts were made
there, each its own commit.

- **Drain switches on the OTA bias outputs (86e9945).** XPB1 and XPB2, W=72 LVT with their gates at
  vdd, leaked 61.5 nA each. Standard PMOS drain switches took the bias block from 155 to 32 nA and
  the macro to 4.05 uA, but the OTA bias fell 1.8 % at tt, 3 % at ss_cold and 1.1 % at ff_hot. With
  the outputs near 0.75 V a PMOS with its gate at vss has only about 1 V of drive, near a standard
  device's threshold, so it dropped enough to squeeze XPB. Tying the switches' bodies to their
  sources recovered only a fifth of it. int1_ac at ss_cold read ugf1 at 29.3 MHz on this version.
- **The en synchronizer behind a clock gate enabled by en (d89463d).** The two synchronizer flops
  and the run gate toggled with the clock in power-down, about 300 nA at ff_hot. A dlclkp with en on
  its gate now clocks both, and the sequencer draws 152 nA (the macro 3.83 uA). ready still comes 92
  clocks after en at tt, ss_cold and ff_hot (seq_check), seq_tb has no failure, and the flow routes
  clean with 0.71 and 0.23 ns of slack. An en that rises just as clk rises can leave the gate's
  latch undecided and give the synchronizer a short clock pulse, so the first synchronizer stage is
  now that latch rather than a flop.
- **Matched source switches on the OTA bias mirror (b803156).** Standard PMOS switches gated by pd
  in the sources of XPB1, XPB2 and of their diode XPO, sized 9:1 with the mirror, keep the bias
  block at 33 nA in power-down and the OTA bias within 0.15 % of its value before the switches.

The best figure is 3.83 uA at vin = 0 in pd_parts (b803156). The comparator, which has no
power-down switch, is the part that stands between it and 2 uA.
- **pd_current fails at ff_hot with the in-amp at +-0.8 V.** The pd bench now reads three inputs.
  At b803156 it gives 12.41 uA, 3.83 uA from vdd and 8.58 uA through inp and inn at +-0.8 V; the
  tree of 31eac10 gives 12.75 uA with the same 8.58 uA. With vcm at vss the in-amp holds the inputs
  at +-0.4 V, and about 4.3 uA flows through each R1 into summing nodes held near vss (the design
  review, finding R13). The cut switch between R1 and the summing node belongs in int1 and was not
  in that tree. The planted bias fault reads 67.7 uA, so it fails either way. With int1's input cut
  merged, the pd bench at 5796b72 reads 3.830 uA at ff_hot at each of -0.8, 0 and +0.8 V, 0.13 nA
  of it through inp and inn.
- **The comparator's devices leaked on vdd.** A standard PMOS at L = 0.15 with its gate at its
  source leaks about 180 nA per um at ff_hot, and every comparator device sat on vdd. The
  comparator now has its own rail behind a high-threshold PMOS header (W = 200 um, L = 0.15, about
  0.1 nA per um off), clamped to vss in power-down, with q and qb held low there. pd_parts at ff_hot
  reads 19 nA for the comparator and 1.07 uA for the macro, and the pd bench 1.070 uA at each of
  the three inputs (runs/cmp_pd.md).
- **The rail's decoupling did little.** The first header carried 7.2 pF of MIM (four 30 x 30 um
  plates) on the switched rail. It gained 4 ps on q at ss_cold and 1.5 ps at ff_hot, and took the
  rail's drop from 15 to 10 mV at ss_cold, but it drew 14 pC from vdd at every release with a
  24.5 mA peak at ff_hot, against 1.5 pC and 2 mA without it. The capacitor was removed. q is 5 to
  6 ps later than without the header at every corner.

## Co-simulated sequencer

The long top-level transients (mod, wake, linearity) run the sequencer's flops and logic in Icarus
through ngspice's d_cosim, from the synthesized netlist with the kit's functional cell models. The
en drivers and the three clock gates stay transistor cells, so clk_cmp keeps its delay from clk and
its edge. scripts/seq_cosim.py writes seq_cosim, the Verilog of the co-simulated cells, the macro on
seq_cosim (baudwake_cosim) and seq_split, the whole cell netlist with the co-simulated cells on
their own supply pin, from which mod reads their converting current. pd, pd_parts, dip, bias_dead
and seq_check keep the whole cell netlist.

- **The co-simulated outputs never moved.** The first deck held every output of d_cosim at 0.
  Compiled without a root, the kit's library file leaves every unused cell as a top module beside
  seq_logic, and ngspice's Icarus shim read the ports of the wrong one. iverilog now gets
  `-s seq_logic`.
- **Vector bits in reverse.** With the ports declared `[4:0]`, en_sync rose 0.37 ns after the start,
  which was rst_int's value. ngspice maps the first node of an instance's list to the vector's most
  significant bit, so the vectors are declared `[0:N-1]` and the nodes follow the same order. A test
  in make check wires the kept cells back around seq_logic in Icarus and compares it with the whole
  synthesized netlist over 6000 random steps of en, bias_ok and q (0 mismatches; swapping two
  outputs gives 2066).
- **trtol cut to 1.** With any XSPICE device ngspice cuts trtol from 7 to 1 for the whole circuit,
  so the first co-simulated mod run at tt took 716 s of user CPU where the same run with trtol at 7
  took 561 s (vin = -0.4 V, both beside about twelve other runs), and its time steps differed from
  the cell deck's. The decks now `set xtrtol=7`, which keeps the cell decks' step control.
- **No transient time in the log.** signoff's .spiceinit sets norefvalue, and an unset in the deck's
  .control does not bring the progress lines back, so mod's progress lines give each run's user CPU
  so far, read from /proc, rather than its simulated time.
- **CI over its budget by a little.** The first CI run with the co-simulated decks (run L, on
  f2f0908) took 45.6 minutes on 8 cores and summed 206 minutes of ngspice user CPU in its spec
  runs, against 45 and 200. mod at tt set the wall time, its three inputs, its cells' run and its
  block runs one after another. The co-simulated decks kept the cell decks' start-up steps, 0.5 ns
  over 1.2 to 2.6 us, which guard the cell flops' clears as bias_ok rises and serve nothing once
  those flops run in Icarus; they took about 12 % of a top-level run's time points. The cells'
  current run took the top-level decks' edge steps, whose window from 4 to 12.4 ns serves the
  comparator, which that deck lacks. Both decks now go without them: the cells' run reads the same
  0.994 uA at tt in 127 s of CPU against 267 s. Run M, with both changes and no other simulation on
  the machine, still took 47.0 minutes and 215.5 minutes, because the same decks took up to 20 %
  more CPU a run than in run L, so the budget stays open (signoff/pending, ci-time).

## Late bias_ok and DAC1 after a dip

The runs are the sequencer's benches (seq_tb, seq_check), the bias bench on the schematic
(runs/bias_dac1_dip.md) and the top-level power-up and dip runs named below.

- **Release three clocks after a late bias_ok (the design review, Review of the core at its edges,
  R21).** The count waited for bias_good at N1, so a bias_ok that came after the count had parked
  there, as on a supply ramp with en tied high or after a loss within a clock of bias_good, released
  the integrators three clocks after bias_ok and gave ready 34 clocks after it. The count now waits
  at N0 = 12, so the release comes 47 clocks after bias_good and ready 78 clocks after it on every
  late path, and a wake-up whose bias_good arrives by count 12 (bias_ok by the 12th clock after en)
  still gives ready 92 clocks after en. The real bias reaches bias_ok 0.7 to 1.2 us after en, and
  seq_check's 2 us gives 92 clocks (seq_check at tt, 166.6 s of user CPU). The price is that a
  bias_ok later than that delays ready one clock for each clock of lateness, where N1 covered about
  11 us before. seq_tb now runs bias_ok at 1 us, 3 us and 41 clocks, a loss forced in the clock after the
  first bias_good and a power-up with en tied high, and checks the release at 47 and ready at 78
  clocks after bias_good on both late starts (0 failures; 266 on the sequencer of 4d8e7ba). The
  reset test's sweep of the 128 power-up counts now also counts a release sooner than N1 - N0
  clocks after bias_ok has passed its synchronizer as unsafe (0 here, 128 on 4d8e7ba).
- **DAC1's held gate dragged by a dip (R17).** The bias bench's dips came 9 us after pd, before
  DAC1's bypass had opened, so they could not see the hold. With the dips moved to 20 us, DAC1 on
  the bias block of 4d8e7ba ended the ff_hot run 75 % low after the 0.6 V dip and 3.4 % low after
  the 1.2 V dip, because its loss detector never fired and the gate, left on the hold chain, had
  followed iref down. The bias now holds a latch, seen, set by bias_ok and cleared by pd, and pulls
  idac1 to vss while seen is high and bias_ok is low, so every loss of bias_ok after the first start
  closes DAC1's bypass and restarts its timer, as the sequencer restarts its wake-up. The pull-down
  is gated by bias_ok, which the running detector and the supply check both clear, so a dip that
  the supply check sees restarts DAC1 even where the core survives it. A pull-down on the running
  detector alone was not simulated. DAC1 then reads within
  0.010, 0.027 and 0.012 % of the undipped instance at tt, ss_cold and ff_hot. The first start is
  untouched, since seen is low until bias_ok first rises, and drawn int1 is unchanged.
- **Power-up with en tied high.** The whole macro on the co-simulated sequencer, with vdd ramped
  from 0 to 1.8 V in 10 us and en tied to it, saw bias_ok rise at 8.09 us (vdd = 1.456 V), released
  the integrators 49 clocks and raised ready 80 clocks after it, which is 47 and 78 clocks after
  bias_good as in seq_tb. DAC1's bypass had opened 4.15 us before ready, and the first 256 bits
  after ready lay within 0.012 % FS of the next 256 (runs/powerup_tt.md, 1100.6 s of user CPU).
- **Top-level dips.** At tt the 0.6 V dip pulled bias_ok low, ready came back 92 clocks after
  bias_ok, the density after it lay within 0.073 % FS of the settled one and DAC1's current ended
  0.137 % below its level before the dip (runs/dip_tt.md, 4768.6 s of user CPU). The residue is
  the held gate, which sampled iref 0.7 mV lower than before the dip.
- **bias_ok on the ramp.** With the latch, the largest bias_ok below vdd = 1.2 V on the supply ramp
  rose to 0.243, 0.369 and 0.063 V at tt, ss_cold and ff_hot (from 0.156, 0.243 and 0.036 V). Read
  against the momentary supply, it peaks at 0.49 of vdd at vdd = 0.40 V at tt and ss_cold and stays
  below 0.1 % above 0.4 V at ff_hot. Above 0.6 V it is 0.32 of vdd at tt but still 0.49 at ss_cold,
  so a synchronizer at ss_cold may take it for a high. The sequencer clears bias_good, sets rst_int
  and clears ready as soon as bias_ok is low again, so such a high would not release the
  integrators, but no ss_cold power-up has been run. No row reads these figures.
- **Top-level dip at ff_hot.** The supply check pulled bias_ok low 0.93 us into the 0.6 V dip and
  bias_ok was back 19 ns after the supply. ready came back 92 clocks later, the density after it lay
  within 0.012 % FS of the settled one and DAC1 ended within 0.069 % of its level before the dip
  (runs/dip_ff_hot.md, 5053.3 s of user CPU).

## DAC edges in the model and the transistor loop's even order

- **The edge run's cost.** The dac_edge deck takes 449 to 730 s of user CPU with the 50 ps steps
  that its accuracy needs. Run as its own bench at every corner, and again among the block runs of
  both the model bench and mod, it would have added about 85 minutes of CPU to CI. It now runs once
  a corner, among the model bench's block runs, whose printed change terms the rows dac1_edge and
  dac2_edge read. mod's block runs leave it out, because mod's model runs judge DC densities, which
  the edge charge's odd part does not move and its even part, under 0.0003 % of a clock after the
  mend, moves far below the 256-clock window's step.
- **The DC transfer cannot read the even order after the mend.** make linearity on the mended
  comparator (run T3, runs/linearity_tt.md) fitted c2 = -0.00139, against -0.00063 in run T2 on the
  old one. Its nine densities scatter 0.052 % FS rms about their cubic, where T2's scattered
  0.008 %, and the window of the ideal loop 0.012 %. The report used the window's rms for the
  standard errors, so it would have called c2 a measured 9.7 standard errors. scripts/linearity.py
  now takes the larger of the two scatters, which makes c2 2.2 standard errors and bounds HD2 under
  about -61.8 dBc only. A 256-clock window read at levels that the loop's own gain and offset move
  off the exact multiples of 7/32 FS can be off by up to 0.07 % FS, so the DC transfer resolves c2
  only when that scatter happens to be small, as in T2. The transistor sine run is the measurement
  for the even order.
- **DAC1's restart latch and the block runs.** With the latch of the bias in the product, the model
  bench's loop block run at ff_hot never ended in CI: every DC operating point failed gmin and
  source stepping, ngspice's transient start then settled on a railed first integrator (servo at
  its 0.3 V limit, out1p at 1.94 V), the loop gain stayed under 0 dB over the whole sweep and the
  deck's search for the crossover ran without end. The same deck on the bias of 4d8e7ba converges.
  Nodesets on the integrator nodes mended the first operating point but not the ones after the
  deck's alters, even with the latch and bias_ok set as well. The latch is backed out of the product
  until a restart that keeps these operating points is built (signoff/pending, dac1-dip-restart),
  the loop deck keeps its nodesets on the integrator nodes, and its crossover search now stops at
  the sweep's first point and reports a missing crossover, which fails the run at once.
- **The transistor sine run misses 78 dB on the old comparator.** make sine at tt on the comparator
  before its mend read 74.3 dB of SNDR with HD2 at -77.4 dBc, 8.3 dB under the model that lacked
  the edge charge (runs/sine_tt.md). The same model with that comparator's measured edge charges
  reads 78.6 dB and -82.5 dBc, so the edge charge is about 3 dB of the gap and a further even-order
  error of about 5 dB of HD2 remains, which no block run measures yet (signoff/pending,
  model-even-order). The run on the mended comparator is the next measurement.
- **A model run reused an older build.** scripts/sine_model.py first wrote into the sine run's own
  model folder, where run_model found the model compiled by that run, without the edge terms, and
  stopped on the unknown parameter. Each of its runs now has a folder of its own.
