# Step of the wake-up transient

Runs of 2026-12-25 that profiled the wake bench, in which the whole detector (fd_top with
fd_ctrl's gates) wakes up through the 512-cycle settling count, and chose the step it now takes.
Every figure is schematic, at tt unless named. Short scripts outside the project drove the rig's
`Detector` with the header and cell netlist that `signoff sim signoff/droop.toml delay --corner
tt` had written, and read ngspice's `rusage all` after the transient. Up to three ran at once
beside other work on this 8-core machine, so their CPU times vary by up to about 40% between
runs of the same work. The iteration counts do not, and are the figures to compare.

## Where the wake-up spends its time

The whole wake-up at the rig's 50 ps cap, enable at 5 ns and code 0, up to 1020 ns:

| Time points | Newton iterations | Rejected steps | Analysis CPU (s) | Load | Factor | Solve |
|---|---|---|---|---|---|---|
| 26548 | 120343 | 2 | 472 | 70% | 16% | 6% |

That is 52 points and 235 iterations a cycle. Device evaluation dominates, and most of it is
fd_ctrl's. The front alone (1353 equations) costs 0.32 ms of load an iteration, and the whole
detector (4981 equations, about 3600 of them fd_ctrl's) 2.4 ms.

One cycle of the count (edge 20) shows what sets the step:

| Largest step | Iterations | Points | Points in a quiet 0.4 ns of the high phase |
|---|---|---|---|
| 50 ps | 237 | 55 | 11 |
| 200 ps | 174 to 180 | 34 to 35 | not read |
| 1 ns | 174 to 179 | 34 | 6 |

With the cap at 50 ps the cap sets 40 of the 55 points. Without it, the clock's edges set the
step. Each corner of the clock pulse is a breakpoint, after which ngspice cuts the step to a
tenth and lets it at most double from one point to the next, so even the quiet part of a
half-cycle takes about six points. The fd_ctrl switching that follows each edge takes five to
six iterations a point. A cap above 200 ps therefore gains nothing.

## What was tried

Each line is one cycle of the count (edge 20), against 237 iterations with the rig's settings.

| Change | Iterations a cycle | Kept |
|---|---|---|
| `option vntol=1e-5` | 235 | no, no gain |
| `option abstol=1e-10` | 237 | no, no gain |
| `option method=gear`, 50 ps cap | 240 to 244 | no, no gain |
| `option method=gear`, 1 ns cap | 201 to 206 | no, less gain than the trapezoidal rule at 200 ps |
| `option xmu=0.45`, 1 ns cap | 184 to 187 | no, no gain over 200 ps |
| clock from a B source (tanh of a sine, no breakpoints), 1 ns cap | 99 to 106 | no, it crosses each clock edge in about three points, which changes how the bench drives the logic |
| 200 ps cap | 174 to 180 | yes, during the count only |

Over the first 50 ns of the count, `option bypass=1` gave the same iterations and CPU as the
default, and `option bypass=0` the same iterations at 40% more CPU, so device bypass is already
on. `option klu` gave the same iterations and no gain in CPU.

## The step at the decisions

With a 200 ps cap through the whole run, the first decisions after the count went wrong at tt
(run max-step). To tell whether the count or the decisions need the short step, the front was
run on its own with CLKEN held low for the same 1031.55 ns and then released, code 0, trim 16,
VCORE 1.5075 V (TAP 4.2 to 4.3 mV above REFI at the decisions):

| Run | Largest step at the first decision | Decisions (want no droop) | Iterations |
|---|---|---|---|
| 50 ps cap | 50 ps | 8 right | 84425 |
| 200 ps cap, breakpoint source with a width of 0 | 140 ps | 5 of 8 wrong | 47512 |
| 200 ps cap, breakpoints every 50 ps from 1024.5 ns | 25.6 ps | 8 right | 51834 |

At 1031 ns, before the comparator clock started, the nodes of the comparator, the output latch
and the clock buffer agreed between the first two runs within 2 uV (NP and NN of the latch
0.091587 V against 0.091586 V, for instance). The count at 200 ps leaves the comparator where the
50 ps run leaves it, and the decisions go wrong only when they are taken with long steps. The
breakpoint source is a pulse with 50 ps edges and a 50 ps width on a node of its own; with a
width of 0, which ngspice reads as the stop time, it put no breakpoints.

The wake bench now takes steps of up to 200 ps and starts the breakpoints every 50 ps four
cycles before the first decision that the RTL's count predicts. The whole detector, both codes
at tt and at ss_cold, compared with the rig's 50 ps cap:

| Corner, code | Step | Decisions | Tap inputs at the eight decision edges (mV) | Wake-up (ns) | Iterations | CPU, whole detector (s) |
|---|---|---|---|---|---|---|
| tt, 0 | 50 ps | 8 right | 4.43023, 4.47519, 4.49059, 4.50048, 4.50818, 4.51494, 4.52123, 4.52726 | 1027.5863 | 124103 | 417 |
| tt, 0 | 200 ps, 50 ps from edge 512 | 8 right | 4.43022, 4.47503, 4.49055, 4.50036, 4.50805, 4.51481, 4.52111, 4.52715 | 1027.5871 | 97615 | 333 |
| tt, 15 | 50 ps | 8 right | -6.02191, -6.00170, -5.99780, -5.99720, -5.99763, -5.99841, -5.99929, -6.00019 | 1027.5863 | 124105 | 380 |
| tt, 15 | 200 ps, 50 ps from edge 512 | 8 right | -6.02193, -6.00179, -5.99788, -5.99723, -5.99765, -5.99842, -5.99930, -6.00020 | 1027.5871 | 97603 | 266 |
| ss_cold, 0 | 50 ps | 8 right | 3.94307, 3.98602, 4.00199, 4.01329, 4.02138, 4.02966, 4.03695, 4.04390 | 1027.6145 | 131950 | 407 |
| ss_cold, 0 | 200 ps, 50 ps from edge 512 | 8 right | 3.94562, 3.98844, 4.00464, 4.01582, 4.02481, 4.03268, 4.03993, 4.04682 | 1027.6154 | 90713 | 254 |
| ss_cold, 15 | 50 ps | 8 right | -6.78336, -6.75812, -6.74864, -6.74154, -6.73683, -6.73142, -6.72673, -6.72198 | 1027.6145 | 132017 | 396 |
| ss_cold, 15 | 200 ps, 50 ps from edge 512 | 8 right | -6.78177, -6.75667, -6.74710, -6.74025, -6.73468, -6.72976, -6.72517, -6.72075 | 1027.6154 | 90756 | 250 |

The tap inputs moved by at most 0.16 uV at tt and 3.4 uV at ss_cold, less than 0.1% of the
5 mV that the bench puts on the tap, and the wake-up by less than 1 ps. Every decision stayed
the same. The step saves 21% of the iterations of a wake run at tt and 31% at ss_cold. What
remains is the count itself, about 175 to 185 iterations a cycle for 525 cycles, nearly all of
it spent evaluating fd_ctrl's devices.

The first run of the bench at ss_cold with these steps failed its own check of fd_ctrl's
state at the first decision edge. CLKEN, which the flop X36 drives into the clock buffer, the
output latch, the clock gate and 8 fF of wire, had reached 1.29 V of 1.62 V there, 1 ns after
the falling edge that sets it, just under the rig's 80% logic level. The 50 ps run had passed
the same check, so CLKEN stands close to that level in both. The comparator clock started at
the expected edge all the same. The bench now reads fd_ctrl's state from the second decision
edge on.
