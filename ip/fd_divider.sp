* fd_divider: compensated VCORE divider, 16:1 tap selector, code-tracking Cb
.subckt fd_divider VCORE VREF DIVEN SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 CB0 CB1 CB2 CB3 TAP REFI VDD VSS

* enable switch
* The switch sits at the top, so a disabled string drops to VSS. A string
* floating at VCORE would leave every deselected lvt PMOS at Vsg = 0, and
* pfet_01v8_lvt leaks about 0.46 uA/um there at ff, 110 C.
XPen top engate VCORE VCORE sky130_fd_pr__pfet_01v8 w=200 l=0.25 nf=10 ad=58 as=58 pd=206 ps=206 $ 23 to 40 ohm, taken out of the top section; l=0.25 keeps it at 1 nA when off
XPendrv engate DIVEN VCORE VCORE sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, so little current while DIVEN sits below VCORE
XNendrv engate DIVEN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* string, top section (72.0 kOhm with the switch)
* Strips are 2.4 um wide, for a ratio sigma of about 0.045%. Poly bulk
* terminals alternate between VSS and VCORE (poly over an n-well on VCORE) so
* that the poly capacitance draws no net charge from TAP in a fast VCORE
* step. The split points null the first moment of each section.
XRup7 top up6 VCORE sky130_fd_pr__res_high_po w=2.4 l=74.545
XRup6 up6 up5 VCORE sky130_fd_pr__res_high_po w=2.4 l=74.545
XRup5 up5 up4 VCORE sky130_fd_pr__res_high_po w=2.4 l=74.545
XRup4 up4 up3 VCORE sky130_fd_pr__res_high_po w=2.4 l=74.545
XRup3 up3 up2 VCORE sky130_fd_pr__res_high_po w=2.4 l=74.545
XRup2 up2 up1 VCORE sky130_fd_pr__res_high_po w=2.4 l=74.545
XRup1 up1 n0 VSS sky130_fd_pr__res_high_po w=2.4 l=76.075

* string, tap segments (2.12 down to 1.30 kOhm)
XRseg0 n0 n1 VCORE sky130_fd_pr__res_high_po w=2.4 l=14.41
XRseg1 n1 n2 VSS sky130_fd_pr__res_high_po w=2.4 l=13.805
XRseg2 n2 n3 VCORE sky130_fd_pr__res_high_po w=2.4 l=13.24
XRseg3 n3 n4 VSS sky130_fd_pr__res_high_po w=2.4 l=12.70
XRseg4 n4 n5 VCORE sky130_fd_pr__res_high_po w=2.4 l=12.195
XRseg5 n5 n6 VSS sky130_fd_pr__res_high_po w=2.4 l=11.715
XRseg6 n6 n7 VCORE sky130_fd_pr__res_high_po w=2.4 l=11.26
XRseg7 n7 n8 VSS sky130_fd_pr__res_high_po w=2.4 l=10.83
XRseg8 n8 n9 VCORE sky130_fd_pr__res_high_po w=2.4 l=10.42
XRseg9 n9 n10 VSS sky130_fd_pr__res_high_po w=2.4 l=10.03
XRseg10 n10 n11 VCORE sky130_fd_pr__res_high_po w=2.4 l=9.66
XRseg11 n11 n12 VSS sky130_fd_pr__res_high_po w=2.4 l=9.31
XRseg12 n12 n13 VCORE sky130_fd_pr__res_high_po w=2.4 l=8.975
XRseg13 n13 n14 VSS sky130_fd_pr__res_high_po w=2.4 l=8.655
XRseg14 n14 n15 VCORE sky130_fd_pr__res_high_po w=2.4 l=8.35

* string, bottom section (83.08 kOhm)
XRdown8 n15 down7 VCORE sky130_fd_pr__res_high_po w=2.4 l=50.61
XRdown7 down7 down6 VCORE sky130_fd_pr__res_high_po w=2.4 l=50.61
XRdown6 down6 down5 VSS sky130_fd_pr__res_high_po w=2.4 l=83.83
XRdown5 down5 down4 VSS sky130_fd_pr__res_high_po w=2.4 l=83.83
XRdown4 down4 down3 VSS sky130_fd_pr__res_high_po w=2.4 l=83.83
XRdown3 down3 down2 VSS sky130_fd_pr__res_high_po w=2.4 l=83.83
XRdown2 down2 down1 VSS sky130_fd_pr__res_high_po w=2.4 l=83.83
XRdown1 down1 VSS VSS sky130_fd_pr__res_high_po w=2.4 l=83.83

* tap gates
* PMOS wells are on VCORE, and the PMOS gates are driven from VCORE, so a
* deselected PMOS always has its gate at its well and at least 0.6 V above
* both of its terminals.
XPdrv0 pgate0 SEL0 VCORE VCORE sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, for the selected driver while SEL sits below VCORE
XNdrv0 pgate0 SEL0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPsel0 n0 pgate0 TAP VCORE sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 7.1 kohm worst at 0.9 V, ss_cold, with the well 1.05 V up
XNsel0 n0 SEL0 TAP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries the low taps, nearly off at 0.9 V at ss_cold

XPdrv1 pgate1 SEL1 VCORE VCORE sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNdrv1 pgate1 SEL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPsel1 n1 pgate1 TAP VCORE sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNsel1 n1 SEL1 TAP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XPdrv2 pgate2 SEL2 VCORE VCORE sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNdrv2 pgate2 SEL2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPsel2 n2 pgate2 TAP VCORE sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNsel2 n2 SEL2 TAP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XPdrv3 pgate3 SEL3 VCORE VCORE sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNdrv3 pgate3 SEL3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPsel3 n3 pgate3 TAP VCORE sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNsel3 n3 SEL3 TAP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XPdrv4 pgate4 SEL4 VCORE VCORE sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNdrv4 pgate4 SEL4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPsel4 n4 pgate4 TAP VCORE sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNsel4 n4 SEL4 TAP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XPdrv5 pgate5 SEL5 VCORE VCORE sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNdrv5 pgate5 SEL5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPsel5 n5 pgate5 TAP VCORE sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNsel5 n5 SEL5 TAP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XPdrv6 pgate6 SEL6 VCORE VCORE sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNdrv6 pgate6 SEL6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPsel6 n6 pgate6 TAP VCORE sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNsel6 n6 SEL6 TAP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XPdrv7 pgate7 SEL7 VCORE VCORE sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNdrv7 pgate7 SEL7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPsel7 n7 pgate7 TAP VCORE sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNsel7 n7 SEL7 TAP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XPdrv8 pgate8 SEL8 VCORE VCORE sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNdrv8 pgate8 SEL8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPsel8 n8 pgate8 TAP VCORE sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNsel8 n8 SEL8 TAP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XPdrv9 pgate9 SEL9 VCORE VCORE sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNdrv9 pgate9 SEL9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPsel9 n9 pgate9 TAP VCORE sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNsel9 n9 SEL9 TAP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XPdrv10 pgate10 SEL10 VCORE VCORE sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNdrv10 pgate10 SEL10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPsel10 n10 pgate10 TAP VCORE sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNsel10 n10 SEL10 TAP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XPdrv11 pgate11 SEL11 VCORE VCORE sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNdrv11 pgate11 SEL11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPsel11 n11 pgate11 TAP VCORE sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNsel11 n11 SEL11 TAP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XPdrv12 pgate12 SEL12 VCORE VCORE sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNdrv12 pgate12 SEL12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPsel12 n12 pgate12 TAP VCORE sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNsel12 n12 SEL12 TAP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XPdrv13 pgate13 SEL13 VCORE VCORE sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNdrv13 pgate13 SEL13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPsel13 n13 pgate13 TAP VCORE sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNsel13 n13 SEL13 TAP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XPdrv14 pgate14 SEL14 VCORE VCORE sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNdrv14 pgate14 SEL14 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPsel14 n14 pgate14 TAP VCORE sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNsel14 n14 SEL14 TAP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XPdrv15 pgate15 SEL15 VCORE VCORE sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNdrv15 pgate15 SEL15 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPsel15 n15 pgate15 TAP VCORE sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNsel15 n15 SEL15 TAP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold TAP at REFI while disabled
XPholddrv divenb DIVEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ l=0.25 on every static VDD pull-up, because l=0.15 leaks 25 nA/um at ff, 110 C
XNholddrv divenb DIVEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNhold TAP divenb REFI VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries only the few nA that the open tap gates draw
XPhold TAP DIVEN REFI VCORE sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference filter, mirrors the tap source resistance and capacitance
XRref VREF REFI VSS sky130_fd_pr__res_high_po w=2 l=275.975
XCref REFI VSS sky130_fd_pr__cap_mim_m3_1 w=45.7 l=45.7

* Ct, 30 units less one
* Every ratio capacitor is the same 73.3 fF square, so the MIM edge spread
* cancels. The junctions, overlaps and shield wire on the VCORE side of TAP
* make up the 30th unit.
XCtop1 TAP VCORE sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCtop2 TAP VCORE sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCtop3 TAP VCORE sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCtop4 TAP VCORE sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCtop5 TAP VCORE sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCtop6 TAP VCORE sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCtop7 TAP VCORE sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCtop8 TAP VCORE sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCtop9 TAP VCORE sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCtop10 TAP VCORE sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCtop11 TAP VCORE sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCtop12 TAP VCORE sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCtop13 TAP VCORE sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCtop14 TAP VCORE sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCtop15 TAP VCORE sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCtop16 TAP VCORE sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCtop17 TAP VCORE sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCtop18 TAP VCORE sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCtop19 TAP VCORE sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCtop20 TAP VCORE sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCtop21 TAP VCORE sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCtop22 TAP VCORE sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCtop23 TAP VCORE sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCtop24 TAP VCORE sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCtop25 TAP VCORE sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCtop26 TAP VCORE sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCtop27 TAP VCORE sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCtop28 TAP VCORE sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCtop29 TAP VCORE sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905

* Cb, fixed part
* 18 units and a trim square. The trim was set with a comparator input equal
* to nfet_01v8 w=5 l=0.5 on TAP (about 20 fF). Each fF more on TAP moves the
* fast-step error at code 0 by about -0.07 mV at the tap.
XCbot1 TAP VSS sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCbot2 TAP VSS sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCbot3 TAP VSS sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCbot4 TAP VSS sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCbot5 TAP VSS sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCbot6 TAP VSS sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCbot7 TAP VSS sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCbot8 TAP VSS sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCbot9 TAP VSS sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCbot10 TAP VSS sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCbot11 TAP VSS sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCbot12 TAP VSS sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCbot13 TAP VSS sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCbot14 TAP VSS sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCbot15 TAP VSS sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCbot16 TAP VSS sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCbot17 TAP VSS sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCbot18 TAP VSS sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCbottrim TAP VSS sky130_fd_pr__cap_mim_m3_1 w=6.487 l=6.487 $ 88 fF, close to the unit so it tracks the edge spread

* Cb bank, 1, 2, 4 and 8 units
XCbank0a TAP plate0 sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCbank1a TAP plate1 sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCbank1b TAP plate1 sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCbank2a TAP plate2 sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCbank2b TAP plate2 sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCbank2c TAP plate2 sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCbank2d TAP plate2 sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCbank3a TAP plate3 sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCbank3b TAP plate3 sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCbank3c TAP plate3 sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCbank3d TAP plate3 sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCbank3e TAP plate3 sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCbank3f TAP plate3 sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCbank3g TAP plate3 sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905
XCbank3h TAP plate3 sky130_fd_pr__cap_mim_m3_1 w=5.905 l=5.905

* bank switch drive
* A bit is closed whenever DIVEN is low, so every plate already sits at VSS
* when the divider wakes up. Closing a bit whose plate was held at TAP would
* kick TAP down by up to 0.2 V at code 15.
XPbankinv0 cbopen0 CB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNbankinv0 cbopen0 CB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPbanknand0a bankon0 DIVEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPbanknand0b bankon0 cbopen0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNbanknand0a bankon0 DIVEN nandmid0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNbanknand0b nandmid0 cbopen0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

XPbankinv1 cbopen1 CB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNbankinv1 cbopen1 CB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPbanknand1a bankon1 DIVEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPbanknand1b bankon1 cbopen1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNbanknand1a bankon1 DIVEN nandmid1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNbanknand1b nandmid1 cbopen1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

XPbankinv2 cbopen2 CB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNbankinv2 cbopen2 CB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPbanknand2a bankon2 DIVEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPbanknand2b bankon2 cbopen2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNbanknand2a bankon2 DIVEN nandmid2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNbanknand2b nandmid2 cbopen2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

XPbankinv3 cbopen3 CB3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNbankinv3 cbopen3 CB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPbanknand3a bankon3 DIVEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPbanknand3b bankon3 cbopen3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNbanknand3a bankon3 DIVEN nandmid3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNbanknand3b nandmid3 cbopen3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bank switches, sized for equal time constants of about 0.1 ns at ss_cold
XNbank0 plate0 bankon0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNbank1 plate1 bankon1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XNbank2 plate2 bankon2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XNbank3 plate3 bankon3 VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18

* plate keepers
* An open bit's plate is held at TAP. Left at VSS, a droop pulls it below
* ground, and at 110 C the off switch then bleeds the bit back into Cb.
XPkeep0 plate0 bankon0 TAP VCORE sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPkeep1 plate1 bankon1 TAP VCORE sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPkeep2 plate2 bankon2 TAP VCORE sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPkeep3 plate3 bankon3 TAP VCORE sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire loads
* TAP runs between VCORE shields, so most of its wire load counts in Ct and
* balances the junction load on the VSS side over the MIM corners.
CwTAP TAP VSS 5f
CwTAPSHIELD TAP VCORE 20f
CwREFI REFI VSS 10f

.ends fd_divider
