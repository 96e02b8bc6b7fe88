# Step cap of the whole-detector transient

Run on 2026-12-25 to choose the largest step of the transient in which the whole detector
(fd_top with fd_ctrl's gates) wakes up. The wake-up lasts 512 cycles of the settling count, and
before this run the threshold bench timed out after 20 minutes at ss_cold and at ff_hot.

A short script outside the project built the rig's `Detector("wake", whole=True)` with one
step cap, set VCORE to 1.5 V, ran `wake()` (enable at 5 ns, up to the ninth edge after CLKEN)
and then four decisions at +5, -5, +5 and -5 mV from the measured ratio, at trim code 0
(untrimmed, so all four decisions were droops). The header and cell netlist were those that
`signoff sim signoff/droop.toml threshold --corner ss_cold` had written. The three runs ran at
the same time, beside two others, on the 8 cores of this machine (schematic, ss_cold).

| Step cap | Wake-up (s, wall) | Time points | Tap ratio | Tap inputs of the four decisions (mV) |
|---|---|---|---|---|
| 50 ps (the rig's default) | 873.9 | 27739 | 0.5996997 | 4.68579, -5.21421, 4.66180, -5.20519 |
| 200 ps | 540.5 | 15002 | 0.5997026 | 4.68238, -5.21852, 4.65839, -5.20947 |
| 1 ns | 558.8 | 14424 | 0.5997012 | 4.68244, -5.21845, 4.65862, -5.20936 |

From 50 ps to 200 ps the tap inputs moved by at most 4.3 uV and the ratio by 5 ppm, while the
wake-up ran 1.6 times faster. Above 200 ps the truncation error, not the cap, set the step.

The 200 ps cap was then tried in the whole-detector rig (decide bench, and the whole part of
the threshold bench, which then still held the wake-up checks), with
`signoff sim signoff/droop.toml BENCH --corner CORNER -j 1 --out FOLDER`, six runs at once:

| Run (200 ps cap) | Printed |
|---|---|
| decide tt | wrong_decisions=8, tap_reached_mv=2.3668, trim_code=17, residual_mv=-1.7222; function_tt and decisions missed |
| decide ss_cold | wrong_decisions=0, tap_reached_mv=1.9868, trim_code=17, residual_mv=0.085283 |
| decide ff_hot | wrong_decisions=0, tap_reached_mv=2.6069, trim_code=16, residual_mv=1.6926 |
| threshold tt | trip_error_mv=1.6475, wake_errors=5, wake_ns=1027.6; wake_decisions missed |
| threshold ss_cold | trip_error_mv=1.3374, wake_errors=0, wake_ns=1027.6 |

With the 50 ps cap the decide bench made no wrong decision at tt, ss_cold and ff_hot, and the
wake bench none at any corner (run corners, and the CI run named in the README). The four decisions of the wake-up table above were all far from
the trip (trim code 0), so they could not show the fault. The likely cause, not isolated by a
run, is that near the trip the comparator resolves a few millivolts on nodes that swing by a
volt, and a long step lets the integration error reach the size of that differential.
The cap went back to 50 ps for every bench. A later run (wake-step) isolated the cause. A count
taken at 200 ps leaves the comparator within 2 uV of the 50 ps run, and only decisions taken
with steps longer than 50 ps go wrong.
The wall time was won instead by moving the wake-up checks out of the threshold bench into a
wake bench of their own, which runs once for each of its two codes, in parallel with the rest.

The KLU solver (`.option klu`) was tried on the same day with the kickback and delay benches at
tt. Both printed the same figures as without it, to every digit (kickback 3.8761 mV, delay
482.64 ps). The kickback bench took 14.6 s with it and 17.1 s without, on a machine whose load
changed between the runs, which shows no clear gain, so KLU is not used.
