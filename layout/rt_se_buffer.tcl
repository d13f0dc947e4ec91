# ------------------------------------------------------------------------------
# rt_se_buffer.tcl: replica threshold and sense-enable driver
# ------------------------------------------------------------------------------

drc off
source [file join [file dirname [info script]] drawing.tcl]
cellname rename (UNNAMED) rt_se_buffer
load rt_se_buffer

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

# W is a device's total width, spread over nf fingers
set thresh_p_w      10.00   ;# M1
set thresh_p_l      0.15
set thresh_p_nf     2
set thresh_n_w      0.42    ;# M2
set thresh_n_l      0.15
set thresh_n_nf     1
set set_trip_w      10.00   ;# M3
set set_trip_l      0.15
set set_trip_nf     4
set set_read_w      10.00   ;# M4
set set_read_l      0.15
set set_read_nf     4
set clear_w         4.00    ;# M5
set clear_l         0.15
set clear_nf        1
set keep_p_w        0.42    ;# M6
set keep_p_l        0.50
set keep_p_nf       1
set keep_n_w        0.42    ;# M7
set keep_n_l        0.15
set keep_n_nf       1
set release_w       0.42    ;# M8
set release_l       0.15
set release_nf      1
set drive_p_w       16.00   ;# M9
set drive_p_l       0.15
set drive_p_nf      4
set drive_n_w       4.00    ;# M10
set drive_n_l       0.15
set drive_n_nf      2
set done_p_w        4.00    ;# M11
set done_p_l        0.15
set done_p_nf       2
set done_n_w        2.00    ;# M12
set done_n_l        0.15
set done_n_nf       1
set snap_w          1.00    ;# M13
set snap_l          0.15
set snap_nf         1
set nand_p_w        1.00    ;# M14 M15
set nand_p_l        0.15
set nand_p_nf       1
set nand_n_w        2.00    ;# M16 M17
set nand_n_l        0.15
set nand_n_nf       1

# Multi-finger devices alternate their drains and sources, so each needs an
# even count, and M10 sits under the first M9 fingers with two to spare.
foreach nf [list $thresh_p_nf $set_trip_nf $set_read_nf $drive_p_nf $drive_n_nf $done_p_nf] {
    if {$nf % 2} {
        error "rt_se_buffer: M1, M3, M4, M9, M10 and M11 need an even finger count"
    }
}
foreach nf [list $thresh_n_nf $clear_nf $keep_p_nf $keep_n_nf $release_nf $done_n_nf $snap_nf $nand_p_nf $nand_n_nf] {
    if {$nf != 1} {
        error "rt_se_buffer: M2, M5 to M8 and M12 to M17 are drawn as one finger"
    }
}
if {$drive_n_nf > $drive_p_nf - 2} {
    error "rt_se_buffer: M10 needs at least two fewer fingers than M9"
}

# device: type, finger width, length, gate net
array set device [list \
    M1  [list p [expr {$thresh_p_w / $thresh_p_nf}] $thresh_p_l RBL] \
    M2  [list n $thresh_n_w $thresh_n_l RBL] \
    M3  [list n [expr {$set_trip_w / $set_trip_nf}] $set_trip_l TRIP] \
    M4  [list n [expr {$set_read_w / $set_read_nf}] $set_read_l RDEN] \
    M5  [list p $clear_w $clear_l PCH_B] \
    M6  [list p $keep_p_w $keep_p_l SE] \
    M7  [list n $keep_n_w $keep_n_l SE] \
    M8  [list n $release_w $release_l PCH_B] \
    M9  [list p [expr {$drive_p_w / $drive_p_nf}] $drive_p_l X] \
    M10 [list n [expr {$drive_n_w / $drive_n_nf}] $drive_n_l X] \
    M11 [list p [expr {$done_p_w / $done_p_nf}] $done_p_l DONE_B] \
    M12 [list n $done_n_w $done_n_l DONE_B] \
    M13 [list p $snap_w $snap_l X] \
    M14 [list p $nand_p_w $nand_p_l TRIP] \
    M15 [list p $nand_p_w $nand_p_l RDEN] \
    M16 [list n $nand_n_w $nand_n_l TRIP] \
    M17 [list n $nand_n_w $nand_n_l RDEN]]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# metal1 track at level y from x1 to x2, both ends past their cuts
proc track {y x1 x2} {
    rect metal1 [expr {$x1 - 0.145}] [expr {$y - 0.03}] [expr {$x2 + 0.145}] [expr {$y + 0.20}]
}

# li from a cut at level y1 to a cut at level y2
proc riser {x y1 y2} {
    rect locali [expr {$x - 0.085}] [expr {min($y1, $y2)}] [expr {$x + 0.085}] [expr {max($y1, $y2) + 0.17}]
}

# ------------------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------------------

# The cell is one sequence of diffusion columns and gate slots shared by the
# PMOS row (top) and the NMOS row (bottom). A column holds the net of each row,
# a slot the device of each row; "-" is empty and NK or NDONE is diffusion
# left without a contact.
set slots {}
proc column {name p n} {
    lappend ::slots [list c $name $p $n]
}
proc gate {name p n} {
    lappend ::slots [list g $name $p $n]
}
proc gap {} {
    lappend ::slots [list g gap - -]
}

# threshold inverter, M2 under the last M1 finger
column rbl - -
for {set i 0} {$i < $thresh_p_nf} {incr i} {
    gate thresh.$i M1 [expr {$i == $thresh_p_nf - 1 ? "M2" : "-"}]
    if {$i == $thresh_p_nf - 1} {
        column thresh.$i VDD VSS
    } elseif {$i % 2 == 0} {
        column thresh.$i TRIP [expr {$i == $thresh_p_nf - 2 ? "TRIP" : "-"}]
    } else {
        column thresh.$i VDD -
    }
}
lset slots 0 2 VDD

# RDEN half of the set stack
for {set i 0} {$i < $set_read_nf} {incr i} {
    gate read.$i - M4
    column read.$i - [expr {$i % 2 ? "VSS" : "NS"}]
}
gap

# TRIP half of the set stack, X shared with the keeper; the snap M13 over its
# last finger shares VDD with M6 and TRIP with the stack's gate contact
column set.start - X
for {set i 0} {$i < $set_trip_nf} {incr i} {
    gate set.$i [expr {$i == $set_trip_nf - 1 ? "M13" : "-"}] M3
    column set.$i - [expr {$i % 2 ? "X" : "NS"}]
}
lset slots end-2 2 TRIP
lset slots end 2 VDD

# keeper and clear
gate keep.se M6 M7
column keep.x X NK
gate keep.pch M5 M8
column keep.vss VDD VSS

# SE driver, M10 under the first M9 fingers
for {set i 0} {$i < $drive_p_nf} {incr i} {
    set nmos [expr {$i < $drive_n_nf}]
    gate drive.$i M9 [expr {$nmos ? "M10" : "-"}]
    if {$nmos} {
        set n [expr {$i % 2 ? "VSS" : "SE"}]
    } else {
        set n [expr {$i == $drive_p_nf - 1 ? "DONE_B" : "-"}]
    }
    column drive.$i [expr {$i % 2 ? "VDD" : "SE"}] $n
}

# DONE gate and inverter
gate nand.trip M14 M16
column nand.db DONE_B NDONE
gate nand.read M15 M17
column nand.vss VDD VSS
for {set i 0} {$i < $done_p_nf} {incr i} {
    gate done.$i M11 [expr {$i < $done_n_nf ? "M12" : "-"}]
    column done.$i [expr {$i % 2 ? "VDD" : "DONE"}] [expr {$i < $done_n_nf ? "DONE" : "-"}]
}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

proc width {dev} {
    if {$dev eq "-"} { return 0 }
    lindex $::device($dev) 1
}
proc length {dev} {
    if {$dev eq "-"} { return 0 }
    lindex $::device($dev) 2
}

# A column sits 0.14 um from a gate (cut, 0.055 um clear of poly), or 0.20 um
# where that gate's device is the narrower at a step in the diffusion, so that
# the wider one keeps 0.075 um from the narrow gate's end cap. A gap slot leaves
# the 0.27 um diffusion spacing between two strips.
set count [llength $slots]
for {set k 1} {$k < $count} {incr k 2} {
    lassign [lindex $slots $k] type name p n
    set side($k,left)  0.14
    set side($k,right) 0.14
    foreach row {2 3} {
        set here [width [lindex $slots $k $row]]
        foreach {dir other} [list left [expr {$k - 2}] right [expr {$k + 2}]] {
            if {$other < 0 || $other >= $count} { continue }
            set there [width [lindex $slots $other $row]]
            if {$here > 0 && $there > $here} {
                set side($k,$dir) 0.20
            }
        }
    }
    set slot_l($k) [expr {$name eq "gap" ? 0.25 : max([length $p], [length $n])}]
}

# n-well 0.18 um past the outer diffusion at both edges
set x [expr {0.305 + 0.125}]
for {set k 0} {$k < $count} {incr k} {
    lassign [lindex $slots $k] type name p n
    if {$type eq "c"} {
        set col($name) $x
        set col_at($k) $x
    } else {
        set x [expr {$x + $side($k,left) + $slot_l($k) / 2}]
        set gx($name) $x
        set x [expr {$x + $slot_l($k) / 2 + $side($k,right)}]
    }
}
set width [grid [expr {$x + 0.125 + 0.305}]]

# row heights from the widest fingers
set n_h 0
set p_h 0
foreach name [array names device] {
    lassign $device($name) type w
    if {$type eq "n"} { set n_h [expr {max($n_h, $w)}] } else { set p_h [expr {max($p_h, $w)}] }
}

# Levels from the bottom edge. Band tracks t1 to t5 are 0.42 um apart, each the
# bottom of its cuts. A poly contact keeps 0.19 um from n-type diffusion and
# 0.235 um from p-type (licon.9 with psdm.5a), and li 0.17 um from the last
# diffusion cut of the column below.
set rail        0.34
set y_vss       0.18
set y_n         [expr {$y_vss + $rail + 0.27}]
set y_n_top     [expr {$y_n + $n_h}]
set t1          [expr {$y_n_top + 0.30}]
set t2          [expr {$t1 + 0.42}]
set t3          [expr {$t2 + 0.42}]
set t4          [expr {$t3 + 0.42}]
set t5          [expr {$t4 + 0.42}]
set y_p         [expr {$t5 + 0.45}]
set y_p_top     [expr {$y_p + $p_h}]
set y_vdd       [expr {$y_p_top + 0.27}]
set height      [grid [expr {$y_vdd + $rail + 0.18}]]

# RBL contact under M1, DONE_B bar under M11 and the DONE gate
set y_rbl       [expr {$y_p_top - [width M1] - 0.45}]
set t6          [expr {$y_p_top - max([width M11], [width M14]) - 0.45}]
if {$t6 < $t5 + 0.42} {
    error "rt_se_buffer: M11 and M14 leave no room for the DONE_B track"
}

# diffusion extent of a slot's device in a row
proc span {row dev} {
    global y_n y_p_top
    set w [width $dev]
    if {$row eq "p"} {
        list [expr {$y_p_top - $w}] $y_p_top
    } else {
        list $y_n [expr {$y_n + $w}]
    }
}

# ------------------------------------------------------------------------------
# Wells and taps
# ------------------------------------------------------------------------------

rect nwell 0 [expr {$y_p - 0.18}] $width $height

rect nsubdiff     0.18 $y_vdd [expr {$width - 0.18}] [expr {$y_vdd + $rail}]
rect nsubdiffcont 0.30 [expr {$y_vdd + 0.085}] [expr {$width - 0.30}] [expr {$y_vdd + 0.255}]
rect locali       0.22 [expr {$y_vdd + 0.085}] [expr {$width - 0.22}] [expr {$y_vdd + 0.255}]
rect viali        0.30 [expr {$y_vdd + 0.085}] [expr {$width - 0.30}] [expr {$y_vdd + 0.255}]
rect metal1       0    [expr {$y_vdd - 0.07}]  $width [expr {$y_vdd + $rail + 0.07}]

rect psubdiff     0.18 $y_vss [expr {$width - 0.18}] [expr {$y_vss + $rail}]
rect psubdiffcont 0.30 [expr {$y_vss + 0.085}] [expr {$width - 0.30}] [expr {$y_vss + 0.255}]
rect locali       0.22 [expr {$y_vss + 0.085}] [expr {$width - 0.22}] [expr {$y_vss + 0.255}]
rect viali        0.30 [expr {$y_vss + 0.085}] [expr {$width - 0.30}] [expr {$y_vss + 0.255}]
rect metal1       0    [expr {$y_vss - 0.07}]  $width [expr {$y_vss + $rail + 0.07}]

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# diffusion and gates, each finger from column to column
for {set k 1} {$k < $count} {incr k 2} {
    lassign [lindex $slots $k] type name p n
    set x1 [expr {$col_at([expr {$k - 1}]) - 0.125}]
    set x2 [expr {$col_at([expr {$k + 1}]) + 0.125}]
    foreach row {p n} dev [list $p $n] {
        if {$dev eq "-"} { continue }
        lassign [span $row $dev] y1 y2
        rect ${row}diff $x1 $y1 $x2 $y2
        set l [length $dev]
        rect poly [expr {$gx($name) - $l / 2}] [expr {$y1 - 0.13}] [expr {$gx($name) + $l / 2}] [expr {$y2 + 0.13}]
    }
}

# Contact columns over the full height of the diffusion at each column; li
# runs 0.08 um past the cuts. Supplies run on to their rails.
for {set k 0} {$k < $count} {incr k 2} {
    lassign [lindex $slots $k] type name p n
    set x $col_at($k)
    foreach row {p n} net [list $p $n] {
        if {$net in {- NK NDONE}} { continue }
        set y1 1e9
        set y2 -1e9
        foreach other [list [expr {$k - 1}] [expr {$k + 1}]] {
            if {$other < 0 || $other >= $count} { continue }
            set dev [lindex $slots $other [expr {$row eq "p" ? 2 : 3}]]
            if {$dev eq "-"} { continue }
            lassign [span $row $dev] a b
            set y1 [expr {min($y1, $a)}]
            set y2 [expr {max($y2, $b)}]
        }
        rect ${row}diffc [expr {$x - 0.085}] [expr {$y1 + 0.06}] [expr {$x + 0.085}] [expr {$y2 - 0.06}]
        set li1 [expr {$y1 - 0.02}]
        set li2 [expr {$y2 + 0.02}]
        if {$net eq "VDD"} { set li2 [expr {$y_vdd + 0.2}] }
        if {$net eq "VSS"} { set li1 [expr {$y_vss + 0.1}] }
        rect locali [expr {$x - 0.085}] $li1 [expr {$x + 0.085}] $li2
        set extent($row,$name) [list [expr {$y1 + 0.06}] [expr {$y2 - 0.06}]]
    }
}

# ------------------------------------------------------------------------------
# RBL
# ------------------------------------------------------------------------------

# M1 gates joined by a bar under the row, contacted at the left edge; the
# last finger runs straight down into M2
set last thresh.[expr {$thresh_p_nf - 1}]
rect poly [expr {$col(rbl) - 0.135}] [expr {$y_rbl - 0.08}] [expr {$gx($last) + [length M1] / 2}] [expr {$y_rbl + 0.25}]
for {set i 0} {$i < $thresh_p_nf - 1} {incr i} {
    rect poly [expr {$gx(thresh.$i) - [length M1] / 2}] $y_rbl [expr {$gx(thresh.$i) + [length M1] / 2}] [expr {$y_p_top - [width M1]}]
}
rect poly [expr {$gx($last) - [length M2] / 2}] [expr {$y_n + [width M2]}] [expr {$gx($last) + [length M2] / 2}] [expr {$y_p_top - [width M1]}]
polycontact $col(rbl) $y_rbl
mcon $col(rbl) $y_rbl
rect metal1 0 [expr {$y_rbl - 0.03}] $col(rbl) [expr {$y_rbl + 0.20}]

# ------------------------------------------------------------------------------
# TRIP
# ------------------------------------------------------------------------------

# M1 and M2 drains joined straight up in li, other M1 drains by a strap
set trip thresh.[expr {$thresh_p_nf - 2}]
rect locali [expr {$col($trip) - 0.085}] [expr {$y_n + 0.04}] [expr {$col($trip) + 0.085}] [expr {$y_p_top - [width M1] + 0.1}]
if {$thresh_p_nf > 2} {
    set y [expr {$y_p_top - 0.3}]
    for {set i 0} {$i < $thresh_p_nf} {incr i 2} {
        mcon $col(thresh.$i) $y
    }
    track $y $col(thresh.0) $col($trip)
}

# M3 gates on a bar over the row, contacted between the X columns; the last
# contact column also takes the M13 drain
rect poly [expr {$gx(set.0) - [length M3] / 2}] [expr {$t1 - 0.08}] [expr {$gx(set.[expr {$set_trip_nf - 1}]) + [length M3] / 2}] [expr {$t1 + 0.25}]
for {set i 0} {$i < $set_trip_nf} {incr i} {
    rect poly [expr {$gx(set.$i) - [length M3] / 2}] $y_n_top [expr {$gx(set.$i) + [length M3] / 2}] $t1
}
for {set i 0} {$i < $set_trip_nf} {incr i 2} {
    polycontact $col(set.$i) $t1
    riser $col(set.$i) $t1 $t4
    mcon $col(set.$i) $t4
}
set snap set.[expr {$set_trip_nf - 2}]
riser $col($snap) $t4 [expr {[lindex $extent(p,$snap) 0] - 0.17}]

# DONE gate's TRIP input, straight through the band
rect poly [expr {$gx(nand.trip) - [length M16] / 2}] [expr {$y_n + [width M16]}] [expr {$gx(nand.trip) + [length M16] / 2}] [expr {$y_p_top - [width M14]}]
polycontact $gx(nand.trip) $t4
mcon $gx(nand.trip) $t4

mcon $col($trip) $t4
track $t4 $col($trip) $gx(nand.trip)

# ------------------------------------------------------------------------------
# RDEN
# ------------------------------------------------------------------------------

# M4 gates on a bar over the row, contacted on the NS columns
rect poly [expr {$gx(read.0) - [length M4] / 2}] [expr {$t1 - 0.08}] [expr {$gx(read.[expr {$set_read_nf - 1}]) + [length M4] / 2}] [expr {$t1 + 0.25}]
for {set i 0} {$i < $set_read_nf} {incr i} {
    rect poly [expr {$gx(read.$i) - [length M4] / 2}] $y_n_top [expr {$gx(read.$i) + [length M4] / 2}] $t1
}
for {set i 0} {$i < $set_read_nf} {incr i 2} {
    polycontact $col(read.$i) $t1
    riser $col(read.$i) $t1 $t3
    mcon $col(read.$i) $t3
}

# DONE gate's RDEN input, contacted one level down, clear of the TRIP pad
rect poly [expr {$gx(nand.read) - [length M17] / 2}] [expr {$y_n + [width M17]}] [expr {$gx(nand.read) + [length M17] / 2}] [expr {$y_p_top - [width M15]}]
polycontact $gx(nand.read) $t2
riser $gx(nand.read) $t2 $t3
mcon $gx(nand.read) $t3

rect metal1 0 [expr {$t3 - 0.03}] [expr {$gx(nand.read) + 0.145}] [expr {$t3 + 0.20}]

# ------------------------------------------------------------------------------
# NS
# ------------------------------------------------------------------------------

set y [expr {$y_n + 0.10}]
set ns {}
for {set i 0} {$i < $set_read_nf} {incr i 2} { lappend ns $col(read.$i) }
for {set i 0} {$i < $set_trip_nf} {incr i 2} { lappend ns $col(set.$i) }
foreach x $ns { mcon $x $y }
track $y [lindex $ns 0] [lindex $ns end]

# ------------------------------------------------------------------------------
# X
# ------------------------------------------------------------------------------

# M3 and M7 drains up, M5 and M6 drain down, to one track
set x_cols [list $col(set.start)]
for {set i 1} {$i < $set_trip_nf} {incr i 2} { lappend x_cols $col(set.$i) }
foreach x $x_cols {
    riser $x $y_n_top $t5
    mcon $x $t5
}
riser $col(keep.x) $t5 [expr {[lindex $extent(p,keep.x) 0] - 0.17}]
mcon $col(keep.x) $t5

# M13 gate down to the track, contacted over the shared X column beside it
set last set.[expr {$set_trip_nf - 1}]
rect poly [expr {$gx($last) - [length M13] / 2}] $t5 [expr {$gx($last) + [length M13] / 2}] [expr {$y_p_top - [width M13]}]
rect poly [expr {$gx($last) - [length M13] / 2}] [expr {$t5 - 0.08}] $col($last) [expr {$t5 + 0.25}]
polycontact $col($last) $t5

# M9 gates on a bar under the row, the M10 fingers straight through
set last drive.[expr {$drive_p_nf - 1}]
rect poly [expr {$gx(drive.0) - [length M9] / 2}] [expr {$t5 - 0.08}] [expr {$gx($last) + [length M9] / 2}] [expr {$t5 + 0.25}]
for {set i 0} {$i < $drive_p_nf} {incr i} {
    rect poly [expr {$gx(drive.$i) - [length M9] / 2}] $t5 [expr {$gx(drive.$i) + [length M9] / 2}] [expr {$y_p_top - [width M9]}]
}
for {set i 0} {$i < $drive_n_nf} {incr i} {
    rect poly [expr {$gx(drive.$i) - [length M10] / 2}] [expr {$y_n + [width M10]}] [expr {$gx(drive.$i) + [length M10] / 2}] $t5
}
for {set i 0} {$i < $drive_p_nf - 1} {incr i} {
    polycontact $col(drive.$i) $t5
    mcon $col(drive.$i) $t5
}
rect locali [expr {$col(drive.0) - 0.085}] [expr {$t5 - 0.08}] [expr {$col(drive.[expr {$drive_p_nf - 2}]) + 0.085}] [expr {$t5 + 0.25}]

track $t5 [lindex $x_cols 0] $col(drive.[expr {$drive_p_nf - 2}])

# ------------------------------------------------------------------------------
# Keeper and clear
# ------------------------------------------------------------------------------

# M6 is long, so its gate narrows to M7's under the PMOS row
rect poly [expr {$gx(keep.se) - [length M7] / 2}] [expr {$y_n + [width M7]}] [expr {$gx(keep.se) + [length M7] / 2}] [expr {$y_p_top - [width M6]}]
polycontact $gx(keep.se) $t1
mcon $gx(keep.se) $t1

rect poly [expr {$gx(keep.pch) - [length M8] / 2}] [expr {$y_n + [width M8]}] [expr {$gx(keep.pch) + [length M8] / 2}] [expr {$y_p_top - [width M5]}]
polycontact $gx(keep.pch) $t2
mcon $gx(keep.pch) $t2
rect metal1 0 [expr {$t2 - 0.03}] [expr {$gx(keep.pch) + 0.145}] [expr {$t2 + 0.20}]

# ------------------------------------------------------------------------------
# SE
# ------------------------------------------------------------------------------

# Every drain column of M9 and M10 carries metal1 and a via column, and a
# metal2 plate over M9 joins them. The keeper's gate comes in on t1.
set y_top [expr {$y_p_top - 0.06}]
set y_bot [expr {$y_p + 0.06}]
for {set i 0} {$i < $drive_p_nf} {incr i 2} {
    set x $col(drive.$i)
    rect viali  [expr {$x - 0.085}] $y_bot [expr {$x + 0.085}] $y_top
    rect metal1 [expr {$x - 0.13}] [expr {$y_bot - 0.06}] [expr {$x + 0.13}] [expr {$y_top + 0.06}]
    rect via1   [expr {$x - 0.13}] [expr {$y_bot + 0.03}] [expr {$x + 0.13}] [expr {$y_top - 0.03}]
}
rect metal2 [expr {$col(drive.0) - 0.13}] $y_p [expr {$col(drive.[expr {$drive_p_nf - 2}]) + 0.13}] $height

for {set i 0} {$i < $drive_n_nf} {incr i 2} {
    set x $col(drive.$i)
    lassign $extent(n,drive.$i) y1 y2
    rect viali  [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect metal1 [expr {$x - 0.13}] [expr {$y1 - 0.06}] [expr {$x + 0.13}] [expr {$t1 + 0.20}]
    rect via1   [expr {$x - 0.13}] [expr {$y1 + 0.03}] [expr {$x + 0.13}] [expr {$y2 - 0.03}]
    rect metal2 [expr {$x - 0.13}] [expr {$y1 - 0.03}] [expr {$x + 0.13}] $y_p
}
track $t1 $gx(keep.se) $col(drive.0)

# supply columns of M5 and M9 strapped in metal1 to the VDD rail
set supply [list keep.vss]
for {set i 1} {$i < $drive_p_nf} {incr i 2} { lappend supply drive.$i }
foreach name $supply {
    set x $col($name)
    lassign $extent(p,$name) y1 y2
    rect viali  [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect metal1 [expr {$x - 0.115}] [expr {$y1 - 0.06}] [expr {$x + 0.115}] $y_vdd
}

# ------------------------------------------------------------------------------
# DONE_B and DONE
# ------------------------------------------------------------------------------

# M16 drain up to t1, across in metal1 and up in metal2 to t6, where the M14
# and M15 drain comes down and the M11 bar is contacted past its last finger
set db drive.[expr {$drive_p_nf - 1}]
riser $col($db) [lindex $extent(n,$db) 1] $t1
mcon $col($db) $t1
track $t1 $col($db) $col(nand.db)
via $col(nand.db) [expr {$t1 + 0.085}]
rect metal2 [expr {$col(nand.db) - 0.13}] [expr {$t1 + 0.085}] [expr {$col(nand.db) + 0.13}] [expr {$t6 + 0.085}]
via $col(nand.db) [expr {$t6 + 0.085}]
riser $col(nand.db) $t6 [expr {[lindex $extent(p,nand.db) 0] - 0.17}]
mcon $col(nand.db) $t6

set last done.[expr {$done_p_nf - 1}]
rect poly [expr {$gx(done.0) - [length M11] / 2}] [expr {$t6 - 0.08}] [expr {$col($last) + 0.135}] [expr {$t6 + 0.25}]
for {set i 0} {$i < $done_p_nf} {incr i} {
    rect poly [expr {$gx(done.$i) - [length M11] / 2}] $t6 [expr {$gx(done.$i) + [length M11] / 2}] [expr {$y_p_top - [width M11]}]
}
rect poly [expr {$gx(done.0) - [length M12] / 2}] [expr {$y_n + [width M12]}] [expr {$gx(done.0) + [length M12] / 2}] $t6
polycontact $col($last) $t6
mcon $col($last) $t6
track $t6 $col(nand.db) $col($last)

# DONE drains joined straight up in li, out to the right edge on t3
set x $col(done.0)
rect locali [expr {$x - 0.085}] [lindex $extent(n,done.0) 1] [expr {$x + 0.085}] [lindex $extent(p,done.0) 0]
for {set i 2} {$i < $done_p_nf} {incr i 2} {
    mcon $col(done.$i) [expr {$y_p_top - 0.3}]
}
if {$done_p_nf > 2} {
    track [expr {$y_p_top - 0.3}] $col(done.0) $col(done.[expr {$done_p_nf - 2}])
    mcon $col(done.0) [expr {$y_p_top - 0.3}]
}
mcon $x $t3
rect metal1 [expr {$x - 0.145}] [expr {$t3 - 0.03}] $width [expr {$t3 + 0.20}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

pin RBL   metal1 0 [expr {$y_rbl - 0.03}] 0.30 [expr {$y_rbl + 0.20}]
pin RDEN  metal1 0 [expr {$t3 - 0.03}] 0.30 [expr {$t3 + 0.20}]
pin PCH_B metal1 0 [expr {$t2 - 0.03}] 0.30 [expr {$t2 + 0.20}]
pin SE    metal2 [expr {$col(drive.0) - 0.13}] [expr {$height - 0.40}] [expr {$col(drive.[expr {$drive_p_nf - 2}]) + 0.13}] $height
pin DONE  metal1 [expr {$width - 0.30}] [expr {$t3 - 0.03}] $width [expr {$t3 + 0.20}]
pin VDD   metal1 0 [expr {$y_vdd - 0.07}] $width [expr {$y_vdd + $rail + 0.07}]
pin VSS   metal1 0 [expr {$y_vss - 0.07}] $width [expr {$y_vss + $rail + 0.07}]

# ------------------------------------------------------------------------------
# Checks and output
# ------------------------------------------------------------------------------

puts "rt_se_buffer: [format %.2f $width] x [format %.2f $height] um"
finish rt_se_buffer
