* fd_por: power-on reset, 3/5 of VDD compared with VREF, PORB released near 1.50 V
.subckt fd_por VREF PORB VDD VSS

* divider, div3 = 3/5 of VDD
* Five equal diode-connected PMOS, each in its own n-well on its source, give an exact DC
* ratio. Their current is only a few pA at ss_cold, so in any ramp the ratio is held by the
* MIM capacitors across them. The XCbal capacitors to VDD cancel the n-well and input-gate
* loads to VSS on the inner nodes, which otherwise pull the ratio low in a ramp.
XPdiv5 div4 div4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, as pfet_01v8 passes next to nothing at 0.3 V; l=10 keeps the string at 33 nA at ff_hot, 1.98 V
XPdiv4 div3 div3 div4 div4 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPdiv3 div2 div2 div3 div3 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPdiv2 div1 div1 div2 div2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPdiv1 VSS VSS div1 div1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XCdiv5 VDD div4 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 400 fF, large against the 4.5 fF of well and wire on each node
XCdiv4 div4 div3 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCdiv3 div3 div2 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCdiv2 div2 div1 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCdiv1 div1 VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCbal4 VDD div4 sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 $ 4 x the node's load to VSS
XCbal3 VDD div3 sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24 $ 1.5 x the load, input gates included; checked on a 1 us ramp at ss_cold
XCbal2 VDD div2 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 $ 2/3 x the load; div1 would need 1 fF and goes without

* tail
* The gates sit on VREF, so the comparator has no current and cannot release PORB while
* VREF is absent. The long stack draws 23 to 33 nA over the corners.
XNtail1 tail VREF tail1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=15, because two l=20 in series fail the operating point at ss_cold
XNtail2 tail1 VREF tail2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNtail3 tail2 VREF tail3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNtail4 tail3 VREF tail4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNtail5 tail4 VREF tail5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNtail6 tail5 VREF tail6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNtail7 tail6 VREF tail7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNtail8 tail7 VREF tail8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNtail9 tail8 VREF tail9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNtail10 tail9 VREF tail10 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNtail11 tail10 VREF tail11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNtail12 tail11 VREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* comparator
* sense rises once div3 is above VREF. While PORB is high, XNhys joins XNin, which lowers
* the trip by about 45 mV at VDD.
XNin pairload div3 tail VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 um2 for the offset, subthreshold at the tail current
XNref sense VREF tail VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNhys hysd div3 tail VSS sky130_fd_pr__nfet_01v8 w=0.7 l=2 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 0.7 of XNin, n Vt ln(1.7) at the tap
XNhyssw hysd ok pairload VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPmir pairload pairload VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt for headroom above the pair at 1.4 V, ss_cold
XPout sense pairload VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCsense sense VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ holds sense low through a fast ramp, against the gate of XPuv

* second stage, uv high in reset
XPuv uv sense VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, so it still beats the sink at VDD = 0.9 V, ss_cold; l=1 to keep its leakage low at ff_hot
XNuv uv sense uvlimit VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNlimit1 uvlimit VREF limit1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sink of 70 to 100 nA, on VREF like the tail
XNlimit2 limit1 VREF limit2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNlimit3 limit2 VREF limit3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNlimit4 limit3 VREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCuv uv VDD sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ uv follows VDD in a fast ramp

* keeper
* With VREF absent, sense drifts up and turns XPuv off, so uv needs its own pull-up. The
* stack is gated by VREF and passes 50 to 300 nA at 1.5 to 1.98 V when VREF is at 0 V, but
* at most 16 nA (ff_hot, 1.98 V) against the sink when VREF is there. It is off once released.
XPkeepsw keep1 ok VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPkeep1 keep2 VREF keep1 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPkeep2 keep3 VREF keep2 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPkeep3 uv VREF keep3 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Schmitt trigger, ok high once released
* l=0.5 on all the logic, because l=0.15 leaks about 0.1 uA/um in a pfet at ff_hot
XPst1 pst uv VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPst2 ok uv pst VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNst2 ok uv nst VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNst1 nst uv VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPst3 pst ok VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNst3 nst ok VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverters
XPinv1 okb ok VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNinv1 okb ok VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPinv2 PORB okb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ wider pull-up for the rising edge into a gate and its route
XNinv2 PORB okb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
Cwdiv1 div1 VSS 1f
Cwdiv2 div2 VSS 1f
Cwdiv3 div3 VSS 1f
Cwdiv4 div4 VSS 1f
Cwtail tail VSS 1f
Cwpairload pairload VSS 1f
Cwsense sense VSS 1f
Cwuv uv VSS 1f
Cwok ok VSS 1f
Cwokb okb VSS 0.5f
CwPORB PORB VSS 1f

* n-well of each divider PMOS, about 30 um2 at 120 aF/um2
Cwell1 div1 VSS 3.5f
Cwell2 div2 VSS 3.5f
Cwell3 div3 VSS 3.5f
Cwell4 div4 VSS 3.5f

.ends fd_por
