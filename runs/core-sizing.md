# Comparator core at the corners: systematic offset, kickback and the trim window

Schematic runs of 2026-12-25. Two kinds of run are recorded here.

- Bench runs of the committed design (commit 1208a4b), each made with
  `signoff sim signoff/droop.toml BENCH --corner CORNERS -j 3 --out FOLDER`, with
  `--samples 30` for offset and `--samples 10` for trim.
- Variant runs. Each is one of the project's benches (trimlaw, delay, kickback, or a copy
  of one named below) run outside signoff on the same corner header that `signoff sim`
  writes, with one block replaced by the variant named in its row. These runs used the
  bench code as committed and a netlist changed by hand; the changed netlists were not
  kept. Where a variant row gives only codes 0, 15, 16 and 31, the trim law was not run at
  all 32 codes, and the LSB is (code 0 - code 31) / 31.

## Where the systematic offset sits

The first cut trimmed with a law centred about 1.25 mV positive at ss_cold and 2.5 mV at
ff_hot. A copy of the trimlaw bench with INP and INN of fd_core exchanged (and the decision
read inverted) measured codes 0, 15, 16 and 31. An offset inside the core changes sign when
the inputs are exchanged; one in the input network does not. Offsets in mV, referred to the
tap, threshold code 0, first cut:

| Corner | Inputs | code 0 | code 15 | code 16 | code 31 | mean of 15, 16 | mean of 0, 31 |
|---|---|---|---|---|---|---|---|
| ss_cold | as built | 20.30 | 1.29 | 0.08 | -17.85 | 0.69 | 1.23 |
| ss_cold | exchanged | -17.86 | 0.08 | 1.24 | 20.38 | 0.66 | 1.26 |
| ff_hot | as built | 37.18 | 2.48 | 0.22 | -32.12 | 1.35 | 2.53 |
| ff_hot | exchanged | -32.14 | 0.20 | 2.45 | 37.06 | 1.32 | 2.46 |

Nothing of it changes sign, so the core itself is symmetric (its own part at codes 15 and
16 is 0.6 mV either way, as one half LSB should be). Two further variants at ff_hot
separate the network's part:

| Input network at ff_hot | mean of 15, 16, as built / exchanged | mean of 0, 31, as built / exchanged |
|---|---|---|
| divider as built | 1.35 / 1.32 | 2.53 / 2.46 |
| Cref cut to the tap's capacitance at code 0 (42.82 um square) | 1.05 / 0.94 | 2.22 / 2.14 |
| TAP and REFI each an ideal source behind 45 kOhm and 4.18 pF | 0.05 / -0.11 | 1.27 / 1.24 |

The middle of the law is set by the network. The kick lands on TAP and REFI unequally.
Ct takes its share of the charge through the 50 Ohm source of VCORE in the bench, so in the
first 100 ps TAP sees less capacitance than REFI (TAP fell 4.42 mV and REFI 2.17 mV 100 ps
after the clock edge, first cut, ff_hot). With VCORE driven through 0.5 Ohm the difference
between the falls of TAP and REFI at that instant went from 1.55 mV to 0.31 mV (committed
design, ff_hot). The rest comes from TAP carrying 3.67 pF at code 0 against the 4.18 pF of
Cref (0.3 mV of the 1.35 mV). The ends of
the law stay off centre even with an ideal network, and by the same amount whichever input
is the tap: at the positive end the input common mode is higher by half the offset, so the
pair's I/gm and the step are larger there. In the full law of the first cut at ff_hot the
steps fall from 2.42 mV at the positive end to 2.09 mV at the negative end, while the
15-to-16 carry step is within 2% of the average step at both corners; the 8% excess of the
largest step is this slope, not a carry error.

## Kickback against the source precharge

The common-source node CS fell from VDD at each edge. Kickback bench deck at ff_hot, tap
held at the trip, code 0, peak fall of TAP in mV, with CS precharged to a level set by an
ideal source in series with the precharge PMOS, or by the devices named:

| CS precharge | CS at the edge (V) | TAP peak | REFI peak |
|---|---|---|---|
| VDD (first cut) | 1.98 | 5.16 | 4.23 |
| ideal 1.5 V | 1.50 | 4.77 | 3.92 |
| ideal 1.2 V | 1.20 | 4.53 | 3.71 |
| ideal 0.9 V | 0.71 | 4.14 | 3.36 |
| none | 0.39 | 3.60 | 2.93 |
| PMOS switch and NMOS diode, 1 um by 0.15 um | 1.23 | 4.56 | 3.73 |
| PMOS switch and NMOS diode, 0.42 um by 0.5 um (committed) | 1.01 | 4.39 | 3.58 |
| PMOS switch and two NMOS diodes | 0.50 | 3.84 | 3.12 |

The committed diode leaves CS at 0.55 V at ss_cold, 0.79 V at tt and 1.01 V at ff_hot at the
edge, above the pair's cut-off (0.9 V less VT) at each, so the pair stays off while XP and
XN precharge. Two diodes would leave CS at the level that the pair itself gives at tt and
ss_cold, where the precharge then does nothing.

Overload memory, from a copy of the decide sequence on the analog front: trip point in mV
after one cycle at VCORE 1.00 V, after one at 2.00 V, and with no overload.

| Corner | CS precharge | after 1.00 V | after 2.00 V | none |
|---|---|---|---|---|
| ss_cold | VDD | -1.14 | 1.09 | 0.10 |
| ss_cold | none | -1.22 | 0.80 | -0.17 |
| ss_cold | two diodes | -1.27 | 0.72 | -0.18 |
| ff_hot | VDD | -0.48 | 0.96 | 0.21 |
| ff_hot | none | -0.96 | 0.29 | -0.28 |
| ff_hot | two diodes | -0.91 | 0.43 | -0.17 |

The memory of about 1 mV after an overload does not come from CS, so a lower CS precharge
costs nothing there. The decide sequence made no wrong decision in any of these cases.

## The trim window

Both trim rows hold only if the step grows less than about 1.72 times from ss_cold to
ff_hot: the range needs an average step of at least 18 / (15.5 x 0.98) = 1.19 mV at ss_cold,
and the largest step at ff_hot lies about 7% above the average there (the common-mode
slope above) and must stay within 2.2 mV. The step is (I/gm) (dC/C). From the time that XP
and XN take to fall 0.4 V at codes 15 and 16 with equal inputs, dC/C is 1.21% a code at
ss_cold and 1.19% at ff_hot, so I/gm is 101 mV and 189 mV: the input pair runs in strong
inversion (CS sits 45 to 90 mV above VSS during the integration, so Vgs is 0.81 to 0.86 V),
and its overdrive grows as VT falls. Weak inversion, where n kT/q alone sets 1.51 times,
would need a current density far below what the 800 ps delay allows.

Variants, threshold code 0, codes 0, 15, 16 and 31 unless noted; kickback peak at ff_hot in
mV, LSB in mV, delay in ps at ss_cold from the delay bench.

| Variant | Kickback | LSB ss_cold | LSB ff_hot | Growth | Range ss_cold | Delay |
|---|---|---|---|---|---|---|
| first cut | 5.16 | 1.231 | 2.236 | 1.82 | 17.85 | 671 |
| tail switch 2 um instead of 5 um | 5.03 | 1.031 | 1.892 | 1.83 | 15.26 | 843 |
| tail switch 1 um | 4.94 | 0.903 | 1.593 | 1.76 | 13.54 | 1158 |
| input pair nfet_01v8_lvt, 10 um | 6.03 | 1.577 | 2.82 (1) | 1.79 | 22.89 | 567 |
| input pair nfet_01v8_lvt, 5 um | 2.91 | 2.089 | 3.68 (1) | 1.76 | 30.33 | 616 |
| diode precharge (D) | 4.39 | 1.191 | 2.260 | 1.90 | 17.47 | 656 |
| D, input pair 9 um | 3.96 | 1.264 | 2.352 | 1.86 | 18.54 | 667 |
| D, input pair 8 um | 3.53 | 1.315 | 2.462 | 1.87 | 19.41 | 687 |
| D and two centring units a side (C) | 4.39 | 1.162 | 2.179 | 1.88 | 17.91 | 664 |
| D, C, units 0.46 um wide (attempt 2) | 4.37 | 1.267 | 2.270 | 1.79 | 19.44 | 676 |
| D, C, nfet_01v8_lvt units (attempt 3, committed) | 4.40 | 1.264 | 2.129 | 1.68 | 19.26 | 649 |
| D, C, nfet_01v8_lvt units 0.46 um by 0.18 um | 4.38 | 1.596 | 2.662 | 1.67 | 24.44 | 673 |
| committed, and 16 always-off lvt units a side | 4.36 | 1.120 | 1.869 | 1.67 | 17.15 | 690 |
| committed, driver of each bit scaled with its weight (2) | | 1.264 | 2.142 | 1.69 | 19.17 | |

(1) From a second run of codes 0 and 31 over a 90 mV span, since the first did not turn.
(2) Full 32-code law; largest step 2.38 mV at ff_hot against 2.37 mV with the drivers as
committed, so the drivers stayed.

Every variant that fits the delay keeps the growth between 1.67 and 1.90. The low-VT units
are the one change that moved it by more than the noise of these runs. Attempt 2 and the
committed design were run at all 32 codes:

| | Range ss_cold | Largest step ff_hot | Average step ff_hot |
|---|---|---|---|
| attempt 1, first cut (run corners) | 17.79 | 2.42 | 2.24 |
| attempt 2 | 19.37 | 2.52 | 2.27 |
| attempt 3, committed | 19.29 | 2.37 | 2.13 |

The trim range row is met with the 19 mV that the schematic should keep for extraction.
The step row stays 8% over its limit after three attempts; with this trim (capacitance on
the integrating nodes, whose step follows I/gm) it is out of reach unless the input pair
runs deeper in weak inversion, which the delay row does not allow.

In the committed design's law at ff_hot the steps near the positive end alternate between
2.1 and 2.37 mV, and the same irregularity, smaller, appeared with the ideal input network.
Its cause was not found.

## Delay at ss_cold

Breakdown from a deck of the analog front with the inputs 2.5 mV either side of 0.9 V,
trim code 15, in ps:

| | clock buffer | CLKI to QP or QN at half swing | SR latch and buffer | total |
|---|---|---|---|---|
| first cut | 83 | 449 to 451 | 137 to 156 | 671 to 688 |
| diode precharge | 83 | 434 to 436 | 137 to 156 | 656 to 673 |

Of the 435 ps in the core, about 330 pass before QP and QN differ by 20 mV: XP must fall by
the latch PMOS threshold before the latch starts.

## Bench runs of the committed design

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| delay: delay_ps | 458.2 | 648.8 | 373.5 |
| kickback: kickback_mv (refi_mv) | 3.21 (2.61) | 2.36 (1.97) | 4.35 (3.51) |
| trimlaw: range_mv | 27.83 | 19.29 | 33.03 |
| trimlaw: step_max_mv | 2.02 | 1.38 | 2.37 |
| trimlaw: lsb_mv | 1.80 | 1.27 | 2.13 |
| noise: noise_mv | 0.56 | 0.48 | 0.65 |
| latch: tau_ps | 30.7 | 46.7 | 25.8 |
| trim, 10 samples: largest residual_mv | 0.80 | 0.44 | 1.02 |

Offset at tt, 30 samples: sigma 3.76 mV, from -6.91 to 8.73 mV, with an LSB of 1.68 to 1.97 mV.

## Divider ratio mismatch

`signoff sim signoff/droop.toml divider --corner tt --samples 30 -j 2 --out FOLDER`

```
divider tt mismatch: ratio_code0=0.59965..0.60032(sigma 0.00018), ratio_error_code0_pct=-0.059..0.054066(sigma 0.0301), ratio_code15=0.46129..0.46179(sigma 0.000138), ratio_error_code15_pct=-0.053097..0.053935(sigma 0.0299)
row divider_ratio_code0, met on the schematic: 0.03006366 % (at most 0.06) at tt, sigma of 30 samples
row divider_ratio_code15, met on the schematic: 0.02992568 % (at most 0.06) at tt, sigma of 30 samples
```

Without mismatch the ratios lie 0.0024% (code 0) and 0.0004% (code 15) from 0.9 / 1.50 and
0.9 / 1.95.

## Sizing for the drawn core

The first drawn core put 13.1 fF of wiring on XP and XN, and the second 6.8 fF (run
core-layout). The schematic node is about 39 fF, so that wiring slows the integration and cuts
the trim step in proportion. With 7 fF added to XP and XN in the schematic (and 4 fF to QP and
QN), the committed design above took 744 ps in the delay bench at ss_cold with 9 fF and gave a
range of 15.7 mV there. These changes followed, each tried first on that estimate and then on
the extraction:

| Change | Reason | Effect |
|---|---|---|
| tail switch 8 um instead of 5 um | speed with the wiring | about 50 ps off the delay at ss_cold with 9 fF a node |
| trim units 0.16 um long instead of 0.15 um | keep the range once extracted | range 19.3 mV at ss_cold with 7 fF a node, 18.61 mV extracted |
| low-VT NMOS on QP and QN in the SR latch | speed | about 30 ps off the rising DROOP edge at ss_cold |
| CLKI driver 6 um and NAND stack 4 um, then CLKI driver 8 um | speed with the 8 um tail and the CLKI wiring | 751 to 705 ps at ss_cold, extracted; then 726 to 707 ps once the reset devices were widened |
| latch reset devices 0.84 um | QP and QN left at 26 and 59 mV at the next edge | the trim law regular again, 21 ps more delay |

The figures of the design as it stands are those of the CI run in runs/ci-time and the README:
delay 706.7 ps, trim range 18.61 mV, trim step 2.44 mV and kickback 4.82 mV at their worst
corners, all extracted.
