# Mismatch draw across reset

Run on 2026-12-25 with ngspice 45 (plain `ngspice -b deck.sp`), to settle whether a search that
resets the circuit meets a new mismatch sample each time. The header is the one that
`signoff sim` writes for tt, with MC_MM_SWITCH set to 1 and `.option seed` set as given. Two
nfet_01v8 (1 um x 0.15 um) in parallel at Vgs 0.6 V and Vds 1.8 V; the current is printed after
each step in one ngspice process.

```
mismatch draw across reset
.include header.spice
Vd d 0 1.8
Vg g 0 0.6
.param wpair=1
XM1 d g 0 0 sky130_fd_pr__nfet_01v8 w={wpair} l=0.15
XM2 d g 0 0 sky130_fd_pr__nfet_01v8 w={wpair} l=0.15
.control
op
print i(vd)
reset
op
print i(vd)
alterparam wpair=1
reset
op
print i(vd)
alter vg dc=0.6
op
print i(vd)
setseed 8
reset
op
print i(vd)
.endc
.end
```

| Header | Printed drain current |
|---|---|
| MC_MM_SWITCH 0 (no mismatch) | 1.39392 uA |
| MC_MM_SWITCH 1, seed 7 | 1.18805 uA after every one of the five steps |
| MC_MM_SWITCH 1, seed 8, first step | 1.39189 uA |

The draw changes with the seed of the header and is kept through reset, alterparam, alter and
even setseed followed by reset. A search in one process therefore meets one sample. The
benches do not rely on this alone: they alter sources without reset, and the offset bench
measures one trim code twice and fails if the two offsets differ by more than 0.2 mV.
