Design failures
===============

Each note gives what failed, the cause and the fix. Figures are schematic and name the run
that showed them; runs/ holds the records.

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
0.15 um) and are 0.25 um long now. The disabled current is 0.107 uA at ff_hot.

Trim window lost at the corners
-------------------------------
The standard-VT latch input pair has less gate capacitance on XP and XN than the lvt pair, so
the trim step grew. The trim LSB now spreads 1.82 times from ss_cold (1.23 mV) to ff_hot
(2.24 mV), more than the 1.5 times the window allows. The range at ss_cold is 17.8 mV against
18 mV and the largest step at ff_hot is 2.42 mV against 2.2 mV. Both rows stay on the pending
list. The input pair must move deeper into weak inversion, or the capacitance on XP and XN must
track I/gm, before the window closes.

Bench ran out of memory
-----------------------
The threshold bench restarts the transient once for every code. Starting a new transient after
one that had been stopped with `stop when` made the ngspice process grow to about 14 GB, and
the run was killed. The rig now resets the circuit before a new transient, which keeps it near
0.4 GB, and sets its sources again, because reset drops every alter.
