# Kickback with VCORE well above the trip

Runs of 2026-12-30 on this machine. Unless a line says otherwise, each figure comes from

    signoff sim signoff/droop.toml BENCH --corner C

with fd_core from its extraction and the other blocks from their schematics. Lines marked
schematic used `--schematic`. Lines marked screen come from the kickback deck run outside
signoff on the header and netlist that signoff wrote for the corner (the extracted core of
commit 9abd677), with VCORE held at a constant level, nodes inside fd_core saved, and the
variant's devices added to the netlist beside the core. Those netlists were not kept.

## The miss

The kickback deck now makes a second run from the same operating point with VCORE held at
1.98 V at code 0, and reads TAP over edges 1 to 12 from its settled level before the first
edge (rail_kickback_mv, row kickback_high_rail). On the design of commit 9abd677:

| Corner | Kick near the trip, row kickback (mV) | Kick with VCORE at 1.98 V (mV) |
|---|---|---|
| tt | 3.45 | 5.52 |
| ss_cold | 2.57 | 4.39 |
| ff_hot | 4.49 | 6.44 |

At the crossings of the specification's ranges it reached 6.09 mV at ff_hot with VDD at 1.62 V
and 5.43 mV at ss_cold with low capacitance (run crossings).

Screen at ff_hot, VCORE 1.98 V, first edge at 0.5 ns: CS sits at 0.90 V before the first edge
and at 0.74 V before later ones. TAP falls by 4.5 mV as CS falls, reaches -6.47 mV at 0.72 ns
as XP falls, and then settles at -5.6 mV for the rest of the high phase, with XP, XN and CS at
0 V. REFI settles at -3.75 mV. TAP comes back to within 0.2 mV during the reset phase.

The settled part is the channel of the TAP-side input device in deep triode, about
Cox W L (VTAP - VT), which the level of CS before the edge does not change. A lower start for
CS could take off at most the 0.9 mV overshoot, and 5.6 mV would still be over the limit. The
kick grows with VCORE because the input device's overdrive at the end of the evaluation does.

## Attempt 1: cancellation devices of half the input pair's area

An nfet_01v8 with its gate on each input and its source and drain on CLKI holds channel charge
by the same law while CLKI is low and gives it back on the rising edge. Half-area devices
(w = 5 um, l = 0.25 um, two fingers each) on the schematic:

| Figure | Without | With |
|---|---|---|
| kickback, ff_hot, schematic (mV) | 4.18 | 3.14 |
| kickback with VCORE at 1.98 V, ff_hot, schematic (mV) | not run | 4.20 |
| delay, ss_cold, schematic (ps) | 611.4 | 653.7 |
| power, tt, schematic (uW) | 289.5 | 319.4 |

The extracted delay (769.1 ps) and power (342.4 uW) leave 31 ps and 17.6 uW, so this size was
dropped.

Screens at ff_hot with VCORE at 1.98 V: fixed capacitors of 3 to 6 fF from CLKI to TAP and to
REFI gave 5.07 to 5.23 mV, because they take their charge back on the falling edge before the
input device returns its own. PMOS devices with their source and drain on CLKI gave 5.85 to
6.56 mV, for the same reason. Longer nfet_01v8 devices of about 1.25 um2 (w = 0.84 to 1.25 um,
l = 1 to 1.5 um) gave 4.19 to 4.24 mV, about what the half-area devices gave (4.21 mV).

## Attempt 2: long cancellation devices, drawn

nfet_01v8, w = 0.84 um, left of the pair's edge dummies, gate on metal3 to the input line and
source and drain on metal4 to the tail's clock contact. DRC and LVS passed (107 devices).

| Length (um) | Kick at VCORE 1.98 V, ff_hot (mV) | Kick near the trip, ff_hot (mV) | delay, ss_cold (ps) | power, tt (uW) | trim_range, ss_cold (mV) |
|---|---|---|---|---|---|
| without (commit 9abd677) | 6.44 | 4.49 | 769.1 | 342.4 | 18.19 |
| 1.2 | 4.48 | 3.18 | 788.9 | 357.8 | 17.65 |
| 1.35 | 4.26 | 3.04 | 791.2 | 358.7 | 17.65 |
| 1.5 | 4.37 | 3.16 | 791.0 | 359.8 | 17.60 |

At 1.5 um the kick with VCORE at 1.98 V was 3.59 mV at tt and 3.24 mV at ss_cold. At 1.2 um
the decide bench found no wrong decision at any corner, trim_range at ff_hot was 33.81 mV with
a largest step of 2.38 mV, core_decision at ss_cold was 504.1 ps (501.8 before) and the latch
time constant 87.2 ps (86.4 before).

trim_range at ss_cold fell below its 18 mV, on the side of trim code 0 (17.65 against 18.19 mV;
code 31 gave -18.49 against -18.55 mV). With the 1.2 um devices drawn and wired but their source
and drain left off CLKI, it was 18.18 mV, so the loss comes from the cancellation and not from
the wiring. It hardly changed with the device's size.

## Attempt 3: a resistor between CLKI and the cancellation devices

A res_high_po of 0.35 um by 4 um (about 4 kOhm) from CLKI to the sources and drains of the 1.2 um
devices, so that the clock's early rise is not loaded and the charge comes back nearer the time
that the pair draws. Screen at ff_hot, VCORE 1.98 V: 4.59 mV, with a positive spike of 0.44 mV
on the rising edge, against 4.07 mV for 1.5 um devices without the resistor. On the schematic
at ss_cold and tt:

| Figure | Without devices | Devices, no resistor | Devices and resistor |
|---|---|---|---|
| trim_range, ss_cold, schematic (mV) | 23.13 | 22.62 | 22.61 |
| delay, ss_cold, schematic (ps) | 611.4 | 627.2 | 621.0 |
| power, tt, schematic (uW) | 289.5 | not run | 299.6 |
| kickback with VCORE at 1.98 V, ff_hot, schematic (mV) | not run | not run | 4.25 |

The resistor took 6 ps off the added delay, but nothing off the loss of trim range, which is
0.5 mV against the 0.19 mV of margin that the extracted core has at ss_cold.

## Outcome

Every way found to cancel the TAP-side charge moved trim_range at ss_cold below 18 mV and used
most of the power margin at tt. The trim range is a binding row that holds, so the circuit of
commit 9abd677 stays, and the row kickback_high_rail is open on the pending list with 6.44 mV at
ff_hot and 5.52 mV at tt.
