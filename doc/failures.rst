Design failures
===============

Each note gives what failed, the cause and the fix. Every figure is schematic, read from a
`signoff sim` run of the design as it then stood, except where a note says extracted. Where a note names the bench and corner, the
run is recorded in runs/ (latch-input-pair or corners); figures without a named bench came from
runs made while the block was being built, which were not kept.

Divider leaked while disabled
-----------------------------
The planned divider kept its enable switch at the bottom of the string and drove the PMOS gates
of the tap selector from VDD. With EN low, VDD at 1.62 V and VCORE at 1.98 V the string floats
up to VCORE, the deselected PMOS see 0.36 V of gate drive, and 5.64 uA flowed from VCORE to
VREF at ff_hot. Driving only the gates from VCORE still left 1.94 uA. The enable switch was moved
to the top of the string (pfet_01v8, 200 um by 0.25 um), every tap gate driver now runs from
VCORE, and the divider leaks below 2 nA in that case.

Bank switching at enable
------------------------
With the Cb bank bits following THR at enable, the bank plates switched while TAP was still held
at REFI, and the tap jumped by 10.2 mV. The bank bits are now forced closed inside the divider
while DIVEN is low.

Floating bank plates
--------------------
The top plates of unselected Cb units floated while their bottom plates were open, and drifted by
leakage at ff_hot. Small keepers now hold every open plate at TAP.

Capacitor ratio off by the wiring
---------------------------------
Ct and Cb were first sized from the ideal ratio and left 0.73% of ratio error once the switch and
wire capacitance on TAP was counted. Both were resized with the parasitics included.

Ratio mismatch of narrow segments
---------------------------------
At a segment width of 2 um the tap-ratio sigma was 0.054% against a budget of 0.06%, too close
to keep. The segments are 2.4 um wide.

Short pull-ups leaked
---------------------
Minimum-length PMOS pull-ups on VDD leaked about 10 nA each at ff_hot. They were lengthened.
The same held in fd_clkbuf, whose 0.15 um CLKI driver leaked 0.39 uA at ff_hot while disabled.
It is 0.18 um long.

Latch nodes kept the last decision
----------------------------------
After a decision the nodes between the latch input pair and the cross-coupled inverters decay
only by subthreshold current. At ss_cold the difference left by an overload shifted the next trip
by 2.4 mV. Two small NMOS now tie those nodes together while XP and XN are both high.

Latch input pair leaked while disabled
--------------------------------------
The first latch used pfet_01v8_lvt for its input pair. While disabled, XP and XN sit at VDD, so
the pair has no gate drive, but at ff_hot, 110 C the lvt device still passed 3.5 uA each into the
latch, which its reset pair sinks to VSS. The disabled bench read 8.69 uA against 1 uA. The
input pair is now pfet_01v8, 6 um by 0.18 um, which leaks picoamperes at 0.25 um and tens of
nanoamperes at 0.18 um. The trim drivers had the same fault in their PMOS (137 nA/um at
0.15 um) and are 0.25 um long now. The disabled bench at ff_hot now reads 0.123 uA (run
corners).

Trim window too narrow at the corners
-------------------------------------
The trimlaw bench at ss_cold and ff_hot (run corners) found the trim LSB at 1.23 mV at ss_cold
and 2.24 mV at ff_hot, a spread of 1.82 times. The range on the weaker side was 17.79 mV at
ss_cold against at least 18 mV, and the largest step 2.42 mV at ff_hot against at most 2.2 mV.
Exchanging INP and INN showed that the law's offset from centre (about 1.25 mV at ss_cold and
2.5 mV at ff_hot) comes from the input network, not the core: the kick reaches TAP and REFI
unequally, mostly because Ct takes its charge through the VCORE source, and at the ends of
the law the higher input common mode makes the steps larger on the positive side. The pair
runs in strong inversion, with I/gm of 101 mV at ss_cold and 189 mV at ff_hot, so the step
spreads with VT. The source precharge then went through an NMOS diode (below), two centring
units move the law by one LSB, and the trim units are nfet_01v8_lvt, whose step spreads 1.68
times. The range is 19.29 mV at ss_cold. The largest step is 2.37 mV at ff_hot and stays
missed; runs core-sizing gives the three attempts and the analysis.

Source precharge kicked the tap
-------------------------------
The kickback bench read 5.12 mV at TAP at ff_hot against at most 5 mV. CS was precharged to
VDD and fell about 1.9 V within 50 ps of each clock edge, coupling through the input pair
onto TAP and REFI. With CS precharged through a PMOS switch and an NMOS diode (0.42 um by
0.5 um) it starts at 0.55 V at ss_cold and 1.01 V at ff_hot, still above the pair's cut-off,
and the kick is 4.35 mV at ff_hot (run core-sizing). A lower precharge level did not change
the memory of about 1 mV that an overload leaves.

Tail cut-off stalled the latch at ss_cold
-----------------------------------------
A trial to stop the discharge after the decision put two NMOS gated by XP and XN in series
with the tail. It cut the kick at ff_hot to 3.25 mV, but at ss_cold the two devices starved
the tail before XP and XN reached the latch threshold, and the delay bench made a wrong
decision at 5 mV. The trial was dropped.

Bench ran out of memory
-----------------------
The threshold bench restarts the transient once for every code. Starting a new transient after
one that had been stopped with `stop when` made the ngspice process grow to about 14 GB, and
the run was killed. The rig now resets the circuit before a new transient, which keeps it near
0.4 GB, and sets its sources again, because reset drops every alter.

Threshold bench timed out at the corners
----------------------------------------
The threshold bench woke the whole detector twice, and each wake-up runs the 512 cycles of the
settling count before the first decision. With the transient step capped at 50 ps the bench
had not finished after 20 minutes at ss_cold and at ff_hot (schematic runs of the threshold
bench while eight runs shared the machine), and the decide bench took 18 minutes. A 200 ps cap
ran a wake-up 1.6 times faster, but then the decide bench made 8 wrong decisions at tt and the
wake-up check 5 (run max-step). The cause is the length of the steps at the decisions. A count
taken at 200 ps leaves the comparator where a 50 ps run leaves it, within 2 uV, and the
decisions go wrong only when they too are taken with longer steps (run wake-step). The wake-up
checks moved into a wake bench that runs once for each of its two codes. Every other bench of
the whole detector now starts in its running state, with fd_ctrl's flops set by .ic to the
state that the count leaves, so only the wake bench simulates the count. The wake bench takes
steps of up to 200 ps during the count and of at most 50 ps from four cycles before the first
decision (runs wake-step and ci-time).

Dummy trim unit loaded XP twice
-------------------------------
The first drawing of fd_core filled the spare place of the trim array with a unit whose gate,
source and drain were all on XP, which LVS drops as a dummy. In Magic's netlist that unit's
source took the whole n-diffusion of XP (3.14 um2) on top of what the input drains carried
themselves, so the simulated XP had twice its junction area. The spare place is now empty.

Input drains drawn as end strips
--------------------------------
In the first drawing each row of the input quad held one finger of each device, so every drain
was an end strip of its own and XP carried 2.9 um2 of drain against the 1.45 um2 of the
schematic's two-finger device. Each device is now drawn as four fingers of 2.5 um, two in each
row sharing one drain. Setting only these two areas to their true values in the first drawing's
netlist cut its decision time at tt from 454.7 ps to 421.4 ps (extracted, core bench at tt, runs
not kept). The first cut took 428.3 ps with the drains drawn this way.

Integrating nodes carried 13 fF of wiring
-----------------------------------------
The first drawing of fd_core put 13.1 fF of wiring on XP and 13.0 fF on XN, where the sizing
had allowed about 2 fF. Most of it went to the substrate (4.1 fF), to the trim code lines
through the gate contacts that every unit had beside its own source and drain contacts (3.8 fF),
to CS beside the input drains (1.9 fF) and to VDD beside the latch input gates (1.5 fF). The
core's decision took 588.7 ps at ss_cold against 430 ps (extracted, first cut). In the second
cut each trim row shares one poly line contacted once on a metal2 spine above the input drains,
which brings XP and XN to 6.80 fF each. The core then takes 486.6 ps at ss_cold (extracted, run
core-layout), still over the row.

Latch outputs not cleared at ss_cold
------------------------------------
On the extracted second cut the trim law at ss_cold came out in a pattern of four codes, with
steps of 1.3, 0.3, 1.3 and 2.3 mV, and a fresh search of codes 0 to 6 gave another pattern, so
the trip depended on the decisions before it. QP and QN each carry 4.8 fF of wiring there, and
the minimum reset devices left them at 26 and 59 mV at the next clock edge (latch bench deck at
ss_cold), an imbalance that the latch starts from. With the reset devices at 0.84 um they are at
2.4 and 3.1 mV, and both searches give the same steps, 1.1 to 1.4 mV (extracted netlist with the
reset devices widened by hand, trimlaw bench and a fresh search at ss_cold). The delay at ss_cold
grew by 21 ps, to 726 ps, in that netlist.

CLKEN missed its setup time
---------------------------
In the first cut fd_ctrl raised CLKEN on a falling edge of its gated clock, and fd_clkbuf gated
CLK with it directly, so CLKEN had half a period to reach the NAND2 before the rising edge of the
first comparator clock. On transistors it reached only 1.29 V of 1.62 V by then at ss_cold (run
wake-step). Through the OpenROAD flow at the slow corner (ss, -40 C, 1.60 V, 5% derate) the clock
gate and two levels of clock tree took 0.94 ns, the clock to Q of the sky130_fd_sc_hd__dfrtn_1
0.89 ns and the output buffer 0.26 ns, and setup missed by 1.29 ns (flow bench, run
clken-handover). No tree or buffer setting recovers that much within half a period.

Launching CLKEN on a rising edge and latching it in fd_clkbuf while CLK is low would have moved
the miss inside fd_ctrl: the path from the falling-edge count to a rising-edge flop has half a
period too, against 0.94 ns of clock to Q and 0.46 ns of setup of a dfrtn_1 at the slow corner.
fd_clkbuf now samples CLKEN on a falling edge of CLK itself, in a flop built without a clock
inverter so that a disabled block draws no clocked current, and CLKEN has a whole period from
its launch. fd_ctrl raises CLKEN one falling edge earlier, so the first decision keeps its edge.
The whole period was still 0.36 ns short with the flow's default tree and output buffer. With one
level of tree and CLKEN driven straight from its flop, as in the transistor netlist, the flow
meets setup by 0.058 ns against the real 17 fF load and a 0.15 ns setup allowance for the
sampler, which takes 0.09 ns at ss_cold (schematic). Both figures are in run clken-handover.

Runt pulses on DROOP near the trip
----------------------------------
QP and QN rise together to about half the supply before the latch splits them, and each input
of the SR latch fired on its own output's level: the NAND2 of QN set DROOP and the device on QP
reset it. On that common plateau both acted at once, and with DROOP low the set path won. DROOP
rose to 1.6 V of 1.98 V and fell back within the cycle at ff_hot, 0.25 mV from the trip, and the
metastability bench counted 17 such pulses at tt and 2 at ss_cold as it moved the input to the
trip (schematic SR latch, extracted core, run runt-fix). The decide and delay benches never saw
it, because their input changes sign every cycle.

The SR latch now decides in a pair of its own with cross-coupled pull-ups, whose nodes SB and RB
are restored only once QP and QN are both low again, and DROOP is driven through filters that pass SB or RB only when
they differ by a threshold, so nothing moves while the pair is balanced. A pair restored by CLKI
set itself again in the reset phase, while QP and QN were still high, and with two devices in
each pull-down stack the delay was 774 to 795 ps at ss_cold. With one device on each of QP and QN
it was 754.5 ps, but restore stacks of 0.84 um left the loser's node 0.2 V low at the next edge,
the trip then moved with the last decision by 0.77 mV, and trim_range missed at ss_cold
(17.63 mV). With 1.68 um restore devices the delay is 774.3 ps at ss_cold against 706.7 ps
before, the power 351.3 uW against 313.9 uW at tt, and the latch time constant 86.7 ps against
68.0 ps at ss_cold, with the extra load on QP and QN (extracted, run ci-time; the variants in run
runt-fix).

Power-up with EN high
---------------------
fd_ctrl was cleared only while EN was low. With EN tied high, or rising with VDD, its flops
kept the state they came up in. Some states never lead to operation: CLKEN high with DIVEN low
closes the logic's clock gate for good with the divider off, and the XNOR LFSR at all ones maps
to itself. Others start the comparator clock without the wait. The fd_ctrl testbench, with the
flops loaded into each of these states with EN high, failed every case, and on a 1 us VDD ramp
at tt the whole detector started its comparator clock 82 edges before the count from EN would
allow, with the tap still 4.8 mV short of its level (power-up case of the wake bench, run
power-up).

A reset that a threshold-voltage detector releases was not enough. Between the supply at which
the logic stops and the one at which it counts right at 500 MHz, the count is corrupted, early or
never: fd_ctrl counts right only above 1.35 V at ss_cold, 1.20 V at tt and 1.00 V at ff_hot, and
a detector on Vtn + abs(Vtp) lands near 1.0 V at ff_hot. fd_por now compares 3/5 of VDD with VREF
and holds fd_ctrl cleared below 1.48 to 1.49 V, with 42 to 60 mV of hysteresis, and fd_ctrl runs
only while EN and PORB are both high. PORB stays out of the logic's clock gate, because the
flow's synthesis otherwise folded the gate into the enable logic and clocked every flop through
a nor3b_1, which missed setup on CLKEN by 0.17 ns at the slow corner.

Source precharge crept through a long reset
-------------------------------------------
The NMOS diode that precharged CS from VDD kept conducting for as long as CLKI stayed low.
Between decisions CS reached 0.92 V at ff_hot, but through a long reset such as the wake-up it
crept to 1.47 V, the level of the kickback deck's operating point, and the first edge after
enable moved TAP by 5.35 mV against at most 5 mV (drawn core extracted). The kickback deck read
its peak from edge 5 on, so it never saw that edge; it now reads the first edges from TAP's
settled level as well, and the row kickback_first_edge holds them.

No path from VDD to CS may conduct through the low phase, since a MOS path creeps up through
its subthreshold tail for as long as the reset lasts. A diode gated off by XP and XN once they
rise precharged nothing that the input pair did not, and two diodes in series still crept (4.93
mV). Chargers gated by XP and XN that fill a reservoir to VDD while the outputs are low held the
kick (4.73 mV), but trim_range fell to 17.94 mV at ss_cold and the step at tt rose to 2.29 mV,
past both limits; taking their gate area off the latch input devices left the step at tt at 2.27
mV, so the cause is more likely their turn-on, which couples the reservoir back onto XP and XN
near the latch trigger, than their load. The reservoir now charges through an lvt NMOS gated by
CLKI and is shared onto CS by the lvt PMOS switch while CLKI is low; after any reset the input
pair's leakage holds CS at 0.57 to 0.69 V, and the kick is 4.49 mV at ff_hot (extracted, run
ci-time; the attempts were screened on the previous cut's extracted netlist with the precharge
edited in it). At ss_cold the reservoir reaches only 0.88 V and the switch passes little of it,
so CS starts where the pair leaves it.

Kick grows with the tap's height
--------------------------------
The kickback deck held the tap 5 mV about the trip, where the input pair shares the tail
current. Held at VCORE = 1.98 V at code 0, 288 mV above the trip at the tap, the same deck
moves TAP by 6.44 mV at ff_hot and 5.52 mV at tt against at most 5 mV (extracted, row
kickback_high_rail, run kickback-high-rail). At the end of each evaluation XP, XN and CS are at
0 V, so the TAP-side device sits in deep triode with a channel charge of about
Cox W L (VTAP - VT), drawn from the tap. That charge grows with the tap's level. CS also starts
higher before the edge when the tap is high (0.90 V at ff_hot before the first edge), but that
can account at most for the 0.9 mV overshoot before TAP settles at -5.6 mV.

No fix was found that keeps the other rows. Devices on each input with their source and drain on
CLKI give the charge back as the clock rises, and brought the kick to 4.48 mV at ff_hot drawn and
extracted. They took trim_range at ss_cold from 18.19 to 17.65 mV against at least 18, and the
power at tt to 357.8 uW against 360. A resistor between them and CLKI took out part of the added
delay but none of the trim loss. The circuit was left as it was, and the row stays open.
