# fd_core layout: preamplifier, trim and latch from the kit's device generators

# device sizes from ip/fd_preamp.sp, ip/fd_latch.sp and ip/fd_trim.sp; w is per finger here
set pair_w 2.5
set pair_l 0.25
set tail_w 2.0
set tail_l 0.15
set unit_w 0.42
set unit_l 0.16
set equalizer_w 0.42
set equalizer_l 0.15
set reset_w 0.84
set reset_l 0.15
set latch_n_w 0.7
set latch_n_l 0.15
set charger_w 0.5
set charger_l 0.15
set reservoir_w 1.5
set reservoir_l 1.2
set latch_in_w 3.0
set latch_in_l 0.18
set latch_p_w 3.0
set latch_p_l 0.35
set precharge_w 2.0
set precharge_l 0.15
set source_precharge_w 0.5
set source_precharge_l 0.35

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

# contacts centred on a point; the metal around them is stretched along y, or along x
proc box_around {layer x y dx dy} {
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}
proc mcon {x y {along y}} {
    lassign [expr {$along eq "y" ? {0.115 0.145} : {0.145 0.115}}] dx dy
    box_around locali $x $y 0.085 0.085
    box_around metal1 $x $y $dx $dy
    box_around viali $x $y 0.085 0.085
}
proc via1 {x y {along y}} {
    lassign [expr {$along eq "y" ? {0.13 0.16} : {0.16 0.13}}] dx dy
    box_around metal1 $x $y $dx $dy
    box_around metal2 $x $y $dx $dy
    box_around via1 $x $y 0.13 0.13
}
proc via2 {x y} {
    box_around metal2 $x $y 0.14 0.185
    box_around metal3 $x $y 0.165 0.165
    box_around via2 $x $y 0.14 0.14
}
# a via3 that stands alone on metal3 needs a longer pad, tall or wide, for the metal3 area rule
proc via3 {x y {pad tall}} {
    lassign [dict get {tall {0.19 0.32} wide {0.32 0.19} small {0.19 0.19}} $pad] dx dy
    box_around metal3 $x $y $dx $dy
    box_around metal4 $x $y 0.165 0.165
    box_around via3 $x $y 0.16 0.16
}
proc stack {x y {along y}} { via1 $x $y $along; via2 $x $y }

# a device cell from the kit's generator, with the geometry that placement needs
proc device {name kind params} {
    global geometry
    load $name -silent
    box values 0 0 0 0
    set params [dict merge [sky130::${kind}_defaults] {guard 0 nf 1} $params]
    sky130::${kind}_draw $params
    box values -100000 -100000 100000 100000
    select area [expr {[string match *pfet* $kind] ? "pdiff" : "ndiff"}]
    set diff [lmap value [select bbox] {expr {$value * 0.005}}]
    select clear
    lassign $diff x1 y1 x2 y2
    dict set geometry $name [dict create w [dict get $params w] \
        cx [expr {($x1 + $x2) / 2.0}] cy [expr {($y1 + $y2) / 2.0}] \
        length [expr {$x2 - $x1}] pitch [expr {($x2 - $x1 - 0.29) / [dict get $params nf]}]]
}

proc geo {name key} { global geometry; return [dict get $geometry $name $key] }

# place a device with its diffusion centred on (x, y); orientations as in Magic's getcell
proc place {name x y {orient 0}} {
    set cx [geo $name cx]
    set cy [geo $name cy]
    lassign [dict get {0 {1 0 0 1} h {-1 0 0 1} v {1 0 0 -1} 180 {-1 0 0 -1} 90 {0 1 -1 0} 270 {0 -1 1 0}} $orient] a b c d
    set ox [grid [expr {$x - ($a * $cx + $b * $cy)}]]i
    set oy [grid [expr {$y - ($c * $cx + $d * $cy)}]]i
    if {$orient eq "0"} {
        getcell $name child 0 0 parent $ox $oy
    } else {
        getcell $name $orient child 0 0 parent $ox $oy
    }
}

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

# a poly line from x1 to the spine, with its contact on the spine
proc spine_contact {x1 y length} {
    global spine_x
    rect poly $x1 [expr {$y - $length / 2.0}] $spine_x [expr {$y + $length / 2.0}]
    box_around poly $spine_x $y 0.165 0.165
    box_around pc $spine_x $y 0.085 0.085
    box_around locali $spine_x $y 0.085 0.165
    mcon $spine_x $y
    via1 $spine_x $y
}

# a label needs metal of its own cell under it, so a patch of the layer goes under each one
proc pin {name layer x y} {
    set half [dict get {metal1 0.07 metal2 0.07 metal3 0.15 metal4 0.15} $layer]
    box_around $layer $x $y $half $half
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
}


# device cells

# The input drains carry li only, so that no metal1 runs beside the source strips. The right
# strip of a finger has its metal1; a finger drawn flipped has it on the left.
device pair_finger sky130_fd_pr__nfet_01v8 [dict create w $pair_w l $pair_l botc 0 viadrn 0]
device pair_dummy sky130_fd_pr__nfet_01v8 [dict create w $pair_w l $pair_l botc 0 topc 0]
device pair_dummy_pad sky130_fd_pr__nfet_01v8 [dict create w $pair_w l $pair_l botc 0]
device tail_finger sky130_fd_pr__nfet_01v8 [dict create w $tail_w l $tail_l topc 0 botc 0]
# trim drivers, drawn finger by finger; w per finger
device driver_n84 sky130_fd_pr__nfet_01v8 {w 0.84 l 0.15 topc 0 botc 0}
device driver_n42 sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 topc 0 botc 0}
device driver_p336 sky130_fd_pr__pfet_01v8 {w 3.36 l 0.25 topc 0 botc 0}
device driver_p168 sky130_fd_pr__pfet_01v8 {w 1.68 l 0.25 topc 0 botc 0}
device driver_p84 sky130_fd_pr__pfet_01v8 {w 0.84 l 0.25 topc 0 botc 0}
# gates on the spine are contacted by hand, like the trim rows
device equalizer sky130_fd_pr__nfet_01v8 [dict create w $equalizer_w l $equalizer_l topc 0 botc 0 viasrc 0 viadrn 0]
# The reset has one contact in the middle of each strip. Strips of li along the whole 0.84 um
# put another 0.05 fF on QP and QN.
device reset sky130_fd_pr__nfet_01v8 [dict create w $reset_w l $reset_l diffcov 50 topc 0 botc 0 viasrc 0 viadrn 0]
device latch_n sky130_fd_pr__nfet_01v8_lvt [dict create w $latch_n_w l $latch_n_l topc 0 botc 1 viasrc 0 viadrn 0]
# the charger stands outside the well above it, gates in a bar like the source precharge's; the
# reservoir's gate is contacted by hand below it
device charger sky130_fd_pr__nfet_01v8_lvt [dict create w $charger_w l $charger_l topc 0 botc 0]
device reservoir sky130_fd_pr__pfet_01v8 [dict create w $reservoir_w l $reservoir_l topc 0 botc 0]
device latch_in sky130_fd_pr__pfet_01v8 [dict create w $latch_in_w l $latch_in_l topc 0 botc 0]
device latch_p sky130_fd_pr__pfet_01v8_lvt [dict create w $latch_p_w l $latch_p_l topc 1 botc 0]
device precharge sky130_fd_pr__pfet_01v8 [dict create w $precharge_w l $precharge_l topc 0 botc 0 viasrc 0]
device source_precharge sky130_fd_pr__pfet_01v8_lvt [dict create w $source_precharge_w l $source_precharge_l topc 0 botc 0]
# trim units have no contacts of their own on the gate; each row of units shares one poly line
device unit sky130_fd_pr__nfet_01v8_lvt [dict create w $unit_w l $unit_l topc 0 botc 0 viasrc 0 viadrn 0]


# floorplan, in um: the mirror axis at x = 0, the XP side on the left, the pair's gap at y = 0
set gap 0.5
# the row above the source precharge that holds the reservoir
set top_row 2.6
set pitch [geo pair_finger pitch]
set row_y [expr {($gap + $pair_w) / 2.0}]
set row_top [expr {$gap / 2.0 + $pair_w}]
set pad_y [expr {$row_top + 0.275}]
set drain_x [expr {-$pitch}]
set source_x [expr {-2 * $pitch}]
set dummy_x [expr {$source_x - 0.56 - $pitch / 2.0}]
set dummy_left [expr {$dummy_x - [geo pair_finger length] / 2.0}]

# trim array: three rows of eleven units, each row's poly contacted at its inner end on the spine
set unit_pitch 0.70
set row_pitch 1.01
set spine_x -1.6
set link_y [expr {$pad_y + 0.43}]
set array_y [expr {$link_y}]
set inner_x [expr {$spine_x - 0.485}]
proc column_x {column} { global inner_x unit_pitch; return [expr {$inner_x - $unit_pitch * $column}] }
proc array_row_y {row} { global array_y row_pitch; return [expr {$array_y + $row_pitch * $row}] }
# Bits by column, bottom row first. Every bit is centred on the array in x, and all but bit 0
# in y; c marks the two centring units. The top row always takes the bottom row's bit,
# because one riser serves both, so only the middle entry of a column may differ.
set columns {
    {4 4 4} {3 3 3} {4 4 4} {2 c 2} {4 1 4} {3 0 3} {4 1 4} {2 c 2} {4 4 4} {3 3 3} {4 4 4}
}


# half of the core, the XP side; the XN side is its mirror

load fd_core_half -silent

# input pair: device A (XM1) in the upper row and B (XM2) in the lower, two fingers each per row
foreach x [list [expr {-$pitch / 2.0}] [expr {-1.5 * $pitch}]] orient {0 h} {
    place pair_finger $x $row_y $orient
    place pair_finger $x [expr {-$row_y}] [dict get {0 v h 180} $orient]
}

# dummies on their own diffusion, gates joined across the gap, all tied to the substrate
place pair_dummy $dummy_x $row_y
place pair_dummy_pad $dummy_x [expr {-$row_y}] v
rect poly [expr {$dummy_x - $pair_l / 2.0}] [expr {-$gap / 2.0}] [expr {$dummy_x + $pair_l / 2.0}] [expr {$gap / 2.0}]
foreach x [list [expr {$dummy_x - $pitch / 2.0}] [expr {$dummy_x + $pitch / 2.0}]] {
    rect metal1 [expr {$x - 0.115}] [expr {-$gap / 2.0}] [expr {$x + 0.115}] [expr {$gap / 2.0}]
}

# trim rows
for {set row 0} {$row < 3} {incr row} {
    set y [array_row_y $row]
    for {set column 0} {$column < 11} {incr column} { place unit [column_x $column] $y 90 }
    spine_contact [expr {[column_x 10] - 0.21}] $y $unit_l
}

# code lines: each unit's strips are strapped across its gate on metal1 (the straps of a column of
# one bit run through); a column's main bit leaves upward on metal2, and the unit in the middle
# row of a mixed column on metal3, then metal4, to the bus above the array
set bus_y {4 6.2 3 6.85 2 7.5 1 8.2}
set special_top [expr {[array_row_y 2] - 0.1}]
set risers {}
for {set column 0} {$column < 11} {incr column} {
    set x [column_x $column]
    lassign [lindex $columns $column] bottom middle
    set main_x [expr {$x - 0.15}]
    set special_x [expr {$x + 0.2}]
    if {$middle eq $bottom} {
        rect metal1 [expr {$x - 0.13}] [expr {[array_row_y 0] - 0.31}] [expr {$x + 0.13}] [expr {[array_row_y 2] + 0.31}]
    }
    foreach row {0 1 2} {
        set y [array_row_y $row]
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.31}] [expr {$x + 0.13}] [expr {$y + 0.31}]
        mcon $x [expr {$y - 0.225}]
        mcon $x [expr {$y + 0.225}]
    }
    via1 $main_x [array_row_y 0]
    if {$middle ne $bottom} {
        via1 $main_x [array_row_y 2]
        via1 $special_x [array_row_y 1]
        via2 $special_x [array_row_y 1]
        wire metal3 0.3 $special_x [array_row_y 1] $special_x $special_top
        via3 $special_x $special_top tall
        lappend risers [list $middle $special_x metal4]
    }
    lappend risers [list $bottom $main_x metal2]
    wire metal2 0.14 $main_x [array_row_y 0] $main_x [dict get $bus_y $bottom]
    via2 $main_x [dict get $bus_y $bottom]
}
# bit 1 lands on its bus track; bit 0 rises to its driver and the centring units to the ring
# (their ends are drawn with the drivers and in the top cell)
foreach riser $risers {
    lassign $riser bit x layer
    if {$layer eq "metal4"} {
        set end [dict get {1 8.2 0 8.95 c 9.9} $bit]
        wire metal4 0.3 $x $special_top $x $end
        if {$bit eq "1"} { via3 $x $end small }
    }
}

# integrating node: out of the top of the upper drain, across to the spine
set drain_top [expr {$row_top - 0.15}]
mcon $drain_x $drain_top
via1 $drain_x $drain_top
wire metal2 0.14 $drain_x $drain_top $drain_x $link_y $spine_x $link_y

# inputs: the upper gates' pad line runs on to a metal4 line down over the outer source; the
# lower gates have their own pad line
set inp_y [expr {-$pad_y - 1.2}]
set inn_y [expr {-$pad_y - 1.9}]
wire metal1 0.23 [expr {-$pitch / 2.0}] $pad_y $source_x $pad_y
wire metal1 0.23 [expr {-$pitch / 2.0}] [expr {-$pad_y}] [expr {-1.5 * $pitch}] [expr {-$pad_y}]
via1 $source_x $pad_y x
via2 $source_x $pad_y
via3 $source_x $pad_y
wire metal4 0.3 $source_x $pad_y $source_x $inp_y

# lower sources down to a metal3 line below the pair
set source_bottom [expr {-$row_top + 0.16}]
set cs_bottom [expr {-$pad_y - 0.45}]
foreach x [list $source_x 0] {
    via1 $x $source_bottom
    wire metal2 0.14 $x $source_bottom $x $cs_bottom
    via2 $x $cs_bottom
}

# dummies: gate pad and strips joined below the lower one, down to the ring
set ring_bottom [expr {-$pad_y - 0.975}]
rect metal1 [expr {$dummy_x - 0.115}] [expr {$ring_bottom + 0.1}] [expr {$dummy_x + 0.115}] [expr {-$pad_y}]
rect metal1 [expr {$dummy_x - $pitch / 2.0 - 0.115}] [expr {-$pad_y - 0.115}] \
    [expr {$dummy_x + $pitch / 2.0 + 0.115}] [expr {-$row_top + 0.2}]

# tail: two fingers each side of the axis, common source on the axis and the outer strips,
# ground between; the gates meet in a poly bar above, contacted at its ends
set tail_bottom [expr {$pad_y + 0.675}]
set cs_top [expr {$tail_bottom - 0.26}]
set tail_top [expr {$tail_bottom + $tail_w}]
set tail_pitch [geo tail_finger pitch]
foreach x [list [expr {-$tail_pitch / 2.0}] [expr {-1.5 * $tail_pitch}]] {
    place tail_finger $x [expr {$tail_bottom + $tail_w / 2.0}]
}
set clock_y [expr {$tail_top + 0.275}]
set clock_x [expr {-2 * $tail_pitch}]
rect poly [expr {$clock_x - 0.165}] [expr {$tail_top + 0.1}] 0 [expr {$tail_top + 0.45}]
box_around pc $clock_x $clock_y 0.085 0.085
box_around locali $clock_x $clock_y 0.165 0.085
mcon $clock_x $clock_y x
stack $clock_x $clock_y x
via3 $clock_x $clock_y wide
foreach x [list 0 [expr {-2 * $tail_pitch}]] {
    rect metal1 [expr {$x - 0.115}] $cs_top [expr {$x + 0.115}] [expr {$tail_bottom + 0.1}]
}
wire metal1 0.14 [expr {-2 * $tail_pitch}] $cs_top 0 $cs_top

# latch: equalizer and reset sit on the spine above the trim rows, like two more rows
set equalizer_y [expr {[array_row_y 3] + 0.25}]
set reset_y [expr {$equalizer_y + $row_pitch}]
# equalizer, reset and latch pair are all 0.15 um long, so one strip offset serves the three
set strip [expr {($equalizer_l + 0.29) / 2.0}]
place equalizer $inner_x $equalizer_y 90
spine_contact [expr {$inner_x - $equalizer_w / 2.0}] $equalizer_y $equalizer_l
# the wider reset grows away from the spine, its diffusion ending where the others do
set reset_x [expr {$spine_x - 0.275 - $reset_w / 2.0}]
place reset $reset_x $reset_y 90
spine_contact [expr {$reset_x - $reset_w / 2.0}] $reset_y $reset_l

# ground: the tail's ground strip rises past the CS riser to the latch pair's source strip, which
# goes on to the substrate ring; the reset's source has its own way out to the ring
set pair_latch_y 8.3
set vss_x -2.6
rect metal1 [expr {-$tail_pitch - 0.115}] [expr {$tail_top - 0.1}] [expr {-$tail_pitch + 0.115}] [expr {$pair_latch_y - $strip + 0.115}]
rect locali $vss_x [expr {$reset_y - $strip - 0.085}] $reset_x [expr {$reset_y - $strip + 0.085}]
mcon $vss_x [expr {$reset_y - $strip}]

# latch pair on the axis: XNLP's gate pad faces out, its source shares one ground strip with XNLN
set latch_x -0.6
set latch_pad [expr {$latch_x - $latch_n_w / 2.0 - 0.275}]
place latch_n $latch_x $pair_latch_y 90
set vss_riser -0.8
rect locali 0 [expr {$pair_latch_y - $strip - 0.085}] [expr {$latch_x - $latch_n_w / 2.0 - 0.02}] [expr {$pair_latch_y - $strip + 0.085}]
mcon $vss_riser [expr {$pair_latch_y - $strip}] x
rect metal1 [expr {$vss_riser - 0.13}] [expr {$pair_latch_y - $strip - 0.16}] [expr {-$tail_pitch + 0.115}] [expr {$pair_latch_y - $strip + 0.16}]
via1 $vss_riser [expr {$pair_latch_y - $strip}]

# PMOS row, from the axis: cross-coupled PMOS, the input device on the spine, precharge
set driver_rail 8.2
set driver_bottom 8.46
# the ring's tap keeps 0.235 um from the drivers' gate contacts (licon.9)
set ring_top [expr {max($pair_latch_y + 1.8, $driver_bottom + 0.84 + 1.01)}]
set well_bottom [expr {$ring_top + 0.19}]
set p_bottom [expr {$well_bottom + 1.2}]
set p_pad [expr {$p_bottom - 0.32}]
set p_pitch [geo latch_p pitch]
set p_gate -0.6
set qp_strip [expr {$p_gate + $p_pitch / 2.0}]
set p_np [expr {$p_gate - $p_pitch / 2.0}]
place latch_p $p_gate [expr {$p_bottom + $latch_p_w / 2.0}] v

# The input device's right gate keeps 0.415 um from the low-VT implant of the cross-coupled
# PMOS (lvtn.3b); its two gates meet in a pad bar below, contacted on the spine.
set in_pitch [geo latch_in pitch]
set in_gates [list -1.715 [expr {-1.715 - $in_pitch}]]
set in_np [expr {-1.715 - $in_pitch / 2.0}]
set in_vdd [list [expr {-1.715 + $in_pitch / 2.0}] [expr {-1.715 - 1.5 * $in_pitch}]]
foreach x $in_gates orient {0 h} {
    place latch_in $x [expr {$p_bottom + $latch_in_w / 2.0}] $orient
    rect poly [expr {$x - $latch_in_l / 2.0}] [expr {$p_pad - 0.165}] [expr {$x + $latch_in_l / 2.0}] [expr {$p_bottom - 0.1}]
}
rect poly [expr {[lindex $in_gates 1] - 0.09}] [expr {$p_pad - 0.165}] [expr {$spine_x + 0.165}] [expr {$p_pad + 0.165}]
box_around pc $spine_x $p_pad 0.085 0.085
box_around locali $spine_x $p_pad 0.165 0.085
mcon $spine_x $p_pad x
via1 $spine_x $p_pad x
wire metal2 0.14 $spine_x [array_row_y 0] $spine_x $p_pad

# precharge beside the input device, its drain tied to the pad bar by li
set pre_pitch [geo precharge pitch]
set pre_drain [expr {[lindex $in_vdd 1] - 0.56}]
set pre_gate [expr {$pre_drain - $pre_pitch / 2.0}]
set pre_vdd [expr {$pre_drain - $pre_pitch}]
place precharge $pre_gate [expr {$p_bottom + $precharge_w / 2.0}] 0
# its clock contact sits above the code crossing, clear of its own source strip
set pre_pad [expr {$p_bottom + 4.0}]
set pre_clock [expr {$pre_gate + 0.2}]
rect poly [expr {$pre_gate - $precharge_l / 2.0}] [expr {$p_bottom + $precharge_w}] [expr {$pre_gate + $precharge_l / 2.0}] $pre_pad
box_around poly $pre_clock $pre_pad 0.165 0.165
box_around pc $pre_clock $pre_pad 0.085 0.085
box_around locali $pre_clock $pre_pad 0.165 0.085
mcon $pre_clock $pre_pad x
rect locali [expr {$pre_drain - 0.085}] [expr {$p_pad - 0.085}] [expr {$pre_drain + 0.085}] [expr {$p_bottom + 0.1}]
rect locali [expr {$pre_drain - 0.085}] [expr {$p_pad - 0.085}] $spine_x [expr {$p_pad + 0.085}]

# NP: the input device's drain, the cross-coupled PMOS source and the equalizer drain
set np_y [expr {$p_bottom + 1.5}]
foreach x [list $in_np $p_np] { via1 $x $np_y }
wire metal2 0.14 $in_np $np_y $p_np $np_y
set np_strip [expr {$equalizer_y - $strip}]
set np_riser -3.3
mcon $inner_x $np_strip x
wire metal1 0.23 $inner_x $np_strip $np_riser $np_strip $np_riser [expr {$np_strip + 0.85}]
via1 $np_riser [expr {$np_strip + 0.85}]
set np_bottom [expr {$p_bottom + 0.2}]
wire metal2 0.14 $np_riser [expr {$np_strip + 0.85}] $np_riser $np_bottom $in_np $np_bottom
via1 $in_np $np_bottom

# the latch pair's gate (QN) and drain (QP) rise to the cross-coupled PMOS on the same side
set gate_link [expr {$latch_pad}]
set drain_link -0.35
via1 $latch_pad $pair_latch_y
wire metal2 0.14 $latch_pad $pair_latch_y $latch_pad [expr {$p_pad - 0.4}] [expr {$p_gate - 0.15}] [expr {$p_pad - 0.4}] [expr {$p_gate - 0.15}] $p_pad
via1 [expr {$p_gate - 0.15}] $p_pad
set qp_nmos [expr {$pair_latch_y + $strip}]
set qp_reset [expr {$reset_y + $strip}]
mcon $drain_link $qp_nmos x
via1 $drain_link [expr {$qp_nmos + 0.08}]
via1 $drain_link $np_bottom
wire metal2 0.14 $drain_link $qp_reset $drain_link $np_bottom

# reset drain (QP) over the spine on metal3 to the drain link
mcon $inner_x $qp_reset x
stack $inner_x $qp_reset x
wire metal3 0.3 $inner_x $qp_reset $drain_link $qp_reset
via2 $drain_link $qp_reset

# the source precharge's share switch above the cross-coupled PMOS, one finger each side of the
# axis: drains on the axis (CS), outer strips on PCS, gates in a bar above
set spc_pitch [geo source_precharge pitch]
# its low-VT implant clear of the cross-coupled PMOS's (lvtn.2)
set spc_bottom [expr {$p_bottom + $latch_p_w + 0.8}]
set spc_top [expr {$spc_bottom + $source_precharge_w}]
set spc_clock [expr {$spc_top + 0.33}]
place source_precharge [expr {-$spc_pitch / 2.0}] [expr {$spc_bottom + $source_precharge_w / 2.0}]
rect poly [expr {-$spc_pitch / 2.0 - $source_precharge_l / 2.0}] [expr {$spc_top + 0.1}] 0 [expr {$spc_top + 0.5}]

# PCS: the source precharge's outer strip and the reservoir's gate on one metal2 line above the
# clock contact, joined across the axis by the mirror; the charger comes down the axis to it
set pcs_y [expr {$spc_top + 0.75}]
via1 -$spc_pitch [expr {$spc_bottom + 0.25}]
wire metal2 0.14 -$spc_pitch [expr {$spc_bottom + 0.25}] -$spc_pitch $pcs_y
# the reservoir in the row above, its strips on the VDD straps of the input device and the code driver
set reservoir_half [expr {[geo reservoir pitch] / 2.0}]
set reservoir_x [expr {[lindex $in_vdd 1] - $reservoir_half}]
set reservoir_bottom [expr {$pcs_y + 0.45}]
place reservoir $reservoir_x [expr {$reservoir_bottom + $reservoir_w / 2.0}]
# its gate contact sits right of the precharge's VDD strap, which crosses the gate
set reservoir_gate [expr {$reservoir_x + 0.3}]
rect poly [expr {$reservoir_gate - 0.165}] [expr {$pcs_y - 0.165}] [expr {$reservoir_gate + 0.165}] [expr {$reservoir_bottom - 0.05}]
box_around pc $reservoir_gate $pcs_y 0.085 0.085
box_around locali $reservoir_gate $pcs_y 0.165 0.085
mcon $reservoir_gate $pcs_y x
via1 $reservoir_gate $pcs_y x
wire metal2 0.14 $reservoir_gate $pcs_y 0 $pcs_y

# trim drivers: NMOS above the code bus, PMOS in the well. Each output leaves its NMOS on metal2,
# down to its bus track and up to its PMOS; each input rises on metal2 from the NMOS gate bar to
# the PMOS gate bar (and on, in the top cell, to the code crossing or the TRIM pin).
# bit, NMOS output x, fingers, finger w, PMOS output x, fingers, finger cell
set drivers {
    4 -9.65 4 0.84 -9.65 2 driver_p336
    2 -8.21 1 0.84 -8.21 1 driver_p168
    3 -6.75 2 0.84 -6.75 1 driver_p336
    0 -5.62 1 0.42 -5.62 1 driver_p84
    1 -4.52 1 0.42 -4.52 1 driver_p84
}
set p_bar [expr {$p_bottom - 0.32}]
set driver_inputs {}
set driver_outputs {}
foreach {bit n_out n_fingers n_w p_out p_fingers p_cell} $drivers {
    set n_top [expr {$driver_bottom + $n_w}]
    set n_mid [expr {$driver_bottom + $n_w / 2.0}]
    set n_cell [expr {$n_w > 0.5 ? "driver_n84" : "driver_n42"}]
    set p_w [geo $p_cell w]
    # NMOS: gates and strips, output strips between ground strips
    switch $n_fingers {
        4 { set gates {-0.66 -0.22 0.22 0.66}; set outs {-0.44 0.44}; set grounds {-0.88 0 0.88}; set n_in 0.66 }
        2 { set gates {-0.22 0.22}; set outs {0}; set grounds {-0.44 0.44}; set n_in 0.44 }
        1 { set gates {0.22}; set outs {0}; set grounds {0.44}; set n_in 0.44 }
    }
    foreach g $gates { place $n_cell [expr {$n_out + $g}] [expr {$driver_bottom + $n_w / 2.0}] }
    rect poly [expr {$n_out + [lindex $gates 0] - 0.075}] [expr {$n_top + 0.1}] [expr {$n_out + $n_in + 0.165}] [expr {$n_top + 0.45}]
    set n_in [expr {$n_out + $n_in}]
    box_around pc $n_in [expr {$n_top + 0.275}] 0.085 0.085
    box_around locali $n_in [expr {$n_top + 0.275}] 0.165 0.085
    mcon $n_in [expr {$n_top + 0.275}] x
    via1 $n_in [expr {$n_top + 0.275}] x
    foreach g $grounds {
        rect metal1 [expr {$n_out + $g - 0.115}] [expr {$driver_rail - 0.115}] [expr {$n_out + $g + 0.115}] [expr {$driver_bottom + 0.1}]
    }
    foreach o $outs { via1 [expr {$n_out + $o}] $n_mid }
    wire metal2 0.14 [expr {$n_out + [lindex $outs 0]}] $n_mid [expr {$n_out + [lindex $outs end]}] $n_mid

    # PMOS: one or two fingers with the output strip at p_out
    switch $p_fingers {
        2 { set gates {-0.27 0.27}; set supplies {-0.54 0.54}; set p_in 0.66 }
        1 { set gates {0.27}; set supplies {0.54}; set p_in 0.44 }
    }
    foreach g $gates { place $p_cell [expr {$p_out + $g}] [expr {$p_bottom + $p_w / 2.0}] }
    rect poly [expr {$p_out + [lindex $gates 0] - 0.125}] [expr {$p_bottom - 0.5}] [expr {$p_out + $p_in + 0.165}] [expr {$p_bottom - 0.1}]
    set p_in [expr {$p_out + $p_in}]
    box_around pc $p_in $p_bar 0.085 0.085
    box_around locali $p_in $p_bar 0.165 0.085
    mcon $p_in $p_bar x
    via1 $p_in $p_bar x
    via1 $p_out [expr {$p_bottom + 0.3}]
    foreach v $supplies {
        rect metal1 [expr {$p_out + $v - 0.115}] [expr {$p_bottom + $p_w - 0.1}] [expr {$p_out + $v + 0.115}] [expr {$p_bottom + 5.015 + $top_row}]
    }

    # output up to the PMOS, jogging below the input's jog; input from bar to bar
    set out_jog [expr {$ring_top + 0.35}]
    set in_jog [expr {$ring_top + 0.7}]
    wire metal2 0.14 $n_out $n_mid $n_out $out_jog $p_out $out_jog $p_out [expr {$p_bottom + 0.3}]
    wire metal2 0.14 $n_in [expr {$n_top + 0.275}] $n_in $in_jog $p_in $in_jog $p_in $p_bar
    lappend driver_inputs $bit $p_in
    lappend driver_outputs $bit $p_out
    if {$bit ne "0"} {
        set track [dict get $bus_y $bit]
        wire metal2 0.14 $n_out $n_mid $n_out $track
        via2 $n_out $track
        if {$n_mid - $track < 0.6} { rect metal2 [expr {$n_out - 0.14}] $track [expr {$n_out + 0.14}] $n_mid }
    }
}
wire metal1 0.23 -10.53 $driver_rail $vss_x $driver_rail

# bit 0's riser from the array lands on its driver's output strip
set zero_x [lindex $driver_outputs [expr {[lsearch -exact $driver_outputs 0] + 1}]]
set zero_n [lindex $drivers [expr {[lsearch -exact $drivers 0] + 1}]]
wire metal4 0.3 [expr {[column_x 5] + 0.2}] 8.95 $zero_n 8.95
via3 $zero_n 8.95 wide
via2 $zero_n 8.95

# code bus tracks, from the array's risers to the drivers
foreach bit {4 3 2 1} {
    set xs {}
    foreach riser $risers {
        lassign $riser b x layer
        if {$b eq $bit} { lappend xs $x }
    }
    foreach {b n_out n_fingers n_w p_out p_fingers p_cell} $drivers { if {$b eq $bit} { lappend xs $n_out } }
    set y [dict get $bus_y $bit]
    wire metal3 0.3 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
}
# bit 4's driver output lands beside the outer column's riser; the gap between their vias is filled
rect metal2 [expr {[lindex $drivers 1] - 0.14}] [expr {[dict get $bus_y 4] - 0.185}] [expr {[column_x 10] - 0.15 + 0.14}] [expr {[dict get $bus_y 4] + 0.185}]
rect metal3 [expr {[lindex $drivers 1] - 0.165}] [expr {[dict get $bus_y 4] - 0.165}] [expr {[column_x 10] - 0.15 + 0.165}] [expr {[dict get $bus_y 4] + 0.165}]

# supplies: ground strips up to the substrate ring, PMOS sources up to the well ring
set ring_x 11.4
set well_top [expr {$p_bottom + 5.4 + $top_row}]
set vdd_y [expr {$well_top - 0.385}]
set vss_top [expr {$ring_top - 0.205}]
wire metal1 0.14 $vss_x [expr {$reset_y - $strip}] $vss_x $vss_top
wire metal1 0.23 [expr {-$ring_x + 0.2}] $driver_rail -10.53 $driver_rail
wire metal2 0.14 $vss_riser [expr {$pair_latch_y - $strip}] $vss_riser $vss_top
via1 $vss_riser $vss_top x
foreach x [concat $in_vdd $pre_vdd] top [list [expr {$p_bottom + $latch_in_w}] [expr {$p_bottom + $latch_in_w}] [expr {$p_bottom + $precharge_w}]] {
    rect metal1 [expr {$x - 0.115}] [expr {$top - 0.1}] [expr {$x + 0.115}] $vdd_y
}

# top cell

load fd_core -silent
getcell fd_core_half child 0 0 parent 0 0
getcell fd_core_half h child 0 0 parent 0 0

# the pair's drains cross in the gap: XP on metal2, XN on metal1
# Every drain end gets a via1, used or not, so XP and XN carry the same landings.
set inner [expr {$gap / 2.0 + 0.15}]
mcon $drain_x $inner
mcon [expr {-$drain_x}] [expr {-$inner}]
mcon [expr {-$drain_x}] $inner
mcon $drain_x [expr {-$inner}]
foreach x [list $drain_x [expr {-$drain_x}]] {
    via1 $x $inner
    via1 $x [expr {-$inner}]
}
wire metal2 0.14 $drain_x $inner $drain_x 0 [expr {-$drain_x}] 0 [expr {-$drain_x}] [expr {-$inner}]
wire metal1 0.14 [expr {-$drain_x}] $inner [expr {-$drain_x}] 0 $drain_x 0 $drain_x [expr {-$inner}]

# common source: inner sources across the gap on metal3, outer ones on metal1, up to the tail
set source_top [expr {$row_top - 0.16}]
foreach y [list [expr {$gap / 2.0 + 0.2}] [expr {-$gap / 2.0 - 0.2}]] { stack 0 $y }
wire metal3 0.3 0 [expr {$gap / 2.0 + 0.2}] 0 [expr {-$gap / 2.0 - 0.2}]
foreach x [list $source_x [expr {-$source_x}]] {
    rect metal1 [expr {$x - 0.115}] [expr {-$gap / 2.0}] [expr {$x + 0.115}] [expr {$gap / 2.0}]
}
via1 0 $source_top
via1 0 $cs_top
wire metal2 0.14 0 $source_top 0 $cs_top

wire metal3 0.3 $source_x $cs_bottom [expr {-$source_x}] $cs_bottom

# inputs cross below the pair, INP nearer to it, and go on to the lower edge
set bottom_edge [expr {$inn_y - 0.8}]
via3 $source_x $inp_y wide
wire metal3 0.3 $source_x $inp_y $pitch $inp_y
wire metal4 0.3 [expr {-$source_x}] $inp_y [expr {-$source_x}] $inn_y
via3 [expr {-$source_x}] $inn_y wide
wire metal3 0.3 [expr {-$source_x}] $inn_y [expr {-$pitch}] $inn_y
foreach x [list $pitch [expr {-$pitch}]] y [list $inp_y $inn_y] {
    via2 $x $y
    via1 $x [expr {-$pad_y}] x
    wire metal2 0.14 $x $y $x [expr {-$pad_y}]
}
foreach x [list $source_x [expr {-$source_x}]] y [list $inp_y $inn_y] {
    wire metal4 0.3 $x $y $x $bottom_edge
}

# CS up the axis from the tail's middle strip to the source precharge's drain
set cs_riser [expr {$clock_y + 0.43}]
rect metal1 -0.115 [expr {$tail_top - 0.1}] 0.115 [expr {$cs_riser + 0.16}]
via1 0 $cs_riser
via1 0 [expr {$spc_bottom + 0.25}]
wire metal2 0.14 0 $cs_riser 0 [expr {$spc_bottom + 0.25}]

# equalizer middle node across the axis
set ne_y [expr {$equalizer_y + $strip}]
foreach x [list $inner_x [expr {-$inner_x}]] {
    mcon $x $ne_y x
    stack $x $ne_y x
}
wire metal3 0.3 $inner_x $ne_y [expr {-$inner_x}] $ne_y

# latch cross-coupling: each drain link to the far side's gate link, QP lower
set qp_cross [expr {$pair_latch_y + 0.7}]
set qn_cross [expr {$pair_latch_y + 1.1}]
foreach x [list $drain_link [expr {-$latch_pad}]] { via1 $x $qp_cross }
# the QP drain link's two vias sit close, so the metal between them is filled
rect metal1 [expr {$drain_link - 0.13}] [expr {$qp_nmos + 0.08}] [expr {$drain_link + 0.13}] $qp_cross
foreach x [list $drain_link [expr {-$drain_link}]] {
    rect metal2 [expr {$x - 0.13}] [expr {$qp_nmos + 0.08}] [expr {$x + 0.13}] $qp_cross
}
wire metal1 0.14 $drain_link $qp_cross [expr {-$latch_pad}] $qp_cross
foreach x [list [expr {-$drain_link}] $latch_pad] { via1 $x $qn_cross }
wire metal1 0.14 [expr {-$drain_link}] $qn_cross $latch_pad $qn_cross

# clock: up from the tail's bar contacts on metal4 to a line over the source precharge, which
# reaches that device's bar and the precharge gates
box_around pc 0 $spc_clock 0.085 0.085
box_around locali 0 $spc_clock 0.165 0.085
mcon 0 $spc_clock x
stack 0 $spc_clock x
via3 0 $spc_clock wide
foreach x [list $clock_x [expr {-$clock_x}]] { wire metal4 0.33 $x $clock_y $x $spc_clock }
wire metal4 0.33 $pre_clock $spc_clock [expr {-$pre_clock}] $spc_clock
foreach x [list $pre_clock [expr {-$pre_clock}]] {
    wire metal4 0.33 $x $spc_clock $x $pre_pad
    stack $x $pre_pad x
    via3 $x $pre_pad wide
}

# trim codes cross in the well: each XN-side driver's output reaches the XP-side driver of the
# same bit; the XN-side inputs go up to the TRIM pins at the upper edge
set code_y {4 0.75 3 1.37 2 1.99 1 2.61 0 3.23}
foreach {bit p_in} $driver_inputs {bit2 p_out} $driver_outputs {
    set y [expr {$p_bottom + [dict get $code_y $bit]}]
    wire metal2 0.14 $p_in $p_bar $p_in $y
    via2 $p_in $y
    rect metal2 [expr {-$p_out - 0.14}] [expr {$p_bottom + 0.3}] [expr {-$p_out + 0.14}] $y
    via2 [expr {-$p_out}] $y
    wire metal3 0.3 $p_in $y [expr {-$p_out}] $y
    wire metal2 0.14 [expr {-$p_in}] $p_bar [expr {-$p_in}] $well_top
    pin TRIM$bit metal2 [expr {-$p_in}] [expr {$well_top - 0.1}]
}

# centring units: the XP side's go up to the well ring (VDD), the XN side's over to gaps in the
# drivers' ground rail
foreach column {3 7} xn {3.65 7.48} {
    set x [expr {[column_x $column] + 0.2}]
    wire metal4 0.3 $x 9.9 $x $vdd_y
    via3 $x $vdd_y wide
    stack $x $vdd_y x
    wire metal4 0.33 [expr {-$x}] 9.9 [expr {-$x}] 8.6 $xn 8.6 $xn $driver_rail
    via3 $xn $driver_rail wide
    stack $xn $driver_rail
    rect metal4 [expr {min($xn, -$x) - 0.165}] [expr {$driver_rail - 0.165}] [expr {max($xn, -$x) + 0.15}] 8.6
}
# the landing between two drivers' ground strips is filled with metal1
rect metal1 7.075 [expr {$driver_rail - 0.115}] 7.885 [expr {$driver_bottom + 0.1}]

# charger above the well, one finger each side of the axis like the source precharge: drains on
# the axis (PCS, down on metal2), sources on VDD (down to the well ring), gates in a bar above
set charger_pitch [geo charger pitch]
set charger_bottom [expr {$well_top + 0.4}]
set charger_top [expr {$charger_bottom + $charger_w}]
set charger_clock [expr {$charger_top + 0.33}]
foreach side {-1 1} {
    place charger [expr {$side * $charger_pitch / 2.0}] [expr {$charger_bottom + $charger_w / 2.0}]
    rect metal1 [expr {$side * $charger_pitch - 0.115}] $vdd_y [expr {$side * $charger_pitch + 0.115}] [expr {$charger_top - 0.1}]
}
rect poly [expr {-$charger_pitch / 2.0 - $charger_l / 2.0}] [expr {$charger_top + 0.1}] [expr {$charger_pitch / 2.0 + $charger_l / 2.0}] [expr {$charger_top + 0.5}]
via1 0 [expr {$charger_bottom + 0.25}]
wire metal2 0.14 0 [expr {$charger_bottom + 0.25}] 0 $pcs_y
box_around pc 0 $charger_clock 0.085 0.085
box_around locali 0 $charger_clock 0.165 0.085
mcon 0 $charger_clock x
stack 0 $charger_clock x
via3 0 $charger_clock wide
# a substrate tap above them, for the latch-up rule, tied to VSS on metal3 up each side of the
# cell from the substrate ring's side strips
tap p -1.5 [expr {$charger_clock + 0.4}] 1.5 [expr {$charger_clock + 0.81}]
set tap_y [expr {$charger_clock + 0.605}]
foreach side {-1 1} {
    set edge [expr {$side * ($ring_x - 0.205)}]
    set inner [expr {$side * 1.2}]
    stack $edge [expr {$ring_top - 1.2}]
    stack $inner $tap_y x
    wire metal3 0.3 $edge [expr {$ring_top - 1.2}] $edge $tap_y $inner $tap_y
}
set cell_top [expr {$charger_clock + 1.0}]

# rings and the well
proc ring {type x1 y1 x2 y2} {
    tap $type $x1 $y1 $x2 [expr {$y1 + 0.41}]
    tap $type $x1 [expr {$y2 - 0.41}] $x2 $y2
    tap $type $x1 $y1 [expr {$x1 + 0.41}] $y2
    tap $type [expr {$x2 - 0.41}] $y1 $x2 $y2
}
ring p -$ring_x $ring_bottom $ring_x $ring_top
ring n -$ring_x [expr {$well_bottom + 0.18}] $ring_x [expr {$well_top - 0.18}]
rect nwell [expr {-$ring_x - 0.18}] $well_bottom [expr {$ring_x + 0.18}] $well_top

# clock up to the upper edge
wire metal4 0.33 0 $spc_clock 0 $cell_top

pin INP metal4 $source_x [expr {$bottom_edge + 0.15}]
pin INN metal4 [expr {-$source_x}] [expr {$bottom_edge + 0.15}]
pin CLKI metal4 0 [expr {$cell_top - 0.15}]
pin QP metal2 $drain_link [expr {$qp_cross - 0.3}]
pin QN metal2 [expr {-$drain_link}] [expr {$qp_cross - 0.3}]
pin VDD metal1 0 $vdd_y
pin VSS metal1 0 [expr {$ring_bottom + 0.205}]
pin XP metal2 [expr {$spine_x + 0.3}] $link_y
pin XN metal2 [expr {-$spine_x - 0.3}] $link_y
pin CS metal3 0 0

select top cell
puts "fd_core [lmap value [box values] {expr {$value * 0.005}}]"
gds write $output
quit -noprompt
