# Drawn core, second cut

Runs of 2026-12-26 on the second cut as first committed, with 0.42 um reset devices (the last
section covers the wider reset). The GDS comes from `make layout`
and everything else from

    signoff run -v -j 2 signoff/core.toml

which ended SIGNOFF OPEN, the only open item being core_decision at ss_cold (signoff/pending).
Its checks printed:

```
PASS  lock         1 of 1 items passed, 0 s
PASS  lvs          1 of 1 items passed, 1 s
        pass fd_core: 103 devices and 12 ports match
PASS  pex          1 of 1 items passed, 1 s
        pass fd_core: 130.3 fF and 0 resistors of wiring in build/signoff/core/netlists/fd_core.spice
PASS  drc          1 of 1 items passed, 4 s
        pass fd_core: no violation
OPEN  spec         1 of 2 items passed, 6 s
        fail core_decision: 486.613 ps (at most 430) at ss_cold; 3 values from 279.49 to 486.61, 1 outside
PASS  faults       1 of 1 items passed, 2 s
        pass trim_unit_wrong_bit: caught by lvs:fd_core: nfet_01v8_lvt: 12 in the layout, 14 in the schematic (parallel ones as one); ...
figures: fd_core.area_um2=535.92 fd_core.wiring_fF=130.28 spec.core_decision=486.61
SIGNOFF OPEN core (not signed off): 5 passed; open: spec; not applicable: lef, rebuilt, goals
```

The cell is 23.16 um by 23.14 um (535.92 um2, against 26.62 um by 21.37 um and 568.87 um2 for
the first cut). DRC found nothing in the kit's KLayout deck or in Magic's full rules. The 103
devices are the schematic's after the trim changes (lvt units 0.16 um long, four centring
units, the precharge diode and the 8 um tail switch).

## Wiring on the inner nodes

Sums of the Cw capacitors on each node in the sign-off run's extracted netlist, extracted:

| Node | second cut (fF) | first cut (fF) |
|---|---|---|
| XP | 6.80 | 13.06 |
| XN | 6.80 | 12.99 |
| CS | 8.40 | 8.62 |
| QP | 4.78 | 3.99 |
| QN | 4.84 | 4.20 |
| PCS | 2.74 | |

XP and XN differ by 0.004 fF. Of the 6.80 fF on XP, 1.89 fF goes to the substrate, 1.23 fF to
CS beside the input drains, 0.98 fF to VDD, 1.03 fF to the trim code lines (0.64 fF of it to
TA4), 0.38 fF to INP, 0.35 fF to QN and 0.31 fF to NP. QP and QN grew by about 0.7 fF because
their links now run on each side of the PCS riser on the axis, 0.58 fF to it each. They
differ by 0.06 fF.

What brought XP down:

- Each row of eleven trim units shares one poly line, contacted once at its inner end on the
  XP spine, so the units carry no gate contacts of their own and no XP metal runs along the
  code lines.
- The three trim rows sit right above the input drains, and the equalizer and reset switches
  and the latch input gates follow on the same spine, so XP is one metal2 run of about 10 um.
- The crossing of the drains has a via at each of its four ends, so XP and XN carry the same
  landings.
- The drain strip of the precharge PMOS on XP is li only.

## Decision time at 5 mV

The core bench, CLKI to QP or QN at half swing, eight decisions of alternating sign at trim code
15. Extracted figures come from the sign-off run above, schematic ones from
`signoff sim signoff/core.toml core --corner CORNER --schematic` (the ip/ netlists, without wire
loads).

| Corner | extracted (ps) | schematic (ps) | decisions | wrong | input at the edges (mV) |
|---|---|---|---|---|---|
| tt | 358.0 | 261.3 | 8 | 0 | 4.98 |
| ss_cold | 486.6 | 351.5 | 8 | 0 | 4.98 |
| ff_hot | 279.5 | 211.2 | 8 | 0 | 4.98 |

The limit is 430 ps at every corner, so the row is missed at ss_cold by 57 ps and met at tt
and ff_hot. The first cut took 428.3, 588.7 and 332.3 ps on the earlier sizing.

The deck and netlist of the tt and ss_cold runs were run again by hand, with the start-up file
of the sign-off run (build/signoff/core/spice/.spiceinit), once with the wiring capacitors on
XP and XN taken out and once with all of them taken out:

| Netlist | tt (ps) | ss_cold (ps) |
|---|---|---|
| extracted | 358.0 | 486.6 |
| without the wiring on XP and XN | 314.8 | 426.5 |
| without any wiring | 278.8 | 379.6 |

At ss_cold each femtofarad on XP and XN costs about 9 ps, and the row would only just be met
with no wiring at all on them. Taking the wiring off QP and QN together gives 452.2 ps there,
and off CS 478.6 ps. The layout alone cannot close the row, so the preamplifier and latch must
be sized again for these loads.

## Planted fault

tests/faults/trim_unit_wrong_bit.patch changes one digit of the script's bit table, so the
bit 0 unit of each trim array is drawn on bit 1. The faults check plants it in a copy, draws
the GDS again with `make layout` and expects LVS to fail, which it did (the output above).
A trim unit cannot be moved to XN on its own in this cut, because its gate is part of its
row's poly line, so the slip that this script invites is a unit on the wrong code line.

## Open points

The lower corners beside the input pair are empty, about 9.5 um by 7 um on each side, because
the trim rows moved from there to the top of the pair. Folding each trim array into its corner,
with the drivers above it, is the next step for area.

## Reset devices at 0.84 um

The latch reset devices XRP and XRN are now 0.84 um wide in the schematic, while the equalizer
devices XEP and XEN stay at 0.42 um. Each reset is drawn as one 0.84 um finger on its row of the
spine. Its diffusion ends 0.275 um short of the spine like the other rows and grows outward by
0.42 um, under the VSS riser, so no other shape moved and the cell is still 23.16 um by
23.14 um (535.92 um2). Each reset strip has one contact in its middle (diffcov 50 in the kit's
generator). A trial with li along the whole strips put 4.84 fF on QP and 4.90 fF on QN
(extracted, `signoff extract signoff/core.toml fd_core`), against 4.80 and 4.85 fF with the
single contacts.

The fault patch was regenerated against the new script, whose bit table moved down by five
lines. The GDS comes from `make layout` and the rest from

    signoff run -v -j 2 signoff/core.toml

which again ended SIGNOFF OPEN on core_decision at ss_cold. Its checks printed:

```
PASS  lock         1 of 1 items passed, 0 s
PASS  lvs          1 of 1 items passed, 1 s
        pass fd_core: 103 devices and 12 ports match
PASS  pex          1 of 1 items passed, 1 s
        pass fd_core: 130.3 fF and 0 resistors of wiring in build/signoff/core/netlists/fd_core.spice
PASS  drc          1 of 1 items passed, 5 s
        pass fd_core: no violation
OPEN  spec         1 of 2 items passed, 7 s
        fail core_decision: 485.652 ps (at most 430) at ss_cold; 3 values from 280.21 to 485.65, 1 outside
PASS  faults       1 of 1 items passed, 2 s
        pass trim_unit_wrong_bit: caught by lvs:fd_core: nfet_01v8_lvt: 12 in the layout, 14 in the schematic (parallel ones as one); ...
figures: fd_core.area_um2=535.92 fd_core.wiring_fF=130.31 spec.core_decision=485.65
SIGNOFF OPEN core (not signed off): 5 passed; open: spec; not applicable: lef, rebuilt, goals
```

Wiring per node, summed as above from the extracted netlist of this run:

| Node | 0.84 um reset (fF) | second cut (fF) |
|---|---|---|
| XP | 6.81 | 6.80 |
| XN | 6.81 | 6.80 |
| CS | 8.40 | 8.40 |
| QP | 4.80 | 4.78 |
| QN | 4.85 | 4.84 |

XP and XN differ by 0.003 fF and QP and QN by 0.06 fF, as before. The longer reset gate and
drain strip add 0.01 fF to XP and XN and 0.02 fF to QP and QN.

Decision time at 5 mV on the same bench, extracted from this run and schematic from
`signoff sim signoff/core.toml core --corner tt,ss_cold,ff_hot --schematic`:

| Corner | extracted (ps) | schematic (ps) | decisions | wrong | input at the edges (mV) |
|---|---|---|---|---|---|
| tt | 359.1 | 262.5 | 8 | 0 | 4.98 |
| ss_cold | 485.7 | 350.1 | 8 | 0 | 4.98 |
| ff_hot | 280.2 | 211.7 | 8 | 0 | 4.98 |

The wider reset moves the decision by about 1 ps at each corner, and the row is still missed
at ss_cold, by 56 ps. The hand runs above were repeated on the sign-off decks of this layout,
extracted:

| Netlist | tt (ps) | ss_cold (ps) |
|---|---|---|
| extracted | 359.1 | 485.7 |
| without the wiring on XP and XN | 316.7 | 424.2 |
| without any wiring | 278.4 | 379.4 |
