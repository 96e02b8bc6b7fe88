* fd_trim: offset-binary MOS capacitor trim on XP and XN
.subckt fd_trim XP XN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS

* Each bit drives its XP cells from TA (TRIM buffered) and its XN cells from TB
* (TRIM inverted). A cell is on with its source and drain at VSS. The falling
* gate pulls charge through the driver, so each driver is scaled with its bit
* weight to keep the MSB carry within 0.1 LSB, and both sides get the same
* driver so the pin impedance does not matter. The PMOS drivers are 0.25 um
* long: at 0.15 um each leaked about 137 nA/um at ff_hot, 1.8 uA in all.

* bit 0 and 1 drivers, minimum
XB0N TB0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB0P TB0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
XA0N TA0 TB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XA0P TA0 TB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
XB1N TB1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB1P TB1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
XA1N TA1 TB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XA1P TA1 TB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26

* bit 2 to 4 drivers, width doubling with the weight
XB2N TB2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XB2P TB2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.49 as=0.49 pd=3.94 ps=3.94
XA2N TA2 TB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XA2P TA2 TB2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.49 as=0.49 pd=3.94 ps=3.94
XB3N TB3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XB3P TB3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.25 ad=0.97 as=0.97 pd=7.3 ps=7.3
XA3N TA3 TB3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XA3P TA3 TB3 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.25 ad=0.97 as=0.97 pd=7.3 ps=7.3
XB4N TB4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
XB4P TB4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=6.72 l=0.25 ad=1.95 as=1.95 pd=14.02 ps=14.02
XA4N TA4 TB4 VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
XA4P TA4 TB4 VDD VDD sky130_fd_pr__pfet_01v8 w=6.72 l=0.25 ad=1.95 as=1.95 pd=14.02 ps=14.02

* unit cells, nfet_01v8_lvt 0.16 um long, so that the range keeps its margin at ss_cold
* with the wiring of the drawn core on XP and XN; one unit moves the offset by one LSB
* Low-VT units, because with them the step grows 1.68 times from ss_cold to ff_hot against
* 1.88 times with nfet_01v8 units (runs core-sizing). The likely reason is that the off unit,
* at Vgs near 0, takes more charge where VT is lowest, which offsets part of the spread
* of I/gm in the input pair.
* bit 0
XCA0_0 TA0 XP TA0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB0_0 TB0 XN TB0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1
XCA1_0 TA1 XP TA1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCA1_1 TA1 XP TA1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB1_0 TB1 XN TB1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB1_1 TB1 XN TB1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2
XCA2_0 TA2 XP TA2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCA2_1 TA2 XP TA2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCA2_2 TA2 XP TA2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCA2_3 TA2 XP TA2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB2_0 TB2 XN TB2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB2_1 TB2 XN TB2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB2_2 TB2 XN TB2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB2_3 TB2 XN TB2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 3
XCA3_0 TA3 XP TA3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCA3_1 TA3 XP TA3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCA3_2 TA3 XP TA3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCA3_3 TA3 XP TA3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCA3_4 TA3 XP TA3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCA3_5 TA3 XP TA3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCA3_6 TA3 XP TA3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCA3_7 TA3 XP TA3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB3_0 TB3 XN TB3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB3_1 TB3 XN TB3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB3_2 TB3 XN TB3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB3_3 TB3 XN TB3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB3_4 TB3 XN TB3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB3_5 TB3 XN TB3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB3_6 TB3 XN TB3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB3_7 TB3 XN TB3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 4, sixteen unit cells a side
XCA4_0 TA4 XP TA4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCA4_1 TA4 XP TA4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCA4_2 TA4 XP TA4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCA4_3 TA4 XP TA4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCA4_4 TA4 XP TA4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCA4_5 TA4 XP TA4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCA4_6 TA4 XP TA4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCA4_7 TA4 XP TA4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCA4_8 TA4 XP TA4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCA4_9 TA4 XP TA4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCA4_10 TA4 XP TA4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCA4_11 TA4 XP TA4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCA4_12 TA4 XP TA4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCA4_13 TA4 XP TA4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCA4_14 TA4 XP TA4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCA4_15 TA4 XP TA4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB4_0 TB4 XN TB4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB4_1 TB4 XN TB4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB4_2 TB4 XN TB4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB4_3 TB4 XN TB4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB4_4 TB4 XN TB4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB4_5 TB4 XN TB4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB4_6 TB4 XN TB4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB4_7 TB4 XN TB4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB4_8 TB4 XN TB4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB4_9 TB4 XN TB4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB4_10 TB4 XN TB4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB4_11 TB4 XN TB4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB4_12 TB4 XN TB4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB4_13 TB4 XN TB4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB4_14 TB4 XN TB4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB4_15 TB4 XN TB4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* centring units
* Two units always on XN and two always off on XP move the whole law by one LSB. The
* offset at the middle codes would otherwise sit about one LSB positive at every corner
* (kickback on TAP and REFI, and the higher input common mode at the positive end), which
* shortened the negative side of the range.
XCAF_0 VDD XP VDD VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCAF_1 VDD XP VDD VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCBF_0 VSS XN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCBF_1 VSS XN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends fd_trim
