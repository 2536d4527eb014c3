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

RESULTS_TABLE

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | analog in | ±0.8 V differential full scale around vcm, driven by the in-amp (200 Ohm per side in the benches) |
| vcm | analog out | vdd/2 for the in-amp's output common mode, 100 kOhm source, at most 10 pF of load, pulled to vdd in power-down |
| clk | digital in | 5.12 MHz, 45 to 55 % duty, 1 ns edges |
| en | digital in | asynchronous enable, high to convert |
| dout | digital out | bitstream, registered on the falling clock edge, valid at the rising edge |
| ready | digital out | high from 92 clocks after en rises, low within one clock of en falling |

## Running it

On a fresh machine with the tools below installed, from the repository's root:

```
make mod      # the modulator at typical on -0.4, 0 and +0.4 V, printing the densities
make check    # builds the sequencer and passes the tests (what .ci/run calls)
```

`bash .ci/run` builds everything from source, runs the tests and the whole sign-off
(`signoff run signoff/baudwake.toml`) and prints signoff/pending. `make noise` records the
first integrator's input-referred noise in runs/.

## Tools

The project needs `signoff`, the sign-off command installed on the design machines. It judges every
row of the specification from the benches in benches/ and prints its verdict as its last line. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending with its
reason. It also needs ngspice, Yosys with read_slang, the sky130A PDK under PDK_ROOT, GNU make and
Python 3 with numpy and pytest.

## Repository

| folder | contents |
|---|---|
| blocks/ | one hand-written SPICE subcircuit a block: bias, ota1, ota2, dac1, dac2, cmp, int1, int2 and the top baudwake |
| rtl/ | the sequencer, synthesized by `make` to sky130_fd_sc_hd cells in build/seq.spice |
| benches/ | ngspice decks and command benches, one a bench |
| analysis/ | bit densities and record handling used by the benches |
| signoff/ | the sign-off configuration, the specification's limits and the pending list |
| tests/ | tests of the analysis code, tests/faults/ for planted faults |
| doc/ | design notes and the design review |
| runs/ | recorded design runs and CI timings |
