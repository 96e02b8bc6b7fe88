# Fogbank-Droop

Fogbank-Droop is a clocked supply-droop detector for the core rail of a processor, on SKY130.
Once per clock it samples VCORE through a compensated divider and tells whether the rail has
fallen below a programmed trip point, so that clock-gating logic can react within a cycle. It
runs at 500 MS/s from one supply of 1.62 to 1.98 V, and its comparator needs a single clock:
an NMOS integrating preamplifier drives the gates of a PMOS-input latch directly, so the falling
preamplifier outputs start regeneration and, while they are high, hold the latch in reset.

```
          VCORE                             VREF (0.9 V)
            |                                 |
 +----------+-------------------+          Rref 45k
 | fd_divider                   |             |
 | enable switch at the top     |   TAP      REFI --- Cref 4.2 pF
 | res_high_po string, 16 taps  +------+      |
 | Ct, Cb bank tracking THR     |      |      |
 | lvt tap gates, TAP hold      |    +-v------v-+
 +---^--------^--------^--------+    | fd_core  |<-- TRIM[4:0]
     |SEL     |DIVEN   |CB           | preamp   |
     |[15:0]  |        |[3:0]        | trim     |
 +---+--------+--------+---+         | latch    |
 | fd_ctrl (SystemVerilog) |         +--+----+--+
 | sync, settle count,     |         QP |    | QN
 | decode, CLKEN           |         +--v----v--+
 +--^-----^-----^------+---+         |fd_srlatch+--> DROOP
   THR    EN    |PORB  |CLKEN        +----^-----+
          +-----+---+  +------------------+
 VREF --->| fd_por  |  3/5 VDD against VREF
          +---------+
 CLK --+--[fd_clkbuf: CLKEN sampler, NAND2, inverter]-- CLKI --> fd_core
       +--> fd_ctrl (own clock gated inside)
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VCORE | input | sensed rail, 1.50 to 1.98 V |
| VREF | input | 0.9 V reference, needed from power-up on, since fd_por compares VDD with it |
| CLK | input | 500 MHz, decision on the rising edge; the delay row holds for 50 ps edges |
| EN | input, static | low turns the divider, the comparator clock and the logic off; may be tied high |
| THR[3:0] | input, static | trip point 1.50 V + 30 mV x THR |
| TRIM[4:0] | input, static | offset trim, offset binary, zero between codes 15 and 16 |
| DROOP | output | 1 when VCORE was below the trip point at the last rising edge, 0 while disabled |

fd_ctrl runs while EN and PORB are both high. PORB comes from fd_por, a power-on reset that
compares 3/5 of VDD with VREF and holds fd_ctrl cleared until VDD passes about 1.5 V, so EN may
be tied high. After EN rises, or PORB with EN high, fd_ctrl synchronizes the enable, powers the
divider (DIVEN), selects the tap and the Cb bank, and then counts 511 cycles before it raises
CLKEN. fd_clkbuf samples CLKEN on the next
falling edge of CLK and starts the comparator clock at the rising edge after it, so the tap has
settled for 512 cycles when the first decision is made. Because of that sample, CLKEN has a
whole clock period to reach fd_clkbuf. The wake-up time is therefore 1027.6 ns at 500 MHz
(extracted, wake bench, in the CI run named under Results), and DROOP stays low until then. The
logic's own clock stops once the comparator clock runs, so no flop toggles in steady operation,
and none toggles while disabled.

## Results

All figures below but those of the row kickback_high_rail come from one run: `.ci/run` on a
clean clone of commit e1f200a on 2026-12-26, in which both configurations ended OPEN on their
rows, every failing row on the pending list (run ci-time). A figure tagged extracted comes from
a bench that simulates the drawn fd_core from its extraction (capacitance only) with the other
blocks from their schematics; one tagged schematic involves no drawn block, and model figures
come from the comparator model in model/. Limits are the specification's, and the rows below
the line are the project's own. Each corner shows the worst value that the run printed there;
"-" is a corner that the row does not name. doc/datasheet.rst describes the detector to an
integrator, with the main curves.

| Row | Limit | tt | ss_cold | ff_hot | Tag | Verdict |
|---|---|---|---|---|---|---|
| function_tt: wrong decisions, whole detector, trimmed, +-5 mV with 300 mV overloads | at most 0 | 0 | - | - | extracted | met |
| decisions: the same at every corner | at most 0 | 0 | 0 | 0 | extracted | met |
| threshold: worst trip error of the 16 codes, DC and fast step, at VCORE (mV) | at most 15 | 2.08 | 1.46 | 2.67 | extracted | met |
| delay: clock edge to DROOP into a sky130_fd_sc_hd__buf_1, 5 mV at the tap (ps) | at most 800 | 550.3 | 769.1 | 429.0 | extracted | met |
| delay_stretch (stretch, gates nothing) (ps) | at most 500 | 550.3 | 769.1 | 429.0 | extracted | missed at tt and ss_cold |
| offset_sigma: offset before trim, sigma of 30 samples (mV) | at most 6 | 4.79 | - | - | extracted | met |
| residual_offset: offset after the trim search, worst of 10 samples (mV) | at most 2 | 0.68 | 0.64 | 1.09 | extracted | met |
| trim_range: weaker side of the trim range (mV) | at least 18 | 26.63 | 18.19 | 33.86 | extracted | met |
| trim_step: largest step between adjacent trim codes (mV) | at most 2.2 | 1.86 | 1.57 | 2.38 | extracted | missed at ff_hot, pending after three attempts |
| kickback: peak disturbance at TAP (mV) | at most 5 | 3.45 | 2.57 | 4.49 | extracted | met |
| power at 500 MS/s (uW) | at most 360 | 342.4 | - | - | extracted | met |
| disabled_current, clock running (uA) | at most 1 | - | - | 0.285 | extracted | met |
| noise_stretch: input-referred noise (stretch) (mV) | at most 0.8 | 0.56 | 0.47 | 0.66 | schematic preamplifier, extracted integration time | met |
| model_delay: regeneration model against transistors at 5 mV (%) | at most 15 | 1.70 | 3.08 | 2.70 | model against extracted | met |
| logic_bench: failures of the fd_ctrl testbench, reset test included | at most 0 | 0 | - | - | RTL | met |
| logic_setup, logic_hold: worst slack of the routed fd_ctrl, slow and fast corners, 5% derate (ns) | at least 0 | 0.048, 0.154 | - | - | OpenROAD flow | met |
| logic_route: violations after detailed routing | at most 0 | 0 | - | - | OpenROAD flow | met |
| wake_decisions: wrong or early among the first eight decisions after enable, codes 0 and 15 | at most 0 | 0 | 0 | 0 | extracted | met |
| powerup_decisions: the same after a 0.25 us VDD ramp with EN tied high, code 10 | at most 0 | 0 | - | - | extracted | met |
| por_release: VDD at which fd_por releases the logic, slow ramp (V) | 1.42 to 1.55 | 1.490 | 1.478 | 1.485 | schematic | met |
| por_ramps: power-up ramps that release too early, too late or without VREF | at most 0 | 0 | 0 | 0 | schematic | met |
| por_release_delay: release after VDD passes 1.50 V on a 1 us ramp (us) | at most 0.1 | 0.052 | 0.049 | 0.048 | schematic | met |
| kickback_first_edge: the first five edges after a reset as long as the kickback deck's operating point (mV) | at most 5 | 3.45 | 2.57 | 4.49 | extracted | met |
| kickback_high_rail: the first twelve edges with VCORE held at 1.98 V at code 0 (mV) | at most 5 | 5.52 | 4.39 | 6.44 | extracted, run kickback-high-rail | missed at tt and ff_hot, pending |
| disabled_current_low_vdd: VDD 1.62 V, VCORE 1.98 V (uA) | at most 1 | - | - | 0.192 | extracted | met |
| latch_time_constant: growth of QP - QN from 20 to 200 mV, 1 mV input (ps) | at most 60 | 53.9 | 86.4 | 45.0 | extracted | missed at ss_cold, pending |
| divider_ratio_code0 and code15: sigma of the tap ratio, 30 samples (%) | at most 0.06 | 0.030, 0.030 | - | - | schematic | met |
| model_clock: the model's clock buffer delay (ps) | at most 130 | 59.5 | 79.8 | 48.5 | model, fitted on extracted | met |
| model_output: the model's SR latch delay (ps) | at most 150 | 67.6 | 121.8 | 59.3 | model, fitted on extracted | met |
| metastable_runts: runt pulses on DROOP as the input is moved to the trip | at most 0 | 0 | 0 | 0 | extracted | met |
| metastable_window: evaluation window left over by the longest resolution reached (ps) | at most 0 | 0 | 0 | 0 | extracted | met |
| core_decision (signoff/core.toml): CLKI to QP or QN at 5 mV (ps) | at most 430 | 376.6 | 501.8 | 300.9 | extracted | missed at ss_cold, pending |

The wake-up time from EN to the first comparator clock is 1027.6 ns at every corner (extracted,
wake_ns of the wake bench in the same run), and the first decisions see at least 3.97 mV of the
5 mV that the wake bench sets. After the power-up on the 0.25 us ramp, PORB rose at VDD = 1.708 V, the
first comparator clock came 513 edges later and the first decisions saw 4.13 mV. On a 1 us
ramp the power-up holds at every corner, but at ss_cold the first decisions saw only 1.50 mV
(run power-up). The trim step misses at ff_hot because the step follows I/gm of
the input pair, which runs in strong inversion and spreads about 1.9 times from ss_cold to
ff_hot; runs core-sizing holds the three attempts and the analysis. The latch time constant
and the core's decision time miss at ss_cold on the drawn core, whose latch outputs carry
4.8 fF of wiring each and now the SR latch's decision pair; the whole delay keeps 4% of margin
to its row. The SR latch was rebuilt in this run's design so that DROOP shows no runt pulse near
the trip, which cost 68 ps of delay at ss_cold and 37 uW at tt (run runt-fix).
The row kickback_high_rail comes from runs of 2026-12-30 on the same circuit (run
kickback-high-rail). With VCORE well above the trip the TAP-side input device ends each
evaluation in deep triode, and its channel charge moves the tap by more than 5 mV at tt and
ff_hot; the attempts to cancel it are in that run and in doc/failures.rst.

Runs of single benches, with the lines that they printed, are in runs/: core-sizing (the
systematic offset, the kickback and the trim window, and the divider's mismatch run),
core-layout (the drawn core), crossings, wake-step, max-step, corners (the first cut),
latch-input-pair, mismatch-reset, clken-handover (CLKEN sampled in fd_clkbuf), runt-fix (the SR
latch near the trip), kickback-high-rail (the kick with VCORE well above the trip and the
attempts to cancel it), power-up (fd_ctrl at a low supply, fd_por and the whole detector through a
power-up at every corner) and droop-records (the model's detection latency on long droop
records, made by `make records`). runs/ci-time gives the CPU and wall time of each bench. Rows that are
missed or not built yet are listed in signoff/pending with their reason, and CI prints that
list.

## Sign-off

The project needs `signoff`, the workplace's sign-off tool, on the PATH, together with ngspice
45, Icarus Verilog, Yosys with read_slang, Magic, Netgen, KLayout and the sky130A kit under
PDK_ROOT. There are two configurations. `signoff run signoff/droop.toml` runs every bench at the
corners and samples of the specification and holds each figure to its row, with fd_core simulated
from its extraction; `signoff run signoff/core.toml` checks the drawn core alone (DRC, LVS,
extraction and its decision time). `make layout` must draw the core first. Only a run whose last
line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed
is on the pending list, which is the state of the design now.

## Drawn core

fd_core is drawn by layout/fd_core.tcl, a Magic script that places the kit's device generators
and wires them. The XN side is the mirror image of the XP side about the vertical axis. The input
pair sits at the bottom of the axis as a cross-coupled quad: each device has two fingers in each
row sharing one drain, the rows are swapped between the devices, and dummies close both ends of
each row. The drains cross between the rows, XP on metal2 and XN on metal1. Right above the
input drains each side holds its trim array, three rows of eleven lvt units whose gates share
one poly line per row. Every row is contacted once, at its inner end, on a metal2 spine that
carries XP (or XN) straight up past the equalizer and reset switches to the latch input gates.
The code lines of the units rise to a bus above the array and on to the trim drivers in the top
corners. From the tail, CS rises up the axis on metal2 to the source precharge's share switch
above the latch PMOS; the two halves of its reservoir fill a row at the top of the well, and its
charger stands with a substrate tap in a row above the well, where the clock comes in and runs
down the axis to the tail on metal4; metal3 lines up both sides of the cell tie that tap to the
substrate ring. A substrate ring surrounds the NMOS below and a well ring the PMOS.

![fd_core layout](doc/fd_core_layout.png)

signoff/core.toml checks the drawing on its own: DRC in the kit's KLayout deck and in Magic's
full rules, LVS, extraction, the core's decision time at 5 mV on the extracted netlist
(benches/core.sp), and a planted layout fault that LVS must catch. In the CI run named under
Results it ended SIGNOFF OPEN; runs/core-layout records the layout's own runs:

| Check or figure | Result |
|---|---|
| DRC, KLayout and Magic | no violation |
| LVS | 105 devices and 12 ports match |
| size | 23.16 um by 27.97 um (647.79 um2) |
| wiring on XP and on XN | 6.81 and 6.81 fF (extracted) |
| wiring on CS, QP and QN | 10.54, 4.80 and 4.86 fF (extracted) |
| core_decision, CLKI to QP or QN, at most 430 ps | tt 376.6, ss_cold 501.8, ff_hot 300.9 ps (extracted, CI run) |

The decision time misses its row at ss_cold; the row is on the pending list. The bench drives
CLKI through the real clock buffer (runs core-layout holds the layout's earlier runs). Every
bench of signoff/droop.toml that holds fd_core simulates this extraction, at every corner.

Only the wake bench simulates the 512-cycle wake-up. The decide, threshold and power benches
start the whole detector running: EN is high from the start, an .ic on the master node of each
flop of fd_ctrl gives it the value that the settling count leaves, and another arms the CLKEN
sampler of fd_clkbuf (node ARMEDB low), so the comparator clock runs from the first edge and the
tap starts settled at the operating point. The benches that hold CLKEN high by a source arm the
sampler the same way. benches/control.py steps those values from rtl/fd_ctrl.sv and ties each
flop instance to its register bit. The decide and threshold benches read DIVEN, CLKEN, SEL, CB
and every flop output at their first edges and at their last, and the power deck checks DIVEN,
CLKEN, SEL and CB over its whole run and that the logic clock stays low. A bench that finds
another state fails. The disabled bench starts disabled, and the wake bench checks that the
count ends at the edge and in the state that the RTL gives.

## Use

| Command | Does |
|---|---|
| `make run` | the whole detector at tt, on the schematic, started running, on a 44 ns droop record; prints its progress and when DROOP asserted, and writes build/demo.png |
| `make test` | the pytest cases of the measurement code, the bench rig, the netlist writer and the logic bench's log reader |
| `make netlist` | synthesizes rtl/fd_ctrl.sv and writes the gate netlist ip/fd_ctrl.sp and the .ic lines of its running state, benches/running_state.sp |
| `make layout` | draws fd_core into build/layout/fd_core.gds |
| `python3 benches/flow.py` | places and routes fd_ctrl with the OpenROAD flow on sky130hd into build/flow and prints its worst setup and hold slack and the routing violations |
| `make layout-png` | renders doc/fd_core_layout.png from that GDS |
| `make signoff` | the whole sign-off, both configurations |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, outside CI (run crossings) |
| `make records` | the model, noise and trim benches at every corner, then the comparator model on droop records of a million cycles each, written to runs/droop-records.md |
| `make datasheet` | the datasheet plots in doc/ from the spec folder of a sign-off run (SPEC, by default that of `make signoff`; RUN names the run) |
| `signoff run signoff/core.toml` | DRC, LVS, extraction and the decision time of the drawn core, after `make layout` |
| `.ci/run` | what CI runs: Python packages, the fd_ctrl netlist, the drawn core, the tests and the sign-off of every configuration in signoff/ |

A single bench at one corner runs with `signoff sim signoff/droop.toml BENCH --corner tt`.

## Layout of the project

| Folder | Holds |
|---|---|
| ip/ | one SPICE subcircuit per block; fd_ctrl.sp is generated by logic/spice_netlist.py |
| rtl/ | fd_ctrl.sv |
| logic/ | the Yosys script, the netlist writer and flow/, the OpenROAD flow settings and constraints of fd_ctrl |
| benches/ | ngspice decks, the Python benches that search on one ngspice process, their libngspice wrapper, measurement code, fd_ctrl's running state and its Icarus testbench |
| model/ | the Python model of the comparator (offset, noise, regeneration law), its fits to transistor waveforms and the long droop records |
| layout/ | fd_core.tcl, the Magic script that draws fd_core |
| tests/ | pytest cases, with their inputs in tests/cases/ |
| signoff/ | the locked limits, the sign-off configurations (core.toml for the drawn core) and the pending list |
| doc/ | design review table and failure notes |
| runs/ | results of runs made outside CI |
| tools/ | run_times.py, which samples the CPU and wall time of each simulation run during a sign-off; layout_png.py, which renders the layout PNG; datasheet.py, which draws the datasheet plots; records.py, which runs the droop records with the parameters of a sign-off run |
