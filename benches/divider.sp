tap ratio of the divider at codes 0 and 15, DC
* The comparator input draws no DC current, so the tap is left unloaded here. Run with
* mismatch, the spread of these ratios is the divider's share of the trip error.
Vsupply vdd 0 {vdd}
Vground vss 0 0
Vcore vcore 0 {vcore}
Vref vref 0 {vref}
Vdiven diven 0 {vdd}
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
xdivider vcore vref diven sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ cb0 cb1 cb2 cb3 tap refi vdd vss fd_divider

.control
set num_threads=1
op
let ratio0 = v(tap) / v(vcore)
let error0_pct = (ratio0 / (0.9 / 1.50) - 1) * 100
echo "ratio_code0 = $&ratio0"
echo "ratio_error_code0_pct = $&error0_pct"
let high = v(vdd)
alter vsel0 dc=0
alter vsel15 dc=$&high
op
let ratio15 = v(tap) / v(vcore)
let error15_pct = (ratio15 / (0.9 / 1.95) - 1) * 100
echo "ratio_code15 = $&ratio15"
echo "ratio_error_code15_pct = $&error15_pct"
.endc
.end
