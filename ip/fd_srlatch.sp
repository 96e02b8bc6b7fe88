* fd_srlatch: output latch, set from QN and reset from QP, held at 0 while CLKEN is low
.subckt fd_srlatch QP QN CLKEN DROOP VDD VSS

* CLKEN inverter
* static signal, minimum size
XMPE CLKENB CLKEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNE CLKENB CLKEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* set gate, NAND2 of QN and CLKEN
* pull-up only restores SETB during reset, minimum size to keep QN light
XMPS1 SETB QN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* static input, holds SETB high while disabled
XMPS2 SETB CLKEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* first stage of the set path, the largest width that keeps QN near 3 fF. The four NMOS
* on QP and QN are low-VT, so that they act before QP or QN is halfway up at ss_cold.
XMNS1 SETB QN SETS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* not on QN, so made wider to take the stack penalty off the set path
XMNS2 SETS CLKEN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset gate
* exact copy of the set gate, so that QP and QN carry equal loads
XMPR1 RSTB QP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR2 RSTB CLKEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNR1 RSTB QP RSTS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNR2 RSTS CLKEN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* drivers
* DROOP rises through SETB and falls straight from QP. Its complement M is driven the same
* way from the other side, so the keeper never has to flip a node by itself.
* drives DROOP and the buffer on the set edge; 0.18 um length cuts its leakage while
* disabled, when it holds off the full supply
XMPD DROOP SETB VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* reset edge in one stage, sized with XMNM for equal QP and QN loads
XMND DROOP QP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* M drives only the keeper, minimum width
XMPM M RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twin of XMND on QN
XMNM M QN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* keeper
* minimum width, so every driver overrides it; PMOS at 0.18 um for leakage while disabled
XMPK1 M DROOP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNK1 M DROOP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPK2 DROOP M VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNK2 DROOP M VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* disable clamp
* wide enough to hold DROOP below 0.15 V against the keeper if a runt clock at disable
* makes QN pulse
XMNC DROOP CLKENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

CwSETB SETB VSS 0.3f
CwRSTB RSTB VSS 0.3f
CwM M VSS 0.5f
CwDROOP DROOP VSS 1f
.ends fd_srlatch
