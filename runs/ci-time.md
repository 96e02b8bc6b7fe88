# CPU and wall time of the benches in CI

Each run below is `.ci/run` on a clean clone with an empty HOME
(`rm -rf ../ci-clone && git clone -q . ../ci-clone && cd ../ci-clone && HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run`),
with nothing else running on this 8-core machine but

    python3 tools/run_times.py sample times.csv PID_OF_CI
    python3 tools/run_times.py table times.csv

which read /proc once a second and wrote the tables below (generated; the figures are seconds,
and a run may lose up to a second of CPU at its end). A bench runs once for each corner and
sample of its rows, so decide, threshold, delay, trimlaw, kickback and noise run three times,
wake six (two codes at three corners), offset and trim thirty, and power and disabled once.
The plan's budget is the CPU per run in the table of Fogbank-Droop architecture, section
Verification, and a whole run within 30 minutes on 8 cores.

## Final run: commit ecf3aaa, at most four runs at once

`.ci/run` ended with SIGNOFF OPEN and exit 0 after 56 min 55 s of wall time, 12907 s of user
and 75 s of system CPU (`/usr/bin/time -v`). Every failing item was on the pending list, and
function_tt passed with 0 wrong decisions at tt. This is the run that the README's table of
results names.

| Bench | Runs | Longest run, wall (s) | Largest CPU of one run (s) | CPU of all runs (s) |
|---|---|---|---|---|
| decide | 3 | 788 | 788 | 2265 |
| delay | 3 | 17 | 18 | 48 |
| disabled | 1 | 367 | 367 | 367 |
| kickback | 3 | 5 | 6 | 16 |
| noise | 3 | 1 | 2 | 4 |
| offset | 30 | 24 | 24 | 556 |
| power | 1 | 1105 | 1105 | 1105 |
| threshold | 3 | 1068 | 1068 | 3053 |
| trim | 30 | 18 | 19 | 486 |
| trimlaw | 3 | 140 | 140 | 398 |
| wake | 6 | 836 | 835 | 4578 |

Against the plan, per run (largest CPU of one run): decide 788 s against 4 minutes, threshold
1068 s against 3 minutes, power 1105 s and disabled 367 s against 1 minute, wake 835 s with no
budget in the plan; delay 18 s against 30 s, offset 24 s against 15 s, trim 19 s against 40 s,
trimlaw 140 s against 4 minutes, kickback 6 s against 1 minute and noise 2 s against 20 s. The
benches that miss their budget simulate the whole detector through the 512 cycles that fd_ctrl
counts after enable (review case C2), which the plan's budgets predate. The whole run took 57
minutes against 30; that miss stands on the pending list as ci_time.

## Earlier run: commit 547a715, eight runs at once

The same design and benches, with `signoff run signoff/droop.toml` at its default of one run a
core. SIGNOFF OPEN, exit 0, 41 min 3 s of wall time, 17297 s of user and 117 s of system CPU.
It printed the same figures as the final run, value for value (spec/values.csv of both runs
compared line by line).

| Bench | Runs | Longest run, wall (s) | Largest CPU of one run (s) | CPU of all runs (s) |
|---|---|---|---|---|
| decide | 3 | 1147 | 1139 | 3227 |
| delay | 3 | 45 | 45 | 105 |
| disabled | 1 | 482 | 479 | 479 |
| kickback | 3 | 11 | 12 | 29 |
| noise | 3 | 4 | 4 | 10 |
| offset | 30 | 51 | 52 | 934 |
| power | 1 | 1333 | 1331 | 1331 |
| threshold | 3 | 1463 | 1454 | 4275 |
| trim | 30 | 47 | 47 | 903 |
| trimlaw | 3 | 191 | 189 | 533 |
| wake | 6 | 1005 | 1001 | 5483 |

The wake runs were still in their last second of sampling when the sign-off ended, so their
wall time here ends at the last sample. A second run at eight at once, on commit 7ca4f80,
which only added -v, was stopped after its threshold run at ss_cold had taken 1664 s,
nearly 28 of its 30 minutes; CI then went to four runs at once, which costs more wall time but
brings each run's time down (threshold 1068 s, decide 788 s).
