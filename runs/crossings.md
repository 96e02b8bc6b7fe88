# Crossings of the specification's ranges

Each block's shortest bench, run once at the crossings that the specification's ranges allow,
outside CI, on the design of commit 45d7f58 with fd_core as drawn and extracted (the other
blocks as schematics). The configuration is benches/crossings.toml, with the specification's
limits for the rows that these benches print. Run of 2026-12-26, with

    make crossings JOBS=8

which runs `signoff sim benches/crossings.toml divider latch kickback delay trim disabled -j 8
--out build/crossings` and exits non-zero because a row is missed. The crossings:

| Corner | Process | VDD (V) | Temperature (C) | Resistors and capacitors | VCORE parameter (V) |
|---|---|---|---|---|---|
| ss_cold_nominal_rc | ss | 1.62 | -20 | nominal | 1.5 |
| ff_hot_low_vdd | ff | 1.62 | 110 | low | 1.98 |
| ss_cold_low_rc | ss | 1.62 | -20 | low | 1.5 |
| ff_hot_high_rc | ff | 1.98 | 110 | high | 1.98 |

What it printed (the kickback and disabled lines shortened to their figures):

```
delay ss_cold_nominal_rc: delay_ps=707, delay_rise_ps=707, delay_fall_ps=646.96, tap_reached_mv=4.5525, trim_code=15
delay ff_hot_low_vdd: delay_ps=444.17, delay_rise_ps=444.17, delay_fall_ps=413.95, tap_reached_mv=4.3552, trim_code=15
delay ss_cold_low_rc: delay_ps=707.36, delay_rise_ps=707.36, delay_fall_ps=646.01, tap_reached_mv=4.4712, trim_code=15
delay ff_hot_high_rc: delay_ps=375.13, delay_rise_ps=375.13, delay_fall_ps=354.91, tap_reached_mv=4.5546, trim_code=15
trim ss_cold_nominal_rc: residual_mv=0.096905, trim_code=15
trim ff_hot_low_vdd: residual_mv=0.0035464, trim_code=15
trim ss_cold_low_rc: residual_mv=0.17652, trim_code=15
trim ff_hot_high_rc: residual_mv=0.07041, trim_code=15
kickback ss_cold_nominal_rc: kickback_mv=2.887, refi_mv=2.3667, difference_mv=1.2158
kickback ff_hot_low_vdd: kickback_mv=4.1234, refi_mv=3.2429, difference_mv=1.9199
kickback ss_cold_low_rc: kickback_mv=3.3107, refi_mv=2.6651, difference_mv=1.3322
kickback ff_hot_high_rc: kickback_mv=3.7513, refi_mv=3.0074, difference_mv=1.8977
disabled ss_cold_nominal_rc: idd_ua=0.050455, idd_lowvdd_ua=0.050495
disabled ff_hot_low_vdd: idd_ua=0.091199, idd_lowvdd_ua=0.091199
disabled ss_cold_low_rc: idd_ua=0.050456, idd_lowvdd_ua=0.050496
disabled ff_hot_high_rc: idd_ua=0.12365, idd_lowvdd_ua=0.091198
latch ss_cold_nominal_rc: tau_ps=68.02, tau_upper_ps=78.454, clki_to_20mv_ps=406.4, input_mv=0.98147
latch ff_hot_low_vdd: tau_ps=51.506, tau_upper_ps=54.877, clki_to_20mv_ps=264.81, input_mv=0.98238
latch ss_cold_low_rc: tau_ps=68.02, tau_upper_ps=78.454, clki_to_20mv_ps=406.4, input_mv=0.98147
latch ff_hot_high_rc: tau_ps=36.911, tau_upper_ps=44.606, clki_to_20mv_ps=229.01, input_mv=0.98229
divider ss_cold_nominal_rc: ratio_code0=0.60005, ratio_error_code0_pct=0.0077082, ratio_code15=0.46141, ratio_error_code15_pct=-0.028848
divider ff_hot_low_vdd: ratio_code0=0.59991, ratio_error_code0_pct=-0.014942, ratio_code15=0.46163, ratio_error_code15_pct=0.019411
divider ss_cold_low_rc: ratio_code0=0.60013, ratio_error_code0_pct=0.020802, ratio_code15=0.46127, ratio_error_code15_pct=-0.058654
divider ff_hot_high_rc: ratio_code0=0.59979, ratio_error_code0_pct=-0.035458, ratio_code15=0.4618, ratio_error_code15_pct=0.056837
row delay, met on the schematic: 707.356 ps (at most 800) at ss_cold_low_rc; 4 values from 375.13 to 707.36
row residual_offset, met on the schematic: 0.176516 mV (at most 2) at ss_cold_low_rc; 4 values from 0.0035464 to 0.17652
row kickback, met on the schematic: 4.1234 mV (at most 5) at ff_hot_low_vdd; 4 values from 2.887 to 4.1234
row disabled_current, met on the schematic: 0.123653 uA (at most 1) at ff_hot_high_rc; 4 values from 0.050455 to 0.12365
row latch_time_constant, missed on the schematic: 68.0196 ps (at most 60) at ss_cold_nominal_rc; 4 values from 36.911 to 68.02, 2 outside
```

Every block works at every crossing. The delay, residual offset, kickback and disabled current
meet their rows. The divider's ratio stays within 0.06% of 0.9 / 1.50 and 0.9 / 1.95. The latch
time constant misses 60 ps at the two slow crossings (68.0 ps), as it does at ss_cold, and stands
on the pending list with that row. The low supply at ff, 110 C gives 51.5 ps and the highest
kickback of the crossings, 4.12 mV, both inside their rows. The resistor and capacitor corners
move the kickback (2.89 mV with nominal and 3.31 mV with low passives at ss, -20 C) but not the
latch or the delay by more than 0.4 ps.

## The charge-sharing source precharge: commit b6de870

`make crossings JOBS=8` on commit b6de870, the design of e1f200a, on 2026-12-26, after `make
layout`; it exits non-zero because latch_time_constant misses. The kickback deck now also reads
the first five edges after its operating point's reset, and its largest excursion is the first.
What it printed, shortened to the figures (the kickback lines to the largest excursion of TAP
on the first edges and from edge 5 on, and of REFI, in mV, worked out from the deck's
measurements):

```
delay ss_cold_nominal_rc: delay_ps=769.67, delay_rise_ps=769.67, delay_fall_ps=745.86, tap_reached_mv=4.6279, trim_code=15
delay ff_hot_low_vdd: delay_ps=529.96, delay_rise_ps=529.4, delay_fall_ps=529.96, tap_reached_mv=4.6645, trim_code=15
delay ss_cold_low_rc: delay_ps=770.28, delay_rise_ps=770.28, delay_fall_ps=745.36, tap_reached_mv=4.564, trim_code=15
delay ff_hot_high_rc: delay_ps=429.27, delay_rise_ps=426.86, delay_fall_ps=429.27, tap_reached_mv=4.8931, trim_code=15
trim ss_cold_nominal_rc: residual_mv=0.27156, trim_code=15
trim ff_hot_low_vdd: residual_mv=0.22345, trim_code=15
trim ss_cold_low_rc: residual_mv=0.20832, trim_code=15
trim ff_hot_high_rc: residual_mv=0.30445, trim_code=15
kickback ss_cold_nominal_rc: first edges 2.94, from edge 5 2.50, REFI 2.46
kickback ff_hot_low_vdd: first edges 4.15, from edge 5 3.85, REFI 3.29
kickback ss_cold_low_rc: first edges 3.37, from edge 5 2.86, REFI 2.77
kickback ff_hot_high_rc: first edges 3.50, from edge 5 3.48, REFI 2.83
disabled ss_cold_nominal_rc: idd_ua=0.06274, idd_lowvdd_ua=0.06278
disabled ff_hot_low_vdd: idd_ua=0.1921, idd_lowvdd_ua=0.1921
disabled ss_cold_low_rc: idd_ua=0.06274, idd_lowvdd_ua=0.06278
disabled ff_hot_high_rc: idd_ua=0.2852, idd_lowvdd_ua=0.1921
latch ss_cold_nominal_rc: tau_ps=86.383, tau_upper_ps=93.363, clki_to_20mv_ps=403.21, input_mv=0.98899
latch ff_hot_low_vdd: tau_ps=63.536, tau_upper_ps=65.42, clki_to_20mv_ps=267.12, input_mv=0.99313
latch ss_cold_low_rc: tau_ps=86.383, tau_upper_ps=93.363, clki_to_20mv_ps=403.21, input_mv=0.98899
latch ff_hot_high_rc: tau_ps=44.946, tau_upper_ps=53.404, clki_to_20mv_ps=230.81, input_mv=0.99891
por ss_cold_nominal_rc: release_v=1.4997, fall_v=1.452, idd_ua=0.022887, ramp_faults=0, release_delay_us=0.059403
por ff_hot_low_vdd: release_v=1.4854, fall_v=1.4253, idd_ua=0.051439, ramp_faults=0, release_delay_us=0.049392
por ss_cold_low_rc: release_v=1.5216, fall_v=1.4687, idd_ua=0.022882, ramp_faults=0, release_delay_us=0.078359
por ff_hot_high_rc: release_v=1.4854, fall_v=1.4253, idd_ua=0.066588, ramp_faults=0, release_delay_us=0.027738
divider ss_cold_nominal_rc: ratio_code0=0.60005, ratio_error_code0_pct=0.0077082, ratio_code15=0.46141, ratio_error_code15_pct=-0.028848
divider ff_hot_low_vdd: ratio_code0=0.59991, ratio_error_code0_pct=-0.014942, ratio_code15=0.46163, ratio_error_code15_pct=0.019411
divider ss_cold_low_rc: ratio_code0=0.60013, ratio_error_code0_pct=0.020802, ratio_code15=0.46127, ratio_error_code15_pct=-0.058654
divider ff_hot_high_rc: ratio_code0=0.59979, ratio_error_code0_pct=-0.035458, ratio_code15=0.4618, ratio_error_code15_pct=0.056837
row delay, met on the schematic: 770.281 ps (at most 800) at ss_cold_low_rc; 4 values from 429.27 to 770.28
row residual_offset, met on the schematic: 0.304454 mV (at most 2) at ff_hot_high_rc; 4 values from 0.20832 to 0.30445
row kickback, met on the schematic: 4.1483 mV (at most 5) at ff_hot_low_vdd; 4 values from 2.9316 to 4.1483
row disabled_current, met on the schematic: 0.2852 uA (at most 1) at ff_hot_high_rc; 4 values from 0.06274 to 0.2852
row latch_time_constant, missed on the schematic: 86.3833 ps (at most 60) at ss_cold_nominal_rc; 4 values from 44.946 to 86.383, 3 outside
row por_release, met on the schematic: 1.521647 V (at least 1.42, at most 1.55) at ss_cold_low_rc; 4 values from 1.4854 to 1.5216
row por_ramps, met on the schematic: 0 (at most 0) at ss_cold_nominal_rc; 4 values from 0 to 0
```

Every block works at every crossing, and the delay, residual offset, kickback, disabled current
and power-on reset meet their rows. The kickback is largest on the first edges at every crossing,
4.15 mV at ff, 110 C and 1.62 V. The latch time constant misses 60 ps at both slow crossings
(86.4 ps) and at ff, 110 C and 1.62 V (63.5 ps); the core of commit 6ada70d, with the diode
precharge, gave 63.6 ps at that crossing too, and 4.67 mV of kick on its first edges (`signoff
sim benches/crossings.toml latch kickback --corner ff_hot_low_vdd` on a checkout of that commit
after `make build-netlist layout`, on 2026-12-26), so the latch miss
there comes with the SR latch of run runt-fix and not with the precharge. It stands on the pending
list with the row at ss_cold.

## fd_por and the disabled current with it

fd_por was added after the run above. `signoff sim benches/crossings.toml por disabled -j 3
--out /tmp/fb/cross` on the design with fd_por (before its commit), on 2026-12-26, printed (the
lines shortened to their figures):

```
por ss_cold_nominal_rc: release_v=1.4997, fall_v=1.452, idd_ua=0.022887, ramp_faults=0, release_delay_us=0.0594
por ff_hot_low_vdd: release_v=1.4854, fall_v=1.4253, idd_ua=0.051439, ramp_faults=0, release_delay_us=0.0494
por ss_cold_low_rc: release_v=1.5216, fall_v=1.4687, idd_ua=0.022882, ramp_faults=0, release_delay_us=0.0784
por ff_hot_high_rc: release_v=1.4854, fall_v=1.4253, idd_ua=0.066588, ramp_faults=0, release_delay_us=0.0277
disabled ss_cold_nominal_rc: idd_ua=0.062803
disabled ff_hot_low_vdd: idd_ua=0.19231
disabled ss_cold_low_rc: idd_ua=0.062804
disabled ff_hot_high_rc: idd_ua=0.28561
```

Every row holds at the crossings. The release is highest at ss_cold with low capacitance,
28 mV inside the 1.55 V bound, because the divider's ratio there is set by its MIM capacitors
against the n-well capacitance of its PMOS, and the two move apart.

## The kickback with VCORE held at 1.98 V

The kickback deck gained a second run, with VCORE held at 1.98 V at code 0 (row
kickback_high_rail, run kickback-high-rail). `signoff sim benches/crossings.toml kickback -j 4
--out build/crossings` on commit 9abd677's circuit with that deck, on 2026-12-30, printed (the
kick near the trip, the kick with VCORE at 1.98 V, both in mV, and DROOP in the tenth cycle of
the second run, in V):

```
kickback ss_cold_nominal_rc: kickback_mv=2.9316 rail_kickback_mv=4.865 output_rail_v=1.78405E-06
kickback ff_hot_low_vdd: kickback_mv=4.1483 rail_kickback_mv=6.093 output_rail_v=3.13759E-05
kickback ss_cold_low_rc: kickback_mv=3.3655 rail_kickback_mv=5.425 output_rail_v=1.78458E-06
kickback ff_hot_high_rc: kickback_mv=3.5027 rail_kickback_mv=5.208 output_rail_v=-0.000165812
```

Near the trip the kick holds at every crossing. With VCORE at 1.98 V it misses at three of the
four, as it does at tt and ff_hot; at ss_cold it misses only with low capacitance. DROOP stayed
low, as it should, at each crossing.
