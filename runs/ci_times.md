# CI times

Written from the output of `.ci/run` (its bench table comes from scripts/bench_times.py, which reads
the modification times of each run's files). The runs are named in the README.

From the run after run G on, scripts/bench_times.py also prints the user CPU of each ngspice run
beside its wall time, from an `ngspice_user_cpu_s = ...` line at the end of the run's log. The
command benches (mod, model) write that line from the kernel's count for each ngspice child, and a
deck writes it with `shell sh $ROOT/scripts/ngspice_cpu.sh` as the last line of its .control
section. A run whose log holds no such line is counted as unread, never as zero, so the deck
benches read unread until their decks carry the line. `--runs` lists every run. ngspice's own
rusage command cannot serve here, since this build reports wall time under both of its time
keywords.

## Run A: `.ci/run` in a fresh clone, commit a055e94, 2026-12-23, 8 cores

| bench | runs | longest run (min) | summed run time (min) |
|---|---|---|---|
| bias | 3 | 0.4 | 0.6 |
| cmp | 3 | 1.5 | 4.4 |
| int1_ac | 3 | 0.4 | 1.3 |
| int2_ac | 3 | 0.2 | 0.4 |
| mod | 9 | 29.1 | 251.9 |
| offset | 60 | 0.0 | 1.4 |
| whole CI run | | 49.2 | |

The pd run at ff_hot was stopped by its 20-minute limit, the wake and seq_check benches did not run
(the sequencer had no schematic view in the configuration), and the fault's pd run was stopped too.
Both causes are mended since.

## Run B: the rows that run A could not judge, one `signoff run --only spec` per bench, same machine

| bench | runs | longest run (min) |
|---|---|---|
| seq_check | 3 | 3.2 |
| pd | 1 | 12.1 |
| wake | 3 | 34.9 |

These ran at the same time as each other and as the fault run, up to nine ngspice processes on
eight cores, so each takes longer than it would alone.

## Run D: the project's CI on commit d95cf4e, 2026-12-23

The CI that judged the commit submitted at the end of the first session (wall time 2635 s). It
failed on two configuration faults, both mended in the next commit: vcm_at_ready's 0.552 mV was
taken as lacking its unit's prefix (the wake bench now lists vcm_err_mv as printed in mV), and the
pending row for the stretch row sndr_stretch had nothing failing under it (it is now a key with no
colon). Every other row was met or failed only as a listed pending row.

| bench | runs | longest run (min) | summed run time (min) |
|---|---|---|---|
| bias | 3 | 0.3 | 0.4 |
| cmp | 3 | 1.6 | 4.1 |
| int1_ac | 3 | 0.3 | 0.9 |
| int2_ac | 3 | 0.2 | 0.5 |
| mod | 9 | 32.7 | 288.7 |
| offset | 60 | 0.0 | 1.2 |
| pd | 1 | 24.0 | 24.0 |
| seq_check | 3 | 5.4 | 14.9 |
| wake | 3 | 43.0 | 127.4 |
| whole CI run | | 43.9 | |

## Run E: `.ci/run` in a fresh clone with an empty HOME, commit bb5853e, 2026-12-23, 8 cores

SIGNOFF OPEN: every row met or a listed pending row, the planted fault caught (faults check, 11 s).
The longest mod and wake runs came to 35.9 and 45.0 minutes, so their limits were raised to 40
and 50 minutes in the next commit.

| bench | runs | longest run (min) | summed run time (min) |
|---|---|---|---|
| bias | 3 | 0.2 | 0.4 |
| cmp | 3 | 1.5 | 4.2 |
| int1_ac | 3 | 0.4 | 1.2 |
| int2_ac | 3 | 0.2 | 0.5 |
| mod | 9 | 35.9 | 312.5 |
| offset | 60 | 0.0 | 1.2 |
| pd | 1 | 24.6 | 24.6 |
| seq_check | 3 | 5.3 | 14.6 |
| wake | 3 | 45.0 | 133.2 |
| whole CI run | | 45.9 | |

## Run G: `.ci/run` in a fresh clone with an empty HOME, commit d002c8f, 2026-12-24, 8 cores

int1 SIGNOFF OPEN (ugf1_drawn listed) and baudwake SIGNOFF PASS: 30 of 30 spec items and the three
planted faults (197 s), 4483 s in all. The model bench's 15 runs are its three corners and the
fault's reruns. Run F's table was not recorded.

| bench | runs | longest run (min) | summed run time (min) |
|---|---|---|---|
| bias | 3 | 1.4 | 1.7 |
| cmp | 3 | 1.4 | 3.9 |
| int1_ac | 3 | 1.4 | 3.8 |
| int2_ac | 3 | 0.6 | 1.8 |
| mod | 24 | 53.8 | 487.5 |
| model | 15 | 4.2 | 19.0 |
| offset | 60 | 0.1 | 3.7 |
| pd | 1 | 2.9 | 2.9 |
| seq_check | 3 | 6.3 | 17.1 |
| wake | 3 | 65.1 | 191.7 |
| whole CI run | | 74.7 | |

## Run J: the project's CI on commit 0b2c8ef, 2026-12-24

The CI that judged the commit submitted at the end of the second session on this issue (wall time
6276 s). int1 SIGNOFF OPEN (ugf1_drawn listed), and baudwake's spec passed, but its faults check
failed on one planted case: with DAC1's bypass held on, the model's tau block found no -3 dB corner
below the end of its sweep, so the model exited 1 and sndr gave no figure instead of a miss. The
sweep is mended in 3dc9e4c (design notes, model checks and simulation cost). Every ngspice run's
user CPU was read. The table is as `.ci/run` printed it.

| bench | ngspice runs | longest run (min) | summed run time (min) | longest user CPU (min) | summed user CPU (min) | runs with CPU unread |
|---|---|---|---|---|---|---|
| bias | 3 | 15.0 | 16.2 | 8.2 | 8.8 | 0 |
| cmp | 3 | 1.3 | 3.5 | 0.7 | 2.1 | 0 |
| int1_ac | 3 | 2.0 | 5.5 | 0.7 | 2.1 | 0 |
| int2_ac | 3 | 0.9 | 2.5 | 0.4 | 1.1 | 0 |
| mod | 27 | 70.1 | 645.3 | 43.3 | 391.1 | 0 |
| model | 18 | 5.1 | 23.3 | 2.2 | 9.3 | 0 |
| offset | 60 | 0.2 | 6.8 | 0.1 | 3.1 | 0 |
| pd | 1 | 8.8 | 8.8 | 4.7 | 4.7 | 0 |
| seq_check | 3 | 6.6 | 17.8 | 3.8 | 10.4 | 0 |
| wake | 3 | 92.3 | 270.1 | 69.2 | 201.2 | 0 |
| int1's own int1_ac | 3 | 0.6 | 1.7 | 0.6 | 1.7 | 0 |
| whole CI run | | 104.6 | | | | |

Each wake run needs about 69 minutes of CPU and each mod run up to 43, and with fifteen or more
ngspice runs sharing eight cores at the start, the wall time of the longest wake run came within 8
minutes of its doubled 50-minute time-out and the longest mod run within 10 of its doubled 40. The
time-outs are now 70 and 45 minutes, above each run's CPU (3dc9e4c).

## Run K: `.ci/run` in a fresh clone with an empty HOME, commit 97c83ee, 2026-12-24, 8 cores

int1 SIGNOFF OPEN (ugf1_drawn listed) and baudwake SIGNOFF PASS: 32 of 32 spec items and the four
planted faults (332 s), 6655 s in all. From its 22nd minute to its end the nine ngspice runs of the
linearity run T2 ran beside it at nice 19, so they took CPU only from cores that CI left idle; the
wall times below include that sharing and the user CPU does not. The tables are the output of
`python3 scripts/bench_times.py build/signoff/baudwake/spec --total 6655 --runs` in the clone,
copied here unchanged; int1's own sign-off ran three int1_ac runs of 0.5 min of CPU each.

The bias run at ff_hot needed 9.9 min of user CPU, 25 times its run at tt, and 18.1 min of wall time
under its doubled 10-minute time-out; the longest mod run needed 45.5 min of CPU under a 45-minute
time-out. Both time-outs are raised above their CPU in the commit that records this run (bias 20,
mod 50 minutes).

| bench | ngspice runs | longest run (min) | summed run time (min) | longest user CPU (min) | summed user CPU (min) | runs with CPU unread |
|---|---|---|---|---|---|---|
| bias | 3 | 18.1 | 19.7 | 9.9 | 10.6 | 0 |
| cmp | 3 | 1.1 | 3.2 | 0.6 | 1.7 | 0 |
| int1_ac | 3 | 2.5 | 6.4 | 0.9 | 2.5 | 0 |
| int2_ac | 3 | 0.8 | 2.2 | 0.3 | 1.0 | 0 |
| mod | 27 | 76.1 | 697.1 | 45.5 | 408.1 | 0 |
| model | 18 | 5.6 | 26.0 | 2.3 | 10.0 | 0 |
| offset | 60 | 0.2 | 6.5 | 0.1 | 3.1 | 0 |
| pd | 1 | 11.8 | 11.8 | 6.3 | 6.3 | 0 |
| seq_check | 3 | 7.6 | 22.1 | 4.2 | 12.4 | 0 |
| wake | 3 | 96.6 | 284.0 | 69.5 | 204.1 | 0 |
| whole CI run | | 110.9 | | | | |

| run | wall (min) | user CPU (min) |
|---|---|---|
| bias/ff_hot | 18.07 | 9.87 |
| bias/ss_cold | 0.74 | 0.33 |
| bias/tt | 0.85 | 0.39 |
| cmp/ff_hot | 1.01 | 0.55 |
| cmp/ss_cold | 1.15 | 0.57 |
| cmp/tt | 1.03 | 0.58 |
| int1_ac/ff_hot | 1.61 | 0.72 |
| int1_ac/ss_cold | 2.48 | 0.91 |
| int1_ac/tt | 2.34 | 0.88 |
| int2_ac/ff_hot | 0.77 | 0.34 |
| int2_ac/ss_cold | 0.73 | 0.33 |
| int2_ac/tt | 0.71 | 0.34 |
| mod/ff_hot/model/blocks/cmp | 1.79 | 0.80 |
| mod/ff_hot/model/blocks/loop | 3.99 | 1.62 |
| mod/ff_hot/model/blocks/noise1 | 0.08 | 0.03 |
| mod/ff_hot/model/blocks/noise2 | 0.08 | 0.03 |
| mod/ff_hot/model/blocks/tau | 0.10 | 0.04 |
| mod/ff_hot/model/blocks/wake | 0.36 | 0.17 |
| mod/ff_hot/vin_m0p4 | 74.13 | 43.94 |
| mod/ff_hot/vin_p0p0 | 74.47 | 44.00 |
| mod/ff_hot/vin_p0p4 | 74.58 | 43.93 |
| mod/ss_cold/model/blocks/cmp | 1.85 | 0.92 |
| mod/ss_cold/model/blocks/loop | 5.71 | 2.32 |
| mod/ss_cold/model/blocks/noise1 | 0.07 | 0.03 |
| mod/ss_cold/model/blocks/noise2 | 0.13 | 0.06 |
| mod/ss_cold/model/blocks/tau | 0.10 | 0.06 |
| mod/ss_cold/model/blocks/wake | 0.51 | 0.23 |
| mod/ss_cold/vin_m0p4 | 75.87 | 45.29 |
| mod/ss_cold/vin_p0p0 | 76.14 | 45.51 |
| mod/ss_cold/vin_p0p4 | 75.09 | 44.11 |
| mod/tt/model/blocks/cmp | 1.78 | 0.85 |
| mod/tt/model/blocks/loop | 5.07 | 2.10 |
| mod/tt/model/blocks/noise1 | 0.06 | 0.03 |
| mod/tt/model/blocks/noise2 | 0.25 | 0.12 |
| mod/tt/model/blocks/tau | 0.11 | 0.05 |
| mod/tt/model/blocks/wake | 0.44 | 0.20 |
| mod/tt/vin_m0p4 | 74.56 | 43.86 |
| mod/tt/vin_p0p0 | 74.91 | 44.23 |
| mod/tt/vin_p0p4 | 74.84 | 43.53 |
| model/ff_hot/blocks/cmp | 2.20 | 0.84 |
| model/ff_hot/blocks/loop | 4.37 | 1.74 |
| model/ff_hot/blocks/noise1 | 0.17 | 0.05 |
| model/ff_hot/blocks/noise2 | 0.16 | 0.04 |
| model/ff_hot/blocks/tau | 0.10 | 0.03 |
| model/ff_hot/blocks/wake | 0.66 | 0.22 |
| model/ss_cold/blocks/cmp | 2.47 | 0.93 |
| model/ss_cold/blocks/loop | 5.63 | 2.31 |
| model/ss_cold/blocks/noise1 | 0.16 | 0.04 |
| model/ss_cold/blocks/noise2 | 0.28 | 0.07 |
| model/ss_cold/blocks/tau | 0.15 | 0.06 |
| model/ss_cold/blocks/wake | 0.63 | 0.23 |
| model/tt/blocks/cmp | 2.28 | 0.87 |
| model/tt/blocks/loop | 5.24 | 2.13 |
| model/tt/blocks/noise1 | 0.16 | 0.04 |
| model/tt/blocks/noise2 | 0.39 | 0.12 |
| model/tt/blocks/tau | 0.21 | 0.07 |
| model/tt/blocks/wake | 0.74 | 0.24 |
| offset/ss_cold_temp_-40_sample_1 | 0.11 | 0.06 |
| offset/ss_cold_temp_-40_sample_10 | 0.16 | 0.08 |
| offset/ss_cold_temp_-40_sample_11 | 0.14 | 0.06 |
| offset/ss_cold_temp_-40_sample_12 | 0.12 | 0.05 |
| offset/ss_cold_temp_-40_sample_13 | 0.13 | 0.06 |
| offset/ss_cold_temp_-40_sample_14 | 0.12 | 0.05 |
| offset/ss_cold_temp_-40_sample_15 | 0.12 | 0.06 |
| offset/ss_cold_temp_-40_sample_16 | 0.11 | 0.06 |
| offset/ss_cold_temp_-40_sample_17 | 0.15 | 0.06 |
| offset/ss_cold_temp_-40_sample_18 | 0.11 | 0.05 |
| offset/ss_cold_temp_-40_sample_19 | 0.10 | 0.05 |
| offset/ss_cold_temp_-40_sample_2 | 0.07 | 0.05 |
| offset/ss_cold_temp_-40_sample_20 | 0.12 | 0.06 |
| offset/ss_cold_temp_-40_sample_21 | 0.19 | 0.08 |
| offset/ss_cold_temp_-40_sample_22 | 0.20 | 0.08 |
| offset/ss_cold_temp_-40_sample_23 | 0.15 | 0.07 |
| offset/ss_cold_temp_-40_sample_24 | 0.10 | 0.05 |
| offset/ss_cold_temp_-40_sample_25 | 0.15 | 0.07 |
| offset/ss_cold_temp_-40_sample_26 | 0.15 | 0.07 |
| offset/ss_cold_temp_-40_sample_27 | 0.13 | 0.06 |
| offset/ss_cold_temp_-40_sample_28 | 0.13 | 0.06 |
| offset/ss_cold_temp_-40_sample_29 | 0.16 | 0.08 |
| offset/ss_cold_temp_-40_sample_3 | 0.11 | 0.05 |
| offset/ss_cold_temp_-40_sample_30 | 0.12 | 0.06 |
| offset/ss_cold_temp_-40_sample_4 | 0.11 | 0.05 |
| offset/ss_cold_temp_-40_sample_5 | 0.10 | 0.05 |
| offset/ss_cold_temp_-40_sample_6 | 0.08 | 0.05 |
| offset/ss_cold_temp_-40_sample_7 | 0.08 | 0.05 |
| offset/ss_cold_temp_-40_sample_8 | 0.16 | 0.07 |
| offset/ss_cold_temp_-40_sample_9 | 0.13 | 0.06 |
| offset/ss_cold_temp_125_sample_1 | 0.10 | 0.04 |
| offset/ss_cold_temp_125_sample_10 | 0.09 | 0.04 |
| offset/ss_cold_temp_125_sample_11 | 0.09 | 0.05 |
| offset/ss_cold_temp_125_sample_12 | 0.08 | 0.04 |
| offset/ss_cold_temp_125_sample_13 | 0.13 | 0.06 |
| offset/ss_cold_temp_125_sample_14 | 0.09 | 0.04 |
| offset/ss_cold_temp_125_sample_15 | 0.10 | 0.04 |
| offset/ss_cold_temp_125_sample_16 | 0.09 | 0.04 |
| offset/ss_cold_temp_125_sample_17 | 0.11 | 0.05 |
| offset/ss_cold_temp_125_sample_18 | 0.09 | 0.04 |
| offset/ss_cold_temp_125_sample_19 | 0.10 | 0.05 |
| offset/ss_cold_temp_125_sample_2 | 0.07 | 0.04 |
| offset/ss_cold_temp_125_sample_20 | 0.09 | 0.04 |
| offset/ss_cold_temp_125_sample_21 | 0.08 | 0.04 |
| offset/ss_cold_temp_125_sample_22 | 0.10 | 0.04 |
| offset/ss_cold_temp_125_sample_23 | 0.08 | 0.04 |
| offset/ss_cold_temp_125_sample_24 | 0.08 | 0.04 |
| offset/ss_cold_temp_125_sample_25 | 0.09 | 0.04 |
| offset/ss_cold_temp_125_sample_26 | 0.09 | 0.04 |
| offset/ss_cold_temp_125_sample_27 | 0.07 | 0.04 |
| offset/ss_cold_temp_125_sample_28 | 0.08 | 0.04 |
| offset/ss_cold_temp_125_sample_29 | 0.09 | 0.04 |
| offset/ss_cold_temp_125_sample_3 | 0.10 | 0.05 |
| offset/ss_cold_temp_125_sample_30 | 0.10 | 0.04 |
| offset/ss_cold_temp_125_sample_4 | 0.10 | 0.05 |
| offset/ss_cold_temp_125_sample_5 | 0.08 | 0.04 |
| offset/ss_cold_temp_125_sample_6 | 0.08 | 0.04 |
| offset/ss_cold_temp_125_sample_7 | 0.11 | 0.05 |
| offset/ss_cold_temp_125_sample_8 | 0.08 | 0.04 |
| offset/ss_cold_temp_125_sample_9 | 0.09 | 0.04 |
| pd/ff_hot | 11.85 | 6.34 |
| seq_check/ff_hot | 6.93 | 4.08 |
| seq_check/ss_cold | 7.56 | 4.21 |
| seq_check/tt | 7.61 | 4.12 |
| wake/ff_hot | 93.19 | 67.13 |
| wake/ss_cold | 96.63 | 69.49 |
| wake/tt | 94.19 | 67.50 |

## Run L: `.ci/run` in a fresh clone with an empty HOME, commit f2f0908, 2026-12-25, 8 cores

The first CI run with the sequencer co-simulated in mod and wake. int1 SIGNOFF OPEN (ugf1_drawn
listed) and baudwake SIGNOFF PASS: 32 of 32 spec items and the four planted faults (333 s), 2739 s
(45.6 min) in all. The three cell-deck wake runs of run V and its co-simulated run with a changed output delay ran
at nice 19 beside it throughout. The table is the output of `python3 scripts/bench_times.py
build/signoff/baudwake/spec --total 2739` in the clone, run again after bdd076f, which times a
run's linked files by their links (before it, the co-simulated runs' wall times started at the
build's compiled sequencer).

| bench | ngspice runs | longest run (min) | summed run time (min) | longest user CPU (min) | summed user CPU (min) | runs with CPU unread |
|---|---|---|---|---|---|---|
| bias | 3 | 6.4 | 6.9 | 6.3 | 6.8 | 0 |
| cmp | 3 | 0.9 | 2.6 | 0.9 | 2.5 | 0 |
| int1_ac | 3 | 0.7 | 1.9 | 0.7 | 1.9 | 0 |
| int2_ac | 3 | 0.4 | 1.2 | 0.4 | 1.1 | 0 |
| mod | 30 | 12.2 | 114.2 | 12.1 | 112.7 | 0 |
| model | 18 | 1.9 | 9.1 | 1.9 | 8.9 | 0 |
| offset | 60 | 0.1 | 3.3 | 0.1 | 3.1 | 0 |
| pd | 1 | 4.7 | 4.7 | 4.5 | 4.5 | 0 |
| seq_check | 3 | 3.8 | 11.0 | 3.8 | 10.9 | 0 |
| wake | 3 | 18.1 | 52.7 | 17.8 | 51.8 | 0 |
| whole CI run | | 45.6 | | | | |

Summed ngspice user CPU: 204.2 min in baudwake's spec runs and 2.0 min in int1's (206.2 min), and
13.3 min in the planted faults' runs (pd 4.9, model 6.1, int1_ac 2.3).

## Run M: `.ci/run` in a fresh clone with an empty HOME, commit 29cd570, 2026-12-25, 8 cores

The co-simulated decks without the start-up steps, and the cells' run stepped over the flops'
edges only. int1 SIGNOFF OPEN (ugf1_drawn listed) and baudwake SIGNOFF PASS: 32 of 32 spec items
and the four planted faults (380 s), 2817 s (47.0 min) in all, with no other simulation on the
machine. Tables from `python3 scripts/bench_times.py build/signoff/baudwake/spec --total 2817
--runs` at bdd076f on the clone's folder.

| bench | ngspice runs | longest run (min) | summed run time (min) | longest user CPU (min) | summed user CPU (min) | runs with CPU unread |
|---|---|---|---|---|---|---|
| bias | 3 | 9.0 | 9.6 | 9.0 | 9.5 | 0 |
| cmp | 3 | 0.9 | 2.6 | 0.8 | 2.5 | 0 |
| int1_ac | 3 | 0.8 | 2.3 | 0.8 | 2.2 | 0 |
| int2_ac | 3 | 0.5 | 1.4 | 0.5 | 1.3 | 0 |
| mod | 30 | 12.1 | 113.2 | 12.0 | 112.1 | 0 |
| model | 18 | 2.2 | 11.2 | 2.2 | 11.0 | 0 |
| offset | 60 | 0.1 | 3.9 | 0.1 | 3.7 | 0 |
| pd | 1 | 5.4 | 5.4 | 5.4 | 5.4 | 0 |
| seq_check | 3 | 3.8 | 10.9 | 3.7 | 10.9 | 0 |
| wake | 3 | 19.5 | 55.3 | 19.3 | 54.7 | 0 |
| whole CI run | | 47.0 | | | | |

Summed ngspice user CPU: 213.3 min in baudwake's spec runs and 2.2 min in int1's (215.5 min), and
15.8 min in the planted faults' runs (pd 5.6, model 7.3, int1_ac 2.9). Against run K (660 min in
the spec runs, 110.9 min of wall time) that is 3.1 times less CPU and 2.4 times less wall time.

Both runs miss the budget of 45 minutes and 200 minutes by a few percent (signoff/pending, ci-time).
The one top-level run whose time points were counted (mod at tt, vin = -0.4 V) has 10 % fewer in
run M than in run L and still took 21 % more CPU (658 s on 106726 points against 542 s on 119030), and bias at ff_hot, which moves from run to run
(runs/bias_dip.md), took 9.0 min against 6.3. mod at one corner sets the wall time: its three
top-level runs, its cells' run and its block runs go one after another, 37 to 39 minutes of CPU.

| run | wall (min) | user CPU (min) |
|---|---|---|
| bias/ff_hot | 9.00 | 8.97 |
| bias/ss_cold | 0.32 | 0.31 |
| bias/tt | 0.27 | 0.27 |
| cmp/ff_hot | 0.84 | 0.84 |
| cmp/ss_cold | 0.84 | 0.83 |
| cmp/tt | 0.90 | 0.85 |
| int1_ac/ff_hot | 0.79 | 0.77 |
| int1_ac/ss_cold | 0.70 | 0.69 |
| int1_ac/tt | 0.80 | 0.79 |
| int2_ac/ff_hot | 0.46 | 0.45 |
| int2_ac/ss_cold | 0.48 | 0.48 |
| int2_ac/tt | 0.44 | 0.42 |
| mod/ff_hot/cells | 2.19 | 2.18 |
| mod/ff_hot/model/blocks/cmp | 1.11 | 1.10 |
| mod/ff_hot/model/blocks/loop | 1.63 | 1.62 |
| mod/ff_hot/model/blocks/noise1 | 0.05 | 0.04 |
| mod/ff_hot/model/blocks/noise2 | 0.04 | 0.03 |
| mod/ff_hot/model/blocks/tau | 0.05 | 0.05 |
| mod/ff_hot/model/blocks/wake | 0.12 | 0.12 |
| mod/ff_hot/vin_m0p4 | 9.96 | 9.87 |
| mod/ff_hot/vin_p0p0 | 9.72 | 9.60 |
| mod/ff_hot/vin_p0p4 | 12.11 | 12.00 |
| mod/ss_cold/cells | 2.52 | 2.51 |
| mod/ss_cold/model/blocks/cmp | 1.13 | 1.13 |
| mod/ss_cold/model/blocks/loop | 2.30 | 2.28 |
| mod/ss_cold/model/blocks/noise1 | 0.04 | 0.03 |
| mod/ss_cold/model/blocks/noise2 | 0.07 | 0.06 |
| mod/ss_cold/model/blocks/tau | 0.07 | 0.07 |
| mod/ss_cold/model/blocks/wake | 0.19 | 0.19 |
| mod/ss_cold/vin_m0p4 | 10.11 | 10.01 |
| mod/ss_cold/vin_p0p0 | 9.58 | 9.44 |
| mod/ss_cold/vin_p0p4 | 11.25 | 11.14 |
| mod/tt/cells | 2.39 | 2.38 |
| mod/tt/model/blocks/cmp | 1.10 | 1.10 |
| mod/tt/model/blocks/loop | 1.88 | 1.87 |
| mod/tt/model/blocks/noise1 | 0.05 | 0.04 |
| mod/tt/model/blocks/noise2 | 0.10 | 0.09 |
| mod/tt/model/blocks/tau | 0.07 | 0.06 |
| mod/tt/model/blocks/wake | 0.15 | 0.15 |
| mod/tt/vin_m0p4 | 11.10 | 10.96 |
| mod/tt/vin_p0p0 | 10.64 | 10.50 |
| mod/tt/vin_p0p4 | 11.55 | 11.43 |
| model/ff_hot/blocks/cmp | 1.20 | 1.19 |
| model/ff_hot/blocks/loop | 1.64 | 1.61 |
| model/ff_hot/blocks/noise1 | 0.05 | 0.05 |
| model/ff_hot/blocks/noise2 | 0.04 | 0.04 |
| model/ff_hot/blocks/tau | 0.05 | 0.05 |
| model/ff_hot/blocks/wake | 0.14 | 0.14 |
| model/ss_cold/blocks/cmp | 1.66 | 1.64 |
| model/ss_cold/blocks/loop | 2.23 | 2.19 |
| model/ss_cold/blocks/noise1 | 0.06 | 0.05 |
| model/ss_cold/blocks/noise2 | 0.08 | 0.08 |
| model/ss_cold/blocks/tau | 0.08 | 0.08 |
| model/ss_cold/blocks/wake | 0.19 | 0.19 |
| model/tt/blocks/cmp | 1.50 | 1.48 |
| model/tt/blocks/loop | 1.93 | 1.90 |
| model/tt/blocks/noise1 | 0.05 | 0.05 |
| model/tt/blocks/noise2 | 0.12 | 0.12 |
| model/tt/blocks/tau | 0.06 | 0.06 |
| model/tt/blocks/wake | 0.15 | 0.15 |
| offset/ss_cold_temp_-40_sample_1 | 0.08 | 0.07 |
| offset/ss_cold_temp_-40_sample_10 | 0.08 | 0.07 |
| offset/ss_cold_temp_-40_sample_11 | 0.07 | 0.07 |
| offset/ss_cold_temp_-40_sample_12 | 0.07 | 0.06 |
| offset/ss_cold_temp_-40_sample_13 | 0.08 | 0.08 |
| offset/ss_cold_temp_-40_sample_14 | 0.07 | 0.07 |
| offset/ss_cold_temp_-40_sample_15 | 0.06 | 0.06 |
| offset/ss_cold_temp_-40_sample_16 | 0.06 | 0.06 |
| offset/ss_cold_temp_-40_sample_17 | 0.07 | 0.07 |
| offset/ss_cold_temp_-40_sample_18 | 0.06 | 0.05 |
| offset/ss_cold_temp_-40_sample_19 | 0.08 | 0.07 |
| offset/ss_cold_temp_-40_sample_2 | 0.08 | 0.07 |
| offset/ss_cold_temp_-40_sample_20 | 0.08 | 0.07 |
| offset/ss_cold_temp_-40_sample_21 | 0.08 | 0.08 |
| offset/ss_cold_temp_-40_sample_22 | 0.08 | 0.08 |
| offset/ss_cold_temp_-40_sample_23 | 0.08 | 0.07 |
| offset/ss_cold_temp_-40_sample_24 | 0.07 | 0.07 |
| offset/ss_cold_temp_-40_sample_25 | 0.06 | 0.06 |
| offset/ss_cold_temp_-40_sample_26 | 0.08 | 0.07 |
| offset/ss_cold_temp_-40_sample_27 | 0.07 | 0.07 |
| offset/ss_cold_temp_-40_sample_28 | 0.09 | 0.09 |
| offset/ss_cold_temp_-40_sample_29 | 0.09 | 0.09 |
| offset/ss_cold_temp_-40_sample_3 | 0.10 | 0.09 |
| offset/ss_cold_temp_-40_sample_30 | 0.08 | 0.07 |
| offset/ss_cold_temp_-40_sample_4 | 0.10 | 0.09 |
| offset/ss_cold_temp_-40_sample_5 | 0.10 | 0.10 |
| offset/ss_cold_temp_-40_sample_6 | 0.08 | 0.08 |
| offset/ss_cold_temp_-40_sample_7 | 0.09 | 0.08 |
| offset/ss_cold_temp_-40_sample_8 | 0.10 | 0.10 |
| offset/ss_cold_temp_-40_sample_9 | 0.08 | 0.07 |
| offset/ss_cold_temp_125_sample_1 | 0.05 | 0.04 |
| offset/ss_cold_temp_125_sample_10 | 0.05 | 0.05 |
| offset/ss_cold_temp_125_sample_11 | 0.06 | 0.06 |
| offset/ss_cold_temp_125_sample_12 | 0.05 | 0.05 |
| offset/ss_cold_temp_125_sample_13 | 0.05 | 0.05 |
| offset/ss_cold_temp_125_sample_14 | 0.05 | 0.05 |
| offset/ss_cold_temp_125_sample_15 | 0.05 | 0.05 |
| offset/ss_cold_temp_125_sample_16 | 0.06 | 0.06 |
| offset/ss_cold_temp_125_sample_17 | 0.07 | 0.07 |
| offset/ss_cold_temp_125_sample_18 | 0.06 | 0.06 |
| offset/ss_cold_temp_125_sample_19 | 0.06 | 0.05 |
| offset/ss_cold_temp_125_sample_2 | 0.04 | 0.04 |
| offset/ss_cold_temp_125_sample_20 | 0.05 | 0.04 |
| offset/ss_cold_temp_125_sample_21 | 0.07 | 0.06 |
| offset/ss_cold_temp_125_sample_22 | 0.04 | 0.04 |
| offset/ss_cold_temp_125_sample_23 | 0.06 | 0.05 |
| offset/ss_cold_temp_125_sample_24 | 0.04 | 0.04 |
| offset/ss_cold_temp_125_sample_25 | 0.06 | 0.06 |
| offset/ss_cold_temp_125_sample_26 | 0.04 | 0.04 |
| offset/ss_cold_temp_125_sample_27 | 0.04 | 0.04 |
| offset/ss_cold_temp_125_sample_28 | 0.05 | 0.05 |
| offset/ss_cold_temp_125_sample_29 | 0.05 | 0.05 |
| offset/ss_cold_temp_125_sample_3 | 0.05 | 0.05 |
| offset/ss_cold_temp_125_sample_30 | 0.05 | 0.05 |
| offset/ss_cold_temp_125_sample_4 | 0.04 | 0.04 |
| offset/ss_cold_temp_125_sample_5 | 0.04 | 0.04 |
| offset/ss_cold_temp_125_sample_6 | 0.05 | 0.04 |
| offset/ss_cold_temp_125_sample_7 | 0.04 | 0.04 |
| offset/ss_cold_temp_125_sample_8 | 0.05 | 0.05 |
| offset/ss_cold_temp_125_sample_9 | 0.05 | 0.05 |
| pd/ff_hot | 5.41 | 5.38 |
| seq_check/ff_hot | 3.43 | 3.42 |
| seq_check/ss_cold | 3.78 | 3.73 |
| seq_check/tt | 3.72 | 3.70 |
| wake/ff_hot | 18.63 | 18.43 |
| wake/ss_cold | 19.55 | 19.33 |
| wake/tt | 17.13 | 16.94 |

## Run P: `.ci/run` in a fresh clone with an empty HOME, commit d372534, 2026-12-25, 8 cores

The first CI run on a commit of main that holds the co-simulated sequencer (4d8e7ba) and the
transistor sine bench, which no row reads (a0cd39a). int1 SIGNOFF OPEN (ugf1_drawn listed) and
baudwake SIGNOFF PASS: 32 of 32 spec items and the four planted faults (397 s), 3651 s (60.9 min) in
all. The machine was shared throughout: up to three other ngspice runs of work in progress ran
beside it, each in its own scheduling group, so nice did not hold them back, and from its 24th
minute the transistor sine run at tt took one core at normal priority. The wall times are for that
load; the user CPU is the figure to compare with run M. Tables from `python3 scripts/bench_times.py
build/signoff/baudwake/spec --total 3651 --runs` on the clone's folder.

| bench | ngspice runs | longest run (min) | summed run time (min) | longest user CPU (min) | summed user CPU (min) | runs with CPU unread |
|---|---|---|---|---|---|---|
| bias | 3 | 14.6 | 15.9 | 8.2 | 8.8 | 0 |
| cmp | 3 | 1.8 | 5.2 | 0.9 | 2.5 | 0 |
| int1_ac | 3 | 0.9 | 2.2 | 0.7 | 1.9 | 0 |
| int2_ac | 3 | 0.7 | 1.5 | 0.4 | 1.1 | 0 |
| mod | 30 | 19.0 | 157.1 | 10.6 | 107.9 | 0 |
| model | 18 | 3.1 | 14.4 | 2.1 | 9.3 | 0 |
| offset | 60 | 0.2 | 5.9 | 0.1 | 3.2 | 0 |
| pd | 1 | 9.3 | 9.3 | 5.0 | 5.0 | 0 |
| seq_check | 3 | 6.7 | 18.8 | 3.6 | 10.1 | 0 |
| wake | 3 | 31.7 | 93.3 | 17.9 | 52.9 | 0 |
| whole CI run | | 60.9 | | | | |

| run | wall (min) | user CPU (min) |
|---|---|---|
| bias/ff_hot | 14.63 | 8.17 |
| bias/ss_cold | 0.68 | 0.35 |
| bias/tt | 0.57 | 0.31 |
| cmp/ff_hot | 1.69 | 0.81 |
| cmp/ss_cold | 1.76 | 0.85 |
| cmp/tt | 1.77 | 0.85 |
| int1_ac/ff_hot | 0.86 | 0.69 |
| int1_ac/ss_cold | 0.66 | 0.63 |
| int1_ac/tt | 0.65 | 0.63 |
| int2_ac/ff_hot | 0.66 | 0.37 |
| int2_ac/ss_cold | 0.50 | 0.35 |
| int2_ac/tt | 0.38 | 0.34 |
| mod/ff_hot/cells | 2.69 | 2.65 |
| mod/ff_hot/model/blocks/cmp | 0.98 | 0.97 |
| mod/ff_hot/model/blocks/loop | 1.79 | 1.76 |
| mod/ff_hot/model/blocks/noise1 | 0.05 | 0.04 |
| mod/ff_hot/model/blocks/noise2 | 0.05 | 0.04 |
| mod/ff_hot/model/blocks/tau | 0.03 | 0.03 |
| mod/ff_hot/model/blocks/wake | 0.15 | 0.14 |
| mod/ff_hot/vin_m0p4 | 16.92 | 9.82 |
| mod/ff_hot/vin_p0p0 | 18.28 | 10.14 |
| mod/ff_hot/vin_p0p4 | 10.82 | 9.72 |
| mod/ss_cold/cells | 2.87 | 2.83 |
| mod/ss_cold/model/blocks/cmp | 1.16 | 1.15 |
| mod/ss_cold/model/blocks/loop | 2.35 | 2.31 |
| mod/ss_cold/model/blocks/noise1 | 0.04 | 0.03 |
| mod/ss_cold/model/blocks/noise2 | 0.06 | 0.05 |
| mod/ss_cold/model/blocks/tau | 0.07 | 0.07 |
| mod/ss_cold/model/blocks/wake | 0.14 | 0.13 |
| mod/ss_cold/vin_m0p4 | 17.14 | 9.96 |
| mod/ss_cold/vin_p0p0 | 18.11 | 10.19 |
| mod/ss_cold/vin_p0p4 | 10.69 | 9.55 |
| mod/tt/cells | 2.97 | 2.93 |
| mod/tt/model/blocks/cmp | 1.24 | 1.23 |
| mod/tt/model/blocks/loop | 2.04 | 2.01 |
| mod/tt/model/blocks/noise1 | 0.04 | 0.03 |
| mod/tt/model/blocks/noise2 | 0.11 | 0.11 |
| mod/tt/model/blocks/tau | 0.05 | 0.05 |
| mod/tt/model/blocks/wake | 0.15 | 0.15 |
| mod/tt/vin_m0p4 | 16.73 | 9.75 |
| mod/tt/vin_p0p0 | 19.00 | 10.60 |
| mod/tt/vin_p0p4 | 10.39 | 9.44 |
| model/ff_hot/blocks/cmp | 1.74 | 0.99 |
| model/ff_hot/blocks/loop | 1.69 | 1.39 |
| model/ff_hot/blocks/noise1 | 0.08 | 0.04 |
| model/ff_hot/blocks/noise2 | 0.06 | 0.03 |
| model/ff_hot/blocks/tau | 0.04 | 0.03 |
| model/ff_hot/blocks/wake | 0.24 | 0.14 |
| model/ss_cold/blocks/cmp | 1.82 | 1.01 |
| model/ss_cold/blocks/loop | 3.13 | 2.13 |
| model/ss_cold/blocks/noise1 | 0.09 | 0.04 |
| model/ss_cold/blocks/noise2 | 0.15 | 0.07 |
| model/ss_cold/blocks/tau | 0.13 | 0.07 |
| model/ss_cold/blocks/wake | 0.23 | 0.15 |
| model/tt/blocks/cmp | 1.90 | 1.01 |
| model/tt/blocks/loop | 2.26 | 1.76 |
| model/tt/blocks/noise1 | 0.07 | 0.04 |
| model/tt/blocks/noise2 | 0.27 | 0.13 |
| model/tt/blocks/tau | 0.12 | 0.06 |
| model/tt/blocks/wake | 0.33 | 0.16 |
| offset/ss_cold_temp_-40_sample_1 | 0.15 | 0.08 |
| offset/ss_cold_temp_-40_sample_10 | 0.15 | 0.07 |
| offset/ss_cold_temp_-40_sample_11 | 0.13 | 0.06 |
| offset/ss_cold_temp_-40_sample_12 | 0.12 | 0.06 |
| offset/ss_cold_temp_-40_sample_13 | 0.15 | 0.07 |
| offset/ss_cold_temp_-40_sample_14 | 0.15 | 0.07 |
| offset/ss_cold_temp_-40_sample_15 | 0.11 | 0.06 |
| offset/ss_cold_temp_-40_sample_16 | 0.12 | 0.06 |
| offset/ss_cold_temp_-40_sample_17 | 0.14 | 0.07 |
| offset/ss_cold_temp_-40_sample_18 | 0.12 | 0.06 |
| offset/ss_cold_temp_-40_sample_19 | 0.12 | 0.06 |
| offset/ss_cold_temp_-40_sample_2 | 0.17 | 0.08 |
| offset/ss_cold_temp_-40_sample_20 | 0.12 | 0.07 |
| offset/ss_cold_temp_-40_sample_21 | 0.09 | 0.06 |
| offset/ss_cold_temp_-40_sample_22 | 0.14 | 0.08 |
| offset/ss_cold_temp_-40_sample_23 | 0.10 | 0.06 |
| offset/ss_cold_temp_-40_sample_24 | 0.10 | 0.06 |
| offset/ss_cold_temp_-40_sample_25 | 0.12 | 0.07 |
| offset/ss_cold_temp_-40_sample_26 | 0.13 | 0.07 |
| offset/ss_cold_temp_-40_sample_27 | 0.10 | 0.07 |
| offset/ss_cold_temp_-40_sample_28 | 0.11 | 0.06 |
| offset/ss_cold_temp_-40_sample_29 | 0.15 | 0.08 |
| offset/ss_cold_temp_-40_sample_3 | 0.13 | 0.06 |
| offset/ss_cold_temp_-40_sample_30 | 0.11 | 0.06 |
| offset/ss_cold_temp_-40_sample_4 | 0.13 | 0.06 |
| offset/ss_cold_temp_-40_sample_5 | 0.10 | 0.07 |
| offset/ss_cold_temp_-40_sample_6 | 0.10 | 0.06 |
| offset/ss_cold_temp_-40_sample_7 | 0.13 | 0.08 |
| offset/ss_cold_temp_-40_sample_8 | 0.12 | 0.07 |
| offset/ss_cold_temp_-40_sample_9 | 0.13 | 0.07 |
| offset/ss_cold_temp_125_sample_1 | 0.06 | 0.04 |
| offset/ss_cold_temp_125_sample_10 | 0.08 | 0.04 |
| offset/ss_cold_temp_125_sample_11 | 0.08 | 0.05 |
| offset/ss_cold_temp_125_sample_12 | 0.05 | 0.03 |
| offset/ss_cold_temp_125_sample_13 | 0.09 | 0.05 |
| offset/ss_cold_temp_125_sample_14 | 0.07 | 0.04 |
| offset/ss_cold_temp_125_sample_15 | 0.07 | 0.04 |
| offset/ss_cold_temp_125_sample_16 | 0.08 | 0.05 |
| offset/ss_cold_temp_125_sample_17 | 0.08 | 0.04 |
| offset/ss_cold_temp_125_sample_18 | 0.04 | 0.04 |
| offset/ss_cold_temp_125_sample_19 | 0.09 | 0.04 |
| offset/ss_cold_temp_125_sample_2 | 0.05 | 0.04 |
| offset/ss_cold_temp_125_sample_20 | 0.07 | 0.04 |
| offset/ss_cold_temp_125_sample_21 | 0.07 | 0.04 |
| offset/ss_cold_temp_125_sample_22 | 0.07 | 0.04 |
| offset/ss_cold_temp_125_sample_23 | 0.08 | 0.04 |
| offset/ss_cold_temp_125_sample_24 | 0.06 | 0.04 |
| offset/ss_cold_temp_125_sample_25 | 0.08 | 0.04 |
| offset/ss_cold_temp_125_sample_26 | 0.07 | 0.04 |
| offset/ss_cold_temp_125_sample_27 | 0.09 | 0.04 |
| offset/ss_cold_temp_125_sample_28 | 0.06 | 0.04 |
| offset/ss_cold_temp_125_sample_29 | 0.08 | 0.04 |
| offset/ss_cold_temp_125_sample_3 | 0.08 | 0.04 |
| offset/ss_cold_temp_125_sample_30 | 0.10 | 0.05 |
| offset/ss_cold_temp_125_sample_4 | 0.06 | 0.04 |
| offset/ss_cold_temp_125_sample_5 | 0.07 | 0.03 |
| offset/ss_cold_temp_125_sample_6 | 0.07 | 0.04 |
| offset/ss_cold_temp_125_sample_7 | 0.08 | 0.05 |
| offset/ss_cold_temp_125_sample_8 | 0.06 | 0.04 |
| offset/ss_cold_temp_125_sample_9 | 0.08 | 0.04 |
| pd/ff_hot | 9.31 | 5.01 |
| seq_check/ff_hot | 5.49 | 3.08 |
| seq_check/ss_cold | 6.73 | 3.58 |
| seq_check/tt | 6.55 | 3.47 |
| wake/ff_hot | 30.41 | 17.26 |
| wake/ss_cold | 31.28 | 17.73 |
| wake/tt | 31.65 | 17.94 |

Summed ngspice user CPU: 202.7 min in baudwake's spec runs and 1.9 min in int1's (204.6 min), and
14.6 min read in the planted faults' runs (bias_kick_in_pd 5.9, dac1_bypass_on 6.1,
ota1_miller_cap_unit 2.6), where one run of each is unread and seq_ready_early runs in Icarus. sndr,
sqnr, agreement, function, mid_scale, wake_time, wake_settle and idd read the figures of run M at
every corner.

## Run Q: `.ci/run` in a fresh clone with an empty HOME, commit ffdc341, 2026-12-25, 8 cores

The mended comparator with its power-down header, the sequencer that waits at N0, and the model
bench's block runs with the DACs' edge run, whose change terms the rows dac1_edge and dac2_edge
read. int1 SIGNOFF OPEN (ugf1_drawn listed) and baudwake SIGNOFF PASS: 34 of 34 spec items and the
four planted faults (1253 s), 3669 s (61.1 min) in all. The transistor sine run at tt ran beside it
throughout on one core. Two earlier CI runs of this work were stopped by hand, on a30b8b1 after 6
minutes to add scripts/sine_model.py, and on 7290889 after 30 minutes, when the model bench's loop
block run at ff_hot was found in an endless crossover search (design notes, DAC1's restart latch
and the block runs). Tables from `python3 scripts/bench_times.py build/signoff/baudwake/spec --total
3669 --runs` on the clone's folder.

| bench | ngspice runs | longest run (min) | summed run time (min) | longest user CPU (min) | summed user CPU (min) | runs with CPU unread |
|---|---|---|---|---|---|---|
| bias | 3 | 0.8 | 1.6 | 0.8 | 1.4 | 0 |
| cmp | 3 | 1.4 | 3.9 | 1.3 | 3.5 | 0 |
| int1_ac | 3 | 0.8 | 2.2 | 0.7 | 1.9 | 0 |
| int2_ac | 3 | 0.4 | 1.3 | 0.4 | 1.1 | 0 |
| mod | 30 | 13.2 | 113.7 | 11.6 | 103.9 | 0 |
| model | 21 | 10.2 | 41.7 | 9.2 | 37.3 | 0 |
| offset | 60 | 0.1 | 3.5 | 0.1 | 2.9 | 0 |
| pd | 1 | 6.5 | 6.5 | 5.8 | 5.8 | 0 |
| seq_check | 3 | 4.2 | 11.1 | 3.9 | 10.3 | 0 |
| wake | 3 | 21.6 | 60.8 | 19.0 | 54.1 | 0 |
| whole CI run | | 61.1 | | | | |

| run | wall (min) | user CPU (min) |
|---|---|---|
| bias/ff_hot | 0.85 | 0.75 |
| bias/ss_cold | 0.34 | 0.30 |
| bias/tt | 0.42 | 0.38 |
| cmp/ff_hot | 1.29 | 1.14 |
| cmp/ss_cold | 1.41 | 1.27 |
| cmp/tt | 1.20 | 1.09 |
| int1_ac/ff_hot | 0.77 | 0.67 |
| int1_ac/ss_cold | 0.70 | 0.62 |
| int1_ac/tt | 0.70 | 0.62 |
| int2_ac/ff_hot | 0.43 | 0.39 |
| int2_ac/ss_cold | 0.44 | 0.38 |
| int2_ac/tt | 0.40 | 0.35 |
| mod/ff_hot/cells | 1.89 | 1.89 |
| mod/ff_hot/model/blocks/cmp | 1.11 | 1.11 |
| mod/ff_hot/model/blocks/loop | 1.45 | 1.44 |
| mod/ff_hot/model/blocks/noise1 | 0.04 | 0.04 |
| mod/ff_hot/model/blocks/noise2 | 0.05 | 0.05 |
| mod/ff_hot/model/blocks/tau | 0.03 | 0.03 |
| mod/ff_hot/model/blocks/wake | 0.15 | 0.15 |
| mod/ff_hot/vin_m0p4 | 10.21 | 8.92 |
| mod/ff_hot/vin_p0p0 | 12.46 | 10.86 |
| mod/ff_hot/vin_p0p4 | 9.12 | 8.73 |
| mod/ss_cold/cells | 1.76 | 1.75 |
| mod/ss_cold/model/blocks/cmp | 1.37 | 1.37 |
| mod/ss_cold/model/blocks/loop | 2.10 | 2.09 |
| mod/ss_cold/model/blocks/noise1 | 0.03 | 0.03 |
| mod/ss_cold/model/blocks/noise2 | 0.12 | 0.12 |
| mod/ss_cold/model/blocks/tau | 0.06 | 0.06 |
| mod/ss_cold/model/blocks/wake | 0.14 | 0.14 |
| mod/ss_cold/vin_m0p4 | 10.41 | 9.09 |
| mod/ss_cold/vin_p0p0 | 12.68 | 11.15 |
| mod/ss_cold/vin_p0p4 | 9.82 | 9.50 |
| mod/tt/cells | 1.87 | 1.86 |
| mod/tt/model/blocks/cmp | 1.33 | 1.33 |
| mod/tt/model/blocks/loop | 1.97 | 1.96 |
| mod/tt/model/blocks/noise1 | 0.03 | 0.03 |
| mod/tt/model/blocks/noise2 | 0.09 | 0.08 |
| mod/tt/model/blocks/tau | 0.05 | 0.05 |
| mod/tt/model/blocks/wake | 0.15 | 0.15 |
| mod/tt/vin_m0p4 | 10.58 | 9.29 |
| mod/tt/vin_p0p0 | 13.23 | 11.60 |
| mod/tt/vin_p0p4 | 9.35 | 9.09 |
| model/ff_hot/blocks/cmp | 1.28 | 1.15 |
| model/ff_hot/blocks/edge | 9.36 | 8.39 |
| model/ff_hot/blocks/loop | 1.79 | 1.59 |
| model/ff_hot/blocks/noise1 | 0.06 | 0.05 |
| model/ff_hot/blocks/noise2 | 0.06 | 0.05 |
| model/ff_hot/blocks/tau | 0.04 | 0.03 |
| model/ff_hot/blocks/wake | 0.22 | 0.19 |
| model/ss_cold/blocks/cmp | 1.62 | 1.46 |
| model/ss_cold/blocks/edge | 10.20 | 9.16 |
| model/ss_cold/blocks/loop | 2.50 | 2.24 |
| model/ss_cold/blocks/noise1 | 0.04 | 0.03 |
| model/ss_cold/blocks/noise2 | 0.13 | 0.12 |
| model/ss_cold/blocks/tau | 0.07 | 0.06 |
| model/ss_cold/blocks/wake | 0.16 | 0.14 |
| model/tt/blocks/cmp | 1.60 | 1.42 |
| model/tt/blocks/edge | 9.69 | 8.73 |
| model/tt/blocks/loop | 2.44 | 2.16 |
| model/tt/blocks/noise1 | 0.04 | 0.03 |
| model/tt/blocks/noise2 | 0.11 | 0.09 |
| model/tt/blocks/tau | 0.07 | 0.06 |
| model/tt/blocks/wake | 0.21 | 0.17 |
| offset/ss_cold_temp_-40_sample_1 | 0.07 | 0.06 |
| offset/ss_cold_temp_-40_sample_10 | 0.07 | 0.06 |
| offset/ss_cold_temp_-40_sample_11 | 0.06 | 0.05 |
| offset/ss_cold_temp_-40_sample_12 | 0.07 | 0.05 |
| offset/ss_cold_temp_-40_sample_13 | 0.07 | 0.06 |
| offset/ss_cold_temp_-40_sample_14 | 0.06 | 0.05 |
| offset/ss_cold_temp_-40_sample_15 | 0.06 | 0.05 |
| offset/ss_cold_temp_-40_sample_16 | 0.08 | 0.06 |
| offset/ss_cold_temp_-40_sample_17 | 0.07 | 0.06 |
| offset/ss_cold_temp_-40_sample_18 | 0.07 | 0.06 |
| offset/ss_cold_temp_-40_sample_19 | 0.07 | 0.06 |
| offset/ss_cold_temp_-40_sample_2 | 0.06 | 0.05 |
| offset/ss_cold_temp_-40_sample_20 | 0.07 | 0.07 |
| offset/ss_cold_temp_-40_sample_21 | 0.08 | 0.07 |
| offset/ss_cold_temp_-40_sample_22 | 0.08 | 0.07 |
| offset/ss_cold_temp_-40_sample_23 | 0.07 | 0.06 |
| offset/ss_cold_temp_-40_sample_24 | 0.07 | 0.05 |
| offset/ss_cold_temp_-40_sample_25 | 0.07 | 0.06 |
| offset/ss_cold_temp_-40_sample_26 | 0.07 | 0.06 |
| offset/ss_cold_temp_-40_sample_27 | 0.07 | 0.06 |
| offset/ss_cold_temp_-40_sample_28 | 0.07 | 0.06 |
| offset/ss_cold_temp_-40_sample_29 | 0.08 | 0.07 |
| offset/ss_cold_temp_-40_sample_3 | 0.07 | 0.06 |
| offset/ss_cold_temp_-40_sample_30 | 0.07 | 0.06 |
| offset/ss_cold_temp_-40_sample_4 | 0.07 | 0.05 |
| offset/ss_cold_temp_-40_sample_5 | 0.06 | 0.05 |
| offset/ss_cold_temp_-40_sample_6 | 0.06 | 0.05 |
| offset/ss_cold_temp_-40_sample_7 | 0.07 | 0.06 |
| offset/ss_cold_temp_-40_sample_8 | 0.07 | 0.06 |
| offset/ss_cold_temp_-40_sample_9 | 0.07 | 0.06 |
| offset/ss_cold_temp_125_sample_1 | 0.05 | 0.04 |
| offset/ss_cold_temp_125_sample_10 | 0.05 | 0.04 |
| offset/ss_cold_temp_125_sample_11 | 0.05 | 0.04 |
| offset/ss_cold_temp_125_sample_12 | 0.04 | 0.03 |
| offset/ss_cold_temp_125_sample_13 | 0.04 | 0.04 |
| offset/ss_cold_temp_125_sample_14 | 0.04 | 0.03 |
| offset/ss_cold_temp_125_sample_15 | 0.05 | 0.04 |
| offset/ss_cold_temp_125_sample_16 | 0.04 | 0.04 |
| offset/ss_cold_temp_125_sample_17 | 0.04 | 0.04 |
| offset/ss_cold_temp_125_sample_18 | 0.04 | 0.04 |
| offset/ss_cold_temp_125_sample_19 | 0.04 | 0.04 |
| offset/ss_cold_temp_125_sample_2 | 0.05 | 0.04 |
| offset/ss_cold_temp_125_sample_20 | 0.05 | 0.04 |
| offset/ss_cold_temp_125_sample_21 | 0.05 | 0.04 |
| offset/ss_cold_temp_125_sample_22 | 0.04 | 0.04 |
| offset/ss_cold_temp_125_sample_23 | 0.05 | 0.04 |
| offset/ss_cold_temp_125_sample_24 | 0.05 | 0.04 |
| offset/ss_cold_temp_125_sample_25 | 0.05 | 0.04 |
| offset/ss_cold_temp_125_sample_26 | 0.05 | 0.05 |
| offset/ss_cold_temp_125_sample_27 | 0.04 | 0.04 |
| offset/ss_cold_temp_125_sample_28 | 0.05 | 0.04 |
| offset/ss_cold_temp_125_sample_29 | 0.05 | 0.04 |
| offset/ss_cold_temp_125_sample_3 | 0.04 | 0.04 |
| offset/ss_cold_temp_125_sample_30 | 0.05 | 0.04 |
| offset/ss_cold_temp_125_sample_4 | 0.05 | 0.04 |
| offset/ss_cold_temp_125_sample_5 | 0.04 | 0.03 |
| offset/ss_cold_temp_125_sample_6 | 0.04 | 0.04 |
| offset/ss_cold_temp_125_sample_7 | 0.05 | 0.04 |
| offset/ss_cold_temp_125_sample_8 | 0.04 | 0.03 |
| offset/ss_cold_temp_125_sample_9 | 0.04 | 0.04 |
| pd/ff_hot | 6.47 | 5.84 |
| seq_check/ff_hot | 3.08 | 3.00 |
| seq_check/ss_cold | 4.24 | 3.88 |
| seq_check/tt | 3.81 | 3.44 |
| wake/ff_hot | 19.09 | 17.45 |
| wake/ss_cold | 21.56 | 19.01 |
| wake/tt | 20.12 | 17.69 |

Summed ngspice user CPU: 222.2 min in baudwake's spec runs and 1.9 min in int1's (224.1 min), and
35.4 min read in the planted faults' runs (bias_kick_in_pd 3.4, dac1_bypass_on 30.0,
ota1_miller_cap_unit 2.0), where one run of each is unread and seq_ready_early runs in Icarus. The
model bench took 37.3 min against 9.3 in run P, for its edge runs of about 9 min of CPU a corner,
and the model bench's runs in the planted fault dac1_bypass_on 30.0 min against 6.1.
