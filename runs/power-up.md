# Power-up with EN high

Runs of 2026-12-26 for the power-on reset. Each bench ran alone with
`signoff sim signoff/droop.toml BENCH --corner C`, with up to four runs at once on this 8-core
machine. fd_core is simulated from its extraction and every other block from its schematic.

## fd_ctrl counting at a low supply

Before fd_por was designed, fd_ctrl's gate netlist of commit 39c4517 was run alone with VDD held
at one level, CLK at 500 MHz through 100 ohm, THR at 0 and EN rising at 5 ns, for 1.06 us. The
deck below ran in plain ngspice 45 with the header and cell netlists that `signoff sim` writes
for the wake bench, one run per corner and level; it was not kept in the project. The count is
right when CLKEN rises 511 falling edges after DIVEN, as at the full supply.

```
.param vs=LEVEL
Vsupply vdd 0 {vs}
Vclock clock_drive 0 pulse(0 {vs} 0.5n 50p 50p 0.95n 2n)
Rclock clock_drive clk 100
Venable en 0 pwl(0 0 5n 0 5.05n {vs})
xctrl clk en vss vss vss vss diven clken s0 ... s15 c0 c1 c2 c3 vdd vss fd_ctrl
tran 10p 1.06u 0 200p
```

| Corner | VDD (V) | DIVEN | CLKEN after DIVEN |
|---|---|---|---|
| ss_cold | 0.8, 1.0, 1.2 | never | never |
| ss_cold | 1.30 | 11.3 ns | never |
| ss_cold | 1.35, 1.40, 1.45 | 10.7 to 11.0 ns | 510.9 cycles, right |
| tt | 0.8, 1.0 | never | never |
| tt | 1.05, 1.10, 1.15 | 11.2 to 14.5 ns | never |
| tt | 1.20 | 11.0 ns | 510.9 cycles, right |
| ff_hot | 0.8 | never | never |
| ff_hot | 0.85 | 21.9 ns | never |
| ff_hot | 0.90 | 11.5 ns | 42.9 cycles, early |
| ff_hot | 0.95 | 11.1 ns | never |
| ff_hot | 1.00, 1.20 | 11.0 and 8.4 ns | 510.9 cycles, right |

Between the level at which the logic stops and the one at which it counts right, the count is
corrupted, early or never, so a reset must be held until the logic counts right at every
corner: above 1.35 V at ss_cold, 1.20 V at tt and 1.00 V at ff_hot. The sum of the threshold
voltages of an nfet_01v8 and a pfet_01v8 at 100 nA (W/L = 1) is 1.645 V at ss_cold, 1.476 V at
tt and 1.215 V at ff_hot (operating point of one diode-connected device each), so a detector
built on it lands too low at ff_hot once its current is small enough for the supply budget.
fd_por compares 3/5 of VDD with VREF instead.

## fd_por

The por bench (benches/por.sp) on the committed fd_por, at each corner:

| Corner | release_v (V) | fall_v (V) | idd_ua | ramp_faults | release_delay_us |
|---|---|---|---|---|---|
| tt | 1.4900 | 1.4455 | 0.0291 | 0 | 0.052 |
| ss_cold | 1.4779 | 1.4363 | 0.0229 | 0 | 0.049 |
| ff_hot | 1.4855 | 1.4250 | 0.0666 | 0 | 0.048 |

release_delay_us is the time from VDD passing 1.50 V to PORB rising on the 1 us ramp.

The first cut had a tail current of 23 to 33 nA only, a capacitor on the comparator's output
and 400 fF divider capacitors. It released at 1.482 to 1.503 V, but 0.83 to 0.91 us after VDD
passed 1.50 V, and the power-up of the whole detector at tt, at about 400 s of CPU per
microsecond, then did not finish in 20 minutes (1196 s of CPU). The committed cut adds a second
tail stack, gated by VREF and switched off at the release, drops the output capacitor and halves
the divider capacitors. Its keeper was first drawn as three pfet_01v8_hvt of 15 um, for which the
kit's model stops ngspice at ss with a negative Pclm (above about 5 um); it is nine of 5 um, and
the bench above ran after that change. An operating point of fd_por in plain ngspice, with the
model checks on, runs at all three corners.

While the block was designed, decks outside the project (not kept) ran ramps of 1 ns, 3 ns,
30 ns, 300 ns and 10 us, and 10 ns and 100 us with VREF at 0 V, at the three corners, with no
early release and none without VREF; with VREF rising after VDD, PORB rose once VREF reached
0.66 to 0.77 V. Those runs came before the keeper change. On the first cut, 60 runs over tt, ss,
ff, sf and fs at -20, 27 and 110 C, VDD 1.62 and 1.98 V and high and low R and C released at
1.480 to 1.508 V, and 30 mismatch samples at tt gave a release sigma of 14 mV. Neither was run
again on the committed cut, whose comparator mirror is half the area. At ss_cold the divider
passes a few pA, so on any ramp its ratio is that of its capacitors, which rests on an estimate
of 3.5 fF of n-well on each node; on the first cut, half or twice that moved the release at
ss_cold to 1.470 and 1.508 V.

## The whole detector through a power-up

The power-up case of the wake bench (benches/powerup.py, wake_ramp_us = 1): VDD rises from 0 V
in 1 us, EN is tied to VDD through 1 kOhm, CLK comes from a sky130_fd_sc_hd__clkbuf_4 on VDD,
THR is 10 and TRIM the code of the front's search, and the tap sits 5 mV above its trimmed trip.
The count must run from PORB's release, as the RTL gives it.

### Before the fix

On commit 73e2f4f, whose fd_ctrl had no PORB, the same case (then its own bench, powerup) took
the instant that EN crossed half of the final supply as the release. Its first version read the
comparator clock from VDD = 0.54 V on and printed 10 errors at tt, with the first comparator
clock at edge 160, where VDD was 0.58 V and no node is at a logic level. Read from VDD = 1.0 V
on, as the bench does now, the same run printed:

```
powerup tt: wake_errors=1, start_edges=431, early=0, wrong_decisions=0, first_input_mv=0.22214, trim_code=15
first comparator clock at edge 681, where the count allows [763]
```

so the comparator clock started 82 edges before the count allowed, with the tap 0.22 mV above
its trip instead of 5 mV, and the eight decisions happened to be right.

### After the fix

The committed case, run at each corner with `signoff sim signoff/droop.toml wake --corner C --at
wake_code=10 --at wake_ramp_us=1` (CI runs it at tt only), printed:

```
wake tt wake_code=10.0 wake_ramp_us=1.0: wake_errors=0, start_edges=513, release_v=1.5944, early=0, wrong_decisions=0, first_input_mv=4.2748, trim_code=15
wake ss_cold wake_code=10.0 wake_ramp_us=1.0: wake_errors=0, start_edges=513, release_v=1.5841, early=0, wrong_decisions=0, first_input_mv=1.5035, trim_code=15
wake ff_hot wake_code=10.0 wake_ramp_us=1.0: wake_errors=0, start_edges=514, release_v=1.6048, early=0, wrong_decisions=0, first_input_mv=4.6667, trim_code=15
```

in 832, 882 and 783 s of CPU, with up to five runs at once. At every corner the first
comparator clock came at the edge that the count gives from PORB's release (513 or, for a
release close to a falling CLK edge, 514 edges after it), DROOP stayed low from the end of the
ramp, fd_ctrl was in its running state and the eight decisions were right. PORB rose at 1.58 to
1.60 V, 50 ns after VDD passed 1.50 V on this 1.8 V/us ramp. At ss_cold the first decisions saw
only 1.50 mV of the 5 mV set at the tap, against 4.27 and 4.67 mV at tt and ff_hot, so the tap or
REFI had not settled from the ramp within the 512 cycles there; what moved them was not traced.

### The ramp that CI runs

At 832 s of CPU the 1 us case was too dear for CI beside the rest of the sign-off, so the row
powerup_decisions runs it at tt with a 0.25 us ramp. Run alone, with the same command and
`--at wake_ramp_us=0.25`:

```
wake tt wake_code=10.0 wake_ramp_us=0.25: wake_errors=0, start_edges=513, release_v=1.7083, early=0, wrong_decisions=0, first_input_mv=4.1428, trim_code=15
```

in 478 s of CPU. The design of commit 73e2f4f, on the same 0.25 us ramp (its bench then read
from VDD = 1.0 V on, as above), printed `wake_errors=9` and `the comparator clock never
started`: it stayed blind.

### Step control

A first version of the case forced a breakpoint every 200 ps from the release on and took 1283 s
at tt; with the wake bench's own 200 ps limit on the step it takes 832 s. A run with a 1 ns limit
throughout, started beside it, was no further along when the 200 ps run ended and was stopped.
