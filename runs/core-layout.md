# Drawn core, first cut

Runs of 2026-12-25 on the layout as committed with this file. The GDS comes from `make layout`
and everything else from

    signoff run -v -j 2 signoff/core.toml

which ended SIGNOFF OPEN, the only open item being core_decision at ss_cold (signoff/pending).
Its checks printed:

```
PASS  lvs          1 of 1 items passed, 1 s
        pass fd_core: 98 devices and 12 ports match
PASS  pex          1 of 1 items passed, 1 s
        pass fd_core: 137.4 fF and 0 resistors of wiring in build/signoff/core/netlists/fd_core.spice
PASS  drc          1 of 1 items passed, 4 s
        pass fd_core: no violation
OPEN  spec         1 of 2 items passed, 6 s
        fail core_decision: 588.669 ps (at most 430) at ss_cold; 3 values from 332.31 to 588.67, 1 outside
figures: fd_core.area_um2=568.87 fd_core.wiring_fF=137.42 spec.core_decision=588.67
```

The cell is 26.62 um by 21.37 um. DRC found nothing in the kit's KLayout deck or in Magic's full
rules. The run log of each corner shows the extracted netlist being simulated: cells.spice starts
with `* fd_core, extracted by Magic`, and the node list holds the flat names of the extraction
(xcore.xtrim_ta0, xcore.xlat_np).

## Decision time at 5 mV

The core bench, CLKI to QP or QN at half swing, eight decisions of alternating sign at trim code
15. Extracted figures come from the sign-off run above, schematic ones from
`signoff sim signoff/core.toml core --corner CORNER --schematic` (the ip/ netlists, which no longer
carry wire loads).

| Corner | extracted (ps) | schematic (ps) | decisions | wrong | input at the edges (mV) |
|---|---|---|---|---|---|
| tt | 428.3 | 301.9 | 8 | 0 | 4.97 |
| ss_cold | 588.7 | 406.2 | 8 | 0 | 4.97 |
| ff_hot | 332.3 | 253.8 | 8 | 0 | 4.97 |

The limit is 430 ps at every corner, so the row is missed at ss_cold and met at tt by 1.7 ps.

To see where the time goes, the deck and netlist of the tt and ss_cold runs were run again by hand
with the same ngspice start-up file, once with the wiring capacitors on XP and XN taken out of the
extracted netlist and once with all of them taken out:

| Netlist | tt (ps) | ss_cold (ps) |
|---|---|---|
| extracted | 428.3 | 588.7 |
| without the wiring on XP and XN | 350.1 | 473.5 |
| without any wiring | 318.0 | 433.4 |

So the devices as drawn already miss the row at ss_cold, and the wiring on the integrating nodes
costs about 115 ps there. XP carries 13.1 fF of wiring and XN 13.0 fF, against the 2 fF of the
old estimate. The largest parts are to the substrate (4.1 fF), to the trim code lines through the
unit cells' own contacts (3.8 fF in all), to the common source beside the input drains (1.9 fF)
and to VDD beside the latch input gates (1.5 fF). XP and XN differ by 0.07 fF.
