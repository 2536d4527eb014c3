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
