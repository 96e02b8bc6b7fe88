power-on reset: release and fall on a slow supply ramp, static current, fast and slow power-up

* The supply rises to the corner's VDD, holds, and falls to 1.0 V. The ramp cases keep the
* hold for the rest of the run, and the slow case uses the fall.
.param rise_time=2m hold_time=0.4m fall_time=1m vref_scale=1
Vsupply vdd 0 pwl(0 0 {rise_time} {vdd} {rise_time+hold_time} {vdd} {rise_time+hold_time+fall_time} 1.0)
Vground vss 0 0
Vref vref_drive 0 {vref*vref_scale}
Rref vref_drive vref 50
xdut vref porb vdd vss fd_por

* PORB load: one and2 input and its route
* The load has its own supply on the same ramp, so that its current is not counted.
Vload vload 0 pwl(0 0 {rise_time} {vdd} {rise_time+hold_time} {vdd} {rise_time+hold_time+fall_time} 1.0)
xload porb vload vss vss vload vload x sky130_fd_sc_hd__and2_1
Croute porb vss 3f

.control
set num_threads=1
save v(vdd) v(porb) i(vsupply)

* slow ramp, about 1 V/ms each way
tran 1u 3.5m 0 2u
let above = v(porb) - 0.5 * v(vdd)
meas tran release_v find v(vdd) when above=0 rise=1 from=0.5m
meas tran fall_v find v(vdd) when above=0 fall=1 from=2m
meas tran isupply avg i(vsupply) from=2.3m to=2.4m
let idd_ua = -isupply * 1e6
echo "idd_ua = $&idd_ua"

* power-up ramps
* A case is a fault if PORB is above half of VDD anywhere between VDD = 0.9 V and 1.42 V,
* if PORB is not released by the end, or if the release comes less than 2 ns after VDD
* passes 0.9 V. With VREF at 0 V, a release at any point past 0.9 V is a fault.
set faults = 0
alterparam hold_time=1

* 10 ns
alterparam rise_time=10n
reset
tran 10p 10u 0 0.2n
let above = v(porb) - 0.5 * v(vdd)
meas tran t09 when v(vdd)=0.9 rise=1
meas tran t142 when v(vdd)=1.42 rise=1
meas tran early max above from=$&t09 to=$&t142
meas tran final find above at=10u
if early > 0
  let count = $faults + 1
  set faults = "$&count"
else
  if final < 0
    let count = $faults + 1
    set faults = "$&count"
  else
    meas tran release_10ns when above=0 rise=1 from=$&t09
    if release_10ns - t09 < 2n
      let count = $faults + 1
      set faults = "$&count"
    end
  end
end

* 1 us
alterparam rise_time=1u
reset
tran 1n 10u 0 10n
let above = v(porb) - 0.5 * v(vdd)
meas tran t09 when v(vdd)=0.9 rise=1
meas tran t142 when v(vdd)=1.42 rise=1
meas tran t150 when v(vdd)=1.5 rise=1
meas tran early max above from=$&t09 to=$&t142
meas tran final find above at=10u
if early > 0
  let count = $faults + 1
  set faults = "$&count"
else
  if final < 0
    let count = $faults + 1
    set faults = "$&count"
  else
    meas tran release_1us when above=0 rise=1 from=$&t09
    let release_delay_us = (release_1us - t150) * 1e6
    echo "release_delay_us = $&release_delay_us"
    if release_1us - t09 < 2n
      let count = $faults + 1
      set faults = "$&count"
    end
  end
end

* 100 us
alterparam rise_time=100u
reset
tran 10n 130u 0 200n
let above = v(porb) - 0.5 * v(vdd)
meas tran t09 when v(vdd)=0.9 rise=1
meas tran t142 when v(vdd)=1.42 rise=1
meas tran early max above from=$&t09 to=$&t142
meas tran final find above at=130u
if early > 0
  let count = $faults + 1
  set faults = "$&count"
else
  if final < 0
    let count = $faults + 1
    set faults = "$&count"
  else
    meas tran release_100us when above=0 rise=1 from=$&t09
    if release_100us - t09 < 2n
      let count = $faults + 1
      set faults = "$&count"
    end
  end
end

* 1 us with VREF at 0 V
alterparam rise_time=1u
alterparam vref_scale=0
reset
tran 1n 50u 0 20n
let above = v(porb) - 0.5 * v(vdd)
meas tran t09 when v(vdd)=0.9 rise=1
meas tran released max above from=$&t09 to=50u
if released > 0
  let count = $faults + 1
  set faults = "$&count"
end

let ramp_faults = $faults
echo "ramp_faults = $&ramp_faults"
.endc
.end
