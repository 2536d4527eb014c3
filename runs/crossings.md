# Corner crossings

Each block's shortest bench was run once at five crossings of the specification's ranges, on the
schematic, with the OTA and DAC currents taken from the bias block. The corners are defined in
benches/crossings.toml, which includes the sign-off configuration, so every row that a bench feeds
is judged against the specification's limits at the crossing. The three sign-off corners (tt,
ss_cold, ff_hot) are not repeated here.

| corner | process | vdd | temp | res and cap |
|---|---|---|---|---|
| ff_hot_low | ff | 1.62 V | 125 C | low |
| ss_hot_low | ss | 1.62 V | 125 C | high |
| ff_cold_high | ff | 1.98 V | -40 C | low |
| ss_cold_rclow | ss | 1.62 V | -40 C | low |
| ff_hot_rchigh | ff | 1.98 V | 125 C | high |

## Runs

- **X1**: `make crossings` at commit cb468c6 on 2026-12-23, run as `sh scripts/crossings.sh
  ss_cold_rclow`, `sh scripts/crossings.sh ff_hot_low ss_hot_low` and
  `sh scripts/crossings.sh ff_cold_high ff_hot_rchigh`. Each bench was run as
  `signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0 -j 1`, and each log,
  with its command and exit status, is in runs/crossings/CORNER.BENCH.txt.
- **X2**: the bias bench at ff_hot_low run by `ngspice -b run.sp` on the deck that X1 wrote to
  build/crossings/ff_hot_low.bias/, with no time-out. It finished in 391 s.

- **X4**: the bias bench at ff_hot_low again after DAC1's held gate and the bias block's running
  detector and supply dips, commit 5796b72. `sh scripts/crossings.sh --only bias ff_hot_low` ran past
  its 12-minute limit while a CI run shared the machine (a load of about 19 on 8 cores,
  runs/crossings/ff_hot_low.bias.txt). `ngspice -b run.sp` on the deck it wrote, with no time-out,
  then met every row in 263 s of user CPU: startup 1.46 us, bias_ok on the ramp at 1.470 V, vcm in
  power-down 0.012 mV, bias_ok back 0.54 us after the dips, no failed dip.

- **X5**: the same at commit 2532bbd, 2026-12-24, beside six other single-threaded ngspice runs on 8
  cores. `sh scripts/crossings.sh --only bias ff_hot_low` ran past its 20-minute limit with 1200 s
  of user CPU, so the time-out was not a matter of sharing (runs/crossings/ff_hot_low.bias.txt).
  Two copies of the deck that it wrote were then run by `ngspice -b run.sp` with an empty HOME,
  each with its own .spiceinit. With signoff's .spiceinit less its `set ngbehavior=hsa` line, the
  run met every row in 137 s of user CPU: startup 1.455 us, bias_ok with en at 1.261 us, bias_ok
  on the ramp at 1.470 V, vcm in power-down 0.012 mV, vcm error -2.22 mV, I1 R1 0.394 V, ib 13.88
  uA, DAC1's current 4.288 uA, bias_ok back 0.535 us after the dips and no failed dip. With only
  `num_threads=1`, `ngbehavior=hsa` and the source path, it crept with small steps and had
  reached 0.46 us of the 30 us run after about 6 minutes; its end was lost when the machine
  restarted. The stall goes with ngspice's HSPICE compatibility mode, which signoff's .spiceinit
  sets as the kit's own spinit does, and not with the machine's load; its cause inside that mode
  was not found.

- **X3**: the model bench at ss_cold_rclow, `make model_crossing` (`sh scripts/crossings.sh --only
  model ss_cold_rclow`, which runs `signoff sim benches/crossings.toml model --corner ss_cold_rclow
  --samples 0 -j 1`) on 2026-12-24, on the working tree on top of commit 3ae736b with the model's
  gain against swing and the noise fit from 1 Hz. Its log is runs/crossings/ss_cold_rclow.model.txt.

## Results

| row or figure | limit | ff_hot_low | ss_hot_low | ff_cold_high | ss_cold_rclow | ff_hot_rchigh |
|---|---|---|---|---|---|---|
| startup (us) | at most 5 | time-out in X1, X4 and X5; 1.26 in X2, 1.46 in X4 without the limit and in X5 without hsa mode | 1.35 | 1.07 | 0.96 | 1.46 |
| bias_ok on the supply ramp (V) | | 1.466 in X2 | 1.495 | 1.440 | 1.454 | 1.498 |
| I1 R1 (V) | | 0.394 in X2 | 0.406 | 0.401 | 0.414 | 0.392 |
| ugf1 (MHz) | at least 25 | 47.1 | 33.1 | 56.3 | 52.1 | 34.9 |
| pm1 (deg) | at least 45 | 67.1 | 79.0 | 69.5 | 70.8 | 79.1 |
| pm1_cm (deg) | at least 45 | 60.5 | 65.3 | 62.3 | 63.0 | 65.3 |
| OTA1 gain at 0.8 V differential (dB) | plan: over 60 | 60.9 | 66.2 | 69.3 | 68.3 | 64.8 |
| pm2 (deg) | at least 45 | 67.4 | 75.1 | 70.6 | 72.6 | 74.1 |
| pm2_cm (deg) | at least 45 | 67.3 | 67.6 | 67.8 | 68.0 | 67.6 |
| cmp_resolve (ns) | at most 10 | 4.68 | 7.99 | 4.68 | 5.85 | 7.99 |
| cmp_edge_spread (ps) | at most 100 | 0.4 | 0.7 | 0.5 | 1.0 | 0.5 |
| DAC1 common-mode error (nA) | | -16.0 | 1.6 | -11.3 | 21.4 | -24.5 |
| DAC2 common-mode error (nA) | | -19.8 | -9.5 | -18.3 | 0.2 | -28.0 |
| ready_count (clocks) | exactly 92 | 92 | 92 | 92 | 92 | 92 |
| rst_int_in_pd | 1 | 1 | 1 | 1 | 1 | 1 |
| cmp_clock_in_pd | 0 | 0 | 0 | 0 | 0 | 0 |
| offset bench full scale fs_v (V) | plan: 0.8 within 15 % | 0.787 | 0.810 | 0.800 | 0.825 | 0.784 |

The offset bench ran its nominal sample only, so vos_mv reads zero to within 3 nV at every
crossing. The mismatch rows stay at the specification's corner (ss_cold, -40 and 125 C).

Every bench ran and met its rows except the bias bench at ff_hot_low, which ngspice had not
finished when the bench's 6-minute time-out (3 minutes, patience 2) ended it. The figures of X2
meet every row, so this is a run-time failure of the bench, and it stays listed until the bench
runs within its time-out.

The time is spent in the first 2 us of the run, where the ramped supply is below 0.4 V and the
time step falls to about 1 ns. At ff_hot the bench takes 29.6 s, against 8.5 s with the divider
switch at the foot of the string as it was before vcm was pulled to vss in power-down, and 27724
time points fall in the first 1.5 us against 645 before. A save of every node over those 1.5 us
at ff_hot shows a chatter of 4 to 12 mV, thousands of reversals long, on DAC1's reference and
gate nodes (nd1, nb1, ng, tail) in both DAC1 copies of the bench. Those nodes float behind their
open foot switches while the DAC is off, and the chatter is absent in the earlier netlist. Its
cause in the simulator's step control was not traced further.

## Swing on a -6 dBFS sine at ss_cold_rclow

The passives-against-transistors crossing (ss devices, res and cap low, 1.62 V, -40 C) is where
the first integrator swings most. The full scale of that corner was read by the offset bench
(fs_v = 0.8254 V), and a sine of a quarter of it on each input (0.413 V differential peak,
-6 dBFS) at 20 kHz drove the whole macro from en. The peaks were read over the 300 clocks after
ready (`signoff sim benches/crossings.toml swing --corner ss_cold_rclow --samples 0 -j 1 --at
fs_v=0.8254`, X1). Each OTA's output range was read in the same corner by the ota_range bench as
the differential output at which the loaded gain at 10 Hz falls 6 dB below its value at zero
output (`signoff sim benches/crossings.toml ota_range --corner ss_cold_rclow --samples 0 -j 1`,
X1).

| figure | first integrator (v1) | second integrator (v2) |
|---|---|---|
| gain at zero output | 69.4 dB | 66.6 dB |
| output range, gain 6 dB down | 1.131 V | 1.122 V |
| peak differential swing after ready | 0.667 V | 0.971 V |
| share of the range | 59 % | 87 % |
| single-ended v1 after ready | 0.456 to 1.126 V | |

ready rose 18.97 us after the start of the run (en at 1 us). Both integrators stay inside their
OTA's range. v1 keeps 0.46 V of margin. v2 reaches nearly twice the plan's +-0.5 V and keeps
0.15 V of margin, so OTA2's range is the closer of the two at this crossing.

## Model at ss_cold_rclow

The DAC currents are set by the same poly resistors as R1 and R2, so k2/k1 moves mostly with C1, and
res and cap low at -40 C give the lowest k2/k1 of the specification's ranges. The block runs of X3 read k2/k1 = 1.135, lower than the
1.19 estimated by hand, and the model still meets the SNDR row there.

| figure | X3 | limit |
|---|---|---|
| k2/k1 | 1.135 | |
| full scale 2 I1 R1 | 0.8254 V | |
| SNDR, -6 dBFS sine | 79.21 dB | at least 78 |
| SNDR with the noise sources off | 80.48 dB | |
| SNR | 79.55 dB | |
| largest harmonic | -95.7 dBc | |
| OTA1 and OTA2 output range (gain 6 dB down) | 1.127 V, 1.119 V | |

The quantization margin is the smallest of any corner run so far (80.5 dB against 82.5 dB at ff_hot
in run G), as expected from the lower k2/k1. The noise fit, now from 1 Hz, still puts int1's
first-order term at the grid floor (0.1 Hz, 21.6 uV/rtHz). At -40 C the kit gives DAC1's filtered
gate no DC path at all, so that term falls as 1/f^2 over the whole fitted range and the fit reads it
as a corner below 1 Hz. It adds about 21 nV/rtHz at 100 Hz, a small part of the band's noise.
