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
