* fd_preamp: clocked NMOS integrating preamplifier
.subckt fd_preamp INP INN CLKI XP XN VDD VSS

* input pair, 2.5 um2 each for matching, as wide as the kickback budget allows
XM1 XP INP CS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.25 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM2 XN INN CS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.25 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* tail switch, 8 um so that the pair and not the switch sets the current; with the
* wiring of the drawn core on XP and XN (9 fF each) a 5 um switch was 50 ps slower in the
* delay bench at ss_cold
XMT CS CLKI VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* precharge, sized to restore XP and XN inside the low phase at ss_cold
XMPP XP CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPN XN CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* source precharge by charge sharing, against the state that an overload leaves on CS. XMCH
* charges the reservoir PCS while CLKI is high, to VDD less its threshold (0.88 V at ss_cold,
* 1.42 V at ff_hot), and XMPC shares it onto CS while CLKI is low. Nothing joins CS to VDD
* through the low phase, so however long the reset, CS rises no further than the input pair's
* leakage holds it (0.57 to 0.69 V), which keeps the kick of the first edge after a wake-up
* within the 5 mV kickback limit. Between decisions CS starts at 0.40 V at tt and 0.65 V at
* ff_hot; at ss_cold XMPC turns off with PCS near its threshold, and CS starts at the 0.25 V
* that the pair itself leaves (extracted).
* share switch: low VT to pass the reservoir down towards CS; 0.35 um is the device's least length
XMPC CS CLKI PCS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* charger: a follower from VDD, low VT for a higher reservoir level
XMCH PCS CLKI VDD VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reservoir: a PMOS capacitor in the well, in two halves; sized so that between decisions CS
* starts at ff_hot no higher than a long reset leaves it
XCPP VDD PCS VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1.2 ad=0.44 as=0.44 pd=3.58 ps=3.58
XCPN VDD PCS VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1.2 ad=0.44 as=0.44 pd=3.58 ps=3.58

.ends fd_preamp
