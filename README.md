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
 +--^-----^------------+---+         |fd_srlatch+--> DROOP
   THR    EN           |CLKEN        +----^-----+
                       +------------------+
 CLK --+--[fd_clkbuf: NAND2 with CLKEN, inverter]-- CLKI --> fd_core
       +--> fd_ctrl (own clock gated inside)
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VCORE | input | sensed rail, 1.50 to 1.98 V |
| VREF | input | 0.9 V reference |
| CLK | input | 500 MHz, decision on the rising edge |
| EN | input, static | low turns the divider, the comparator clock and the logic off |
| THR[3:0] | input, static | trip point 1.50 V + 30 mV x THR |
| TRIM[4:0] | input, static | offset trim, offset binary, zero between codes 15 and 16 |
| DROOP | output | 1 when VCORE was below the trip point at the last rising edge, 0 while disabled |

After EN rises, fd_ctrl synchronizes it, powers the divider (DIVEN), selects the tap and the Cb
bank, and then counts 512 cycles before it starts the comparator clock, so the tap has settled
when the first decision is made. The wake-up time is therefore 1027.6 ns at 500 MHz (schematic,
wake bench, in the CI run named under Results), and DROOP stays low until then. The logic's own
clock stops once the comparator clock runs, so no flop toggles in steady operation, and none
toggles while disabled.

## Results

Every figure below is schematic: the blocks simulated from their SPICE subcircuits with junction
areas and estimated wire loads, no layout. All come from one run: `.ci/run` on a clean clone of
commit ecf3aaa on 2026-12-25, which ended SIGNOFF OPEN (run ci-time). Limits are the
specification's; the last two rows are the project's own. Each corner shows the worst value that
the run printed there; "-" is a corner that the row does not name.

| Row | Limit | tt | ss_cold | ff_hot | Verdict |
|---|---|---|---|---|---|
| function_tt: wrong decisions, whole detector, trimmed, +-5 mV with 300 mV overloads | at most 0 | 0 | - | - | met |
| decisions: the same at every corner | at most 0 | 0 | 0 | 0 | met |
| threshold: worst trip error of the 16 codes, DC and fast step, at VCORE (mV) | at most 15 | 1.65 | 1.38 | 2.50 | met |
| delay: clock edge to DROOP into a buffer, 5 mV at the tap (ps) | at most 800 | 482.6 | 671.2 | 379.8 | met |
| delay_stretch (stretch, gates nothing) (ps) | at most 500 | 482.6 | 671.2 | 379.8 | missed at ss_cold |
| offset_sigma: offset before trim, sigma of 30 samples (mV) | at most 6 | 3.52 | - | - | met |
| residual_offset: offset after the trim search, worst of 10 samples (mV) | at most 2 | 0.79 | 0.62 | 0.90 | met |
| trim_range: weaker side of the trim range (mV) | at least 18 | 26.88 | 17.79 | 32.13 | missed at ss_cold, pending |
| trim_step: largest step between adjacent trim codes (mV) | at most 2.2 | 1.96 | 1.38 | 2.42 | missed at ff_hot, pending |
| kickback: peak disturbance at TAP (mV) | at most 5 | 3.88 | 2.97 | 5.12 | missed at ff_hot, pending |
| power at 500 MS/s (uW) | at most 360 | 263.1 | - | - | met |
| disabled_current, clock running (uA) | at most 1 | - | - | 0.123 | met |
| noise_stretch: input-referred noise (stretch) (mV) | at most 0.8 | 0.54 | 0.46 | 0.63 | met |
| model_delay: regeneration model against transistors (%) | at most 15 | not built | | | pending |
| logic_bench, logic_setup, logic_hold, logic_route | as specified | not built | | | pending |
| wake_decisions: wrong or early among the first eight decisions after enable, codes 0 and 15 | at most 0 | 0 | 0 | 0 | met |
| disabled_current_low_vdd: VDD 1.62 V, VCORE 1.98 V (uA) | at most 1 | - | - | 0.090 | met |

The wake-up time from EN to the first comparator clock is 1027.6 ns at every corner (schematic,
wake bench, wake_ns in the same run). Runs of single benches at the corners, with the lines
that they printed, are in runs/ (corners, max-step, wake-step, latch-input-pair,
mismatch-reset), and the CPU and wall time of each bench in the CI run in runs/ci-time. Since
that run the whole-detector benches other than wake start in their running state (see below).
Their figures from single runs at tt and at the far corners are in runs/ci-time. They make the
same decisions, and differ from the table by at most 0.03 mV in trip error and 0.5% in power
and disabled current.

Rows that are missed or not built yet are listed in signoff/pending with their reason, and CI
prints that list.

## Sign-off

The project needs `signoff`, the workplace's sign-off tool, on the PATH, together with ngspice
45, Yosys with read_slang and the sky130A kit under PDK_ROOT. `signoff run
signoff/droop.toml` runs every bench at the corners and samples of the specification and holds
each figure to its row. Only a run whose last line is SIGNOFF PASS is signed off. A last line of
SIGNOFF OPEN means that everything that failed is on the pending list, which is the state of
this first cut.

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
corners. The tail, the precharge diode and the source precharge are stacked on the axis, and
the clock comes down to the tail on metal4. A substrate ring surrounds the NMOS and a well ring
the PMOS.

![fd_core layout](doc/fd_core_layout.png)

signoff/core.toml checks the drawing on its own: DRC in the kit's KLayout deck and in Magic's
full rules, LVS, extraction, the core's decision time at 5 mV on the extracted netlist
(benches/core.sp), and a planted layout fault that LVS must catch. Its last run is recorded in
runs/core-layout, which ended SIGNOFF OPEN:

| Check or figure | Result |
|---|---|
| DRC, KLayout and Magic | no violation |
| LVS | 103 devices and 12 ports match |
| size | 23.16 um by 23.14 um (535.92 um2) |
| wiring on XP and on XN | 6.81 and 6.81 fF (extracted) |
| wiring on CS, QP and QN | 8.40, 4.80 and 4.85 fF (extracted) |
| core_decision, CLKI to QP or QN, at most 430 ps | tt 359.1, ss_cold 485.7, ff_hot 280.2 ps (extracted) |

The decision time misses its row at ss_cold, where the schematic takes 350.1 ps; the row is on
the pending list. The whole-detector benches of signoff/droop.toml still simulate the schematic
of fd_core.

Only the wake bench simulates the 512-cycle wake-up. The decide, threshold and power benches
start the whole detector running: EN is high from the start, and an .ic on the master node of
each flop of fd_ctrl gives it the value that the settling count leaves, so the comparator clock
runs from the first edge and the tap starts settled at the operating point. model/control.py
steps those values from rtl/fd_ctrl.sv and ties each flop instance to its register bit. The
decide and threshold benches read DIVEN, CLKEN, SEL, CB and every flop output at their first
edges and at their last, and the power deck checks DIVEN, CLKEN, SEL and CB over its whole run
and that the logic clock stays low. A bench that finds another state fails. The disabled bench
starts disabled, and the wake bench checks that the count ends at the edge and in the state
that the RTL gives.

## Use

| Command | Does |
|---|---|
| `make run` | the whole detector at tt, started running, on a 44 ns droop record; prints its progress and when DROOP asserted, and writes build/demo.png |
| `make test` | the pytest cases of the measurement code, the bench rig and the netlist writer |
| `make netlist` | synthesizes rtl/fd_ctrl.sv and writes the gate netlist ip/fd_ctrl.sp and the .ic lines of its running state, benches/running_state.sp |
| `make layout` | draws fd_core into build/layout/fd_core.gds |
| `make layout-png` | renders doc/fd_core_layout.png from that GDS |
| `make signoff` | the whole sign-off |
| `signoff run signoff/core.toml` | DRC, LVS, extraction and the decision time of the drawn core, after `make layout` |
| `.ci/run` | what CI runs: Python packages, the fd_ctrl netlist, the tests and the sign-off |

A single bench at one corner runs with `signoff sim signoff/droop.toml BENCH --corner tt`.

## Layout of the project

| Folder | Holds |
|---|---|
| ip/ | one SPICE subcircuit per block; fd_ctrl.sp is generated by logic/spice_netlist.py |
| rtl/ | fd_ctrl.sv |
| logic/ | the Yosys script and the netlist writer |
| benches/ | ngspice decks and the Python benches that search on one ngspice process |
| layout/ | fd_core.tcl, the Magic script that draws fd_core |
| model/ | measurement code, the libngspice wrapper and fd_ctrl's running state |
| tests/ | pytest cases, with their inputs in tests/cases/ |
| signoff/ | the locked limits, the sign-off configurations (core.toml for the drawn core) and the pending list |
| doc/ | design review table and failure notes |
| runs/ | results of runs made outside CI |
| tools/ | run_times.py, which samples the CPU and wall time of each simulation run during a sign-off, and layout_png.py, which renders the layout PNG |
