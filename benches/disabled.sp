disabled current with the clock running, whole detector
.include $ROOT/ip/fd_top.sp

Vsupply vdd 0 {vdd}
Vground vss 0 0
Vcore vcore_drive 0 {vcore}
Rcore vcore_drive vcore 50
Vref vref_drive 0 {vref}
Rref vref_drive vref 50
Vclock clock_drive 0 pulse(0 {vdd} 0.5n 50p 50p 0.95n 2n)
Rclock clock_drive clk 100
Venable en 0 0
Vthr0 thr0 0 {vdd}
Vthr1 thr1 0 0
Vthr2 thr2 0 {vdd}
Vthr3 thr3 0 {vdd}
Vtrim0 trim0 0 {vdd}
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 {vdd}
xdut vcore vref clk en thr0 thr1 thr2 thr3 trim0 trim1 trim2 trim3 trim4 droop vdd vss fd_top
* the output load has its own supply, so that it is not counted
Vload vload 0 {vdd}
xload droop vss vss vload vload dout sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save i(vsupply) i(vcore) i(vref) dout

* at the corner's supplies
* The run starts from the operating point with the clock low. Nodes that the running clock pumps
* then settle through leakage, so the current is read over 25 cycles from 100 ns on, where it is
* within 0.5% of its value at 300 ns.
tran 10p 150n 0 50p
meas tran isupply avg i(vsupply) from=100n to=150n
meas tran icore avg i(vcore) from=100n to=150n
meas tran iref avg i(vref) from=100n to=150n
meas tran droopmax max v(dout) from=100n to=150n
let idd = -(isupply + icore) * 1e6
let iref_ua = -iref * 1e6
let droop_peak = droopmax
echo "idd_ua = $&idd"
echo "vref_ua = $&iref_ua"
echo "droop_peak_v = $&droop_peak"

* VDD at its lowest with VCORE at its highest, so the string floats above VDD
alter vsupply dc=1.62
alter vload dc=1.62
alter vcore dc=1.98
alter @vclock[pulse] = [ 0 1.62 0.5n 50p 50p 0.95n 2n ]
alter vthr0 dc=1.62
alter vthr2 dc=1.62
alter vthr3 dc=1.62
alter vtrim0 dc=1.62
alter vtrim4 dc=1.62
tran 10p 150n 0 50p
meas tran isupply2 avg i(vsupply) from=100n to=150n
meas tran icore2 avg i(vcore) from=100n to=150n
meas tran iref2 avg i(vref) from=100n to=150n
let idd2 = -(isupply2 + icore2) * 1e6
let iref2_ua = -iref2 * 1e6
echo "idd_lowvdd_ua = $&idd2"
echo "vref_lowvdd_ua = $&iref2_ua"
.endc
.end
