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

* source precharge, clears what an overload leaves on CS
* CS is precharged through an NMOS diode, to about VDD - Vtn at the end of the low phase
* (0.55 V at ss_cold, 1.03 V at ff_hot). That still holds the pair off while XP and XN
* precharge, and the smaller fall of CS at the edge kicks TAP and REFI less than a
* precharge to VDD did (5.15 mV at ff_hot before).
XMPC PCS CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF PCS PCS CS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends fd_preamp
