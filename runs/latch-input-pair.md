# Latch input pair for leakage

Schematic runs of 2026-12-25 on the front (fd_divider, fd_clkbuf, fd_core, fd_srlatch), made
with `signoff sim signoff/droop.toml BENCH --corner CORNER` (offset with `--samples 0`), while
the lvt input pair of fd_latch was replaced. Only the input pair of fd_latch differed between
the rows; the trim drivers were 0.25 um long in all of them.

| Input pair of fd_latch | delay ss_cold (ps) | delay tt (ps) | trim LSB tt (mV) | offset tt, codes 15 and 16 (mV) |
|---|---|---|---|---|
| pfet_01v8_lvt 10.2 um x 0.35 um (first cut) | not run | 442 | 1.56 | 1.12 |
| pfet_01v8 10.2 um x 0.35 um | 798.0 | 584.2 | 1.44 | 0.89 |
| pfet_01v8 6 um x 0.25 um | 732.8 | not run | 1.67 | 1.01 |
| pfet_01v8 6 um x 0.18 um (kept) | 671.2 | 482.6 | 1.73 | 1.04 |

The first-cut figures at tt come from the runs made while the first cut was assembled; its
delay at ss_cold was not run.

Disabled current at ff_hot with the clock running (`signoff sim signoff/droop.toml disabled
--corner ff_hot`):

| State | idd_ua | idd_lowvdd_ua (VDD 1.62 V, VCORE 1.98 V) |
|---|---|---|
| lvt input pair, trim PMOS drivers 0.15 um | 8.690 | 6.765 |
| pfet_01v8 6 um x 0.25 um, trim PMOS drivers 0.25 um | 0.107 | 0.080 |

A DC operating point of the whole detector at ff_hot with EN low put 3.5 uA through each lvt
input device and about 0.74 uA through the largest trim driver. Single devices at ff, 110 C,
1.98 V across and no gate drive leak (plain ngspice, per device):

| Device | Leakage |
|---|---|
| pfet_01v8_lvt 10.2 um x 0.35 um, two fingers | 4.26 uA |
| pfet_01v8 10.2 um x 0.35 um, two fingers | 4.3 pA |
| pfet_01v8 1 um x 0.15 um | 137 nA |
| pfet_01v8 1 um x 0.18 um | 4.5 nA |
| pfet_01v8 1 um x 0.25 um | 14 pA |
| pfet_01v8_hvt 1 um x 0.15 um | 0.49 nA |
| nfet_01v8 1 um x 0.15 um | 0.12 nA |
