* fd_core: preamplifier, trim and latch
.subckt fd_core INP INN CLKI TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 QP QN VDD VSS

XPRE INP INN CLKI XP XN VDD VSS fd_preamp
XTRIM XP XN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS fd_trim
XLAT XP XN QP QN VDD VSS fd_latch

.ends fd_core
