* Fogbank-Droop top level
.subckt fd_top VCORE VREF CLK EN THR0 THR1 THR2 THR3 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 DROOP VDD VSS
xpor VREF PORB VDD VSS fd_por
xctrl CLK EN PORB THR0 THR1 THR2 THR3 DIVEN CLKEN SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10
+ SEL11 SEL12 SEL13 SEL14 SEL15 CB0 CB1 CB2 CB3 VDD VSS fd_ctrl
xdivider VCORE VREF DIVEN SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13
+ SEL14 SEL15 CB0 CB1 CB2 CB3 TAP REFI VDD VSS fd_divider
xclock CLK CLKEN CLKI VDD VSS fd_clkbuf
xcore TAP REFI CLKI TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 QP QN VDD VSS fd_core
xlatch QP QN CLKEN DROOP VDD VSS fd_srlatch

* routes between blocks
CwCLKEN CLKEN VSS 8f
CwDIVEN DIVEN VSS 6f
CwPORB PORB VSS 3f
.ends fd_top
