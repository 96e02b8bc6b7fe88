Fogbank-Droop datasheet
=======================

Fogbank-Droop is a clocked supply-droop detector for the core rail of a processor or
accelerator, on SKY130. On every rising edge of its 500 MHz clock it compares VCORE, through a
compensated divider, with a trip point from 1.50 to 1.95 V set by a 4-bit code, and within 0.8 ns
its DROOP output tells whether the rail was below the trip at that edge. Each bit is decided on
its own sample, though the trip of a sample still moves a little after a decision and further
after a large input (Known limitations). The comparator needs one clock: an NMOS integrating
preamplifier drives a PMOS-input latch directly, and a 5-bit capacitor trim cancels its offset.

Every figure below is tagged with the netlist it comes from and the run that printed it. A
figure tagged extracted comes from a bench that simulates the drawn fd_core from its
extraction, with the other blocks from their schematics. Runs are the files in runs/ of this
project, and "the CI run" is the run named there in runs/ci-time.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, analog and logic supply
   * - VCORE
     - input
     - the sensed rail, 1.50 to 1.98 V; it sees the divider's Ct of 2.2 pF and about 10 uA
   * - VREF
     - input
     - 0.9 V reference; it must be present while VDD comes up, because the power-on reset
       compares VDD with it
   * - CLK
     - input
     - 500 MHz, 50% duty; the decision is taken on the rising edge; the decision delay below
       holds for 50 ps edges
   * - EN
     - input, static
     - high enables the detector; low switches the divider, the comparator clock and the
       logic off, clears the logic and holds DROOP low; EN may be tied high
   * - THR[3:0]
     - input, static
     - trip point, 1.50 V + 30 mV x THR
   * - TRIM[4:0]
     - input, static
     - offset trim, offset binary; the cancellation is zero between codes 15 and 16
   * - DROOP
     - output
     - 1 when VCORE was below the trip at the last rising edge of CLK; full CMOS levels;
       0 while disabled

Operation
---------

While EN is low only leakage and the bias of the power-on reset flow, even with CLK running. When
EN rises, fd_ctrl passes it through a two-flop synchronizer on falling edges of CLK and powers the
divider (DIVEN), selects the tap from THR and switches the capacitor bank that keeps the divider's
fast and DC ratios equal. While disabled the tap was held at the reference, so it starts near the
trip level. A counter then lets the tap settle for 512 cycles, and CLKEN rises. The clock buffer
samples CLKEN on a falling edge of CLK, so the comparator clock starts with a whole pulse at the
next rising edge, the 514th after EN rises. From EN to the first comparator clock takes 1027.6 ns
at 500 MHz at every corner (extracted, wake bench, the CI run), and DROOP stays low until the
first decision. After that the logic's clock stops, so no flop toggles.

A power-on reset holds the logic cleared while VDD is low, so EN may be tied high. It compares 3/5
of VDD with VREF and releases the logic once VDD passes about 1.49 V, and it asserts the reset
again below about 1.44 V. With EN high, the release then starts the same wake-up as a rising EN.
At ss_cold the logic counts right at 500 MHz from 1.35 V on but not at 1.30 V, which is why the
release is set this high. Without VREF the reset is never released.

Each rising edge of CLK starts one decision. The preamplifier integrates the difference between
the tap and the reference onto two nodes, the latch regenerates it, and the SR latch takes the
decision and holds it until the next one. DROOP changes at most once per cycle, and never shows
a runt pulse, even for an input that leaves the latch unresolved at the end of the evaluation;
such a decision is held as the previous bit. The falling edge of CLK resets the comparator for
the next sample.

.. figure:: wake.png

   The wake-up at code 15 with VCORE 5 mV below the trimmed trip at the tap (extracted, wake
   bench at tt, the CI run): the difference between TAP and REFI, the comparator clock CLKI and
   DROOP after its buffer. EN rises at 5 ns.

The trim code is found for each part by sweeping the TRIM pins, as the benches do at each
corner: with VCORE at the trip of code 0, the search looks for the code at which the decision
turns, then finds the trip of that code and of the code before it by moving VCORE, and keeps
the code whose trip lies nearer the nominal trip.

Electrical characteristics
--------------------------

VDD 1.62 to 1.98 V, -20 to 110 C. Typical is tt (1.8 V, 27 C); the minimum and maximum are over
tt, ss_cold (ss, 1.62 V, -20 C, high R and C) and ff_hot (ff, 1.98 V, 110 C, low R and C). Offsets
are referred to the divider tap; at VCORE they are larger by 1/r, from 1/0.600 at code 0 to
1/0.4615 at code 15. Trimmed figures use the code that the search found at each corner.

.. list-table::
   :header-rows: 1
   :widths: 40 9 9 9 9 12 12

   * - Characteristic
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Tag
   * - Decision delay, CLK to DROOP into a sky130_fd_sc_hd__buf_1, 5 mV at the tap
     - 429.0
     - 550.3
     - 769.1
     - ps
     - at most 800
     - extracted
   * - Wrong decisions, trimmed, +-5 mV at 500 MS/s after 300 mV overloads
     - 0
     - 0
     - 0
     -
     - 0
     - extracted
   * - Trip point error of the 16 codes at VCORE, trimmed, DC and fast step (worst)
     - 1.46
     - 2.08
     - 2.67
     - mV
     - at most 15
     - extracted
   * - Offset before trim, sigma of 30 mismatch samples (tt)
     -
     - 4.79
     -
     - mV
     - at most 6
     - extracted
   * - Residual offset after the trim search, worst of 10 samples
     - 0.64
     - 0.68
     - 1.09
     - mV
     - at most 2
     - extracted
   * - Trim range, the weaker side of zero
     - 18.19
     - 26.63
     - 33.86
     - mV
     - at least 18
     - extracted
   * - Largest trim step between adjacent codes
     - 1.57
     - 1.86
     - 2.38
     - mV
     - at most 2.2, missed at ff_hot
     - extracted
   * - Kickback at TAP, peak, tap 5 mV about the trip, the first decision after a long reset
       included
     - 2.57
     - 3.45
     - 4.49
     - mV
     - at most 5
     - extracted
   * - Kickback at TAP, peak, VCORE held at 1.98 V at code 0
     - 4.39
     - 5.52
     - 6.44
     - mV
     - at most 5, missed at tt and ff_hot
     - extracted
   * - Input-referred noise, estimate from .noise
     - 0.47
     - 0.56
     - 0.66
     - mV rms
     - stretch, at most 0.8
     - schematic preamplifier
   * - Power at 500 MS/s, 1.8 V, divider, clock buffer and comparator (tt)
     -
     - 342.4
     -
     - uW
     - at most 360
     - extracted
   * - Current while disabled, clock running, ff_hot at 1.98 V (at VDD 1.62 V and VCORE 1.98 V)
     -
     -
     - 0.285 (0.192)
     - uA
     - at most 1
     - extracted
   * - Wake-up, EN to the first comparator clock
     - 1027.6
     - 1027.6
     - 1027.6
     - ns
     -
     - extracted
   * - Power-on reset release, VDD rising at 1 V/ms
     - 1.478
     - 1.490
     - 1.490
     - V
     - project, 1.42 to 1.55
     - schematic
   * - Power-on reset asserted again, VDD falling at 1 V/ms
     - 1.425
     - 1.446
     - 1.446
     - V
     -
     - schematic
   * - Power-on reset release after VDD passes 1.50 V, 1 us ramp from 0 V
     - 48
     - 52
     - 52
     - ns
     - project, at most 100
     - schematic
   * - Latch regeneration time constant, QP - QN from 20 to 200 mV at 1 mV
     - 45.0
     - 53.9
     - 86.4
     - ps
     - project, at most 60, missed at ss_cold
     - extracted
   * - Core decision time, CLKI to QP or QN at 5 mV (signoff/core.toml)
     - 300.9
     - 376.6
     - 501.8
     - ps
     - project, at most 430, missed at ss_cold
     - extracted
   * - Tap ratio sigma, codes 0 and 15, 30 mismatch samples (tt)
     -
     - 0.030
     -
     - %
     - project, at most 0.06
     - schematic

All figures come from the CI run on commit e1f200a (run ci-time), except the kickback with VCORE
held at 1.98 V, which comes from the runs of 2026-12-30 on the same circuit (run
kickback-high-rail). The logic closes the stock OpenROAD flow on sky130hd with a setup slack of
0.048 ns at the slow corner and a hold slack of 0.154 ns at the fast one, both with a 5% derate,
and no routing violation; its self-checking testbench passes all of its checks (the same run).

Delay and the regeneration model
--------------------------------

The decision delay follows the regeneration law of a latch. From the clock pin it is

    t(v) = t_clock + t_trigger + tau ln(V_s / (A_l A_p v)) + t_output

where t_clock is the clock buffer's delay to CLKI, t_trigger the time until the latch outputs
leave reset, A_p the preamplifier's gain at that instant (XP - XN over the input), A_l the
latch's gain from there to the imbalance that it then regenerates with the time constant tau,
V_s a quarter of the supply (the difference of QP and QN at which the SR latch acts) and
t_output the SR latch's delay from there to DROOP. model/comparator.py holds the law, and the
model bench (benches/regeneration.py) fits its parameters on blocks of the same netlist as the
transistor delay that it is compared with: tau and A_l from the growth of QP - QN between 50
and 250 mV at 1 mV, A_p at the latch's trigger, t_output at 5 mV.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - tau (ps)
     - 57.1
     - 94.9
     - 52.8
   * - A_p, preamplifier gain at the trigger
     - 10.9
     - 14.1
     - 8.3
   * - A_l, latch gain at the trigger
     - 0.69
     - 1.14
     - 0.95
   * - t_clock (ps)
     - 59.5
     - 79.8
     - 48.5
   * - t_trigger (ps)
     - 278.0
     - 392.0
     - 199.2
   * - t_output, worse edge (ps)
     - 67.6
     - 121.8
     - 59.3
   * - model delay at 5 mV, DROOP rising and falling (ps)
     - 540.9, 546.8
     - 745.4, 747.5
     - 431.5, 440.6
   * - transistor delay at 5 mV, rising and falling (ps)
     - 550.3, 542.4
     - 769.1, 746.3
     - 427.0, 429.0
   * - model error, worse edge (%), limit 15
     - 1.70
     - 3.08
     - 2.70
   * - slope of the transistor delay against ln v, 0.5 to 30 mV (ps)
     - 49.8
     - 58.4
     - 52.9

The parameters are model figures fitted on the extracted core; the transistor delays are
extracted (model bench, the CI run on commit e1f200a). The rows model_clock and model_output
hold t_clock and t_output to the plan's budgets of 130 and 150 ps at ss_cold.

.. figure:: delay_law.png

   Clock pin to DROOP against the input at the core, measured from its trip (extracted, model
   bench, the CI run). Markers are transistor decisions, lines the model's law for DROOP rising
   (solid) and falling (dotted).

Away from 5 mV the law departs from the transistors. Above a few mV the preamplifier alone
brings the latch most of the way, and the delay falls more slowly than the law. Below 1 mV the
slope of the transistor delay against ln v is near the fitted tau at ff_hot and smaller at
ss_cold, where QP and QN only grow exponentially once their common mode has risen, so the model's
rate of unresolved decisions is pessimistic there.

Metastability
-------------

A decision is left unresolved when the input is so close to the trip that QP - QN has not
reached V_s when CLKI falls. The SR latch then keeps its previous bit; the metastable bench
shows that DROOP shows no runt pulse as the input approaches the trip at every corner, with
the latch still balanced at the end of the evaluation or until the falling clock pin ends its
balance (schematic SR latch, extracted core, the CI run). For a tap input spread evenly over
+-5 mV about the trip, the model gives the probability of an unresolved decision and its rate
at 500 MS/s:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - unresolved decisions, per decision (model)
     - 3.9e-5
     - 8.4e-3
     - 3.3e-6
   * - unresolved decisions, per second at 500 MS/s (model)
     - 1.9e4
     - 4.2e6
     - 1.6e3
   * - runt pulses on DROOP (transistors)
     - 0 in 32 decisions
     - 0 in 21
     - 0 in 48
   * - longest resolution reached from the clock pin (ps; transistors)
     - 1199.7, then open at CLKI fall
     - 1191.0, then open at CLKI fall
     - 1127.8

At ss_cold the search left the latch open when CLKI fell on each side, for inputs 16 uV and
31 uV beyond ones that resolved 1152.8 and 1128.6 ps after the clock pin (extracted core,
schematic SR latch, metastable bench, the CI run). The model's rate follows from a tau of 94.9 ps and 600 ps
between the trigger and the end of the evaluation at ss_cold. An unresolved decision holds the
previous bit, so a droop that starts within that band is reported one cycle later.

Droop records
-------------

runs/droop-records holds the detection latency of the model on synthetic droop records of a
million cycles at codes 0 and 15 and at each corner, made by `make records`: VCORE 30 mV above
the trip at the mean load, a supply resonance at 101 MHz with a Q of 3 excited by random load
steps, and a slow IR drop. The divider's fast and DC paths, the worst residual offset of the trim
bench and the noise estimate of each corner, the delay law and the unresolved decisions all
enter. From the first sampling edge below the trip to the DROOP edge that reports it, the median
latency is 0.589 to 0.605 ns at tt, 0.825 to 0.850 ns at ss_cold and 0.480 to 0.495 ns at ff_hot,
and the longest, one cycle later, 2.5 to 3.1 ns (model). Droops that cross the trip by less than the
offset and noise for a single edge are missed. Outside a guard band of 5 mV of VCORE around the
trip one bit in the six records was wrong, a missed bit at code 15 at ff_hot, where the offset
and noise at VCORE are about twice what they are at the tap. At ss_cold 21 and 29 decisions in a
million were left unresolved and held. The CI run itself makes a short record of
100,000 cycles at tt with the residual offset and the noise at their limits (2 mV and 0.8 mV):
90 droop events, the longest latency 2.64 ns, and no wrong bit outside the guard band (model,
model bench, the CI run).

Trim and threshold
------------------

.. figure:: trim_law.png

   Offset cancelled at the tap against the trim code at each corner (extracted, trimlaw bench,
   the CI run).

.. figure:: trip_points.png

   Trip point error of the 16 threshold codes at VCORE, trimmed at code 0 (extracted,
   threshold bench, the CI run); the dashed lines are the 15 mV limit.

Layout
------

fd_core, the preamplifier, trim and latch, is drawn in Magic from the kit's device generators,
23.16 um by 27.97 um, with a common-centroid input pair and mirrored integrating nodes
(README, section Drawn core). The other blocks are schematics.

.. figure:: fd_core_layout.png

   fd_core as drawn by layout/fd_core.tcl.

Known limitations
-----------------

- The largest trim step is 2.38 mV at ff_hot against 2.2 mV (extracted). The step follows I/gm
  of the input pair, which runs in strong inversion and spreads about 1.9 times from ss_cold to
  ff_hot; runs core-sizing holds three attempts and the analysis.
- The latch time constant is 86.4 ps at ss_cold against the plan's 60 ps, and the core's own
  decision time 501.8 ps against 430 ps (extracted). QP and QN carry 4.8 fF of wiring each in the
  drawn core and the SR latch's decision pair as load. The whole delay keeps 4% of margin to
  its limit at ss_cold.
- The kickback at TAP exceeds the 5 mV limit when VCORE sits well above the trip, the usual
  state of the rail. With VCORE held at 1.98 V at code 0, 288 mV above the trip at the tap, the
  tap moves by 6.44 mV at ff_hot, 5.52 mV at tt and 4.39 mV at ss_cold (extracted, run
  kickback-high-rail), against 4.49 mV at most with the tap 5 mV from the trip. At the crossings
  it reached 6.09 mV at ff_hot with VDD at 1.62 V and 5.43 mV at ss_cold with low capacitance
  (run crossings). At the end of each evaluation the TAP-side input device is in deep triode,
  and its channel charge grows with the tap's level. DROOP read in the tenth cycle of that run
  was low at every corner, as it should be.
- The trip depends on the previous decision. In the metastability search, which starts each
  decision from the same state, the trips after a decision for DROOP and after one against it
  differ by 0.20 mV at tt, about 0.1 mV at ss_cold and 0.20 mV at ff_hot (extracted core, the
  CI run); with narrower restore stacks in the SR latch they differed by 0.77 mV at ss_cold
  (run runt-fix). Part of it is the kick of that decision held on the 45 kOhm source of the tap.
- An overload moves the trip of the next sample further than an ordinary decision does, toward
  the overload's decision, and the divider settles from it too. This move was not measured on
  this design; the benches check only that the decisions at 5 mV of the other sign, right after
  300 mV overloads of either sign, are right.
- Near metastability the model is pessimistic at ss_cold, where the fitted tau exceeds the slope
  of the transistor delay.
- Power at tt is 342.4 uW against 360 uW; the SR latch's decision pair draws current from its
  restore stacks while QP and QN pass through mid-rail.
- The power-on reset's divider passes only a few pA at ss_cold, so on any ramp its ratio there is
  that of its capacitors, which rests on an estimate of the n-well capacitance of its PMOS. On a
  first cut of the block, half or twice the estimate moved the release at ss_cold by -12 and
  +26 mV (schematic, run power-up). Its mismatch has not been run on the block as it stands.
  The whole detector through a power-up is checked in CI at tt only, on a 0.25 us ramp; on a
  1 us ramp all three corners are recorded runs (run power-up).
- After a power-up on a 1 us ramp the first decisions at ss_cold saw only 1.50 mV of the 5 mV set at the tap
  (4.27 mV at tt and 4.67 mV at ff_hot), so the tap or the reference had not settled from the
  ramp within the 512 cycles; the decisions were right (extracted, wake bench's power-up case,
  run power-up).
- The power-on reset stays biased while EN is low, so the disabled detector draws its 23 to
  67 nA on top of the leakage (schematic, por bench).
