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

All figures are from the schematic, simulated in ngspice with the transistors of every block and
the synthesized sequencer. No block is drawn yet and the real-number model is not built, so no
figure comes from an extracted layout or from the model. Runs:

- **E**: `signoff run signoff/baudwake.toml` by `.ci/run` in a fresh clone with an empty HOME,
  commit bb5853e, 2026-12-23, SIGNOFF OPEN in 46 minutes. Its figures equal those of the two
  earlier runs recorded in runs/ci_times.md (runs A and B); the project's CI on the commit before
  (run D) printed the same worst figures.
- **C**: `make noise` at tt, recorded in runs/noise_int1_tt.txt.

| row | limit | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| function_tt, DC density error at -0.4, 0, +0.4 V | at most 2 % FS | 1.30 | | | E |
| function, the same at every corner | at most 10 % FS | 1.30 | 0.79 | 0.45 | E |
| idd, converting supply current | at most 1.3 mA | 0.490 | | | E |
| ugf1, int1 loop-gain crossover | at least 25 MHz | 41.9 | 48.0 | 37.7 | E |
| pm1, int1 phase margin | at least 45 deg | 74.4 | 86.5 | 63.8 | E |
| pm1_cm, int1 common-mode margin | at least 45 deg | 64.5 | 65.8 | 60.4 | E |
| pm2, int2 phase margin | at least 45 deg | 72.6 | 81.3 | 65.7 | E |
| pm2_cm, int2 common-mode margin | at least 45 deg | 67.9 | 67.1 | 68.3 | E |
| startup, bias start-up from en and from a supply ramp | at most 5 us | 1.20 | 1.12 | 1.24 | E |
| offset, mean and 3 sigma of 30 samples at -40 and 125 C | within 8 mV | | 4.52 | | E |
| wake_time, en to ready | at most 25 us | 17.97 | 17.97 | 17.97 | E |
| wake_settle, density after ready against the next 256 bits | at most 1 % FS | 0.02 | 0.22 | 0.02 | E |
| pd_current, power-down supply current | at most 10 uA | | | 4.25 | E |
| pd_stretch (stretch) | at most 2 uA | | | 4.25 | E |
| cmp_edge_spread, retimed edge, 1 mV against 300 mV | at most 100 ps | 0.4 | 0.7 | 0.5 | E |
| cmp_resolve, clk to retimed q at 1 mV | at most 10 ns | 6.24 | 9.34 | 4.71 | E |
| ready_count, clocks from en to ready | exactly 92 | 92 | 92 | 92 | E |
| rst_int_in_pd, capacitors shorted in power-down | 1 | 1 | 1 | 1 | E |
| cmp_clock_in_pd, comparator clock edges in power-down | 0 | 0 | 0 | 0 | E |
| vcm_at_ready, vcm against vdd/2 at ready | at most 50 mV | 0.42 | 0.35 | 0.55 | E |
| first integrator's input noise, 1 Hz to 20 kHz (estimate from .noise) | plan: 18.3 uV rms | 20.4 | | | C |

The rows sndr, sndr_stretch, agreement, seq_bench, seq_reset and the three flow rows wait for the
model, the sequencer's bench and its flow, and stand in signoff/pending. The CI times are in
runs/ci_times.md.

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
make mod        # the modulator at typical on -0.4, 0 and +0.4 V, printing the densities
make check      # builds the sequencer and the layout, and passes the tests (what .ci/run calls)
make layout     # draws the first integrator into build/int1.gds
make plot       # redraws doc/int1_layout.png from it
make crossings  # each block's shortest bench at the crossings of the specification's ranges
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
and Python 3 with numpy and pytest.

## Repository

| folder | contents |
|---|---|
| blocks/ | one hand-written SPICE subcircuit a block: bias, ota1, ota2, dac1, dac2, cmp, int1, int2 and the top baudwake |
| layout/ | the klayout.db script that draws int1, and its plot |
| rtl/ | the sequencer, synthesized by `make` to sky130_fd_sc_hd cells in build/seq.spice |
| benches/ | ngspice decks and command benches, one a bench |
| analysis/ | bit densities and record handling used by the benches |
| signoff/ | the sign-off configuration, the specification's limits and the pending list |
| tests/ | tests of the analysis code, tests/faults/ for planted faults |
| doc/ | design notes and the design review |
| runs/ | recorded design runs and CI timings |
