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
