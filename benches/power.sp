supply power at 500 MS/s with DROOP toggling every cycle, whole detector at code 0
.include $ROOT/ip/fd_top.sp

* VCORE alternates 20 mV either side of the trip, changing at the falling clock edge
Vsupply vdd 0 {vdd}
Vground vss 0 0
Vcore vcore_drive 0 pulse(1.52 1.48 1.525n 50p 50p 1.95n 4n)
Rcore vcore_drive vcore 50
Vref vref_drive 0 {vref}
Rref vref_drive vref 50
Vclock clock_drive 0 pulse(0 {vdd} 0.5n 50p 50p 0.95n 2n)
Rclock clock_drive clk 100
Venable enable_drive 0 {vdd}
Renable enable_drive en 1k
Vthr0 thr0 0 0
Vthr1 thr1 0 0
Vthr2 thr2 0 0
Vthr3 thr3 0 0
Vtrim0 trim0 0 {vdd}
Vtrim1 trim1 0 {vdd}
Vtrim2 trim2 0 {vdd}
Vtrim3 trim3 0 {vdd}
Vtrim4 trim4 0 0
xdut vcore vref clk en thr0 thr1 thr2 thr3 trim0 trim1 trim2 trim3 trim4 droop vdd vss fd_top
* the output load has its own supply, so that it is not counted
Vload vload 0 {vdd}
xload droop vss vss vload vload dout sky130_fd_sc_hd__buf_1

* EN is high from the start and fd_ctrl's flops hold the state that the settling count leaves,
* so the comparator clock runs from the first edge and the tap starts settled
.include $ROOT/benches/running_state.sp

.control
set num_threads=1
save i(vsupply) i(vcore) vcore vdd dout xdut.diven xdut.clken xdut.xctrl.logic_clock
+ xdut.sel0 xdut.sel1 xdut.sel2 xdut.sel3 xdut.sel4 xdut.sel5 xdut.sel6 xdut.sel7 xdut.sel8
+ xdut.sel9 xdut.sel10 xdut.sel11 xdut.sel12 xdut.sel13 xdut.sel14 xdut.sel15
+ xdut.cb0 xdut.cb1 xdut.cb2 xdut.cb3
tran 5p 62n 0 50p

* twenty cycles, edges 10 to 30
meas tran isupply avg i(vsupply) from=20.525n to=60.525n
meas tran icore avg i(vcore) from=20.525n to=60.525n
meas tran vcore_mean avg v(vcore) from=20.525n to=60.525n
meas tran first_rise when v(dout)=0.9 rise=1 from=20.525n
meas tran tenth_rise when v(dout)=0.9 rise=10 from=20.525n
let supply_uw = -isupply * v(vdd)[0] * 1e6
let core_uw = -icore * vcore_mean * 1e6
let total_uw = supply_uw + core_uw
let span_ns = (tenth_rise - first_rise) * 1e9

* running state through the whole run: DIVEN, CLKEN and SEL0 high, every other select and bank
* bit low, and the logic clock stopped; otherwise no power is printed and the row fails
let state_errors = 0
foreach node xdut.diven xdut.clken xdut.sel0
  if vecmin(v($node)) < 0.8 * v(vdd)[0]
    let state_errors = state_errors + 1
  end
end
foreach node xdut.sel1 xdut.sel2 xdut.sel3 xdut.sel4 xdut.sel5 xdut.sel6 xdut.sel7 xdut.sel8 xdut.sel9 xdut.sel10 xdut.sel11 xdut.sel12 xdut.sel13 xdut.sel14 xdut.sel15 xdut.cb0 xdut.cb1 xdut.cb2 xdut.cb3 xdut.xctrl.logic_clock
  if vecmax(v($node)) > 0.2 * v(vdd)[0]
    let state_errors = state_errors + 1
  end
end
echo "state_errors = $&state_errors"
if state_errors = 0
  echo "power_uw = $&total_uw"
  echo "vdd_uw = $&supply_uw"
  echo "vcore_uw = $&core_uw"
  echo "toggle_span_ns = $&span_ns"
else
  echo "fd_ctrl left its running state, so no power is printed"
end
.endc
.end
