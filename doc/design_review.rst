Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below has its failing case,
how bad it was, the fix that the design carries, and the test or run of this project that
covers it now. Runs are the files in runs/, named as in the README. Where nothing covers a
finding yet, the entry says so.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss, -20 C and 1.62 V the sum Vtn + abs(Vtp) reaches about 1.58 V, so standard
       devices in the latch regenerate 2.5 to 5 times slower than at tt and the delay lands
       at 735 to 1050 ps.
     - high
     - The cross-coupled pair of fd_latch is lvt. The input pair is standard VT, because the
       lvt pair leaked too much while disabled (see the failures).
     - delay row at ss_cold, run corners. No short latch bench gives a regeneration time
       constant yet.
   * - R2
     - A minimum nfet_01v8 unit switches about 0.42 fF. With 24 fF on XP and I/gm of 110 mV
       the trim step is 3.8 mV against 2.2 mV.
     - high
     - The preamplifier input pair runs near weak inversion, where I/gm is about 40 mV.
     - trim_step row, trimlaw bench at every corner.
   * - R3
     - Five bits give 15.5 steps a side. In strong inversion I/gm spreads 2 to 2.15 times over
       the corners, so one side reaches only 14 to 16.5 mV at ss_cold.
     - high
     - Weak inversion to hold the spread near 1.5 times, and an MSB of 16 unit cells.
     - trim_range and trim_step rows; run corners. Both rows
       are still missed (spread 1.82 times) and stand on the pending list.
   * - R4
     - With fixed Ct and Cb the fast ratio is 0.522 at every code, but the DC ratio is 0.600 at
       code 0. A fast droop to 1.49 V leaves TAP 32 mV high for about 336 ns.
     - high
     - Cb bank switched by the threshold code, Cb = Ct (2/3 + k/30).
     - threshold bench, fast-step error at codes 0, 1, 2, 4, 8 and 15 through the real decode,
       judged in trip_error_mv.
   * - R5
     - At a TAP of 0.9 V standard tap gates are nearly off at ss_cold (about 0.5 MOhm), so the
       tap time constant is about 2 us.
     - medium
     - lvt transmission gates. The plan put each PMOS well on its string node. The
       divider as built puts the wells on VCORE and drives the PMOS gates from VCORE (see
       the changes below).
     - threshold bench at ss_cold (DC trips of all codes and fast steps).
   * - R6
     - The bench clock keeps running while disabled, and each flop on CLK draws about 14 uA at
       ff, so the disabled current reaches 10 to 40 uA.
     - high
     - fd_ctrl flops are cleared while EN is low and run on a gated clock. CLKI is gated by
       CLKEN at the first gate of fd_clkbuf.
     - disabled_current row, run with the clock running.
   * - R7
     - A 300 mV tap overload needs VCORE outside its range with a fixed ratio.
     - high
     - The decide bench runs at code 0 (ratio 0.6) with one-cycle overloads to 1.00 V and
       2.00 V, seen only by passives.
     - decide bench, which prints the tap input it reached (tap_reached_mv, overload_mv).
   * - R8
     - TAP carries 4.2 pF and VREF 2 pF, so the same kickback charge moves them by 2.9 and
       6.0 mV, a 3.1 mV differential error.
     - medium
     - REFI mirrors TAP through Rref and Cref.
     - kickback bench, which reports TAP, REFI and their difference.
   * - R9
     - With the string floating while disabled, the deselected gates leak into TAP at about
       28 mV/us, and waking at code 15 from 1.98 V takes about 1.9 us at ff_hot.
     - medium
     - Every tap is deselected and TAP is held at REFI while disabled.
     - wake bench: a wake-up from a steady disabled state at code 15, 5 mV below the trip
       (and at code 0, 5 mV above it), at every corner; its wake-up time at ff_hot is in run
       corners.
   * - R10
     - From the Liberty at ss, the clock buffer into 40 fF and a NOR SR latch into a buffer
       add up to a delay of 940 to 990 ps.
     - high
     - CLKI load of 20 fF or less, and an SR latch of set and reset drivers with a weak
       keeper.
     - delay row at ss_cold.
   * - R11
     - The larger clock driver and the flops on CLK bring the power to about 375 uW.
     - high
     - Smaller CLKI load and no flop toggling in steady operation.
     - power row.
   * - R12
     - The logic's leakage is about 200 nA at 110 C, more than its share.
     - medium
     - Small fd_ctrl, total budget 0.7 uA.
     - disabled_current row.
   * - R13
     - trimlaw as 32 cold bisections costs 8 minutes a corner, and the whole run nears 30
       minutes.
     - medium
     - Warm-started searches inside one ngspice process, and each bench's CPU time listed.
     - run ci-time in runs/, which lists each bench's CPU and wall time in CI and in single
       runs. The whole run took 57 minutes against 30 while every bench of the whole detector
       simulated the 512-cycle wake-up that answers C2. Only the wake bench does now, with
       longer steps during the count (run wake-step), and the other benches of the whole
       detector cost a third to a twentieth of what they did. No CI run has measured the whole
       since, and the miss stands on the pending list (ci_time).
   * - R14
     - Narrow res_high_po has heads of about 700 Ohm with their own spread, so the tap-ratio
       sigma is 0.24 to 0.33% against 0.05%.
     - low
     - Segments 2.4 um wide.
     - threshold row. No divider mismatch run is recorded yet.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Disabled with VDD at 1.62 V and VCORE at 1.98 V at ff_hot, the deselected lvt tap
       PMOS see 0.36 V of gate drive, and current flows from VCORE through the string and the
       hold switch to VREF.
     - high
     - The enable switch is at the top of the string, and the tap gate drivers run from VCORE.
     - project row disabled_current_low_vdd (disabled bench, second operating point).
   * - C2
     - Decisions started two cycles after enable, while the tap still settles with a time
       constant of about 160 ns, so the first decisions see a fraction of the input.
     - high
     - fd_ctrl counts 512 cycles (1.02 us at 500 MHz) after DIVEN before CLKEN rises, and DROOP
       stays low until then.
     - project row wake_decisions (wake bench, first eight decisions after enable at 5 mV
       from the trip, below it at code 15 and above it at code 0).
   * - C3
     - The plan assumed that a mismatch sample keeps its draw through alterparam and reset.
       If reset drew again, the searches would meet a new comparator at every trial.
     - none (did not hold)
     - The searches alter sources and never reset, and the offset bench repeats a point and
       fails if it moves by more than 0.2 mV. With the headers that signoff writes, reset
       keeps the draw in this ngspice.
     - run mismatch-reset in runs/; offset bench.
   * - C4
     - If fd_ctrl and the Cb bank disagreed on bit order, codes 0 and 15 and every DC check
       would still pass, and only the middle codes would trip late on fast droops.
     - medium
     - The threshold bench steps VCORE at codes 1, 2, 4 and 8 as well as 0 and 15 through
       fd_ctrl's decode.
     - threshold row (trip_error_mv includes the fast-step error).

Changes after the review
------------------------

The divider moved away from the plan while it was built, and the change was read against
the same cases. The enable switch sits at the top of the string instead of the bottom
(pfet_01v8, 200 um by 0.25 um), so a disabled string drops to VSS instead of floating up to
VCORE. The PMOS tap gates have their wells on VCORE, not on their string nodes, and their gate
drivers run from VCORE, so no deselected gate sees drive while disabled. The bank bits are
forced closed while DIVEN is low, and keepers hold the open bank plates at TAP. The latch input
pair became standard VT for leakage. Cases R5, R9, C1 and the trim rows were run again after
these changes. The runs are named above.

Review of the first cut
-----------------------

The first cut, with every block on the schematic, was read once more against the specification
and the plan of the next work. The cases below name the fix that the design now carries and the
row or run that covers each. Figures on the drawn core are extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Every whole-detector bench simulated the 1.03 us wake-up, so CI took 57 minutes and
       12,907 s of CPU on 8 cores, about 110 minutes on 2 cores.
     - high
     - Only the wake bench simulates the wake-up, with steps of up to 200 ps during the count
       and of at most 50 ps from four cycles before the first decision. The decide, threshold
       and power benches start running, with fd_ctrl's flops set by .ic to the state that the
       RTL's count leaves and checked at the first and last edges; the disabled bench starts
       disabled. A CPU budget for each bench.
     - runs ci-time and wake-step. The CI run with the drawn core took 14.5 minutes on 8 cores
       and 5469 s of bench CPU.
   * - F2
     - The trim step spread 1.82 times from ss_cold to ff_hot, and the law sat about 1.25 mV
       positive at ss_cold, so trim_range and trim_step both missed.
     - high
     - Exchanging INP and INN placed the offset in the input network (the kick through Ct and
       the 50 Ohm VCORE source, and Cref larger than the tap at code 0) and in the input common
       mode at the ends of the law. Two centring units move the law by one LSB, and the units
       are nfet_01v8_lvt, whose step spreads 1.68 times. The carry step was within 2% of the
       average step before and after.
     - trim_range met, 18.61 mV at ss_cold extracted; trim_step missed after three attempts,
       2.44 mV at ff_hot extracted (runs core-sizing and ci-time), on the pending list with its
       analysis: the input pair runs in strong inversion, and I/gm spreads about 1.9 times.
   * - F3
     - Kickback 5.12 mV at ff_hot on the schematic, against 5 mV extracted.
     - high
     - CS is precharged by charge sharing from a reservoir filled to VDD less a threshold
       while CLKI is high, so it starts each evaluation well below VDD.
     - rows kickback and kickback_first_edge, 4.49 mV at ff_hot extracted (run ci-time); run
       core-sizing for the sweep of the precharge level.
   * - F4
     - The delay at ss_cold was 671 ps on the schematic with no measured latch time constant,
       16% under 800 ps before any wiring.
     - medium
     - Latch bench and row latch_time_constant. The 8 um tail switch, the 8 um CLKI driver
       and low-VT NMOS at the SR latch's inputs bought back what the drawn core's wiring cost,
       and wider latch reset devices clear QP and QN before each edge.
     - delay row, 706.7 ps at ss_cold extracted, 12% under 800 ps, in the CI run before the SR
       latch was rebuilt (F6), and 774.3 ps after it (run ci-time). The latch time constant,
       86.7 ps at ss_cold extracted, and the core's own decision time stand on the pending list.
   * - F5
     - The crossings of the specification's ranges were never run.
     - medium
     - benches/crossings.toml and make crossings: each block's shortest bench at ss, -20 C and
       1.62 V; ff, 110 C and 1.62 V; ss with low R and C; ff with high R and C.
     - run crossings: every block works at every crossing; the latch time constant misses
       at the two slow ones as at ss_cold, on the same pending row.
   * - F6
     - Near the trip the losing latch output rises to about half the supply with the winner,
       and each input of the SR latch fired on its own output's level. With DROOP low, the set
       path won there: DROOP rose to 1.6 V of 1.98 V and fell back within the cycle at ff_hot,
       0.25 mV from the trip, and the search counted 17 such pulses at tt. The searches resolve
       about 1 uV at ngspice's default tolerances, far from where the latch stays balanced.
     - high
     - The SR latch decides in a pair of its own, restored once QP and QN are both low, and
       drives DROOP through filters that pass nothing while the pair is balanced (see the
       failures). The metastable bench moves the input to the trip with reltol 1e-7, from a
       fresh start for each decision, until the latch is still open when CLKI falls or the
       falling clock pin ends its balance, which at ff_hot it does about 20 ps after the edge.
     - rows metastable_runts and metastable_window at each corner (run runt-fix); the model
       bench gives the rate of decisions left unresolved, which the SR latch holds as the last
       bit.
   * - F7
     - Fitted on schematic blocks against a delay on the extracted core, the model's parameters
       differ by the wiring, 40 to 80 ps at ss_cold, and a fault that moves both views together
       leaves model_delay passing.
     - medium
     - The model bench fits tau, the gain and the fixed delays on blocks of the run's own
       netlist, with the extracted fd_core, and simulates the transistor delay at 5 mV in the
       same run. Rows on absolute model figures hold the clock buffer and SR latch delays to
       the plan's budgets (130 and 150 ps at ss_cold).
     - rows model_delay, model_clock and model_output; the planted clock buffer fault, which
       moves the transistor delay and the model together, so that model_delay still passes with
       it, and fails model_clock (the fault's runs in CI, run ci-time).
   * - F8
     - Once fd_core is drawn its extraction is simulated, so a fault in its schematic alone
       changes nothing, and a layout fault needs the GDS drawn again.
     - high
     - Circuit faults are planted in blocks that stay schematic: the DROOP pull-up of
       fd_srlatch drawn 0.36 um long instead of 0.18 um, caught by the delay row, and the CLKI
       driver of fd_clkbuf drawn 2 um wide instead of 8 um, caught by the model_clock row. A
       fault that stops a bench instead of moving its figure is not caught, so both slips are
       mild enough for every bench to finish.
       The logic fault ends fd_ctrl's settling count four cycles early, caught by the logic
       bench. The layout fault is a patch to layout/fd_core.tcl that draws the bit-0 trim unit
       on bit 1, with make layout as its build step, caught by LVS. XP, XN and CS are labelled
       in the top cell.
     - the [[fault]] entries of signoff/droop.toml and signoff/core.toml (run ci-time).
   * - N1
     - Found while the wake bench was shortened: CLKEN, which one sky130_fd_sc_hd__dfrtn_1
       drives into the clock buffer, the SR latch, the clock gate and 8 fF of wire, reaches
       only 1.29 V of 1.62 V at ss_cold 1 ns after the edge that sets it, at the first
       comparator clock. The logic's flow then missed setup on CLKEN by 1.29 ns at the slow
       corner.
     - high
     - fd_clkbuf samples CLKEN on a falling edge of CLK before its NAND2, so CLKEN has a whole
       period instead of half of one, and fd_ctrl raises it one falling edge earlier, so the
       first decision keeps its edge. The Fogbank-Droop architecture, section Blocks, gives
       fd_clkbuf as a NAND2 and an inverter only. The flow builds one level of clock tree and
       leaves CLKEN unbuffered (see the failures).
     - logic_setup row, met by 0.058 ns at the slow corner (run clken-handover); wake_decisions
       row at tt and ss_cold, with the first decision at the edge that the RTL's count gives;
       logic bench.
   * - N2
     - With EN tied high through a power-up, fd_ctrl kept its power-up state and could stay
       blind or skip the 512-cycle wait.
     - high
     - fd_por holds fd_ctrl cleared until VDD passes 1.5 V against VREF.
     - logic bench; rows powerup_decisions, por_release, por_ramps.
   * - N3
     - The diode precharge let CS creep to 1.47 V through a wake-up; the first edge kicked TAP
       5.35 mV.
     - medium
     - Charge-sharing precharge, no path from VDD in reset.
     - row kickback_first_edge.
   * - N4
     - With VCORE at 1.98 V at code 0, the TAP-side input device's channel charge kicks TAP
       6.44 mV at ff_hot.
     - medium
     - None found. Clock-driven cancellation met the kick but lost trim_range at ss_cold.
     - row kickback_high_rail, open (run kickback-high-rail).
