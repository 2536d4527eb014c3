# baudwake datasheet

baudwake is a hard macro for an automotive sensor-interface chip in SKY130 (sky130A, 1.8 V devices).
It digitizes the differential output of the channel's instrumentation amplifier over a 20 kHz band
with a second-order continuous-time delta-sigma modulator clocked at 5.12 MHz (OSR 128). The output
is a 1-bit stream whose density D = 2 ones/N - 1 gives the input as 0.8 V times D. Between bursts the
macro powers down to a few microamps, and it raises ready a fixed 92 clocks after enable.

The loop is a cascade of two active-RC integrators with distributed feedback. Each integrator has
res_high_po input resistors, cap_mim_m3_1 capacitors, a two-stage Miller OTA with resistive-sensing
common-mode feedback and a non-return-to-zero current-steering DAC. A StrongArm comparator with an SR
latch and a retiming register samples the second integrator, so there is no front-end sampler. A
beta-multiplier bias sets every current. The DAC currents are a reference voltage over a resistor of
the input resistors' type, so the full scale of ±0.8 V tracks the resistors. A synthesized sequencer
(sky130_fd_sc_hd cells) handles enable, the integrator reset and ready.

```
            R1          C1                 R2          C2
 inp/inn --/\/\--+-----||-----+    +--/\/\--+-----||-----+
                 | sum1  g1   |    |        | sum2  g2   |
                 +--[ OTA1 ]--+-v1-+        +--[ OTA2 ]--+-v2--[ StrongArm, SR, retiming ]--q/qb--+
                 |                          |                           ^ clk_cmp                |
             [ DAC1 ]<----------------------|---------------------------|------------------------+
                                        [ DAC2 ]<---------------------------------------------------+
 [ bias: beta multiplier, start-up, DAC reference, vcm, bias_ok ] --> OTA1, OTA2, DAC1, DAC2, seq
 [ seq ] en, clk, bias_ok --> pd, rst_int, clk_cmp, dout, ready
```

| item | value |
|---|---|
| loop filter | L(s) = k1/(sT)^2 + k2/(sT), k1 = 1, k2 = 1.5, NTF(z) = (1 - z^-1)^2 |
| R1, C1, I1 | 100 kOhm per side, about 8 pF per side, 4 uA per side |
| R2, C2, I2 | 200 kOhm, about 1.5 pF, 0.75 uA |
| k2/k1 with the drawn sizes | 1.59 at tt, 1.94 at ss_cold, 1.30 at ff_hot (model bench, runs K and M) |
| first integrator (int1) area | 290 um x 520 um, drawn (build/int1.gds) |

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | analog in | ±0.8 V differential full scale around vcm |
| vcm | analog out | vdd/2 for the in-amp's output common mode, 100 kOhm source, at vss in power-down |
| clk | digital in | 5.12 MHz conversion clock |
| en | digital in | asynchronous enable, high to convert |
| dout | digital out | bitstream, registered on the falling clock edge, valid at the rising edge |
| ready | digital out | high from 92 clocks after en rises, low within one clock of en falling |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.62 | 1.8 | 1.98 | V |
| junction temperature | -40 | 27 | 125 | C |
| clock frequency | | 5.12 | | MHz |
| clock duty cycle | 45 | | 55 | % |
| clock edges | | 1 | | ns |
| input common mode against vcm | -50 | | 50 | mV |
| differential input | -0.8 | | 0.8 | V |
| in-amp source resistance, each input | | 200 | | Ohm |
| load on vcm | | | 10 | pF |

Every figure below is taken at three corners.

| corner | devices | vdd | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical |
| ss_cold | slow | 1.62 V | -40 C | high |
| ff_hot | fast | 1.98 V | 125 C | low |

## Characteristics

Every figure below is from run Q, unless its run column names another: `bash .ci/run` in a fresh
clone with an empty HOME at commit ffdc341, which ran `signoff run signoff/baudwake.toml` to
SIGNOFF PASS. Every bench that includes int1 runs on its extracted layout (capacitance only), every
other block on its schematic, with the synthesized sequencer (its flops co-simulated in Icarus in
the mod and wake benches, its whole cell netlist elsewhere). The model rows come from the real-number model, sized by block runs at the
same corner. A figure at one corner only is taken where the specification sets it.

| parameter | limit | tt | ss_cold | ff_hot | unit | source | run |
|---|---|---|---|---|---|---|---|
| SNDR, -6 dBFS sine of the corner's full scale, 20 kHz band | at least 78 | 80.77 | 81.43 | 79.55 | dB | model with each DAC's edge charge, noise estimated from .noise || Q |
| SNR, the same record | | 81.12 | 81.74 | 79.88 | dB | model || Q |
| largest harmonic, the same record | | -93.7 | -97.7 | -93.5 | dBc | model, with each OTA's loaded gain against swing from its loop block run (runs/model_gain_swing.md) || Q |
| SNDR, -6 dBFS sine, 8192 clocks, transistors, comparator before its mend | | 74.3 | | | dB | transistors, extracted int1, co-simulated sequencer; HD2 -77.4 dBc | S1 |
| second harmonic at -6 dBFS, from a cubic fitted to the DC transfer | | under -61.8 | | | dBc | transistors, extracted int1, nine levels to ±0.7 V, a bound: c2 is 2.2 standard errors of the run's scatter | T3 |
| third harmonic at -6 dBFS, from the same fit | | under -69.7 | | | dBc | transistors, a bound: c3 is 1.0 standard error | T3 |
| INL against the best line, nine levels to ±0.7 V | | 0.128 | | | % FS | transistors, extracted int1 | T3 |
| SNDR with the noise sources off (quantization and block limits) | | 84.28 | 82.97 | 82.28 | dB | model || Q |
| full scale, 2 I1 R1 | | 0.799 | 0.820 | 0.804 | V | block runs || Q |
| model with its noise off against transistors, density at -0.4, 0, +0.4 V | at most 0.5 | 0.158 | 0.182 | 0.133 | % FS | model and extracted int1 | Q |
| DC density error at -0.4, 0, +0.4 V | at most 2 (tt), 10 | 0.10 | 1.39 | 0.40 | % FS | extracted int1 | Q |
| density at 0 V against the line through -0.4 and +0.4 V | at most 0.25 | 0.006 | 0.012 | 0.012 | % FS | extracted int1 | Q |
| input-referred noise of int1, 100 Hz to 20 kHz (estimate from .noise) | | 17.19 | 15.71 | 18.77 | uV rms | extracted int1 || Q |
| input offset without trim, mean and 3 sigma, 30 samples at -40 and 125 C | within ±8 | | 5.28 | | mV | extracted int1 || Q |
| supply current, converting | at most 1.3 | 0.491 | | | mA | extracted int1 || Q |
| supply current in power-down, clock running, inputs counted, worst of -0.8, 0 and +0.8 V | at most 10 | | | 1.07 | uA | extracted int1 || Q |
| current through inp and inn in power-down, the same inputs | at most 0.1 | | | 0.00013 | uA | extracted int1 || Q |
| vcm in power-down | at most 20 | 0.0004 | 0.0004 | 0.013 | mV | schematic || Q |
| OTA1 loop-gain crossover in int1 | at least 25 | 33.7 | 29.0 | 38.8 | MHz | extracted int1 || Q |
| OTA1 differential phase margin in int1 | at least 45 | 58.3 | 65.7 | 52.1 | deg | extracted int1 || Q |
| OTA1 common-mode phase margin in int1 | at least 45 | 62.2 | 67.8 | 53.7 | deg | extracted int1 || Q |
| OTA2 differential phase margin in int2 | at least 45 | 72.7 | 77.9 | 67.7 | deg | schematic || Q |
| OTA2 common-mode phase margin in int2 | at least 45 | 67.9 | 68.4 | 67.2 | deg | schematic || Q |
| DAC1's charge at every bit change whatever its direction, driven by the comparator | at most 0.01 | 0.00001 | 0.00064 | 0.00037 | % of a full-scale clock | schematic, the model bench's edge run || Q |
| the same for DAC2 | at most 0.1 | 0.00024 | 0.00020 | 0.00227 | % of a full-scale clock | schematic, the model bench's edge run || Q |

ngspice has no periodic noise analysis and its devices make no noise in a transient, so the noise
figures are estimates from .noise runs of each integrator with its bias, which the model adds as
seeded sequences. Run C (`make noise` at tt on the int1 schematic before the layout,
runs/noise_int1_tt.txt) breaks the first integrator's noise down from 1 Hz, 20.4 uV rms in all. DAC1 gives 17.2 uV rms of it, R1
8.7 uV and OTA1 5.8 uV. The comparator resolves 1 mV within
9.52 ns and its retimed DAC edge moves by 0.8 ps between 1 mV and 300 mV inputs, worst over the three
corners (run Q, schematic).

The 84 dB SNDR stretch of the specification is unmet with this second-order loop at OSR 128,
because an ideal loop of this kind already sits near 85 dB of quantization noise at -6 dBFS
(runs/model_ideal.md).
The power-down stretch of 2 uA is met, 1.07 uA at ff_hot with the comparator behind its header (run Q).

## Power-down and wake-up

While en is low every bias line is gated to its rail, the start-up circuit and the vcm divider are
off, the comparator clock is held low, the comparator's own rail is switched off by a
high-threshold header with q and qb held low, and both integrating capacitors are shorted. vcm, the summing
nodes and the integrator outputs sit at vss, and each R1 is cut from its summing node by a PMOS
switch held off by pd, so an in-amp that holds any input from -0.8 to +0.8 V differential draws
no current through R1. Only the clock gate ahead of the en synchronizer is clocked, and the clock
may keep running.

When en rises the bias starts and raises bias_ok. The sequencer counts clocks from the synchronized
en. It holds the integrators shorted up to count 58 (N1), releases them and raises ready at count 90
(N2), which is 92 rising clock edges after en with the synchronizer. If bias_ok is late the count
waits at count 12 (N0) for it, so the integrators are released 47 clocks and ready rises 78 clocks
after bias_ok has passed the synchronizer, on a supply ramp with en tied high as well (run PU). ready falls within one clock of en falling, and the integrators are shorted again
at once.

bias_ok needs live core current, read by a static detector on a copy of it, and the start-up kicks
whenever pd is low and the core carries none. If bias_ok falls with en high, after a supply dip for
example, ready falls and the integrators are shorted at once, the count is held at zero, and the
whole wake-up runs again from bias_ok's return: ready rises 92 clocks after it. DAC1's gate filter
closes its bypass when DAC1's reference current is lost and opens it again after the reference has
settled. A dip that leaves the reference above that detector's threshold does not restart the
timer. The bias bench then reads DAC1's current 42.6, 8.6 and 75.1 % off its level at the end of
its run, after the worse of its dips, at tt, ss_cold and ff_hot (run Q), and it recovers only
through the hold chain. This stands open in signoff/pending (dac1-dip-restart). After the bypass opens, DAC1's gate is held by a designed DC path with a corner of 2.6,
2.7 and 7.9 Hz at tt, ss_cold and ff_hot, so the release step of under 0.06 % of DAC1's current
decays with 62, 59 and 20 ms (runs/dac1_hold.md, run H1).

| step after en rises | limit | tt | ss_cold | ff_hot | unit | source | run |
|---|---|---|---|---|---|---|---|
| bias start-up to 95 % of its current, from en and from a supply ramp | at most 5 | 1.39 | 1.27 | 1.44 | us | schematic || Q |
| ready, rising clock edges after en with bias_ok 2 us after en | exactly 92 | 92 | 92 | 92 | clocks | synthesized sequencer || Q |
| ready rises | at most 25 | 17.97 | 17.97 | 17.97 | us | extracted int1 || Q |
| vcm against vdd/2 when ready rises | at most 50 | 1.95 | 2.04 | 2.10 | mV | extracted int1 | Q |
| density of the 256 bits after ready against the next 256 | at most 1 | 0 | 0.012 | 0.024 | % FS | extracted int1 | Q |
| bias_ok again after vdd returns from a 5 us dip to 0.6 or 1.2 V with en high | at most 5 | 0.19 | 0.63 | 0.016 | us | schematic || Q |
| dips after which bias_ok held through the dip or did not return | at most 0 | 0 | 0 | 0 | | schematic || Q |

The bits are valid from ready on.

## Plots

The plots are generated by scripts/datasheet_plots.py (`make datasheet`) from the runs named in
their titles. These are design runs, not sign-off runs.

| run | command | where |
|---|---|---|
| S | `signoff sim signoff/baudwake.toml model --corner X --out build/ds_model_X` at tt, ss_cold and ff_hot | commit ea653ef, int1 extracted, other blocks schematic |
| M | `signoff sim signoff/baudwake.toml mod --corner tt --out build/sim_mod_tt`, copied to build/ds_mod_tt | commit 9ff82bb, int1 extracted, other blocks schematic, with the model beside the transistors |
| W | `signoff sim signoff/baudwake.toml wake --corner tt --out build/ds_wake_tt` | main checkout at commit 8163f7b, int1 extracted, records copied into build/ |
| L | `make layout`, then `make plot` | build/int1.gds, doc/int1_layout.png |
| R | `signoff sim signoff/baudwake.toml model --corner X --out build/model_X` at tt, ss_cold and ff_hot | commits e0a2d50 to 467045b, int1 extracted, the model with gain against swing |
| T2 | `make linearity LINEARITY_RUNS=9` (`signoff sim signoff/baudwake.toml linearity --corner tt --out build/linearity_tt`), runs/linearity_tt.md | commit 97c83ee, int1 extracted, other blocks schematic |

![Model output spectrum at the worst corner](datasheet/spectrum.png)

The three runs S read 80.7, 81.0 and 80.0 dB of SNDR at tt, ss_cold and ff_hot, so ff_hot is the
worst corner and its bitstream is shown. The ff_hot run repeated at commit 666bf75, with the
sequencer's later changes, wrote the same bits, and run G gave the same SNDR at every corner. Run K,
with DAC1's held gate and the OTAs' gain tables, reads 80.6, 80.9 and 79.6 dB, ff_hot still the
worst; the plot is not redrawn from it. The model takes each corner's R, C, DAC currents, OTA gain,
crossover and swing, and comparator delay and offset from block runs of the same corner. Its resistor
and DAC noise is an estimate from .noise. The spectrum is per bin of 78 Hz under a Hann window, scaled
so that a full-scale sine's peak bin reads 0 dBFS.

![Model SNDR against input level](datasheet/sndr.png)

The level sweep runs the model with the tt parameters of run S, one level at a time, each on 65536
clocks with noise seed 1. Levels are relative to the corner's own full scale. SNDR peaks at 82.3 dB
at -3 dBFS.

![Density error against DC input](datasheet/density.png)

The transistor points are run M, which printed densities of -0.49697, +0.00036 and +0.49746, and
the plot reads the same from its records. The model curve sweeps the DC input with the tt parameters
of run S over the same 256-clock window after ready. At -0.4, 0 and +0.4 V it reads -0.49818, 0 and
+0.49818, within 0.12 % FS of run M.

![INL at tt](datasheet/inl.png)

The INL plot is run T2. Each point is a whole top-level transient at one DC input, read over the
256-clock window after ready, less the best straight line through all nine. The ideal loop reads
exactly its input at these levels. The window's own error, up to 0.07 % FS and 0.012 % FS rms over
the range, sets the floor of the fit, which is -94.4 dBc for the third harmonic and -88.9 dBc for
the second at -6 dBFS. The cubic's c2 is 4.4 standard errors from zero and c3 1.8, so the DC
transfer has a measured even-order term, which gives -76.0 dBc of HD2 for a -6 dBFS sine if a 20 kHz
sine follows the DC transfer, and the third harmonic lies under about -82.8 dBc. The same even-order
term shows in the mid_scale row of run K, 0.018 % FS at tt, where c2 gives 0.016 % FS. The model's
gain tables are odd in the output, so it has no even-order term of this kind: its largest harmonic
at -6 dBFS is -92.6 dBc at tt (run K), and a loop with -76 dBc of HD2 would read about 75 dB of SNDR
at tt against the model's 80.6 dB and the specification's 78 dB. The term's source in the circuit is
not found, and it stands open in signoff/pending (linearity-hd2). Run T, on commit 3ae736b before
the input cut, the held gate and the redrawn first integrator, gave c2 at 2.0 standard errors (-82.6
dBc) and 0.027 % FS of INL.

![Wake-up at tt](datasheet/wake.png)

The wake-up record is run W at +0.4 V. It reads 17.97 us from en to ready and 0.024 % FS of
settling error, as in run G. The lower panel is the triangular-weighted density of 256
bits starting at each point after ready, with the 1 % FS band around the density of bits 256 to 511.

![First integrator layout](datasheet/layout.png)
