* fd_por: power-on reset, 3/5 of VDD compared with VREF, PORB released near 1.49 V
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

XCdiv5 VDD div4 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, large against the 4.5 fF of well and wire on each node
XCdiv4 div4 div3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCdiv3 div3 div2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCdiv2 div2 div1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCdiv1 div1 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCbal4 VDD div4 sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 $ 4 x the node's load to VSS
XCbal3 VDD div3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ input gates included, leaving div3 0.9% high at ss_cold and 2% low at ff_hot on a 1 us ramp
XCbal2 VDD div2 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 $ 2/3 x the load; div1 would need 1 fF and goes without

* tail
* The gates sit on VREF, so the comparator has no current and cannot release PORB while
* VREF is absent. The long stack draws 23 to 33 nA over the corners, which is all the
* comparator keeps once PORB is high. In reset, okb adds the short stack (94 to 128 nA),
* so that on a 1 us ramp PORB rises about 50 ns after VDD passes 1.50 V.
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
XNboost1 tail VREF boost1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNboost2 boost1 VREF boost2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNboost3 boost2 VREF boost3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNboostsw boost3 okb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* comparator
* sense rises once div3 is above VREF. While PORB is high, XNhys joins XNin, which lowers
* the trip by 35 to 50 mV at VDD, and the boost dropping out adds about 10 mV more.
XNin pairload div3 tail VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 um2 for the offset, subthreshold at the tail current
XNref sense VREF tail VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNhys hysd div3 tail VSS sky130_fd_pr__nfet_01v8 w=0.85 l=2 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 $ 0.85 of XNin, n Vt ln(1.85) at the tap
XNhyssw hysd ok pairload VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPmir pairload pairload VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt for headroom above the pair at 1.4 V, ss_cold, and l=2 to halve the gate load on pairload
XPout sense pairload VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage, uv high in reset
* The sink only conducts while sense passes through the middle, so it can be strong. Once
* released, the static current here is the leakage of XPuv.
XPuv uv sense VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ standard Vt, as an lvt at l=0.5 leaks 57 nA at ff_hot once released
XNuv uv sense uvlimit VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNlimit uvlimit VREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sink of 1.9 to 3.3 uA, on VREF like the tail
XCuv uv VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ uv follows VDD in a fast ramp, and with VREF absent before the keeper can act

* keeper
* With VREF absent, sense drifts up and turns XPuv off, so uv needs its own pull-up. The
* stack is gated by VREF and passes 92 to 317 nA into uv at each corner's VDD when VREF is at
* 0 V, but at most 17 nA (ff_hot) against the sink when VREF is there. It is off once released.
XPkeepsw keep1 ok VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPkeep1 keep2 VREF keep1 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nine of l=5, as the hvt model has no valid bin above about 5 um at ss
XPkeep2 keep3 VREF keep2 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPkeep3 keep4 VREF keep3 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPkeep4 keep5 VREF keep4 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPkeep5 keep6 VREF keep5 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPkeep6 keep7 VREF keep6 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPkeep7 keep8 VREF keep7 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPkeep8 keep9 VREF keep8 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPkeep9 uv VREF keep9 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
Cwokb okb VSS 1.5f
CwPORB PORB VSS 1f

* n-well of each divider PMOS, about 30 um2 at 120 aF/um2
Cwell1 div1 VSS 3.5f
Cwell2 div2 VSS 3.5f
Cwell3 div3 VSS 3.5f
Cwell4 div4 VSS 3.5f

.ends fd_por
