# Benches at the corners, outside CI

Schematic runs of 2026-12-25 on the design as committed with this file, each made with

    signoff sim signoff/droop.toml BENCH --corner CORNER -j 1 --out FOLDER

(offset with `--samples 30`, trim with `--samples 10`, wake with `-j 2` for the two codes of its
row's sweep), each in a folder of its own outside the project, several at once on the 8 cores
of this machine, so the wall times are those of a loaded machine. Below each command are the
lines that it printed: the figures, and the verdict that `signoff sim` gave on each row.

The review's cases turn on these: R1 and R10 on the delay at ss_cold, R3 on trimlaw at ss_cold
and ff_hot, R9 on the wake-up at ff_hot (wake bench, code 15, tap 5 mV below the trip after a
disable that starts the run), R8 on kickback, R6 and R12 on disabled at ff_hot, C2 on the wake
bench at every corner.

## delay at ss_cold

    signoff sim signoff/droop.toml delay --corner ss_cold -j 1 --out FOLDER

Wall 0:36.91, user CPU 36.04 s.

```
delay ss_cold: delay_ps=671.19, delay_rise_ps=671.19, delay_fall_ps=627.04, tap_reached_mv=4.792, trim_code=16
row delay, met on the schematic: 671.191 ps (at most 800) at ss_cold
row delay_stretch, missed on the schematic: 671.191 ps (at most 500) at ss_cold
```

## delay at ff_hot

    signoff sim signoff/droop.toml delay --corner ff_hot -j 1 --out FOLDER

Wall 0:43.56, user CPU 43.09 s.

```
delay ff_hot: delay_ps=379.8, delay_rise_ps=379.8, delay_fall_ps=366.99, tap_reached_mv=4.9434, trim_code=16
row delay, met on the schematic: 379.796 ps (at most 800) at ff_hot
row delay_stretch, met on the schematic: 379.796 ps (at most 500) at ff_hot
```

## trimlaw at ss_cold

    signoff sim signoff/droop.toml trimlaw --corner ss_cold -j 1 --out FOLDER

Wall 4:03.28, user CPU 240.92 s.

```
trimlaw ss_cold: range_mv=17.792, step_max_mv=1.3786, lsb_mv=1.2285, code0_mv=20.29, code31_mv=-17.792
row trim_range, missed on the schematic: 17.7922 mV (at least 18) at ss_cold
row trim_step, met on the schematic: 1.37864 mV (at most 2.2) at ss_cold
```

## trimlaw at ff_hot

    signoff sim signoff/droop.toml trimlaw --corner ff_hot -j 1 --out FOLDER

Wall 3:39.81, user CPU 214.58 s.

```
trimlaw ff_hot: range_mv=32.133, step_max_mv=2.4178, lsb_mv=2.2359, code0_mv=37.18, code31_mv=-32.133
row trim_range, met on the schematic: 32.133 mV (at least 18) at ff_hot
row trim_step, missed on the schematic: 2.41778 mV (at most 2.2) at ff_hot
```

## kickback at tt

    signoff sim signoff/droop.toml kickback --corner tt -j 1 --out FOLDER

Wall 0:17.06, user CPU 16.37 s.

```
kickback tt: tap_a=0.90488, tap_a_max=0.9052, tap_a_min=0.90102, ref_a=0.90009, ref_a_max=0.90021, ref_a_min=0.89689, dif_a=0.0047993, dif_a_max=0.0057326, dif_a_min=0.0029855, out_a=1.4605e-06, tap_b=0.89503, tap_b_max=0.89534, tap_b_min=0.89116, ref_b=0.90023, ref_b_max=0.90034, ref_b_min=0.89702, dif_b=-0.005192, dif_b_max=-0.0042593, dif_b_min=-0.0069639, out_b=1.8, kickback_mv=3.8761, refi_mv=3.2012, difference_mv=1.8138, output_no_droop_v=1.4605e-06, output_droop_v=1.8
row kickback, met on the schematic: 3.8761 mV (at most 5) at tt
```

## kickback at ss_cold

    signoff sim signoff/droop.toml kickback --corner ss_cold -j 1 --out FOLDER

Wall 0:10.64, user CPU 10.44 s.

```
kickback ss_cold: tap_a=0.90492, tap_a_max=0.90508, tap_a_min=0.90195, ref_a=0.90005, ref_a_max=0.90016, ref_a_min=0.89755, dif_a=0.0048669, dif_a_max=0.005449, dif_a_min=0.0033851, out_a=-1.0822e-05, tap_b=0.895, tap_b_max=0.89515, tap_b_min=0.89206, ref_b=0.90015, ref_b_max=0.90024, ref_b_min=0.89764, dif_b=-0.0051463, dif_b_max=-0.0045714, dif_b_min=-0.0065878, out_b=1.6201, kickback_mv=2.9672, refi_mv=2.5026, difference_mv=1.4818, output_no_droop_v=-1.0822e-05, output_droop_v=1.6201
row kickback, met on the schematic: 2.9672 mV (at most 5) at ss_cold
```

## kickback at ff_hot

    signoff sim signoff/droop.toml kickback --corner ff_hot -j 1 --out FOLDER

Wall 0:15.48, user CPU 14.53 s.

```
kickback ff_hot: tap_a=0.90477, tap_a_max=0.90536, tap_a_min=0.89966, ref_a=0.90013, ref_a_max=0.90034, ref_a_min=0.89597, dif_a=0.0046377, dif_a_max=0.0060141, dif_a_min=0.0020217, out_a=4.179e-06, tap_b=0.89503, tap_b_max=0.89558, tap_b_min=0.88991, ref_b=0.90035, ref_b_max=0.90054, ref_b_min=0.89618, dif_b=-0.0053179, dif_b_max=-0.0039601, dif_b_min=-0.0078839, out_b=1.9801, kickback_mv=5.1172, refi_mv=4.1637, difference_mv=2.616, output_no_droop_v=4.179e-06, output_droop_v=1.9801
row kickback, missed on the schematic: 5.1172 mV (at most 5) at ff_hot
```

## disabled at ff_hot

    signoff sim signoff/droop.toml disabled --corner ff_hot -j 1 --out FOLDER

Wall 6:34.28, user CPU 393.35 s.

```
disabled ff_hot: isupply=-1.213e-07, icore=-1.4121e-09, iref=-5.2129e-09, droopmax=1.4176e-06, idd_ua=0.12272, vref_ua=0.0052129, droop_peak_v=1.4176e-06, isupply2=-8.8885e-08, icore2=-1.4074e-09, iref2=-5.2128e-09, idd_lowvdd_ua=0.090292, vref_lowvdd_ua=0.0052128
row disabled_current, met on the schematic: 0.122715 uA (at most 1) at ff_hot
row disabled_current_low_vdd, met on the schematic: 0.0902923 uA (at most 1) at ff_hot
```

## offset at tt

    signoff sim signoff/droop.toml offset --corner tt --samples 30 -j 1 --out FOLDER

Wall 16:56.81, user CPU 999.27 s.

```
offset tt mismatch: offset_mv=-4.4153..8.6327(sigma 3.52), lsb_mv=1.3869..2.2181(sigma 0.228)
row offset_sigma, met on the schematic: 3.520706 mV (at most 6) at tt, sigma of 30 samples
```

## trim at tt

    signoff sim signoff/droop.toml trim --corner tt --samples 10 -j 1 --out FOLDER

Wall 5:42.89, user CPU 336.20 s.

```
trim tt mismatch: residual_mv=0.15573..0.7898(sigma 0.229), trim_code=14..20(sigma 2.11)
row residual_offset, met on the schematic: 0.789795 mV (at most 2) at tt sample 4; 10 values from 0.15573 to 0.7898
```

## trim at ss_cold

    signoff sim signoff/droop.toml trim --corner ss_cold --samples 10 -j 1 --out FOLDER

Wall 4:30.72, user CPU 265.34 s.

```
trim ss_cold mismatch: residual_mv=0.027849..0.6186(sigma 0.202), trim_code=12..22(sigma 3.33)
row residual_offset, met on the schematic: 0.618597 mV (at most 2) at ss_cold sample 5; 10 values from 0.027849 to 0.6186
```

## trim at ff_hot

    signoff sim signoff/droop.toml trim --corner ff_hot --samples 10 -j 1 --out FOLDER

Wall 5:12.79, user CPU 306.68 s.

```
trim ff_hot mismatch: residual_mv=0.069986..0.9029(sigma 0.34), trim_code=14..19(sigma 1.29)
row residual_offset, met on the schematic: 0.902895 mV (at most 2) at ff_hot sample 3; 10 values from 0.069986 to 0.9029
```

## decide at ss_cold

    signoff sim signoff/droop.toml decide --corner ss_cold -j 1 --out FOLDER

Wall 18:46.18, user CPU 1120.48 s. The `--corner` option puts every row of the bench at this
corner, function_tt too. The log files of this run and of decide at ff_hot were overwritten by
a later trial (run max-step), so their lines below were copied from the terminal output of the
same session.

```
decide ss_cold: wrong_decisions=0, decisions=36, tap_reached_mv=1.9869, overload_mv=297.06, trim_code=16, residual_mv=0.033948
row function_tt, met on the schematic: 0 decisions (at most 0) at ss_cold
row decisions, met on the schematic: 0 decisions (at most 0) at ss_cold
```

## decide at ff_hot

    signoff sim signoff/droop.toml decide --corner ff_hot -j 1 --out FOLDER

Wall 18:00.73, user CPU 1075.45 s.

```
decide ff_hot: wrong_decisions=0, decisions=36, tap_reached_mv=2.5961, overload_mv=298.08, trim_code=16, residual_mv=0.33834
row function_tt, met on the schematic: 0 decisions (at most 0) at ff_hot
row decisions, met on the schematic: 0 decisions (at most 0) at ff_hot
```

## decide at tt

    signoff sim signoff/droop.toml decide --corner tt -j 1 --out FOLDER

Wall 12:21.91, user CPU 741.07 s.

```
decide tt: wrong_decisions=0, decisions=36, tap_reached_mv=2.3367, overload_mv=298.06, trim_code=16, residual_mv=0.038535
row function_tt, met on the schematic: 0 decisions (at most 0) at tt
row decisions, met on the schematic: 0 decisions (at most 0) at tt
```

## wake at tt

    signoff sim signoff/droop.toml wake --corner tt -j 2 --out FOLDER

Both codes of the row's sweep ran at once; wall 20:04.43, user CPU 2318.47 s for the two.

```
wake tt wake_code=0: wake_errors=0, wake_ns=1027.6, first_input_mv=4.3568, wake_code=0, trim_code=16
wake tt wake_code=15: wake_errors=0, wake_ns=1027.6, first_input_mv=5.4296, wake_code=15, trim_code=16
row wake_decisions, met on the schematic: 0 (at most 0) at tt wake_code=0; 2 values from 0 to 0
```

## wake at ss_cold

    signoff sim signoff/droop.toml wake --corner ss_cold -j 2 --out FOLDER

Both codes of the row's sweep ran at once; wall 17:43.27, user CPU 2099.85 s for the two.

```
wake ss_cold wake_code=0: wake_errors=0, wake_ns=1027.6, first_input_mv=3.9266, wake_code=0, trim_code=16
wake ss_cold wake_code=15: wake_errors=0, wake_ns=1027.6, first_input_mv=6.3178, wake_code=15, trim_code=16
row wake_decisions, met on the schematic: 0 (at most 0) at ss_cold wake_code=0; 2 values from 0 to 0
```

## wake at ff_hot

    signoff sim signoff/droop.toml wake --corner ff_hot -j 2 --out FOLDER

Both codes of the row's sweep ran at once; wall 16:56.02, user CPU 1924.18 s for the two.

```
wake ff_hot wake_code=0: wake_errors=0, wake_ns=1027.6, first_input_mv=4.289, wake_code=0, trim_code=16
wake ff_hot wake_code=15: wake_errors=0, wake_ns=1027.6, first_input_mv=5.149, wake_code=15, trim_code=16
row wake_decisions, met on the schematic: 0 (at most 0) at ff_hot wake_code=0; 2 values from 0 to 0
```

## threshold at tt

    signoff sim signoff/droop.toml threshold --corner tt -j 1 --out FOLDER

Wall 22:26.68, user CPU 1328.70 s.

```
threshold tt: trip_error_mv=1.6499, dc_error_mv=1.2468, fast_step_tap_mv=0.85923, fast_error_code0_mv=1.4725, fast_error_code15_mv=-1.6499, code0_trip_v=1.5, code15_trip_v=1.9487, trim_code=16
row threshold, met on the schematic: 1.64986 mV (at most 15) at tt
```

## threshold at ss_cold

    signoff sim signoff/droop.toml threshold --corner ss_cold -j 1 --out FOLDER

Wall 22:58.49, user CPU 1364.21 s.

```
threshold ss_cold: trip_error_mv=1.3811, dc_error_mv=0.74988, fast_step_tap_mv=0.85933, fast_error_code0_mv=1.3811, fast_error_code15_mv=-0.71671, code0_trip_v=1.4999, code15_trip_v=1.9493, trim_code=16
row threshold, met on the schematic: 1.38105 mV (at most 15) at ss_cold
```

## threshold at ff_hot

    signoff sim signoff/droop.toml threshold --corner ff_hot -j 1 --out FOLDER

Wall 15:58.69, user CPU 955.21 s.

```
threshold ff_hot: trip_error_mv=2.5048, dc_error_mv=1.4917, fast_step_tap_mv=0.85424, fast_error_code0_mv=1.9191, fast_error_code15_mv=-2.5048, code0_trip_v=1.5005, code15_trip_v=1.9485, trim_code=16
row threshold, met on the schematic: 2.50483 mV (at most 15) at ff_hot
```

## delay at tt

    signoff sim signoff/droop.toml delay --corner tt -j 1 --out FOLDER

Wall 0:17.27, user CPU 17.90 s.

```
delay tt: delay_ps=482.64, delay_rise_ps=482.64, delay_fall_ps=449.14, tap_reached_mv=4.85, trim_code=16
row delay, met on the schematic: 482.638 ps (at most 800) at tt
row delay_stretch, met on the schematic: 482.638 ps (at most 500) at tt
```

## power at tt

    signoff sim signoff/droop.toml power --corner tt -j 1 --out FOLDER

Wall 16:42.98, user CPU 1003.47 s.

```
power tt: isupply=-0.00013921, icore=-8.3328e-06, vcore_mean=1.4996, first_rise=1.091e-06, tenth_rise=1.127e-06, power_uw=263.08, vdd_uw=250.58, vcore_uw=12.496, toggle_span_ns=36
row power, met on the schematic: 263.076 uW (at most 360) at tt
```

## noise at tt

    signoff sim signoff/droop.toml noise --corner tt -j 1 --out FOLDER

Wall 0:02.67, user CPU 3.44 s.

```
noise tt: tint=1.1865e-10, noise_mv=0.53868, preamp_mv=0.53528, divider_mv=0.060432, integration_ps=118.65, density_nv_rthz=8.2456
row noise_stretch, met on the schematic: 0.538682 mV (at most 0.8) at tt
```

## noise at ss_cold

    signoff sim signoff/droop.toml noise --corner ss_cold -j 1 --out FOLDER

Wall 0:02.57, user CPU 3.34 s.

```
noise ss_cold: tint=1.5191e-10, noise_mv=0.45604, preamp_mv=0.45308, divider_mv=0.051875, integration_ps=151.91, density_nv_rthz=7.8973
row noise_stretch, met on the schematic: 0.456036 mV (at most 0.8) at ss_cold
```

## noise at ff_hot

    signoff sim signoff/droop.toml noise --corner ff_hot -j 1 --out FOLDER

Wall 0:02.58, user CPU 3.32 s.

```
noise ff_hot: tint=1.1109e-10, noise_mv=0.62765, preamp_mv=0.62337, divider_mv=0.073138, integration_ps=111.09, density_nv_rthz=9.2919
row noise_stretch, met on the schematic: 0.627649 mV (at most 0.8) at ff_hot
```
