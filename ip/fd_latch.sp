* fd_latch: PMOS-input latch triggered by the falling preamplifier outputs
.subckt fd_latch XP XN QP QN VDD VSS

* input pair, standard VT so that it holds VDD off the latch while disabled (the
* lvt pair leaked 3.5 uA each at ff_hot); 0.18 um long for an early trigger at
* ss_cold, at about a third of the gate area of the lvt pair it replaces
XMIP NP XP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.18 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMIN NN XN VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.18 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* cross-coupled inverters, low VT for headroom in the stack at 1.62 V
XMLP QP QN NP VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMLN QN QP NN VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNLP QP QN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 ad=0.2 as=0.2 pd=1.98 ps=1.98
XNLN QN QP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 ad=0.2 as=0.2 pd=1.98 ps=1.98

* reset, 0.84 um so that QP and QN are within a few mV of VSS at the next edge at ss_cold.
* With the drawn core's 4.8 fF of wiring on each, a minimum device left 26 and 59 mV there,
* and the trip then followed the decisions before it by about 1 mV.
XRP QP XP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRN QN XN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* NP and NN decay slowly through subthreshold after a decision, and at ss_cold the
* difference left by an overload shifted the next trip by 2.4 mV. Tie them
* together while XP and XN are both high.
XEP NP XP NE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XEN NE XN NN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends fd_latch
