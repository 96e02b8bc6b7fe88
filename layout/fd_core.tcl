# fd_core layout: preamplifier, trim and latch, drawn from the kit's device generators

# device sizes, from ip/fd_preamp.sp, ip/fd_latch.sp and ip/fd_trim.sp (w is the total width)
set XM   {w 10 l 0.25}
set XMT  {w 5 l 0.15}
set XMPP {w 2 l 0.15}
set XMPC {w 1 l 0.15}
set XMIP {w 6 l 0.18 nf 2}
set XMLP {w 3 l 0.35}
set XNLP {w 0.7 l 0.15}
set XRP  {w 0.42 l 0.15}
set XEP  {w 0.42 l 0.15}
set XC   {w 0.42 l 0.15}
set XBN  {{w 0.42 l 0.15} {w 0.42 l 0.15} {w 0.84 l 0.15} {w 1.68 l 0.15} {w 3.36 l 0.15}}
set XBP  {{w 0.84 l 0.25} {w 0.84 l 0.25} {w 1.68 l 0.25} {w 3.36 l 0.25} {w 6.72 l 0.25}}

set output [lindex $argv end]

# helpers

# Magic's internal grid is 5 nm
proc grid {value} { return [expr {round($value * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

# a wire of the given width through a list of points, turning at right angles
proc wire {layer width args} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# contacts centred on a point; the metal below and above is stretched along y, or along x
proc via1 {x y {along y}} {
    lassign [expr {$along eq "y" ? {0.13 0.16} : {0.16 0.13}}] dx dy
    rect metal1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect metal2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
# a via3 that stands alone on metal3 needs a longer pad, tall or wide, for the metal3 area rule
proc via3 {x y {pad tall}} {
    lassign [dict get {tall {0.19 0.32} wide {0.32 0.19} small {0.19 0.19}} $pad] dx dy
    rect metal3 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc stack {x y {along y}} { via1 $x $y $along; via2 $x $y }

# a device cell from the kit's generator, with the geometry that placement needs
proc device {name kind params} {
    global geometry
    load $name -silent
    box values 0 0 0 0
    # sizes are given as in the schematic, w being the total of all fingers
    set params [dict merge [sky130::${kind}_defaults] {guard 0} $params]
    dict set params w [expr {double([dict get $params w]) / [dict get $params nf]}]
    sky130::${kind}_draw $params
    box values -100000 -100000 100000 100000
    select area [expr {[string match *pfet* $kind] ? "pdiff" : "ndiff"}]
    set diff [lmap value [select bbox] {expr {$value * 0.005}}]
    select clear
    select area pc
    set pads [lmap value [select bbox] {expr {$value * 0.005}}]
    select clear
    set nf [dict get $params nf]
    lassign $diff x1 y1 x2 y2
    dict set geometry $name [dict create nf $nf w [dict get $params w] \
        cx [expr {($x1 + $x2) / 2.0}] cy [expr {($y1 + $y2) / 2.0}] \
        pitch [expr {($x2 - $x1 - 0.29) / $nf}] \
        top [expr {[lindex $pads 3] - 0.085 - $y2}] bottom [expr {$y1 - [lindex $pads 1] - 0.085}]]
}

proc geo {name key} { global geometry; return [dict get $geometry $name $key] }

# place a device with its diffusion centred on (x, y)
proc place {name x y {orient ""}} {
    set cx [geo $name cx]
    set cy [geo $name cy]
    switch -- $orient {
        ""  { set dx $cx;          set dy $cy }
        h   { set dx [expr {-$cx}]; set dy $cy }
        v   { set dx $cx;          set dy [expr {-$cy}] }
    }
    set ox [grid [expr {$x - $dx}]]i
    set oy [grid [expr {$y - $dy}]]i
    if {$orient eq ""} {
        getcell $name child 0 0 parent $ox $oy
    } else {
        getcell $name $orient child 0 0 parent $ox $oy
    }
}

# source and drain strips of a device centred on x, from the left
proc strips {name x} {
    set pitch [geo $name pitch]
    set nf [geo $name nf]
    set found {}
    for {set i 0} {$i <= $nf} {incr i} { lappend found [expr {$x + ($i - $nf / 2.0) * $pitch}] }
    return $found
}

proc half_width {name} { return [expr {([geo $name nf] * [geo $name pitch] + 0.29) / 2.0}] }

# tap strip: diffusion, then contacts, li and metal1 down its middle, each short of the ends
proc tap {type x1 y1 x2 y2} {
    rect [dict get {p psd n nsd} $type] $x1 $y1 $x2 $y2
    set across [expr {$x2 - $x1 < $y2 - $y1}]
    foreach layer [list [dict get {p psc n nsc} $type] locali viali metal1] half {0.085 0.085 0.085 0.115} end {0.12 0.04 0.12 0.06} {
        if {$across} {
            set x [expr {($x1 + $x2) / 2.0}]
            rect $layer [expr {$x - $half}] [expr {$y1 + $end}] [expr {$x + $half}] [expr {$y2 - $end}]
        } else {
            set y [expr {($y1 + $y2) / 2.0}]
            rect $layer [expr {$x1 + $end}] [expr {$y - $half}] [expr {$x2 - $end}] [expr {$y + $half}]
        }
    }
}


# device cells

# Each input device is drawn as four fingers, two in each row sharing their drain. The gate
# contacts of neighbouring fingers sit side by side, which needs l of 0.25 um or more.
set finger [expr {[dict get $XM w] / 4.0}]
set length [dict get $XM l]
device pair_finger sky130_fd_pr__nfet_01v8 [dict create w $finger l $length nf 1 botc 0]
device pair_dummy sky130_fd_pr__nfet_01v8 [dict create w $finger l $length nf 1 botc 0 topc 0]
device tail_finger sky130_fd_pr__nfet_01v8 [dict create w [expr {[dict get $XMT w] / 2.0}] l [dict get $XMT l] nf 1 botc 0 topc 0]
device trim_unit sky130_fd_pr__nfet_01v8 [dict merge $XC {nf 1 botc 0}]
device latch_eq sky130_fd_pr__nfet_01v8 [dict merge $XEP {nf 1 topc 0}]
device latch_n sky130_fd_pr__nfet_01v8_lvt [dict merge $XNLP {nf 1 botc 0}]
device latch_reset sky130_fd_pr__nfet_01v8 [dict merge $XRP {nf 1 botc 0}]
device latch_p sky130_fd_pr__pfet_01v8_lvt [dict merge $XMLP {nf 1 topc 0}]
device latch_in sky130_fd_pr__pfet_01v8 $XMIP
device precharge sky130_fd_pr__pfet_01v8 [dict merge $XMPP {nf 1 topc 0}]
device precharge_cs sky130_fd_pr__pfet_01v8 [dict create w [expr {[dict get $XMPC w] / 2.0}] l [dict get $XMPC l] nf 1 topc 0 botc 0]
# the widest PMOS driver is split in two fingers so that the driver row stays low
for {set bit 0} {$bit < 5} {incr bit} {
    device driver_n$bit sky130_fd_pr__nfet_01v8 [dict merge [lindex $XBN $bit] {nf 1 botc 0}]
    set p [lindex $XBP $bit]
    dict set p w [expr {[dict get $p w] / ($bit == 4 ? 2.0 : 1.0)}]
    device driver_p$bit sky130_fd_pr__pfet_01v8 [dict merge $p {nf 1 topc 0}]
}

# floorplan: rows from the bottom, in um, with the mirror axis at x = 0 and the XP side on the left
set gap 0.5
set pitch [geo pair_finger pitch]
set row_y [expr {$gap / 2.0 + $finger / 2.0}]
set row_top [expr {$gap / 2.0 + $finger}]
set pad_top [expr {$row_top + [geo pair_finger top]}]
set pad_bottom [expr {-$pad_top}]
set pair_x [expr {-$pitch / 2.0}]
set drain_x [expr {-$pitch}]
set source_x [expr {-2 * $pitch}]
set dummy_x [expr {$source_x - 0.56 - $pitch / 2.0}]
set tap_right [expr {$dummy_x - $pitch / 2.0 - 0.415}]
set tap_x [expr {$tap_right - 0.205}]
set input_x $tap_x
set inp_y [expr {$pad_bottom - 1.5}]
set inn_y [expr {$pad_bottom - 0.8}]
set cs_y [expr {$pad_top + 0.2}]
set xp_y [expr {$pad_top + 0.9}]
set ring_bottom [expr {$inp_y - 0.975}]

set tail_w [expr {[dict get $XMT w] / 2.0}]
set tail_x [expr {-[geo tail_finger pitch] / 2.0}]
set tail_bottom [expr {$pad_top + 0.525}]
set tail_top [expr {$tail_bottom + $tail_w}]
set clock_y [expr {$tail_top + 0.275}]
set vss_y [expr {($tail_bottom + $tail_top) / 2.0}]

set n_bottom [expr {$clock_y + 0.875}]
set eq_x [expr {-0.135 - [half_width latch_eq]}]
set eq_pad [expr {$n_bottom - [geo latch_eq bottom]}]
set n_x -1.6
set p_x $n_x
set in_x [expr {$p_x - [half_width latch_p] - 0.27 - [half_width latch_in]}]
set in_gate_low [expr {$in_x - [geo latch_in pitch] / 2.0}]
set spine_x [expr {min($in_gate_low, $tap_x - 0.45)}]
set n_pad [expr {$n_bottom + [dict get $XNLP w] + [geo latch_n top]}]
set reset_x -2.8
set reset_pad [expr {$n_bottom + [dict get $XRP w] + [geo latch_reset top]}]
set qp_x -2.2

set ring_top [expr {max($n_pad, $reset_pad) + 0.835}]
set well_bottom [expr {$ring_top + 0.19}]
set p_bottom [expr {$well_bottom + 1.2}]
set p_pad [expr {$p_bottom - [geo latch_p bottom]}]
set well_top [expr {$p_bottom + 5.1}]
set vdd_y [expr {$well_top - 0.385}]

# driver inverters, by bit: NMOS gate x, the height where the code joins the array, and the height
# where it crosses the axis. The outer drivers cross higher, so that no gate line passes the via of
# the neighbour's output.
set trim_right [expr {$spine_x - 0.585}]
set driver_x [lmap offset {-4.415 -5.615 -6.815 -8.015 -2.065} {expr {$trim_right + $offset}}]
set n_driver_top [expr {$n_pad - [geo driver_n0 top]}]
set vss_rail [expr {$n_driver_top - [dict get [lindex $XBN 4] w] - 0.34}]
set ta_y [lmap bit {0 1 2 3 4} {expr {$vss_rail - 0.4 + 0.65 * (4 - $bit)}}]
set tb_y [lmap bit {0 1 2 3 4} {expr {$p_bottom + 1.6 + 0.85 * $bit}}]

# trim array: eight columns of four units, each pair of rows sharing its gate line
set unit_w [dict get $XC w]
set unit_pad [geo trim_unit top]
set trim_top [expr {[lindex $ta_y 4] - 0.5}]
set xp_line2 [expr {$trim_top - 0.2 - $unit_w - $unit_pad}]
set xp_line1 [expr {$xp_line2 - 2 * ($unit_w + $unit_pad) - 0.7}]
proc column_x {column} { global trim_right; return [expr {$trim_right - 0.365 - (7 - $column) * 1.0}] }
# the rings clear the outermost driver and array column
set ring_x [expr {0.68 - min([lindex $driver_x 3] - 0.05 - [half_width driver_p3], [column_x 0] - 0.365)}]
# Bits 4 and 3 are common-centroid; bits 2 and 1 sit half a column off the centre.
set pattern {4 3 4 2 mixed 4 3 4}
# The mixed column holds, from the bottom, bit 1, bit 0, an empty place and bit 1. A dummy unit
# there would have its source and drain on XP, and Magic gives such a device the whole node's
# junction area, so it is left out.
set mixed {1 0 none 1}

# half of the core, the XP side; the XN side is its mirror

load fd_core_half -silent

# input pair: device A (XM1) in the upper row and B (XM2) in the lower, two fingers each per row
foreach x [list $pair_x [expr {3 * $pair_x}]] {
    place pair_finger $x $row_y
    place pair_finger $x [expr {-$row_y}] v
}
wire metal1 0.23 [expr {3 * $pair_x}] $pad_bottom $pair_x $pad_bottom

# dummies on their own diffusion, gates joined across the gap, tied to the substrate
place pair_dummy $dummy_x $row_y
place pair_finger $dummy_x [expr {-$row_y}] v
rect poly [expr {$dummy_x - $length / 2.0}] [expr {-$gap / 2.0}] [expr {$dummy_x + $length / 2.0}] [expr {$gap / 2.0}]
foreach x [strips pair_finger $dummy_x] {
    rect metal1 [expr {$x - 0.115}] [expr {-$gap / 2.0}] [expr {$x + 0.115}] [expr {$gap / 2.0}]
}
set dummy_left [expr {$dummy_x - $pitch / 2.0 - 0.115}]
rect metal1 $dummy_left [expr {$pad_bottom - 0.115}] [expr {$dummy_x + $pitch / 2.0 + 0.115}] [expr {-$row_top + 0.2}]

# body tap beside the pair, continued up past the tail; its metal gives way to the input line
tap p [expr {$tap_right - 0.41}] [expr {-$row_top}] $tap_right $row_top
tap p [expr {$tap_right - 0.41}] $tail_bottom $tap_right $tail_top
rect psd [expr {$tap_right - 0.41}] $row_top $tap_right $tail_bottom
rect metal1 $tap_x -0.115 $dummy_left 0.115
rect metal1 [expr {$tap_x - 0.115}] [expr {$ring_bottom + 0.2}] [expr {$tap_x + 0.115}] [expr {-$row_top + 0.1}]

# input: gate pads of the upper fingers to a metal3 line down over the tap
wire metal1 0.23 $pair_x $pad_top $input_x $pad_top
stack $input_x $pad_top
wire metal3 0.3 $input_x $pad_top $input_x $inp_y

# outer sources: joined across the gap, and over the top to the axis
rect metal1 [expr {$source_x - 0.115}] [expr {-$gap / 2.0}] [expr {$source_x + 0.115}] [expr {$gap / 2.0}]
via1 $source_x [expr {$row_top - 0.16}]
wire metal2 0.14 $source_x [expr {$row_top - 0.16}] $source_x $cs_y
via2 $source_x $cs_y

# integrating node: out of the top of the upper drain and across to the spine
via1 $drain_x [expr {$row_top - 0.16}]
wire metal2 0.14 $drain_x [expr {$row_top - 0.16}] $drain_x $xp_y
via2 $drain_x $xp_y
wire metal3 0.3 $drain_x $xp_y $spine_x $xp_y
via2 $spine_x $xp_y

# tail, split in two fingers that share the common source on the axis; one gate contact on the axis
place tail_finger $tail_x [expr {$tail_bottom + $tail_w / 2.0}]
rect poly [expr {$tail_x - [dict get $XMT l] / 2.0}] [expr {$tail_top + 0.1}] 0 [expr {$tail_top + 0.45}]
set tail_vss [expr {2 * $tail_x}]
rect metal1 [expr {$tap_x - 0.115}] [expr {$vss_y - 0.115}] [expr {$tail_vss + 0.115}] [expr {$vss_y + 0.115}]

# latch NMOS: equalizer beside the axis, then the cross-coupled device and the reset
place latch_eq $eq_x [expr {$n_bottom + [dict get $XEP w] / 2.0}]
place latch_n $n_x [expr {$n_bottom + [dict get $XNLP w] / 2.0}]
place latch_reset $reset_x [expr {$n_bottom + [dict get $XRP w] / 2.0}]
lassign [strips latch_eq $eq_x] eq_np eq_ne
lassign [strips latch_n $n_x] n_qp n_vss
lassign [strips latch_reset $reset_x] reset_vss reset_qp
set np_x $eq_np
set eq_top [expr {$n_bottom + [dict get $XEP w]}]
rect metal1 [expr {$eq_ne - 0.115}] [expr {$eq_top - 0.23}] 0 $eq_top
rect metal1 [expr {$reset_qp - 0.115}] $n_bottom [expr {$n_qp + 0.115}] [expr {$n_bottom + 0.26}]
rect metal1 [expr {$n_vss - 0.115}] [expr {$vss_y - 0.115}] [expr {$n_vss + 0.115}] [expr {$n_bottom + 0.2}]
rect metal1 [expr {$reset_vss - 0.115}] [expr {$vss_rail - 0.115}] [expr {$reset_vss + 0.115}] [expr {$n_bottom + 0.2}]
rect metal1 [expr {$reset_vss - 0.115}] [expr {$vss_y - 0.115}] $tap_x [expr {$vss_y + 0.115}]

# gates on the integrating node: equalizer pad below, reset pad above, both to the spine
via1 $eq_x $eq_pad x
via2 $eq_x $eq_pad
wire metal3 0.3 $eq_x $eq_pad $spine_x $eq_pad
via2 $spine_x $eq_pad
rect metal1 [expr {$reset_x + 0.145}] [expr {$reset_pad - 0.115}] $spine_x [expr {$reset_pad + 0.115}]
via1 $spine_x $reset_pad x

# NP up from the equalizer, QP up from the drains, QN onto the cross-coupled gate
set np_via [expr {$eq_top - 0.16}]
via1 $np_x $np_via
set qp_via [expr {$n_bottom + 0.13}]
via1 $qp_x $qp_via x
via1 $n_x $n_pad x

# latch PMOS: cross-coupled device on the QN line, input device on the spine, precharge
place latch_p $p_x [expr {$p_bottom + [dict get $XMLP w] / 2.0}]
place latch_in $in_x [expr {$p_bottom + [geo latch_in w] / 2.0}]
set pre_x [expr {$in_x - [half_width latch_in] - 0.27 - [half_width precharge]}]
place precharge $pre_x [expr {$p_bottom + [dict get $XMPP w] / 2.0}]
lassign [strips latch_p $p_x] p_qp p_np
lassign [strips latch_in $in_x] in_vdd1 in_np in_vdd2
lassign [strips precharge $pre_x] pre_vdd pre_xp
set p_top [expr {$p_bottom + [dict get $XMLP w]}]
set in_top [expr {$p_bottom + [geo latch_in w]}]
set pre_top [expr {$p_bottom + [dict get $XMPP w]}]

wire metal2 0.14 $n_x $n_pad $n_x $p_pad
via1 $n_x $p_pad
set qp_jog [expr {$p_bottom + 0.16}]
wire metal2 0.14 $qp_x $qp_via $qp_x $qp_jog $p_qp $qp_jog
via1 $p_qp $qp_jog
rect metal2 [expr {$qp_x - 0.07}] [expr {$qp_jog - 0.16}] [expr {$p_qp + 0.13}] [expr {$qp_jog + 0.07}]
set np_y [expr {min($p_top, $in_top) - 0.16}]
wire metal2 0.14 $np_x $np_via $np_x $np_y $in_np $np_y
via1 $p_np $np_y
via1 $in_np $np_y

# spine of the integrating node; the upper gate of the input device is reached over the precharge
set in_pad [expr {$in_top + [geo latch_in top]}]
set pre_via [expr {$p_bottom + 0.2}]
set in_gate [expr {$in_x + [geo latch_in pitch] / 2.0}]
wire metal2 0.14 $spine_x $xp_line1 $spine_x $pre_via $pre_xp $pre_via $pre_xp $in_pad $in_gate $in_pad
wire metal2 0.14 $spine_x $p_pad $in_gate_low $p_pad
via1 $in_gate_low $p_pad
via1 $pre_xp $pre_via
via1 $in_gate $in_pad x

# trim array
set units {}
for {set column 0} {$column < 8} {incr column} {
    set x [column_x $column]
    foreach row {0 1 2 3} line [list $xp_line1 $xp_line1 $xp_line2 $xp_line2] side {-1 1 -1 1} {
        set bit [lindex $pattern $column]
        set line_x $x
        if {$bit eq "mixed"} {
            set bit [lindex $mixed $row]
            set line_x [expr {$x + ($bit eq "0" ? 0.2 : -0.2)}]
        }
        if {$bit eq "none"} continue
        place trim_unit $x [expr {$line + $side * ($unit_pad + $unit_w / 2.0)}] [expr {$side > 0 ? "v" : ""}]
        set outer [expr {$line + $side * ($unit_pad + $unit_w)}]
        rect metal1 [expr {$x - 0.335}] $outer [expr {$x + 0.335}] [expr {$outer + $side * 0.2}]
        via1 $line_x [expr {$outer + $side * 0.1}] x
        lappend units [list $bit $line_x [expr {$outer + $side * 0.1}]]
    }
}
foreach line [list $xp_line1 $xp_line2] {
    wire metal1 0.14 [expr {[column_x 0] - 0.145}] $line $spine_x $line
    via1 $spine_x $line
}

# code lines up out of the array to the height where they join their driver
set code_lines {}
foreach unit $units {
    lassign $unit bit x y
    dict lappend code_lines "$bit $x" $y
}
dict for {key ys} $code_lines {
    lassign $key bit x
    set y [lindex $ta_y $bit]
    wire metal2 0.14 $x [tcl::mathfunc::min {*}$ys] $x $y
    via2 $x $y
}

# drivers: NMOS tops level with the latch pads, PMOS bottoms level with the latch PMOS
proc driver_pmos {name x} {
    global p_bottom p_pad vdd_y
    set w [geo $name w]
    place $name [expr {$x - 0.05}] [expr {$p_bottom + $w / 2.0}]
    rect metal1 [expr {$x - 0.66}] [expr {$p_pad - 0.115}] [expr {$x + 0.095}] [expr {$p_pad + 0.115}]
    rect metal1 [expr {$x - 0.435}] [expr {$p_bottom + $w - 0.1}] [expr {$x - 0.205}] $vdd_y
}
for {set bit 0} {$bit < 5} {incr bit} {
    set x [lindex $driver_x $bit]
    set out [expr {$x + 0.22}]
    set gate [expr {$x - 0.5}]
    set wn [dict get [lindex $XBN $bit] w]
    place driver_n$bit $x [expr {$n_driver_top - $wn / 2.0}]
    driver_pmos driver_p$bit $x

    # gate line on metal3, up past the PMOS to the height of its code line
    rect metal1 [expr {$x - 0.66}] [expr {$n_pad - 0.115}] [expr {$x + 0.145}] [expr {$n_pad + 0.115}]
    stack $gate $n_pad x
    stack $gate $p_pad
    wire metal3 0.3 $gate $n_pad $gate [lindex $tb_y $bit]

    # output: drain ends to a metal2 line from the code join up to the code line above
    via1 $out [expr {$n_driver_top - min(0.16, $wn / 2.0)}]
    if {$wn > 0.5} { via1 $out [expr {$n_driver_top - $wn + 0.16}] }
    via1 $out [expr {$p_bottom + 0.16}]
    set ta [lindex $ta_y $bit]
    wire metal2 0.14 $out $ta $out [lindex $tb_y $bit]
    via2 $out $ta

    # NMOS source down to the rail
    rect metal1 [expr {$x - 0.335}] [expr {$vss_rail - 0.115}] [expr {$x - 0.105}] [expr {$n_driver_top - $wn + 0.1}]
}

# second finger of the widest PMOS driver, gate and drain joined to the first
set x4 [lindex $driver_x 4]
set x4b [expr {$x4 - 1.2}]
driver_pmos driver_p4 $x4b
set b_drain [expr {$x4b + 0.22}]
via1 $b_drain [expr {$p_bottom + 0.16}]
wire metal2 0.14 $b_drain [expr {$p_bottom + 0.16}] [expr {$x4 + 0.22}] [expr {$p_bottom + 0.16}]
rect metal1 [expr {$x4b - 0.66}] [expr {$p_pad - 0.115}] [expr {$x4 - 0.66}] [expr {$p_pad + 0.115}]

# code joins on metal3 between array columns and drivers
foreach bit {0 1 2 3 4} {
    set y [lindex $ta_y $bit]
    set xs [list [expr {[lindex $driver_x $bit] + 0.22}]]
    dict for {key ys} $code_lines { lassign $key b x; if {$b == $bit} { lappend xs $x } }
    wire metal3 0.33 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
}

# supply rails: driver and latch sources to the substrate ring, PMOS sources to the well ring
rect metal1 [expr {-$ring_x + 0.3}] [expr {$vss_rail - 0.115}] [expr {$reset_vss + 0.115}] [expr {$vss_rail + 0.115}]
foreach x [list $in_vdd1 $pre_vdd] top [list $in_top $pre_top] {
    rect metal1 [expr {$x - 0.115}] [expr {$top - 0.1}] [expr {$x + 0.115}] $vdd_y
}
rect metal1 [expr {$in_vdd2 - 0.115}] [expr {$well_bottom + 0.3}] [expr {$in_vdd2 + 0.115}] [expr {$p_bottom + 0.1}]

# top cell

load fd_core -silent
getcell fd_core_half child 0 0 parent 0 0
getcell fd_core_half h child 0 0 parent 0 0

# the pair's drains cross in the gap: XP on metal2, XN on metal1; the inner sources meet on metal3
set inner [expr {$gap / 2.0 + 0.16}]
via1 $drain_x $inner
via1 [expr {-$drain_x}] [expr {-$inner}]
wire metal2 0.14 $drain_x $inner $drain_x 0 [expr {-$drain_x}] 0 [expr {-$drain_x}] [expr {-$inner}]
wire metal1 0.23 [expr {-$drain_x}] [expr {$gap / 2.0}] [expr {-$drain_x}] 0.1
wire metal1 0.14 [expr {-$drain_x}] 0 $drain_x 0
wire metal1 0.23 $drain_x -0.1 $drain_x [expr {-$gap / 2.0}]
stack 0 [expr {$gap / 2.0 + 0.2}]
stack 0 [expr {-$gap / 2.0 - 0.2}]
wire metal3 0.3 0 [expr {$gap / 2.0 + 0.2}] 0 [expr {-$gap / 2.0 - 0.2}]

# the lower fingers' gates: INP reaches the right ones and INN the left ones on metal3
via2 [expr {-$pair_x}] $inp_y
wire metal3 0.3 $input_x $inp_y [expr {-$pair_x}] $inp_y
via2 $pair_x $inn_y
wire metal3 0.3 [expr {-$input_x}] $inn_y $pair_x $inn_y
foreach x [list $pair_x [expr {-$pair_x}]] y [list $inn_y $inp_y] {
    rect metal1 [expr {$x - 0.145}] [expr {$pad_bottom - 0.205}] [expr {$x + 0.145}] [expr {$pad_bottom + 0.115}]
    via1 $x [expr {$pad_bottom - 0.045}]
    wire metal2 0.26 $x [expr {$pad_bottom - 0.045}] $x $y
}
foreach x [list $input_x [expr {-$input_x}]] { wire metal3 0.3 $x $inp_y $x $ring_bottom }

# common source: sources to the tail on metal2 and 3, tail up to its precharge device on metal4
via1 0 [expr {$row_top - 0.16}]
via1 0 [expr {$tail_bottom + 0.16}]
wire metal2 0.14 0 [expr {$row_top - 0.16}] 0 [expr {$tail_bottom + 0.16}]
via2 0 $cs_y
wire metal3 0.3 $source_x $cs_y [expr {-$source_x}] $cs_y

# the source precharge is split in two fingers like the tail, its gates joined below on the axis
set cs_w [geo precharge_cs w]
set cs_x [expr {-[geo precharge_cs pitch] / 2.0}]
place precharge_cs $cs_x [expr {$p_bottom + $cs_w / 2.0}]
place precharge_cs [expr {-$cs_x}] [expr {$p_bottom + $cs_w / 2.0}]
rect poly [expr {$cs_x - [dict get $XMPC l] / 2.0}] [expr {$p_pad - 0.165}] [expr {-$cs_x + [dict get $XMPC l] / 2.0}] [expr {$p_bottom - 0.1}]
set cs_top [expr {$p_bottom + $cs_w - 0.16}]
stack 0 $vss_y
via3 0 $vss_y
wire metal4 0.3 0 $vss_y 0 $cs_top
via3 0 $cs_top wide
stack 0 $cs_top
foreach x [list [expr {2 * $cs_x}] [expr {-2 * $cs_x}]] {
    rect metal1 [expr {$x - 0.115}] [expr {$p_bottom + $cs_w - 0.1}] [expr {$x + 0.115}] $vdd_y
}

# clock: one contact on each pair of joined gates on the axis, tail up to the precharge devices
foreach y [list $clock_y $p_pad] {
    rect pc -0.085 [expr {$y - 0.085}] 0.085 [expr {$y + 0.085}]
    rect locali -0.165 [expr {$y - 0.085}] 0.165 [expr {$y + 0.085}]
    rect viali -0.085 [expr {$y - 0.085}] 0.085 [expr {$y + 0.085}]
}
via1 0 $clock_y x
wire metal2 0.14 0 $clock_y 0 $p_pad
foreach x [list [expr {-$pre_x}] 0 $pre_x] { stack $x $p_pad }
wire metal3 0.3 $pre_x $p_pad [expr {-$pre_x}] $p_pad

# latch cross-coupling, QP on the lower track and QN on the upper one, both well below the clock
set qp_track [expr {$n_pad + 0.6}]
set qn_track [expr {$qp_track + 0.65}]
via2 $qp_x $qp_track
via2 [expr {-$n_x}] $qp_track
wire metal3 0.3 $qp_x $qp_track [expr {-$n_x}] $qp_track
via2 [expr {-$qp_x}] $qn_track
via2 $n_x $qn_track
wire metal3 0.3 [expr {-$qp_x}] $qn_track $n_x $qn_track

# trim codes on metal4: each XP-side driver takes its input from the XN-side output
set edge [expr {$ring_x + 0.3}]
for {set bit 0} {$bit < 5} {incr bit} {
    set x [lindex $driver_x $bit]
    set y [lindex $tb_y $bit]
    via3 [expr {$x - 0.5}] $y small
    via2 [expr {-$x - 0.22}] $y
    via3 [expr {-$x - 0.22}] $y
    wire metal4 0.3 [expr {$x - 0.5}] $y [expr {-$x - 0.22}] $y
    via3 [expr {-$x + 0.5}] $y small
    wire metal4 0.3 [expr {-$x + 0.5}] $y $edge $y
}

# guard rings and the well
proc ring {type x1 y1 x2 y2} {
    tap $type $x1 $y1 $x2 [expr {$y1 + 0.41}]
    tap $type $x1 [expr {$y2 - 0.41}] $x2 $y2
    tap $type $x1 $y1 [expr {$x1 + 0.41}] $y2
    tap $type [expr {$x2 - 0.41}] $y1 $x2 $y2
}
ring p -$ring_x $ring_bottom $ring_x $ring_top
ring n -$ring_x [expr {$well_bottom + 0.18}] $ring_x [expr {$well_top - 0.18}]
rect nwell [expr {-$ring_x - 0.18}] $well_bottom [expr {$ring_x + 0.18}] $well_top

# labels
proc pin {name layer x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
}
pin INP metal3 $input_x [expr {$ring_bottom + 0.15}]
pin INN metal3 [expr {-$input_x}] [expr {$ring_bottom + 0.15}]
pin CLKI metal3 [expr {$pre_x + 0.5}] $p_pad
pin QP metal3 0 $qp_track
pin QN metal3 0 $qn_track
for {set bit 0} {$bit < 5} {incr bit} { pin TRIM$bit metal4 [expr {$edge - 0.2}] [lindex $tb_y $bit] }
pin VDD metal1 0 $vdd_y
pin VSS metal1 0 [expr {$ring_bottom + 0.205}]
pin XP metal3 [expr {$spine_x + 0.5}] $xp_y
pin XN metal3 [expr {-$spine_x - 0.5}] $xp_y
pin CS metal3 0 0

select top cell
puts "fd_core [lmap value [box values] {expr {$value * 0.005}}]"
gds write $output
quit -noprompt
