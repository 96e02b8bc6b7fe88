# fd_ctrl synthesis to sky130_fd_sc_hd; yosys -c logic/synth.tcl writes build/fd_ctrl.json
yosys -import

set root    [file dirname [file dirname [file normalize [info script]]]]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output  $root/build/fd_ctrl.json

read_liberty -lib $liberty
read_slang $root/rtl/fd_ctrl.sv
synth -top fd_ctrl -flatten

dfflegalize -cell {$_DFF_PN0_} 0 -cell {$_DFF_NN0_} 0
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use {*lpflow*}
opt_clean -purge

# clock gate
# CLK may reach only the gate, so that a disabled block sees no toggling clock. abc picks the
# smallest AND2 for that gate, which then clocks every flop, so it is resized to drive them.
select -assert-count 1 w:CLK %co1 t:* %i
select -assert-count 1 w:logic_clock {%ci1:+[X]} t:sky130_fd_sc_hd__and2_* %i
chtype -set sky130_fd_sc_hd__and2_4 w:logic_clock {%ci1:+[X]} t:sky130_fd_sc_hd__and2_* %i

hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO

check -assert
stat -liberty $liberty

file mkdir [file dirname $output]
write_json $output
