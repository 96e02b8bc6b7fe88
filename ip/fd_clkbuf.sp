* fd_clkbuf: comparator clock gate, NAND2 of CLK and CLKEN and an inverter driving CLKI
.subckt fd_clkbuf CLK CLKEN CLKI VDD VSS

* NAND2
* CLK drives the device next to the output, so its rising edge finds the stack node already
* discharged through the CLKEN device.
* pull-up, sets only the falling CLKI edge at the start of reset
XMPA NB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* static input, only holds NB high while disabled
XMPB NB CLKEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stack of two sets the critical NB fall, wide for the 60 ps budget
XMNA NB CLK NS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB NS CLKEN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CLKI driver
* drives CLKI on the decision edge, about 25 fF with the 8 um tail and the drawn core's
* wiring; 0.18 um length because at 0.15 um the buffer leaked 0.39 uA at ff_hot while
* disabled, almost all of it here
XMPI CLKI NB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58
* falling CLKI only has to land early in the 1 ns reset phase, kept small to unload NB
XMNI CLKI NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

CwNB NB VSS 0.5f
.ends fd_clkbuf
