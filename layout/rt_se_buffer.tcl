# ------------------------------------------------------------------------------
# rt_se_buffer.tcl: replica trip, sense enable and wordline end
# ------------------------------------------------------------------------------

drc off
source [file join [file dirname [info script]] drawing.tcl]
cellname rename (UNNAMED) rt_se_buffer
load rt_se_buffer

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

# W is a device's total width, spread over nf fingers
set restore_w       2.00    ;# M17, restores RBL as RWL falls
set restore_l       0.15
set restore_nf      1
set thresh_p_w      10.00   ;# M1, ratio 24 to M2 puts Vtrip near 0.82 V at tt
set thresh_p_l      0.15
set thresh_p_nf     2
set thresh_n_w      0.42    ;# M2, minimum, light load on RBL
set thresh_n_l      0.15
set thresh_n_nf     1
set set_trip_w      10.00   ;# M3, late input next to X
set set_trip_l      0.15
set set_trip_nf     4
set set_read_w      10.00   ;# M4, matches M3
set set_read_l      0.15
set set_read_nf     4
set clear_w         4.00    ;# M5, clears X in the precharge
set clear_l         0.15
set clear_nf        1
set clear_read_w    4.00    ;# M18, as M5, off until RDEN falls
set clear_read_l    0.15
set clear_read_nf   1
set keep_p_w        0.42    ;# M6, weak, the set stack overrides it
set keep_p_l        0.50
set keep_p_nf       1
set keep_n_w        0.42    ;# M7, holds X low after RDEN falls
set keep_n_l        0.15
set keep_n_nf       1
set release_w       0.42    ;# M8, lets go while clearing
set release_l       0.15
set release_nf      1
set done_p_w        10.00   ;# M19, 5 NOR gates of the predecoder
set done_p_l        0.15
set done_p_nf       2
set done_n_w        2.00    ;# M20, clears DONE in the precharge
set done_n_l        0.15
set done_n_nf       1
set enable_p_w      20.00   ;# M9, SE rise into 16 footers and 48 restore gates
set enable_p_l      0.15
set enable_p_nf     4
set enable_n_w      2.00    ;# M10, SE fall starts the restore, kept light on X
set enable_n_l      0.15
set enable_n_nf     2

# Multi-finger devices alternate their drains and sources, so each needs an
# even count. The driver group is drawn for four fingers of M9 over two of
# M10, and two of M19.
foreach nf [list $thresh_p_nf $set_trip_nf $set_read_nf] {
    if {$nf % 2} {
        error "rt_se_buffer: M1, M3 and M4 need an even finger count"
    }
}
if {$enable_p_nf != 4 || $enable_n_nf != 2 || $done_p_nf != 2} {
    error "rt_se_buffer: M9, M10 and M19 are drawn as four, two and two fingers"
}
foreach nf [list $restore_nf $thresh_n_nf $clear_nf $clear_read_nf $keep_p_nf $keep_n_nf $release_nf \
                 $done_n_nf] {
    if {$nf != 1} {
        error "rt_se_buffer: M2, M5 to M8, M17, M18 and M20 are drawn as one finger"
    }
}
if {$set_read_nf < 4} {
    error "rt_se_buffer: M5 and M6 sit over the second and third M4 fingers"
}

# device: type, finger width, length, gate net
array set device [list \
    M1  [list p [expr {$thresh_p_w / $thresh_p_nf}] $thresh_p_l RBL] \
    M2  [list n $thresh_n_w $thresh_n_l RBL] \
    M3  [list n [expr {$set_trip_w / $set_trip_nf}] $set_trip_l TRIP] \
    M4  [list n [expr {$set_read_w / $set_read_nf}] $set_read_l RDEN] \
    M5  [list p $clear_w $clear_l PCH_B] \
    M6  [list p $keep_p_w $keep_p_l DONE] \
    M7  [list n $keep_n_w $keep_n_l DONE] \
    M8  [list n $release_w $release_l PCH_B] \
    M9  [list p [expr {$enable_p_w / $enable_p_nf}] $enable_p_l X] \
    M10 [list n [expr {$enable_n_w / $enable_n_nf}] $enable_n_l X] \
    M17 [list p $restore_w $restore_l RWL] \
    M18 [list p $clear_read_w $clear_read_l RDEN] \
    M19 [list p [expr {$done_p_w / $done_p_nf}] $done_p_l X] \
    M20 [list n $done_n_w $done_n_l X]]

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

# gate poly of slot name at length l from y1 to y2
proc stem {name l y1 y2} {
    rect poly [expr {$::gx($name) - $l / 2}] $y1 [expr {$::gx($name) + $l / 2}] $y2
}

# ------------------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------------------

# The cell is one sequence of diffusion columns and gate slots shared by the
# PMOS row (top) and the NMOS row (bottom). A column holds the net of each row,
# a slot the device of each row; "-" is empty, and CLR and NK are diffusion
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

# RBL restore
column rwl.vdd VDD -
gate   rwl     M17 -
column rbl     RBL -
gap

# threshold inverter, M2 under the last M1 finger
column thresh.start VDD -
for {set i 0} {$i < $thresh_p_nf} {incr i} {
    set last [expr {$i == $thresh_p_nf - 1}]
    gate thresh.$i M1 [expr {$last ? "M2" : "-"}]
    if {$last} {
        column thresh.$i VDD VSS
    } elseif {$i % 2 == 0} {
        column thresh.$i TRIP [expr {$i == $thresh_p_nf - 2 ? "TRIP" : "-"}]
    } else {
        column thresh.$i VDD -
    }
}

# RDEN half of the set stack, with M18, M5 and M6 over its first fingers
set over {M18 M5 M6}
for {set i 0} {$i < $set_read_nf} {incr i} {
    gate read.$i [expr {$i < 3 ? [lindex $over $i] : "-"}] M4
    set p [expr {$i < 3 ? [lindex {CLR X VDD} $i] : "-"}]
    column read.$i $p [expr {$i % 2 ? "VSS" : "NS"}]
}
gap

# TRIP half of the set stack, then the keeper's NMOS on X
column set.start - X
for {set i 0} {$i < $set_trip_nf} {incr i} {
    gate set.$i - M3
    column set.$i - [expr {$i % 2 ? "X" : "NS"}]
}
gate   keep.done - M7
column keep.nk   - NK
gate   keep.pch  - M8

# SE and DONE drivers on X, the first M9 source over the M8 source and M10
# under the middle M9 fingers
column drive.start VDD  VSS
gate   drive.se    M9   -
column drive.se    SE   SE
gate   drive.se2   M9   M10
column drive.sup   VDD  VSS
gate   drive.se3   M9   M10
column drive.se3   SE   SE
gate   drive.se4   M9   -
column drive.vdd   VDD  VSS
gate   drive.done  M19  M20
column drive.done  DONE DONE
gate   drive.done2 M19  -
column drive.mid   VDD  -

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

    # A device in one row alone breaks the other row's diffusion under it, so
    # that break is widened to the diffusion spacing.
    foreach row {2 3} {
        if {$name eq "gap" || [lindex $slots $k $row] ne "-"} { continue }
        if {$k < 2 || $k + 2 >= $count} { continue }
        if {[lindex $slots [expr {$k - 2}] $row] eq "-" || [lindex $slots [expr {$k + 2}] $row] eq "-"} { continue }
        foreach dir {left right} {
            set side($k,$dir) [expr {max($side($k,$dir), (0.27 + 0.25 - $slot_l($k)) / 2)}]
        }
    }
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

# RBL contact under M1, RWL contact under M17, straps inside the rows
set y_rbl       [expr {$y_p_top - [width M1] - 0.45}]
set y_rwl       [expr {$y_p_top - [width M17] - 0.45}]
set y_ns        [expr {$y_n + 0.10}]
set y_x         [expr {$y_n + 0.60}]
if {$y_rwl < $y_rbl + 0.62} {
    error "rt_se_buffer: M17 leaves no room for its gate contact over the RBL bar"
}
if {$y_x + 0.23 > $y_n + [width M3] - 0.06} {
    error "rt_se_buffer: M3 is too narrow for the X strap"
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
        if {$net in {- CLR NK}} { continue }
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

# drain columns whose PMOS and NMOS meet straight through the band in li
foreach name {drive.se drive.se3 drive.done} {
    rect locali [expr {$col($name) - 0.085}] [lindex $extent(n,$name) 1] \
                [expr {$col($name) + 0.085}] [lindex $extent(p,$name) 0]
}

# ------------------------------------------------------------------------------
# RBL and RWL
# ------------------------------------------------------------------------------

# M1 gates joined by a bar under the row, contacted under the M17 drain; the
# last finger runs straight down into M2
set last thresh.[expr {$thresh_p_nf - 1}]
rect poly [expr {$col(rbl) - 0.135}] [expr {$y_rbl - 0.08}] [expr {$gx($last) + [length M1] / 2}] [expr {$y_rbl + 0.25}]
for {set i 0} {$i < $thresh_p_nf - 1} {incr i} {
    stem thresh.$i [length M1] $y_rbl [expr {$y_p_top - [width M1]}]
}
stem $last [length M2] [expr {$y_n + [width M2]}] [expr {$y_p_top - [width M1]}]
polycontact $col(rbl) $y_rbl
riser $col(rbl) $y_rbl [expr {$y_p_top - [width M17] - 0.17}]
mcon $col(rbl) $y_rbl
rect metal1 0 [expr {$y_rbl - 0.03}] $col(rbl) [expr {$y_rbl + 0.20}]

# M17 gate jogs left under its own source, clear of the RBL riser
stem rwl [length M17] [expr {$y_rwl - 0.08}] [expr {$y_p_top - [width M17]}]
rect poly [expr {$col(rwl.vdd) - 0.135}] [expr {$y_rwl - 0.08}] [expr {$gx(rwl) + [length M17] / 2}] [expr {$y_rwl + 0.25}]
polycontact $col(rwl.vdd) $y_rwl
mcon $col(rwl.vdd) $y_rwl
rect metal1 0 [expr {$y_rwl - 0.03}] $col(rwl.vdd) [expr {$y_rwl + 0.20}]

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
mcon $col($trip) $t1

# M3 gates on a bar over the row, contacted on the NS columns under the track
set last set.[expr {$set_trip_nf - 1}]
rect poly [expr {$gx(set.0) - [length M3] / 2}] [expr {$t1 - 0.08}] [expr {$gx($last) + [length M3] / 2}] [expr {$t1 + 0.25}]
for {set i 0} {$i < $set_trip_nf} {incr i} {
    stem set.$i [length M3] [expr {$y_n + [width M3]}] $t1
}
for {set i 0} {$i < $set_trip_nf} {incr i 2} {
    polycontact $col(set.$i) $t1
    mcon $col(set.$i) $t1
}
track $t1 $col($trip) $col(set.[expr {$set_trip_nf - 2}])

# ------------------------------------------------------------------------------
# RDEN
# ------------------------------------------------------------------------------

# M4 gates on a bar over the row, contacted on the NS columns past the first,
# whose cut would crowd the M5 gate contact; M18 runs straight down into the
# first finger
set last read.[expr {$set_read_nf - 1}]
rect poly [expr {$gx(read.0) - [length M4] / 2}] [expr {$t1 - 0.08}] [expr {$gx($last) + [length M4] / 2}] [expr {$t1 + 0.25}]
for {set i 0} {$i < $set_read_nf} {incr i} {
    stem read.$i [length M4] [expr {$y_n + [width M4]}] $t1
}
stem read.0 [length M18] $t1 [expr {$y_p_top - [width M18]}]
for {set i 2} {$i < $set_read_nf} {incr i 2} {
    polycontact $col(read.$i) $t1
    riser $col(read.$i) $t1 $t2
    mcon $col(read.$i) $t2
}
rect metal1 0 [expr {$t2 - 0.03}] [expr {$col(read.[expr {$set_read_nf - 2}]) + 0.145}] [expr {$t2 + 0.20}]

# ------------------------------------------------------------------------------
# NS
# ------------------------------------------------------------------------------

set ns {}
for {set i 0} {$i < $set_read_nf} {incr i 2} { lappend ns $col(read.$i) }
for {set i 0} {$i < $set_trip_nf} {incr i 2} { lappend ns $col(set.$i) }
foreach x $ns { mcon $x $y_ns }
track $y_ns [lindex $ns 0] [lindex $ns end]

# ------------------------------------------------------------------------------
# PCH_B
# ------------------------------------------------------------------------------

# M5 gate down to t3, between the RDEN and X levels. M8 is contacted a level
# lower and rises in li, so that its cut keeps clear of the M7 cut beside it.
stem read.1 [length M5] $t3 [expr {$y_p_top - [width M5]}]
polycontact $gx(read.1) $t3
mcon $gx(read.1) $t3
stem keep.pch [length M8] [expr {$y_n + [width M8]}] $t2
polycontact $gx(keep.pch) $t2
riser $gx(keep.pch) $t2 $t3
mcon $gx(keep.pch) $t3
rect metal1 0 [expr {$t3 - 0.03}] [expr {$gx(keep.pch) + 0.145}] [expr {$t3 + 0.20}]

# ------------------------------------------------------------------------------
# X
# ------------------------------------------------------------------------------

# M5 and M6 drain down to t5
riser $col(read.1) $t5 [expr {[lindex $extent(p,read.1) 0] - 0.17}]
mcon $col(read.1) $t5

# M3 and M7 drains joined in the row, up to t5 on the first two
set x_cols [list $col(set.start)]
for {set i 1} {$i < $set_trip_nf} {incr i 2} { lappend x_cols $col(set.$i) }
foreach x $x_cols { mcon $x $y_x }
track $y_x [lindex $x_cols 0] [lindex $x_cols end]
foreach x [lrange $x_cols 0 1] {
    riser $x [expr {$y_n + [width M3]}] $t5
    mcon $x $t5
}

# Driver gates on a bar at t5, contacted on the supply columns between them;
# the outer M9 and M19 fingers come down from the PMOS row alone.
rect poly [expr {$gx(drive.se) - [length M9] / 2}] [expr {$t5 - 0.08}] $col(drive.mid) [expr {$t5 + 0.25}]
stem drive.se    [length M9]  $t5 [expr {$y_p_top - [width M9]}]
stem drive.se2   [length M10] [expr {$y_n + [width M10]}] [expr {$y_p_top - [width M9]}]
stem drive.se3   [length M10] [expr {$y_n + [width M10]}] [expr {$y_p_top - [width M9]}]
stem drive.se4   [length M9]  $t5 [expr {$y_p_top - [width M9]}]
stem drive.done  [length M20] [expr {$y_n + [width M20]}] [expr {$y_p_top - [width M19]}]
stem drive.done2 [length M19] $t5 [expr {$y_p_top - [width M19]}]
foreach name {drive.sup drive.vdd drive.mid} {
    polycontact $col($name) $t5
    mcon $col($name) $t5
}

track $t5 $col(read.1) $col(drive.mid)

# ------------------------------------------------------------------------------
# DONE
# ------------------------------------------------------------------------------

# M6 gate down and M7 gate up to t4, out on the right edge
stem read.2 [length M6] $t4 [expr {$y_p_top - [width M6]}]
polycontact $gx(read.2) $t4
mcon $gx(read.2) $t4
stem keep.done [length M7] [expr {$y_n + [width M7]}] $t4
polycontact $gx(keep.done) $t4
mcon $gx(keep.done) $t4
mcon $col(drive.done) $t4
rect metal1 [expr {$gx(read.2) - 0.145}] [expr {$t4 - 0.03}] $width [expr {$t4 + 0.20}]

# ------------------------------------------------------------------------------
# SE
# ------------------------------------------------------------------------------

# out on the right edge under DONE
mcon $col(drive.se) $t3
mcon $col(drive.se3) $t3
rect metal1 [expr {$col(drive.se) - 0.145}] [expr {$t3 - 0.03}] $width [expr {$t3 + 0.20}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

pin RBL   metal1 0 [expr {$y_rbl - 0.03}] 0.30 [expr {$y_rbl + 0.20}]
pin RWL   metal1 0 [expr {$y_rwl - 0.03}] 0.30 [expr {$y_rwl + 0.20}]
pin RDEN  metal1 0 [expr {$t2 - 0.03}] 0.30 [expr {$t2 + 0.20}]
pin PCH_B metal1 0 [expr {$t3 - 0.03}] 0.30 [expr {$t3 + 0.20}]
pin SE    metal1 [expr {$width - 0.30}] [expr {$t3 - 0.03}] $width [expr {$t3 + 0.20}]
pin DONE  metal1 [expr {$width - 0.30}] [expr {$t4 - 0.03}] $width [expr {$t4 + 0.20}]
pin VDD   metal1 0 [expr {$y_vdd - 0.07}] $width [expr {$y_vdd + $rail + 0.07}]
pin VSS   metal1 0 [expr {$y_vss - 0.07}] $width [expr {$y_vss + $rail + 0.07}]

# ------------------------------------------------------------------------------
# Checks and output
# ------------------------------------------------------------------------------

puts "rt_se_buffer: [format %.2f $width] x [format %.2f $height] um"
finish rt_se_buffer
