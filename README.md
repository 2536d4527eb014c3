# baudwake

baudwake is a hard macro for an automotive sensor-interface chip on SKY130. It is a second-order
continuous-time delta-sigma modulator that digitizes the differential output of the channel's
instrumentation amplifier over a 20 kHz band at 5.12 MHz (OSR 128). Two active-RC integrators with
res_high_po input resistors and MIM capacitors, two NRZ current-steering DACs and a StrongArm
comparator form the loop. A beta-multiplier bias sets every current, the DAC currents as a reference
voltage over a resistor of the input resistors' type, so the full scale of ±0.8 V tracks the
resistors. Between bursts the macro powers down to microamps, and a sequencer returns valid bits a
fixed number of clocks after enable.

```
            R1          C1                 R2          C2
 inp/inn --/\/\--+-----||-----+    +--/\/\--+-----||-----+
                 | sum1  g1   |    |        | sum2  g2   |
                 +--[ OTA1 ]--+-v1-+        +--[ OTA2 ]--+-v2--[ StrongArm, SR, retiming latch ]--q/qb--+
                 |                          |                           ^ clk_cmp                      |
             [ DAC1 ]<----------------------|---------------------------|------------------------------+
                                        [ DAC2 ]<---------------------------------------------------------+
 [ bias: beta multiplier, start-up, DAC reference, vcm, bias_ok ] --> OTA1, OTA2, DAC1, DAC2, seq
 [ seq ] en, clk, bias_ok --> pd, rst_int, clk_cmp, dout, ready
```

## Results

The first integrator (int1) is drawn and every bench that includes it (int1_ac, offset, pd, wake,
mod and the model's block runs) runs on its extracted layout, capacitance only. Every other block
is simulated from its schematic. mod and wake run the synthesized sequencer's flops and logic in
Icarus through ngspice's d_cosim, with its en drivers and clock gates as transistor cells, and mod
adds the co-simulated cells' converting current from a short run of their transistors to idd. The
other benches that include the sequencer (pd, pd_parts, dip, bias_dead, seq_check) run its whole
cell netlist. The real-number model
(model/baudwake.sv) takes its parameters from block runs at the same corner, OTA1's and OTA2's
loaded gain against output swing among them, and gives the SNDR figures, whose noise is an estimate
from .noise. Each figure names its run, listed below the table.

| row | limit | tt | ss_cold | ff_hot | source | run |
|---|---|---|---|---|---|---|
| sndr, -6 dBFS sine of the corner's own full scale, 20 kHz band, the model carrying each DAC's edge charge | at least 78 dB | 80.77 | 81.43 | 79.55 | model, extracted int1, noise estimated from .noise | Q |
| sndr_stretch (stretch) | at least 84 dB | 80.77 | 81.43 | 79.55 | model, unmet (signoff/pending) | Q |
| the same record with the model's noise sources off (sqnr_db) | | 84.28 | 82.97 | 82.28 | model | Q |
| agreement, model with its noise off against transistors at -0.4, 0, +0.4 V | at most 0.5 % FS | 0.158 | 0.182 | 0.133 | model and extracted int1 | Q |
| function_tt, DC density error at -0.4, 0, +0.4 V | at most 2 % FS | 0.10 | | | extracted int1 | Q |
| function, the same at every corner | at most 10 % FS | 0.10 | 1.39 | 0.40 | extracted int1 | Q |
| mid_scale, 0 V against the line through -0.4 and +0.4 V (gross bows only) | at most 0.25 % FS | 0.006 | 0.012 | 0.012 | extracted int1 | Q |
| idd, converting supply current, the co-simulated cells' 0.0010 mA from their own run included | at most 1.3 mA | 0.491 | | | extracted int1 | Q |
| ugf1, int1 loop-gain crossover | at least 25 MHz | 33.7 | 29.0 | 38.8 | extracted int1 | Q |
| ugf1_drawn, the same in int1's own sign-off | at least 25 MHz | 33.7 | 29.0 | 38.8 | extracted int1, open (bias not drawn) | Q |
| pm1, int1 phase margin | at least 45 deg | 58.3 | 65.7 | 52.1 | extracted int1 | Q |
| pm1_cm, int1 common-mode margin | at least 45 deg | 62.2 | 67.8 | 53.7 | extracted int1 | Q |
| pm2, int2 phase margin | at least 45 deg | 72.7 | 77.9 | 67.7 | schematic | Q |
| pm2_cm, int2 common-mode margin | at least 45 deg | 67.9 | 68.4 | 67.2 | schematic | Q |
| startup, bias start-up from en and from a supply ramp | at most 5 us | 1.39 | 1.27 | 1.44 | schematic | Q |
| vcm_in_pd, vcm in power-down | at most 20 mV | 0.0004 | 0.0004 | 0.013 | schematic | Q |
| offset, mean and 3 sigma of 30 samples at -40 and 125 C | within 8 mV | | 5.28 | | extracted int1 | Q |
| wake_time, en to ready | at most 25 us | 17.97 | 17.97 | 17.97 | extracted int1 | Q |
| wake_settle, density after ready against the next 256 bits | at most 1 % FS | 0 | 0.012 | 0.024 | extracted int1 | Q |
| vcm_at_ready, vcm against vdd/2 at ready | at most 50 mV | 1.95 | 2.04 | 2.10 | extracted int1 | Q |
| pd_current, power-down current, inputs counted, worst of -0.8, 0 and +0.8 V | at most 10 uA | | | 1.07 | extracted int1 | Q |
| pd_input_current, through inp and inn in power-down, the same inputs | at most 0.1 uA | | | 0.00013 | extracted int1 | Q |
| pd_stretch (stretch), the comparator behind its power-down header | at most 2 uA | | | 1.07 | extracted int1 | Q |
| dip_bias_ok_return, vdd's return to bias_ok after dips to 0.6 and 1.2 V with en high | at most 5 us | 0.19 | 0.63 | 0.016 | schematic | Q |
| dip_bias_ok_failures, dips after which bias_ok held or did not return | at most 0 | 0 | 0 | 0 | schematic | Q |
| dac1_edge, DAC1's charge at every bit change whatever its direction, driven by the comparator | at most 0.01 % | 0.00001 | 0.00064 | 0.00037 | schematic, the model bench's edge run | Q |
| dac2_edge, the same for DAC2 | at most 0.1 % | 0.00024 | 0.00020 | 0.00227 | schematic, the model bench's edge run | Q |
| seq_bench, failures of the sequencer's bench around the model, bias_ok dropped while converting among them | at most 0 | 0 | | | RTL and model | Q |
| seq_reset, outputs unknown after reset in Icarus | at most 0 | 0 | | | RTL | Q |
| flow_violations, routing, antenna, slew, cap and fanout | at most 0 | 0 | | | routed sequencer | Q |
| flow_slack_slow, worst setup and hold at ss_n40C_1v60, 5 % derate | at least 0 ns | 0.706 | | | routed sequencer | Q |
| flow_slack_fast, worst setup and hold at ff_100C_1v95, 5 % derate | at least 0 ns | 0.225 | | | routed sequencer | Q |
| int1's input noise, 100 Hz to 20 kHz (estimate from .noise) | plan: 18.3 uV rms | 17.19 | 15.71 | 18.77 | extracted int1 | Q |

Runs L and M co-simulate the sequencer's flops in mod and wake, where run K simulated its cells.
The rows that read those benches move within the spread of a 256-clock window's density (its step
is 0.0121 % FS, and run V shows 67 of 268 decisions moving with a 10 ps change on no sampling
path):

| figure | run K, cells, tt / ss_cold / ff_hot | run L, co-simulated | run M, co-simulated, final decks | run Q, mended comparator |
|---|---|---|---|---|
| agreement (% FS) | 0.158 / 0.158 / 0.242 | 0.158 / 0.158 / 0.242 | 0.145 / 0.170 / 0.158 | 0.158 / 0.182 / 0.133 |
| function, DC density error (% FS) | 0.07 / 1.36 / 0.48 | 0.07 / 1.36 / 0.48 | 0.06 / 1.37 / 0.40 | 0.10 / 1.39 / 0.40 |
| mid_scale (% FS) | 0.018 / 0.012 / 0.006 | 0.012 / 0.018 / 0.012 | 0.012 / 0.006 / 0.036 | 0.006 / 0.012 / 0.012 |
| wake_time (us) | 17.97 / 17.97 / 17.97 | 17.97 / 17.97 / 17.97 | 17.97 / 17.97 / 17.97 | 17.97 / 17.97 / 17.97 |
| wake_settle (% FS) | 0.012 / 0.012 / 0.036 | 0 / 0 / 0.012 | 0.012 / 0 / 0 | 0 / 0.012 / 0.024 |
| idd at tt (mA) | 0.490 | 0.490 | 0.490 | 0.491 |

Every other row read the same figure in runs K, L and M. Run Q carries the mended comparator with its power-down header, the sequencer that waits at N0 and the model's edge charge; its figures in the first table are its own, and those that moved did so within the window's spread. CI took 110.9, 45.6 and 47.0 minutes on
8 cores and summed 660, 206 and 215.5 minutes of ngspice user CPU in its spec runs, against a
budget of 45 and 200 that runs L and M miss by a few percent; run Q, with the DACs' edge run in the
model bench, summed 224.1 minutes (signoff/pending, ci-time). `make
mod` runs the modulator at tt alone, about 39 minutes of user CPU (run M: 32.9 in the three
top-level runs, 2.4 in the cells' run and 3.3 in the block runs, with the model's own runs in
Icarus after them).

The runs:

- **Q**: `bash .ci/run` in a fresh clone with an empty HOME, commit ffdc341, 2026-12-25:
  `signoff run signoff/int1.toml` (SIGNOFF OPEN: drc, lvs, pex and the layout fault passed,
  ugf1_drawn listed in signoff/pending) and `signoff run signoff/baudwake.toml` (SIGNOFF PASS, 34
  of 34 spec items and the four planted faults passed), 3669 s in all, beside the transistor sine
  run (runs/ci_times.md).
- **S1**: `make sine` at tt on commit a0cd39a (the comparator before its mend), the whole modulator
  on transistors with a -6 dBFS sine for 8192 clocks beside the model and the ideal loop, and the
  model re-run with the old comparator's edge charges by scripts/sine_model.py, runs/sine_tt.md.
- **E**: the dac_edge bench at tt, ss_cold and ff_hot on the old comparator (A2) and on the mended
  one (E), runs/dac_edge.md; the comparator bench on both, runs/cmp_outputs.md.
- **H2**: the comparator's power-down header, its size, the cmp bench, pd and pd_parts at ff_hot and
  the wake release at tt, runs/cmp_pd.md.
- **T3**: `make linearity LINEARITY_RUNS=3` at tt on commit a0a3414, the DC transfer on the mended
  comparator, runs/linearity_tt.md.
- **B2**: the bias bench at every corner with DAC1's current read after its dips, on the bias block
  of 4d8e7ba and on one with a restart latch that is since backed out, runs/bias_dac1_dip.md.
- **D2, D3**: `make dip DIP_CORNER=tt` and `DIP_CORNER=ff_hot` on commit 498bb77 (the comparator of
  4d8e7ba, the sequencer that waits at N0 and the bias with the restart latch, since backed out),
  runs/dip_tt.md and runs/dip_ff_hot.md.
- **PU**: `make powerup` at tt on commit 0542139 (the same blocks as D2), the power-up with en tied
  high, runs/powerup_tt.md; the sequencer's benches on a late bias_ok, runs/seq_late_start.md.
- **P**: `bash .ci/run` in a fresh clone with an empty HOME, commit d372534, 2026-12-25: int1
  SIGNOFF OPEN (ugf1_drawn listed) and baudwake SIGNOFF PASS (32 of 32 spec items and the four
  planted faults), 3651 s on a machine shared with other simulations, every figure of the table as
  in run M (runs/ci_times.md).
- **M**: `bash .ci/run` in a fresh clone with an empty HOME, commit 29cd570, 2026-12-25:
  `signoff run signoff/int1.toml` (SIGNOFF OPEN: drc, lvs, pex and the layout fault passed,
  ugf1_drawn listed in signoff/pending) and `signoff run signoff/baudwake.toml` (SIGNOFF PASS, 32
  of 32 spec items and the four planted faults passed), 2817 s in all, with the sequencer's flops
  co-simulated in mod and wake (runs/ci_times.md).
- **L**: the same on commit f2f0908, whose co-simulated decks still held the start-up steps, 2739 s
  (runs/ci_times.md; its records against run M's in runs/cosim_compare.md).
- **V**: the mod and wake decks with the sequencer's cells (at fd9bd5a) against the co-simulated
  ones (at 625a284), every judged decision at every corner, on one drawing of int1 made before the
  tie-break of R19 (runs/cosim_compare.md).
- **K**: `bash .ci/run` in a fresh clone with an empty HOME, commit 97c83ee, 2026-12-24:
  `signoff run signoff/int1.toml` (SIGNOFF OPEN: drc, lvs, pex and the layout fault passed,
  ugf1_drawn listed in signoff/pending) and `signoff run signoff/baudwake.toml` (SIGNOFF PASS, 32
  of 32 spec items and the four planted faults passed), 6655 s in all. The nine runs of run T2 ran
  beside it at nice 19 from its 22nd minute (runs/ci_times.md).
- **J**: the project's CI on commit 0b2c8ef, whose user CPU per ngspice run is in runs/ci_times.md
  (it failed on the planted fault dac1_bypass_on, mended in 3dc9e4c).
- **E1**: int1's block figures re-read after the input cut, the held gate and the shield,
  runs/int1_rereads.md.
- **H1**: `make dac1_hold`, DAC1's held gate at -40 and 125 C, runs/dac1_hold.md.
- **D1**: `make dip` at ss_cold, the top level through a supply dip with en high, runs/dip_ss_cold.md.
- **R**: the model with each OTA's gain against swing, runs/model_gain_swing.md.
- **X1, X3, X4, X5**: `make crossings` and its reruns, runs/crossings.md.
- **U1**: `make cpu_top`, the top-level deck's CPU by part, runs/cpu_top_tt.md.
- **P1**: the power-down current by block and device class at ff_hot, runs/pd_breakdown_ff_hot.md.
- **C**: `make noise` at tt on the int1 schematic before the layout, runs/noise_int1_tt.txt.
- **I1**: `make model_ideal`, the model with ideal blocks against the difference-equation loop,
  runs/model_ideal.md.
- **T2**: `make linearity LINEARITY_RUNS=9` at tt on commit 97c83ee, the transistor loop's DC
  transfer at nine levels on the final first integrator, runs/linearity_tt.md and the datasheet's
  INL plot.
- **G** and **T**: the CI run on commit d002c8f and `make linearity` on commit 3ae736b, which earlier
  records in runs/ cite; run T's report is runs/linearity_tt.md as of commit 97c83ee.

The model's row values are one noise seed and one start on 65536 clocks. With ideal blocks the
model gives 84.8 dB of SQNR at -6 dBFS, against 85.0 dB for the difference-equation loop over 16
starts (run I1), so the model's own stepping adds no measurable error, and the stretch of 84 dB
stays out of reach of this loop. The model carries each DAC's charge at a rising and a falling bit
change from the dac_edge deck among its block runs (runs/dac_edge.md), so the sndr row sees what
the comparator's drive does to the DACs; after the mend that charge's even part is at most
0.0006 % of a clock (rows dac1_edge and dac2_edge). The transistor loop's DC transfer on the old
comparator (run T2) had an even-order term of 4.4 standard errors, about -76 dBc of HD2 at -6 dBFS.
On the mended comparator (run T3) its nine densities scatter four times more than the window's own
error, so it bounds HD2 only, under about -62 dBc, and the transistor sine run on the mended loop,
which would read the even order, is not made (signoff/pending, linearity-hd2 and sine-mended). On the old comparator the transistor sine run reads 74.3 dB of SNDR and -77.4 dBc of HD2 at tt (run S1), and the model with that comparator's edge charges 78.6 dB and -82.5 dBc, so the transistor loop has a further even-order error that the model lacks (signoff/pending, model-even-order). Run Q
also met the rows of our own: cmp_resolve 9.52 ns worst (ss_cold), cmp_edge_spread 0.8 ps,
ready_count 92, rst_int_in_pd, cmp_clock_in_pd, vcm_in_pd, mid_scale, pd_input_current, the dip
rows and seq_start_states. The pd bench reads 1.070 uA at each of -0.8, 0 and +0.8 V, 1.070 from
vdd and 0.13 nA through inp and inn, with the comparator behind its power-down header (run H2 reads
19 nA for the comparator in pd_parts at ff_hot, against 2.78 uA before). The planted faults were caught in run Q:
the Miller capacitor unit (pm1 falls to -4.0 deg), DAC1's gate-filter bypass held on (sndr falls to
66.1 to 68.8 dB), ready one count early (seq_bench, 15 failures), the start-up kicking in power-down
(pd_current 56.1 uA) and, in int1's own sign-off, an open capacitor unit (LVS). The corner
crossings met every row (runs/crossings.md); the bias bench at ff_hot_low runs past its time limit
in ngspice's hsa mode and meets every row without it (signoff/pending, crossing-bias-time). The -6
dBFS run at ss devices with
res and cap low keeps v1 at 59 % and v2 at 87 % of their OTAs' ranges.

The routed sequencer keeps the 14 flops, both clock gates and the two power-down drivers of
build/seq.spice, which the transistor benches simulate. The flow maps the rest of the logic again
(61 cells against 48, with half adders in the counter) and adds three clkbuf_4 on the gated clock,
port buffers on bias_ok, q, dout and ready (clkdlybuf4s15_1) and on rst_int (buf_2), and a second
tie cell, none of which the transistor benches simulate.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | analog in | ±0.8 V differential full scale around vcm, driven by the in-amp (200 Ohm per side in the benches) |
| vcm | analog out | vdd/2 for the in-amp's output common mode, 100 kOhm source, at most 10 pF of load, pulled to vss in power-down with the summing nodes and integrator outputs |
| clk | digital in | 5.12 MHz, 45 to 55 % duty, 1 ns edges |
| en | digital in | asynchronous enable, high to convert |
| dout | digital out | bitstream, registered on the falling clock edge, valid at the rising edge |
| ready | digital out | high from 92 clocks after en rises, low within one clock of en falling |

## Running it

On a fresh machine with the tools below installed, from the repository's root:

```
make mod        # the modulator at typical on -0.4, 0 and +0.4 V, printing the densities and a
                # progress line a minute; its ngspice runs go one at a time (39 min of CPU, run M)
make check      # builds the sequencer and the layout, and passes the tests (what .ci/run calls)
make layout     # draws the first integrator into build/int1.gds
make plot       # redraws doc/int1_layout.png from it
make crossings  # each block's shortest bench at the crossings of the specification's ranges
make flow       # the sequencer through the stock OpenROAD flow into build/seq_flow
make model_ideal  # the real-number model with ideal blocks against the difference-equation loop
make datasheet  # redraws doc/datasheet/*.png from the runs in build/ and sweeps the model at tt
make dac1_hold  # DAC1's held gate over 600 ms at ss_cold, ff_hot and tt (runs/dac1_hold.md)
make dip        # the top level through a supply dip to 0.6 V with en high, at ss_cold unless
                # DIP_CORNER=tt or ff_hot is given (runs/dip_<corner>.txt)
make powerup    # the top level powered up with en tied high at tt (runs/powerup_tt.md)
make sine       # the whole modulator on transistors with a -6 dBFS sine for 8192 clocks at tt,
                # beside the model and the ideal loop; one ngspice run of about 3.5 h of CPU
make linearity  # the transistor loop's DC transfer at nine levels at tt (runs/linearity_tt.md)
                # LINEARITY_RUNS=N runs N levels at once, 1 to 9, 3 if not given
make model_crossing  # the model bench at res and cap low, -40 C, where k2/k1 is lowest
make cpu_top    # user CPU of the top-level deck's variants, from the linearity run's folder
```

`bash .ci/run` builds everything from source, runs the tests and the whole sign-off of every
configuration (`signoff run signoff/int1.toml`, then `signoff run signoff/baudwake.toml`) and
prints signoff/pending. `make noise` records the first integrator's input-referred noise in runs/,
and `make crossings` writes its logs to runs/crossings/ for runs/crossings.md.

## Tools

The project needs `signoff`, the sign-off command installed on the design machines. It judges every
row of the specification from the benches in benches/ and prints its verdict as its last line. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending with its
reason. It also needs ngspice, Yosys with read_slang, KLayout with its Python module, Magic and
netgen (which signoff runs for DRC, LVS and extraction), the sky130A PDK under PDK_ROOT, GNU make
and Python 3 with numpy and pytest. The sequencer's bench, its reset test and the real-number model
run in Icarus Verilog 13 (iverilog and vvp) with the kit's sky130_fd_sc_hd Verilog models, and
`seq_flow` runs the stock OpenROAD-flow-scripts at FLOW_HOME (its Makefile and the sky130hd
platform) with OpenROAD. The datasheet's plots (`make datasheet`) need matplotlib in python3,
which CI does not use.

## Repository

| folder | contents |
|---|---|
| blocks/ | one hand-written SPICE subcircuit a block: bias, ota1, ota2, dac1, dac2, cmp, int1, int2 and the top baudwake |
| layout/ | the klayout.db script that draws int1, and its plot |
| rtl/ | the sequencer, synthesized by `make` to sky130_fd_sc_hd cells in build/seq.spice, and split by scripts/seq_cosim.py into build/seq_cosim.spice (flops in Icarus) and build/seq_split.spice |
| model/ | the real-number SystemVerilog model of the macro and the testbench that its benches run |
| flow/ | the sequencer's configuration, constraints and scripts for the stock OpenROAD flow |
| benches/ | ngspice decks, command benches and the sequencer's SystemVerilog testbenches, one a bench |
| analysis/ | bit densities, the in-band spectrum, the ideal loop and the model's block runs, used by the benches |
| signoff/ | the sign-off configuration, the specification's limits and the pending list |
| tests/ | tests of the analysis and plot code, tests/faults/ for planted faults |
| doc/ | the datasheet with its plots, design notes and the design review |
| runs/ | recorded design runs and CI timings |
| scripts/ | the sequencer's synthesis, co-simulation split and flow scripts, the corner crossings, the cells-against-co-simulation comparison, the datasheet's plots |
