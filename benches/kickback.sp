kickback at the tap and at the reference, analog front at code 0

* The logic is static in operation, so its outputs for code 0 come from sources here.
* The tap sits 5 mV above the trip, then 5 mV below it from edge 13 on. The operating point
* has CLKI low, the state that a long reset such as the wake-up leaves, so the first edge at
* 0.5 ns is the first decision after enable. A second run holds VCORE at 1.98 V, the top of the
* sensing range and well above the trip at code 0, where the TAP-side input device takes nearly
* all of the tail current.
.param above = {(0.9 + 0.005) / 0.6}
.param below = {(0.9 - 0.005) / 0.6}

Vsupply vdd 0 {vdd}
Vground vss 0 0
Vcore vcore_drive 0 pwl(0 {above} 25.525n {above} 25.575n {below})
Rcore vcore_drive vcore 50
Vref vref_drive 0 {vref}
Rref vref_drive vref 50
Vclock clock_drive 0 pulse(0 {vdd} 0.5n 50p 50p 0.95n 2n)
Rclock clock_drive clk 100
Vdiven diven 0 {vdd}
Vclken clken 0 {vdd}
Vsel0 sel0 0 {vdd}
Vsel1 sel1 0 0
Vsel2 sel2 0 0
Vsel3 sel3 0 0
Vsel4 sel4 0 0
Vsel5 sel5 0 0
Vsel6 sel6 0 0
Vsel7 sel7 0 0
Vsel8 sel8 0 0
Vsel9 sel9 0 0
Vsel10 sel10 0 0
Vsel11 sel11 0 0
Vsel12 sel12 0 0
Vsel13 sel13 0 0
Vsel14 sel14 0 0
Vsel15 sel15 0 0
Vcb0 cb0 0 0
Vcb1 cb1 0 0
Vcb2 cb2 0 0
Vcb3 cb3 0 0
Vtrim0 trim0 0 {vdd}
Vtrim1 trim1 0 {vdd}
Vtrim2 trim2 0 {vdd}
Vtrim3 trim3 0 {vdd}
Vtrim4 trim4 0 0
xdivider vcore vref diven sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ cb0 cb1 cb2 cb3 tap refi vdd vss fd_divider
xclock clk clken clki vdd vss fd_clkbuf
* fd_clkbuf's CLKEN sampler armed, so that CLKI runs from the first edge
.ic v(xclock.armedb)=0
xcore tap refi clki trim0 trim1 trim2 trim3 trim4 qp qn vdd vss fd_core
xlatch qp qn clken droop vdd vss fd_srlatch
* the output load has its own supply, so that it is not counted
Vload vload 0 {vdd}
xload droop vss vss vload vload dout sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save tap refi dout
tran 5p 43n 0 50p
let diff = v(tap) - v(refi)

* no droop, edges 5 to 11
meas tran tap_a find v(tap) at=10.505n
meas tran tap_a_max max v(tap) from=10.505n to=24.5n
meas tran tap_a_min min v(tap) from=10.505n to=24.5n
meas tran ref_a find v(refi) at=10.505n
meas tran ref_a_max max v(refi) from=10.505n to=24.5n
meas tran ref_a_min min v(refi) from=10.505n to=24.5n
meas tran dif_a find diff at=10.505n
meas tran dif_a_max max diff from=10.505n to=24.5n
meas tran dif_a_min min diff from=10.505n to=24.5n
meas tran out_a find v(dout) at=20.4n

* the first edges after the long reset of the operating point, edges 1 to 5, from the
* settled level before the first
meas tran tap_c find v(tap) at=0.45n
meas tran tap_c_max max v(tap) from=0.45n to=10.5n
meas tran tap_c_min min v(tap) from=0.45n to=10.5n
meas tran ref_c find v(refi) at=0.45n
meas tran ref_c_max max v(refi) from=0.45n to=10.5n
meas tran ref_c_min min v(refi) from=0.45n to=10.5n
meas tran dif_c find diff at=0.45n
meas tran dif_c_max max diff from=0.45n to=10.5n
meas tran dif_c_min min diff from=0.45n to=10.5n

* droop, edges 14 to 20
meas tran tap_b find v(tap) at=28.505n
meas tran tap_b_max max v(tap) from=28.505n to=42.5n
meas tran tap_b_min min v(tap) from=28.505n to=42.5n
meas tran ref_b find v(refi) at=28.505n
meas tran ref_b_max max v(refi) from=28.505n to=42.5n
meas tran ref_b_min min v(refi) from=28.505n to=42.5n
meas tran dif_b find diff at=28.505n
meas tran dif_b_max max diff from=28.505n to=42.5n
meas tran dif_b_min min diff from=28.505n to=42.5n
meas tran out_b find v(dout) at=38.4n

* largest excursion either way from the level before the window, over all three windows
let up = vector(6)
let up[0] = tap_a_max - tap_a
let up[1] = tap_a - tap_a_min
let up[2] = tap_b_max - tap_b
let up[3] = tap_b - tap_b_min
let up[4] = tap_c_max - tap_c
let up[5] = tap_c - tap_c_min
let kick_tap = vecmax(up) * 1e3
let kick_first = max(up[4], up[5]) * 1e3
let up[0] = ref_a_max - ref_a
let up[1] = ref_a - ref_a_min
let up[2] = ref_b_max - ref_b
let up[3] = ref_b - ref_b_min
let up[4] = ref_c_max - ref_c
let up[5] = ref_c - ref_c_min
let kick_ref = vecmax(up) * 1e3
let up[0] = dif_a_max - dif_a
let up[1] = dif_a - dif_a_min
let up[2] = dif_b_max - dif_b
let up[3] = dif_b - dif_b_min
let up[4] = dif_c_max - dif_c
let up[5] = dif_c - dif_c_min
let kick_diff = vecmax(up) * 1e3
let output_no_droop = out_a
let output_droop = out_b
echo "kickback_mv = $&kick_tap"
echo "first_edge_mv = $&kick_first"
echo "refi_mv = $&kick_ref"
echo "difference_mv = $&kick_diff"
echo "output_no_droop_v = $&output_no_droop"
echo "output_droop_v = $&output_droop"

* VCORE held at 1.98 V from the same operating point, edges 1 to 12, read from TAP's settled
* level before the first edge
alterparam above=1.98
alterparam below=1.98
reset
tran 5p 24.5n 0 50p
meas tran rail_tap find v(tap) at=0.45n
meas tran rail_tap_max max v(tap) from=0.45n to=24.5n
meas tran rail_tap_min min v(tap) from=0.45n to=24.5n
meas tran rail_out find v(dout) at=20.4n
let rail_kick = max(rail_tap_max - rail_tap, rail_tap - rail_tap_min) * 1e3
let output_rail = rail_out
echo "rail_kickback_mv = $&rail_kick"
echo "output_rail_v = $&output_rail"
.endc
.end
