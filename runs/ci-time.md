# CPU and wall time of the benches in CI

Each run below is `.ci/run` on a clean clone with an empty HOME
(`rm -rf ../ci-clone && git clone -q . ../ci-clone && cd ../ci-clone && HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run`),
with nothing else running on this 8-core machine but

    python3 tools/run_times.py sample times.csv PID_OF_CI
    python3 tools/run_times.py table times.csv

which read /proc once a second and wrote the tables below (generated; the figures are seconds,
and a run may lose up to a second of CPU at its end). A bench runs once for each corner and
sample of its rows, so decide, threshold, delay, trimlaw, kickback, noise and por run three
times, wake seven (two codes from EN at three corners and the power-up at tt), offset and trim
thirty, and power and disabled once.
The plan's budget is the CPU per run in the table of Fogbank-Droop architecture, section
Verification, and a whole run within 30 minutes on 8 cores.

## CI run after the review of the kickback change: commit 299ad76

`.ci/run` on a clean clone of commit 299ad76, which from accce61 changes a comment of the
kickback deck, the documents and the records, with an empty HOME, on 2026-12-30 on the same
machine as the run on accce61: SIGNOFF OPEN for both configurations with exit 0, the same four
rows failing on the pending list, all four faults caught, and the same figures line of
signoff/droop.toml as that run, value for value; core_decision was again 501.83 ps (the core's
own figures line of the run on accce61 was not kept). Wall time 33 min 8 s, over the 30 minutes of the budget, user CPU 12557 s and system CPU
149 s for the whole script.

| Bench | Runs | Longest run, wall (s) | Largest CPU of one run (s) | CPU of all runs (s) |
|---|---|---|---|---|
| core | 3 | 4 | 4 | 13 |
| decide | 3 | 221 | 220 | 649 |
| delay | 6 | 37 | 37 | 184 |
| disabled | 1 | 382 | 375 | 375 |
| divider | 28 | 0 | 1 | 10 |
| flow | 1 | 123 | 107 | 107 |
| kickback | 3 | 26 | 27 | 71 |
| latch | 3 | 7 | 7 | 20 |
| logic | 2 | 0 | 0 | 1 |
| metastable | 3 | 358 | 359 | 805 |
| model | 6 | 88 | 87 | 386 |
| noise | 3 | 4 | 5 | 12 |
| offset | 30 | 39 | 39 | 899 |
| por | 3 | 30 | 29 | 84 |
| power | 1 | 142 | 142 | 142 |
| threshold | 3 | 606 | 602 | 1751 |
| trim | 30 | 43 | 43 | 852 |
| trimlaw | 3 | 273 | 269 | 761 |
| wake | 7 | 931 | 925 | 5366 |

The benches took 12488 s of CPU in all, 5288 s over the 7200 s budget; on 2 cores this CPU
would take about 104 minutes, inside the 120 minutes of a CI run there. The row ci_time on the
pending list holds the miss.

## CI run with the kickback row at VCORE 1.98 V: commit accce61

`.ci/run` on a clean clone of commit accce61, which adds a second run to the kickback deck
(VCORE held at 1.98 V) and its row kickback_high_rail, with the circuit unchanged, with an empty
HOME, on 2026-12-30 on a new machine of the same kind (8 cores, Intel Xeon, 2.00 GHz): SIGNOFF
OPEN for both configurations with exit 0, the three rows failing before and kickback_high_rail
(6.441 mV at ff_hot) failing, all four on the pending list, all four faults caught, and every
other value of the figures line equal, to the digits that the README gives, to the run on
e1f200a. Wall time 32 min 34 s, over the 30 minutes of the budget,
user CPU 12226 s and system CPU 147 s for the whole script.

| Bench | Runs | Longest run, wall (s) | Largest CPU of one run (s) | CPU of all runs (s) |
|---|---|---|---|---|
| core | 3 | 5 | 6 | 14 |
| decide | 3 | 224 | 223 | 648 |
| delay | 6 | 42 | 43 | 214 |
| disabled | 1 | 329 | 324 | 324 |
| divider | 26 | 0 | 1 | 15 |
| flow | 1 | 108 | 95 | 95 |
| kickback | 3 | 17 | 18 | 54 |
| latch | 3 | 5 | 6 | 17 |
| logic | 2 | 1 | 1 | 2 |
| metastable | 3 | 383 | 382 | 813 |
| model | 6 | 68 | 68 | 383 |
| noise | 3 | 4 | 5 | 11 |
| offset | 30 | 43 | 43 | 928 |
| por | 3 | 27 | 27 | 76 |
| power | 1 | 112 | 112 | 112 |
| threshold | 3 | 594 | 592 | 1749 |
| trim | 30 | 36 | 36 | 899 |
| trimlaw | 3 | 232 | 229 | 673 |
| wake | 7 | 932 | 926 | 5148 |

The benches took 12175 s of CPU in all, 4975 s over the 7200 s budget; on 2 cores this CPU
would take about 101 minutes, inside the 120 minutes of a CI run there. The kickback bench's
second run took its CPU from 34 to 54 s. The row ci_time on the pending list holds the miss.

## CI run after the review of that change: commit 8cd0041

`.ci/run` on a clean clone of commit 8cd0041, which from 29d7afa rewraps lines of the README and
of one failure note and rewords the row ci_time on the pending list, with an empty HOME, on
2026-12-27 on the same machine as the run on 29d7afa: SIGNOFF OPEN for both configurations with
exit 0, the same three rows failing on the pending list, all four faults caught, and the same
figures line, value for value. Wall time 32 min 29 s, over the 30 minutes of the budget, user
CPU 12416 s and system CPU 156 s for the whole script.

| Bench | Runs | Longest run, wall (s) | Largest CPU of one run (s) | CPU of all runs (s) |
|---|---|---|---|---|
| core | 3 | 2 | 3 | 9 |
| decide | 3 | 248 | 246 | 728 |
| delay | 6 | 27 | 28 | 147 |
| disabled | 1 | 390 | 386 | 386 |
| divider | 21 | 0 | 1 | 7 |
| flow | 1 | 84 | 61 | 61 |
| kickback | 3 | 13 | 14 | 34 |
| latch | 3 | 5 | 5 | 13 |
| logic | 2 | 1 | 1 | 2 |
| metastable | 3 | 321 | 316 | 631 |
| model | 6 | 59 | 58 | 310 |
| noise | 3 | 3 | 3 | 8 |
| offset | 30 | 28 | 29 | 715 |
| por | 3 | 22 | 22 | 64 |
| power | 1 | 135 | 135 | 135 |
| threshold | 3 | 607 | 602 | 1778 |
| trim | 30 | 27 | 27 | 700 |
| trimlaw | 3 | 201 | 198 | 571 |
| wake | 7 | 1096 | 1090 | 6064 |

The benches took 12363 s of CPU in all, 5163 s over the 7200 s budget; on 2 cores this CPU
would take about 103 minutes, inside the 120 minutes of a CI run there. The row ci_time on the
pending list holds the miss.

## CI run on the documents of issue 22: commit 29d7afa

`.ci/run` on a clean clone of commit 29d7afa, which changes only the README and the datasheet
from c880dc4, with an empty HOME, on 2026-12-27 on a new machine of the same kind (8 cores, AMD
EPYC, 2.45 GHz): SIGNOFF OPEN for both configurations with exit 0, the same three rows failing
on the pending list, all four faults caught, and the same figures line, value for value. Every
simulation took about half as much CPU again as in the run on c880dc4: wall time 32 min 51 s,
over the 30 minutes of the budget, user CPU 12058 s and system CPU 155 s for the whole script.
The sampler caught no run of the core bench, whose three runs take 2 to 3 s.

| Bench | Runs | Longest run, wall (s) | Largest CPU of one run (s) | CPU of all runs (s) |
|---|---|---|---|---|
| decide | 3 | 218 | 251 | 750 |
| delay | 4 | 29 | 29 | 98 |
| disabled | 1 | 348 | 343 | 343 |
| divider | 20 | 0 | 1 | 7 |
| flow | 1 | 83 | 62 | 62 |
| kickback | 3 | 10 | 10 | 29 |
| latch | 3 | 4 | 4 | 12 |
| logic | 2 | 0 | 1 | 1 |
| metastable | 3 | 324 | 319 | 640 |
| model | 6 | 51 | 51 | 296 |
| noise | 3 | 3 | 3 | 8 |
| offset | 30 | 30 | 31 | 697 |
| por | 3 | 19 | 20 | 58 |
| power | 1 | 112 | 112 | 112 |
| threshold | 3 | 588 | 620 | 1755 |
| trim | 30 | 28 | 29 | 641 |
| trimlaw | 3 | 184 | 183 | 543 |
| wake | 7 | 1113 | 1108 | 5910 |

The benches took 11962 s of CPU in all, 4762 s over the 7200 s budget; on 2 cores this CPU
would take about 100 minutes, inside the 120 minutes of a CI run there. The row ci_time on the
pending list holds the miss, now of the wall time too.

## CI run with the charger's substrate tap tied to VSS: commit c880dc4

`.ci/run` on a clean clone of commit c880dc4, which joins the substrate tap above the charger to
the substrate ring on metal3, with an empty HOME, on 2026-12-26: SIGNOFF OPEN for both
configurations with exit 0, the same three rows failing on the pending list and all four faults
caught. The wiring of the extracted core grew from 142.2 to 143.5 fF, none of it on XP, XN, CS,
QP or QN, and every figure that the documents give stayed the same at their rounding (threshold
2.6735 against 2.6728 mV, delay 769.06 against 769.05 ps, power 342.41 against 342.40 uW). Wall
time 20 min 51 s, user CPU 8099 s and system CPU 120 s for the whole script.

| Bench | Runs | Longest run, wall (s) | Largest CPU of one run (s) | CPU of all runs (s) |
|---|---|---|---|---|
| core | 3 | 2 | 3 | 7 |
| decide | 3 | 189 | 188 | 475 |
| delay | 6 | 22 | 22 | 115 |
| disabled | 1 | 196 | 194 | 194 |
| divider | 17 | 0 | 1 | 5 |
| flow | 1 | 73 | 57 | 57 |
| kickback | 3 | 6 | 7 | 16 |
| latch | 3 | 4 | 4 | 10 |
| logic | 2 | 1 | 1 | 1 |
| metastable | 3 | 251 | 249 | 504 |
| model | 6 | 44 | 44 | 209 |
| noise | 3 | 2 | 2 | 6 |
| offset | 30 | 22 | 23 | 521 |
| por | 3 | 21 | 21 | 58 |
| power | 1 | 51 | 51 | 51 |
| threshold | 3 | 437 | 435 | 1202 |
| trim | 30 | 19 | 19 | 475 |
| trimlaw | 3 | 136 | 135 | 369 |
| wake | 7 | 646 | 643 | 3760 |

The benches took 8035 s of CPU in all, 835 s over the 7200 s budget. Of the three runs of this
design today, on the same simulations, one came inside the budget (7005 s) and two did not
(8496 and 8035 s); the row ci_time on the pending list holds the miss. On 2 cores 8035 s would
take about 67 minutes, inside the 120 minutes of a CI run there.

## CI run on the records of that design: commit e4cb35d

`.ci/run` on a clean clone of commit e4cb35d, which holds the design of e1f200a with its
records, the README, the datasheet and one comment of ip/fd_preamp.sp changed, with an empty
HOME, on 2026-12-26: it ended as the run on e1f200a below, SIGNOFF OPEN for both
configurations with exit 0, the same three rows failing on the pending list, all four faults
caught, and the same figures line, value for value. Wall time 22 min 24 s, user CPU 8548 s and
system CPU 123 s for the whole script.

| Bench | Runs | Longest run, wall (s) | Largest CPU of one run (s) | CPU of all runs (s) |
|---|---|---|---|---|
| core | 3 | 2 | 3 | 8 |
| decide | 3 | 188 | 188 | 555 |
| delay | 6 | 21 | 21 | 108 |
| disabled | 1 | 218 | 216 | 216 |
| divider | 19 | 0 | 1 | 6 |
| flow | 1 | 75 | 58 | 58 |
| kickback | 3 | 6 | 7 | 16 |
| latch | 3 | 3 | 4 | 10 |
| logic | 2 | 0 | 1 | 1 |
| metastable | 3 | 264 | 263 | 574 |
| model | 6 | 42 | 42 | 206 |
| noise | 3 | 2 | 3 | 6 |
| offset | 30 | 24 | 25 | 553 |
| por | 3 | 18 | 18 | 49 |
| power | 1 | 90 | 90 | 90 |
| threshold | 3 | 432 | 429 | 1255 |
| trim | 30 | 20 | 21 | 462 |
| trimlaw | 3 | 146 | 145 | 421 |
| wake | 7 | 716 | 714 | 3902 |

The benches took 8496 s of CPU in all, 1296 s over the 7200 s budget, for the same simulations
that took 7005 s an hour before: most benches took 10 to 30% more CPU (threshold 1255 s
against 1074 s, wake 3902 s against 3104 s), power 50% more, model 2% more and por 9% less, so
the machine gave less CPU work per second than in that run. On 2 cores this CPU would take
about 71 minutes, inside the 120 minutes of a CI run there.

## CI run with the charge-sharing source precharge: commit e1f200a

`.ci/run` on a clean clone of commit e1f200a, in which the source precharge charges a reservoir
while CLKI is high and shares it onto CS while CLKI is low, with an empty HOME, on 2026-12-26:
it built the fd_ctrl netlist and the layout of fd_core, passed the 206 pytest cases, and ended
SIGNOFF OPEN for both configurations with exit 0, every failing row (trim_step,
latch_time_constant and core_decision) on the pending list, and all four planted faults caught.
Wall time 19 min 7 s, user CPU 7059 s and system CPU 111 s for the whole script.

| Bench | Runs | Longest run, wall (s) | Largest CPU of one run (s) | CPU of all runs (s) |
|---|---|---|---|---|
| core | 3 | 2 | 2 | 6 |
| decide | 3 | 174 | 174 | 484 |
| delay | 6 | 18 | 19 | 98 |
| disabled | 1 | 168 | 164 | 164 |
| divider | 17 | 0 | 1 | 4 |
| flow | 1 | 68 | 49 | 49 |
| kickback | 3 | 4 | 5 | 13 |
| latch | 3 | 2 | 3 | 7 |
| logic | 2 | 0 | 0 | 0 |
| metastable | 3 | 228 | 226 | 461 |
| model | 6 | 44 | 43 | 202 |
| noise | 3 | 1 | 2 | 4 |
| offset | 30 | 22 | 23 | 511 |
| por | 3 | 19 | 20 | 54 |
| power | 1 | 60 | 60 | 60 |
| threshold | 3 | 388 | 386 | 1074 |
| trim | 30 | 18 | 19 | 371 |
| trimlaw | 3 | 118 | 118 | 339 |
| wake | 7 | 591 | 591 | 3104 |

The benches took 7005 s of CPU in all, 195 s inside the 7200 s budget; on 2 cores this CPU
would take about 58 minutes, inside the 120 minutes of a CI run there. The kickback deck now
reads a third window, the first five edges, at no visible cost (13 s for its three runs).

## CI run with the rig on KLU: commit 3dc8f78

`.ci/run` on a clean clone of commit 3dc8f78, which moves the command benches' rig onto
ngspice's KLU solver, with an empty HOME, on 2026-12-26: it ended as the run on commit 00ae2f2
below, SIGNOFF OPEN for both configurations with exit 0, all four faults caught, and printed
the same figures line, value for value. Wall time 21 min 34 s, user CPU 7834 s and system CPU
115 s for the whole script.

| Bench | Runs | Longest run, wall (s) | Largest CPU of one run (s) | CPU of all runs (s) |
|---|---|---|---|---|
| core | 3 | 2 | 2 | 7 |
| decide | 3 | 152 | 151 | 438 |
| delay | 6 | 21 | 22 | 93 |
| disabled | 1 | 208 | 205 | 205 |
| divider | 17 | 0 | 1 | 5 |
| flow | 1 | 66 | 49 | 49 |
| kickback | 3 | 7 | 8 | 23 |
| latch | 3 | 3 | 4 | 8 |
| logic | 2 | 0 | 1 | 1 |
| metastable | 3 | 241 | 241 | 475 |
| model | 6 | 36 | 37 | 210 |
| noise | 3 | 1 | 2 | 4 |
| offset | 30 | 21 | 21 | 473 |
| por | 3 | 17 | 17 | 45 |
| power | 1 | 73 | 73 | 73 |
| threshold | 3 | 382 | 380 | 1101 |
| trim | 30 | 17 | 18 | 413 |
| trimlaw | 3 | 132 | 131 | 352 |
| wake | 7 | 729 | 722 | 3808 |

The benches took 7783 s of CPU in all, 583 s over the 7200 s budget. KLU took a wake-up from
EN at tt from 461 s to 383 s of CPU when each ran alone, but in this run the decks that
signoff runs itself, which KLU does not touch, took much more than an hour before: disabled
205 s against 142 s, power 73 against 51, kickback 23 against 13. The machine gave less per
second again, and no run today came inside the budget: 7822, 7362 and 7783 s. On 2 cores this
CPU would take about 65 minutes, inside the 120 minutes of a CI run there.

## CI run with the power-on reset: commit 00ae2f2

`.ci/run` on a clean clone of commit 00ae2f2 with an empty HOME, on 2026-12-26: it built the
fd_ctrl netlist and the layout of fd_core, passed the 206 pytest cases, and ended SIGNOFF OPEN
for both configurations (core.toml, then droop.toml) with exit 0, every failing row on the
pending list, and all four planted faults caught (trim_unit_wrong_bit by LVS, ctrl_settle_early
by logic_bench with 334 failed checks, srlatch_pullup_length by delay at 857.6 ps at ss_cold,
clkbuf_driver_width by model_clock at 167.5 ps at ss_cold). Wall time 18 min 56 s, user CPU
7419 s and system CPU 102 s for the whole script, with `signoff run -j 8`. This is the run that
the README's table of results and the datasheet name.

| Bench | Runs | Longest run, wall (s) | Largest CPU of one run (s) | CPU of all runs (s) |
|---|---|---|---|---|
| core | 3 | 1 | 1 | 3 |
| decide | 3 | 132 | 132 | 389 |
| delay | 6 | 15 | 15 | 86 |
| disabled | 1 | 144 | 142 | 142 |
| divider | 13 | 0 | 0 | 2 |
| flow | 1 | 58 | 42 | 42 |
| kickback | 3 | 4 | 5 | 13 |
| latch | 3 | 3 | 3 | 8 |
| logic | 2 | 0 | 0 | 1 |
| metastable | 3 | 250 | 248 | 473 |
| model | 6 | 33 | 33 | 183 |
| noise | 3 | 1 | 1 | 3 |
| offset | 30 | 15 | 15 | 419 |
| por | 3 | 15 | 15 | 43 |
| power | 1 | 52 | 51 | 51 |
| threshold | 3 | 320 | 319 | 937 |
| trim | 30 | 16 | 17 | 399 |
| trimlaw | 3 | 109 | 108 | 320 |
| wake | 7 | 658 | 655 | 3848 |

The benches took 7362 s of CPU in all, 162 s over the 7200 s budget. The wake bench's power-up
case took 655 s of it and the por bench 43 s. fd_por also costs the whole-detector benches time:
one wake-up from EN at tt, run alone, took 461 s with fd_por and 386 s on commit 39c4517 without
it, with the same number of time points (a 120 ns piece of the same deck took 1823 accepted
time points either way). The benches that this work left alone ran slower than in the run on
commit 2320551 below as well: offset 419 s against 329 s, trim 399 against 314, trimlaw 320
against 230, metastable 473 against 310, model 183 against 135, so the machine gave less per
second than it did then. On 2 cores the same CPU would take about 62 minutes, inside the
120 minutes of a CI run there, but the budget of 120 minutes of bench CPU is missed by 2%.

An earlier run the same day, on commit f798e88 with the power-up case on a 1 us ramp, ended the
same way with the same figures but for the power-up case's, in 23 min 8 s and 7876 s of user
CPU for the script; its benches took 7822 s, the power-up case 834 s of it. The power-up case
now runs on a 0.25 us ramp in CI (run power-up).

## CI run with the model, the logic and all four faults: commit 2320551

`.ci/run` on a clean clone of commit 2320551 with an empty HOME, on 2026-12-26: it built the
fd_ctrl netlist and the layout of fd_core, passed the 206 pytest cases, and ended SIGNOFF OPEN
for both configurations (core.toml, then droop.toml) with exit 0, every failing row on the
pending list, and all four planted faults caught (trim_unit_wrong_bit by LVS, ctrl_settle_early
by logic_bench with 284 failed checks, srlatch_pullup_length by delay at 857.6 ps at ss_cold,
clkbuf_driver_width by model_clock at 167.5 ps at ss_cold). Wall time 12 min 44 s, user CPU
4996 s and system CPU 98 s for the whole script (`/usr/bin/time -v`), with `signoff run -j 8`.
This is the run that the README's table of results and the datasheet name. An earlier run, on
commit 1ff5b2c (the same design, in which the two faults of this issue crashed their benches,
so that neither counted as caught; both were made milder after it), printed the same figures
of every row, value for value, in 16 min 2 s and 6411 s of user CPU; its benches
took 6343 s, the wake runs 2750 s of it, on the same decks.
A later run, on a clean clone of commit 1e14a36, which changes only records, docs and the
datasheet plots, ended the same way with the same figures (the figures lines of both runs
compared) and all four faults caught, in 10 min 40 s and 4301 s of user CPU for the script;
its benches took 4245 s, the wake runs 1837 s of it (sampled as below). The table is the run
on commit 2320551.

| Bench | Runs | Longest run, wall (s) | Largest CPU of one run (s) | CPU of all runs (s) |
|---|---|---|---|---|
| core | 3 | 1 | 1 | 3 |
| decide | 3 | 128 | 128 | 354 |
| delay | 6 | 11 | 12 | 63 |
| disabled | 1 | 117 | 114 | 114 |
| divider | 14 | 0 | 1 | 3 |
| flow | 1 | 52 | 33 | 33 |
| kickback | 3 | 6 | 4 | 11 |
| latch | 3 | 2 | 2 | 5 |
| metastable | 3 | 155 | 154 | 310 |
| model | 6 | 24 | 24 | 135 |
| noise | 3 | 1 | 1 | 3 |
| offset | 30 | 12 | 12 | 329 |
| power | 1 | 41 | 40 | 40 |
| threshold | 3 | 320 | 310 | 914 |
| trim | 30 | 17 | 12 | 314 |
| trimlaw | 3 | 82 | 77 | 230 |
| wake | 6 | 369 | 365 | 2104 |

The benches took 4965 s of CPU in all, against the 7200 s for everything, which leaves about
2200 s; the earlier run's 6343 s left about 860 s. The logic bench ends within the sampler's
second and is not counted. Model and delay run six times because a planted fault reruns each
at every corner. The flow's CPU is OpenROAD's and Yosys's under the bench. The wake bench
took 2104 s, inside the 2520 s of its budget in the section Budget for the whole CI below. On
2 cores the same CPU would take at least 42 minutes, inside the 120 minutes of a CI run there.

## CI run with the drawn core: commit 45d7f58

`.ci/run` on a clean clone of commit 45d7f58 with an empty HOME, on 2026-12-26: it built the
fd_ctrl netlist and the layout of fd_core, passed the 96 pytest cases, and ended SIGNOFF OPEN
for both configurations (core.toml, then droop.toml) with exit 0, every failing item on the
pending list. Both planted faults were caught. Wall time 14 min 32 s, user CPU 5508 s and
system CPU 74 s for the whole script (`/usr/bin/time -v`), with `signoff run -j 8`. Every bench
that holds fd_core simulated its extraction. The README's table of results named this run
until the model's issue. A second run, on a clean clone of commit 25e9189, which changes only records and docs,
ended the same way with the same figures in 11 min 25 s and 4323 s of user CPU, with less else
running on the machine. A third, on commit 5850a69 (a netlist comment and records since),
ended the same way with the same figures in 13 min 11 s, 4987 s of user CPU for the script and
4935 s in the benches, the wake bench 2574 s of it (sampled as below). The table below is the
first run's.

| Bench | Runs | Longest run, wall (s) | Largest CPU of one run (s) | CPU of all runs (s) |
|---|---|---|---|---|
| core | 3 | 1 | 2 | 5 |
| decide | 3 | 163 | 162 | 480 |
| delay | 6 | 15 | 15 | 79 |
| disabled | 1 | 138 | 138 | 138 |
| divider | 14 | 0 | 0 | 4 |
| kickback | 3 | 3 | 4 | 10 |
| latch | 3 | 4 | 4 | 10 |
| noise | 3 | 1 | 2 | 4 |
| offset | 30 | 18 | 18 | 401 |
| power | 1 | 39 | 40 | 40 |
| threshold | 3 | 321 | 320 | 926 |
| trim | 30 | 16 | 16 | 361 |
| trimlaw | 3 | 109 | 109 | 308 |
| wake | 6 | 507 | 507 | 2703 |

The benches took 5469 s of CPU in all, against the 7200 s for everything; delay runs six times
because the planted SR latch fault reruns it at every corner. The divider bench runs thirty
times, but most of its runs end within the sampler's second and are not counted. The wake bench
took 2703 s, more than the 2520 s of its budget below, and is the one to watch. Against the
budget per bench the others are inside it, and the whole run is inside 30 minutes on 8 cores.
On 2 cores the same CPU would take at least 46 minutes. The model, the logic
bench and flow and two more planted faults are still to come, and the budget below leaves them
about 1700 s.

## Single benches with the running-state start

Since commit ecf3aaa the decide, threshold and power benches start the whole detector in its
running state, so only the wake bench simulates the 512-cycle count. The disabled bench reads
two 150 ns transients instead of two of 300 ns, and the wake bench takes steps of up to 200 ps
during the count and of at most 50 ps from four cycles before the first decision (run
wake-step). No CI run has been made since, so the runs below are single benches outside CI,
each

    /usr/bin/time -v signoff sim signoff/droop.toml BENCH --corner CORNER -j 1 --out FOLDER

on the benches of commit fe30079 (wake with `-j 2`, its two codes at once, but `-j 1` at
ff_hot), up to three simulations at once beside other work on this 8-core machine. Runs made
before that commit used the same code for their bench, except that the wake run at tt also read
fd_ctrl's state at the first decision edge. Two runs of the same work can
differ by up to about 40% in CPU there (run wake-step). The CPU before is that of the same bench
and corner in run corners, which was also made several at once. Every figure is schematic.

| Bench | Corner | CPU before (s) | CPU after (s) | Wall after (min:s) |
|---|---|---|---|---|
| decide | tt | 741 | 84 | 1:24 |
| decide | ss_cold | 1120 | 99 | 1:40 |
| decide | ff_hot | 1075 | 115 | 1:56 |
| threshold | tt | 1329 | 261 | 4:23 |
| threshold | ss_cold | 1364 | 245 | 4:09 |
| threshold | ff_hot | 955 | 258 | 4:23 |
| power | tt | 1003 | 54 | 0:54 |
| disabled | ff_hot | 393 | 135 | 2:16 |
| wake, two codes | tt | 2318 | 716 | 6:26 |
| wake, two codes | ss_cold | 2100 | 587 | 5:00 |
| wake, two codes, one after the other | ff_hot | 1924 | 606 | 10:09 |

The dearest corner of each bench after the change is ff_hot for decide (115 s), tt for
threshold (261 s) and for wake (716 s for its two codes), and the only corner of its rows for power (tt) and disabled
(ff_hot). The decide and threshold benches now cost about the same at every corner.

### Figures before and after

Before is run corners, after the runs above. The decisions, trim codes and wake-up times are
the same, and the wake bench's first tap inputs moved by at most 2.6 uV. The decide bench's trim search now starts from the settled operating point rather
than from the tap as the count left it, which moved its residual offset by up to 0.1 mV and the
tap input it reached by up to 0.2 mV. The threshold bench's DC trips are the front's, as
before, and its fast-step error moved by up to 0.025 mV.

| Bench, corner | Figure | Before | After |
|---|---|---|---|
| decide, tt | wrong_decisions | 0 | 0 |
| decide, tt | tap_reached_mv, residual_mv, trim_code | 2.3367, 0.038535, 16 | 2.3859, 0.11575, 16 |
| decide, ss_cold | wrong_decisions | 0 | 0 |
| decide, ss_cold | tap_reached_mv, residual_mv, trim_code | 1.9869, 0.033948, 16 | 1.8268, 0.092623, 16 |
| decide, ff_hot | wrong_decisions | 0 | 0 |
| decide, ff_hot | tap_reached_mv, residual_mv, trim_code | 2.5961, 0.33834, 16 | 2.7987, 0.23442, 16 |
| threshold, tt | trip_error_mv | 1.6499 | 1.649 |
| threshold, tt | fast_step_tap_mv, fast_error_code0_mv, fast_error_code15_mv | 0.85923, 1.4725, -1.6499 | 0.86405, 1.4805, -1.649 |
| threshold, ss_cold | trip_error_mv | 1.3811 | 1.4057 |
| threshold, ss_cold | fast_step_tap_mv, fast_error_code0_mv, fast_error_code15_mv | 0.85933, 1.3811, -0.71671 | 0.87414, 1.4057, -0.71147 |
| threshold, ff_hot | trip_error_mv | 2.5048 | 2.505 |
| threshold, ff_hot | fast_step_tap_mv, fast_error_code0_mv, fast_error_code15_mv | 0.85424, 1.9191, -2.5048 | 0.85276, 1.9167, -2.505 |
| power, tt | power_uw | 263.08 | 263.04 |
| disabled, ff_hot | idd_ua, idd_lowvdd_ua | 0.12272, 0.090292 | 0.1231, 0.090732 |
| wake, tt | wake_errors, first_input_mv, code 0 and code 15 | 0, 4.3568; 0, 5.4296 | 0, 4.3568; 0, 5.4296 |
| wake, ss_cold | wake_errors, first_input_mv, code 0 and code 15 | 0, 3.9266; 0, 6.3178 | 0, 3.9292; 0, 6.3166 |
| wake, ff_hot | wake_errors, first_input_mv, code 0 and code 15 | 0, 4.289; 0, 5.149 | 0, 4.2902; 0, 5.1473 |

The power bench reads edges 10 to 30 of its running start. Read over edges 30 to 50 of the same
run it gave 263.07 uW, and before, over edges 545 to 565 after the count, 263.08 uW.

### Disabled bench: length of the transient

The disabled bench starts from the operating point with the clock low. Nodes that the running
clock pumps then settle through leakage, so the current falls for about 150 ns. One run of the
bench at ff_hot, with its two transients of 300 ns read over many windows (a copy of the deck
with extra measures, 288 s of CPU), gave in uA:

| Window (ns) | 10 to 30 | 40 to 60 | 80 to 100 | 100 to 150 | 150 to 200 | 200 to 300 |
|---|---|---|---|---|---|---|
| idd_ua | 0.13027 | 0.12452 | 0.12326 | 0.12301 | 0.12278 | 0.12272 |
| idd_lowvdd_ua | 0.098436 | 0.092274 | 0.090899 | 0.090661 | 0.090388 | 0.090292 |

The window of 100 to 150 ns is within 0.24% and 0.41% of the 300 ns figures, so the bench now
stops at 150 ns and reads from 100 ns. Its own run read 0.1231 and 0.090732 uA, 0.31% and 0.49%
above the 300 ns figures, and took 135 s against 288 s.

### Budget for the whole CI

The budget is 7200 s of bench CPU for everything and 30 minutes on 8 cores. The CPU per run
below is the dearest single run above for the changed benches, and the CI run of commit
ecf3aaa for the others, which have not changed.

| Bench | Runs | CPU of one run (s) | Budget per run (s) | Budget, all runs (s) |
|---|---|---|---|---|
| decide | 3 | 115 | 150 | 450 |
| threshold | 3 | 261 | 300 | 900 |
| wake | 6 | 358 | 420 | 2520 |
| power | 1 | 54 | 90 | 90 |
| disabled | 1 | 135 | 180 | 180 |
| delay | 3 | 18 | 30 | 90 |
| offset | 30 | 24 | 25 | 750 |
| trim | 30 | 19 | 20 | 600 |
| trimlaw | 3 | 140 | 150 | 450 |
| kickback | 3 | 6 | 10 | 30 |
| noise | 3 | 2 | 5 | 15 |
| benches that exist now | | | | 6075 |
| model, three corners at the plan's 2 minutes | 3 | | 120 | 360 |
| logic bench and flow, the plan's 4 minutes | 1 | | 240 | 240 |
| four planted faults, each a short bench rerun at three corners | 12 | | 30 | 360 |
| margin for the extracted core | | | | 165 |
| all | | | | 7200 |

The benches that exist now take 4668 s in the runs above and the CI run, 1909 s of it in the
six wake runs. Shared over the four runs at once that CI allows, that would be about 20
minutes before the tail of the last run, an estimate that only a CI run can confirm. It is more
than half of the 7200 s, against the aim of well under half,
and it leaves about 165 s for the extracted core, which will raise the cost of every bench that
simulates fd_core. The wake bench's count is now all fd_ctrl's switching at about 185 Newton
iterations a cycle (run wake-step), so the next savings must come from elsewhere: the searches
of the offset and trim benches, which run sixty times, and the threshold bench's whole-detector
part, which steps six codes on one transient with 20 cycles after each code change. Each deck
of the whole detector also spends about 13 s expanding and parsing fd_ctrl's cells before its
operating point, against about 1.3 s for the front.

## Final run: commit ecf3aaa, at most four runs at once

`.ci/run` ended with SIGNOFF OPEN and exit 0 after 56 min 55 s of wall time, 12907 s of user
and 75 s of system CPU (`/usr/bin/time -v`). Every failing item was on the pending list, and
function_tt passed with 0 wrong decisions at tt. The README's table of results named this run
before the core was drawn.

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
