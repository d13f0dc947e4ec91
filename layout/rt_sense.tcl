# ------------------------------------------------------------------------------
# rt_sense.tcl: gate-input latch sense amplifier, cross-quad input pair
# ------------------------------------------------------------------------------

drc off
source [file join [file dirname [info script]] drawing.tcl]
cellname rename (UNNAMED) rt_sense
load rt_sense

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

# Every finger is drawn at the schematic's finger width. The input pair has
# two fingers a side, the other devices one.
set in_w        3.00    ;# M1 M2, per finger
set in_l        0.50
set latch_n_w   2.00    ;# M3 M4
set latch_p_w   1.00    ;# M5 M6
set reset_w     0.60    ;# M8 M9
set drain_w     0.42    ;# M11 M12
set foot_w      0.42    ;# M7
set hold_w      0.42    ;# M10
set short_l     0.15

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# cuts of 0.17 um filling a box, centred in it; returns their extent
proc cuts {layer x1 y1 x2 y2 {pitch 0.34}} {
    set nx [expr {max(1, int(($x2 - $x1 - 0.17) / $pitch + 1.0001))}]
    set ny [expr {max(1, int(($y2 - $y1 - 0.17) / $pitch + 1.0001))}]
    set x0 [expr {($x1 + $x2 - ($nx - 1) * $pitch - 0.17) / 2.0}]
    set y0 [expr {($y1 + $y2 - ($ny - 1) * $pitch - 0.17) / 2.0}]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            set x [expr {$x0 + $i * $pitch}]
            set y [expr {$y0 + $j * $pitch}]
            rect $layer $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
        }
    }
    list $x0 $y0 [expr {$x0 + ($nx - 1) * $pitch + 0.17}] [expr {$y0 + ($ny - 1) * $pitch + 0.17}]
}

# a column of diffusion contacts under li, li running 0.08 um past both ends
proc column {layer x y1 y2} {
    lassign [cuts $layer [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2] x1 c1 x2 c2
    rect locali $x1 [expr {$c1 - 0.08}] $x2 [expr {$c2 + 0.08}]
}

# a row of diffusion contacts under li, li running 0.08 um past both ends
proc row {layer x1 x2 y} {
    lassign [cuts $layer $x1 $y $x2 [expr {$y + 0.17}]] c1 y1 c2 y2
    rect locali [expr {$c1 - 0.08}] $y1 [expr {$c2 + 0.08}] $y2
}

# a row of tap contacts under li and metal1
proc taprow {layer x1 y1 x2 y2} {
    lassign [cuts $layer $x1 $y1 $x2 $y2] c1 yy1 c2 yy2
    rect locali [expr {$c1 - 0.08}] $yy1 [expr {$c2 + 0.08}] $yy2
    cuts viali $x1 $y1 $x2 $y2 0.36
}

proc li {x y1 y2} {
    rect locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

# metal1 bus through the cuts of mcon at y
proc bus {x1 x2 y} {
    rect metal1 $x1 [expr {$y - 0.075}] $x2 [expr {$y + 0.245}]
}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

# Columns from the centre line out. The left half holds the A side (BLB, FA,
# SAO) and the right half its mirror image (BL, FB, SAOB).
set half        1.95
set x_se        [expr {0.085 + 0.055 + $short_l / 2}]
set x_jog       [expr {$x_se + $short_l / 2 + 0.075}]
set x_sao       [expr {$x_jog + 0.04 + 0.085}]
set x_latch     [expr {$x_sao + 0.085 + 0.055 + $short_l / 2}]
set x_outer     [expr {$x_latch + $short_l / 2 + 0.055 + 0.085}]
set latch_end   [expr {$x_outer + 0.145}]
set x_se_pc     0.34
set x_cross     [expr {$x_sao + 0.34}]

# M11 and M12 stand outside the PMOS row's outer VDD column, on diffusion as
# narrow as they are, so their gates keep 0.075 um from the row's full width.
# Their gate contacts step out to 0.17 um of li from that column.
set x_drain     [expr {$latch_end + 0.075 + $short_l / 2}]
set x_drain_c   [expr {$x_drain + $short_l / 2 + 0.055 + 0.085}]
set drain_end   [expr {$x_drain_c + 0.145}]
set x_drain_pc  [expr {$x_drain + 0.135}]

# M10 and its gate feed fit between the latch gates only if these step out
# by 15 nm beside the feed, which keeps 0.075 um from M10's diffusion and
# 0.21 um from the latch gates.
set x_hold      [expr {$hold_w / 2}]
set x_feed      [expr {$x_hold + 0.075}]
set latch_step  [expr {$x_feed + 0.15 + 0.21 - ($x_latch - $short_l / 2)}]

# Input rows: drain, gate, S, gate, drain. Both rows have the same diffusion,
# and the lower row is contacted at its near drain column and the upper row
# at its far one, so the four drain columns cross the band between the rows
# side by side.
set x_in        [expr {0.085 + 0.055 + $in_l / 2}]
set x_near      [expr {$x_in + $in_l / 2 + 0.055 + 0.085}]
set x_far       [expr {$x_near + 0.34}]
set in_end      [expr {$x_far + 0.145}]
set x_dummy     [expr {$in_end + 0.075 + $in_l / 2}]
set x_bl        1.20
set x_tie       1.70
set x_foot      [expr {$foot_w / 2}]
set x_foot_pc   0.80

# Rows from the bottom edge up. A poly contact keeps 0.235 um from p-type
# diffusion and taps, and a metal1 bus is 0.32 um high, so buses in one band
# are 0.46 um apart. M10 stands between the PMOS row and the SAO bus, above
# the turn of its gate feed.
set rail        0.34
set y_vdd       0.18
set y_se        [expr {$y_vdd + $rail + 0.24}]
set y_p         [expr {$y_se + 0.60}]
set y_p_top     [expr {$y_p + $latch_p_w}]
set y_hold      [expr {$y_p_top + 0.37}]
set y_hold_gate [expr {$y_hold + 0.265}]
set y_hold_top  [expr {$y_hold_gate + $short_l + 0.265}]
set y_sao       [expr {$y_hold_top + 0.27}]
set y_saob      [expr {$y_sao + 0.54}]
set y_n         [expr {$y_saob + 0.44}]
set y_n_top     [expr {$y_n + $latch_n_w}]
set y_jog       [expr {$y_n_top + 0.20}]
set y_in_pc     [expr {$y_n_top + 0.42}]
set y_lower     [expr {$y_in_pc + 0.36}]
set y_lower_top [expr {$y_lower + $in_w}]
set y_upper     [expr {$y_lower_top + 0.50}]
set y_upper_top [expr {$y_upper + $in_w}]
set y_mid       [expr {($y_lower_top + $y_upper) / 2}]
set y_fa        [expr {$y_mid - 0.23 - 0.085}]
set y_fb        [expr {$y_mid + 0.23 - 0.085}]
set y_bl        [expr {$y_upper_top + 0.22}]
set y_blb       [expr {$y_bl + 0.46}]
set y_foot      [expr {$y_blb + 0.70}]
set y_gate      [expr {$y_foot + 0.285}]
set y_foot_top  [expr {$y_foot + 0.72}]
set y_vss       [expr {$y_foot_top + 0.27}]
set height      [expr {$y_vss + $rail + 0.18}]
set origin      $half

# ------------------------------------------------------------------------------
# Wells and rails
# ------------------------------------------------------------------------------

rect nwell [expr {-$half}] 0 $half [expr {$y_p_top + 0.18}]
rect nwell [expr {-$x_hold - 0.21}] $y_p_top [expr {$x_hold + 0.21}] [expr {$y_hold_top + 0.18}]

set tap [expr {$half - 0.20}]
rect nsubdiff [expr {-$tap}] $y_vdd $tap [expr {$y_vdd + $rail}]
taprow nsubdiffcont [expr {-$tap + 0.12}] [expr {$y_vdd + 0.085}] [expr {$tap - 0.12}] [expr {$y_vdd + 0.255}]
rect metal1 [expr {-$half}] $y_vdd $half [expr {$y_vdd + $rail}]

rect psubdiff [expr {-$tap}] $y_vss $tap [expr {$y_vss + $rail}]
taprow psubdiffcont [expr {-$tap + 0.12}] [expr {$y_vss + 0.085}] [expr {$tap - 0.12}] [expr {$y_vss + 0.255}]
rect metal1 [expr {-$half}] $y_vss $half [expr {$y_vss + $rail}]

rect metal1 [expr {-$half}] [expr {$y_se - 0.085}] $half [expr {$y_se + 0.255}]

# ------------------------------------------------------------------------------
# PMOS row
# ------------------------------------------------------------------------------

# VDD, M8, SAO, M5, VDD from the centre out and the mirror image. Where the
# reset devices are narrower, the diffusion widens just past M8's gate.
rect pdiff [expr {-$x_jog}] $y_p $x_jog [expr {$y_p + $reset_w}]
pair pdiff $x_jog $y_p $latch_end $y_p_top

# M8 M9 gates down to the SE rail, and up past the PMOS row to M10's feed
pair poly [expr {$x_se - $short_l / 2}] [expr {$y_se - 0.08}] [expr {$x_se + $short_l / 2}] [expr {$y_p_top + 0.13}]
foreach side {-1 1} {
    polycontact [expr {$side * $x_se_pc}] $y_se
    mcon        [expr {$side * $x_se_pc}] $y_se
}

# Latch gates run up through the NMOS row as in an inverter, stepping out
# beside M10's gate feed. The corners of each step are 0.07 um apart in y,
# so that the gate stays 0.15 um wide across it.
set y_step_top [expr {$y_hold_gate + $short_l + 0.15}]
pair poly [expr {$x_latch - $short_l / 2}] [expr {$y_p - 0.13}] [expr {$x_latch + $short_l / 2}] [expr {$y_p_top + 0.145}]
pair poly [expr {$x_latch - $short_l / 2 + $latch_step}] [expr {$y_p_top + 0.075}] [expr {$x_latch + $short_l / 2 + $latch_step}] $y_step_top
pair poly [expr {$x_latch - $short_l / 2}] [expr {$y_step_top - 0.07}] [expr {$x_latch + $short_l / 2}] [expr {$y_n_top + 0.13}]

# M11 M12: VDD from the outer column, FA and FB beyond the gate, the gates
# down to the SE rail
pair pdiff $x_outer [expr {$y_p_top - $drain_w}] $drain_end $y_p_top
pair poly [expr {$x_drain - $short_l / 2}] [expr {$y_se - 0.08}] [expr {$x_drain + $short_l / 2}] [expr {$y_p_top + 0.13}]
foreach side {-1 1} {
    polycontact [expr {$side * $x_drain_pc}] $y_se
    mcon        [expr {$side * $x_drain_pc}] $y_se
}

# VDD columns down to the rail, the centre one up to M10, SAO and SAOB up
# to the NMOS row
column pdiffc 0 [expr {$y_p + 0.06}] [expr {$y_p + $reset_w - 0.06}]
li 0 [expr {$y_vdd + 0.085}] [expr {$y_hold + 0.2}]
foreach side {-1 1} {
    set x [expr {$side * $x_outer}]
    column pdiffc $x [expr {$y_p + 0.06}] [expr {$y_p_top - 0.06}]
    li $x [expr {$y_vdd + 0.085}] [expr {$y_p + 0.5}]
    set x [expr {$side * $x_sao}]
    column pdiffc $x [expr {$y_p + 0.06}] [expr {$y_p_top - 0.06}]
    li $x [expr {$y_p + 0.5}] [expr {$y_n + 0.5}]
}

# ------------------------------------------------------------------------------
# Tail hold
# ------------------------------------------------------------------------------

# M10 lies across the centre line above the PMOS row, VDD below its gate and
# S above. The gate takes SE from the tops of M8 and M9, up both sides of the
# VDD contact. The risers start 0.08 um above the latch gates' step, where
# the diagonal to their unstepped part is 0.21 um.
rect pdiff [expr {-$x_hold}] $y_hold $x_hold $y_hold_top
row pdiffc [expr {-$x_hold + 0.06}] [expr {$x_hold - 0.06}] [expr {$y_hold + 0.04}]
row pdiffc [expr {-$x_hold + 0.06}] [expr {$x_hold - 0.06}] [expr {$y_hold_top - 0.21}]
rect poly [expr {-$x_feed - 0.15}] $y_hold_gate [expr {$x_feed + 0.15}] [expr {$y_hold_gate + $short_l}]
pair poly [expr {$x_se - $short_l / 2}] [expr {$y_p_top + 0.075}] [expr {$x_latch - $short_l / 2 - 0.21}] [expr {$y_p_top + 0.295}]
pair poly $x_feed [expr {$y_p_top + 0.225}] [expr {$x_feed + 0.15}] [expr {$y_hold_gate + $short_l}]

# ------------------------------------------------------------------------------
# Latch NMOS row
# ------------------------------------------------------------------------------

# SAO, M3, FA from the centre out and the mirror image
pair ndiff [expr {$x_sao - 0.145}] $y_n $latch_end $y_n_top
foreach side {-1 1} {
    column ndiffc [expr {$side * $x_sao}] [expr {$y_n + 0.06}] [expr {$y_n_top - 0.06}]
    column ndiffc [expr {$side * $x_outer}] [expr {$y_n + 0.06}] [expr {$y_n_top - 0.06}]
}

# ------------------------------------------------------------------------------
# Cross-coupling
# ------------------------------------------------------------------------------

# SAO (lower bus) takes the right gate, SAOB (upper bus) the left one; both
# buses are mirror images in x and leave on metal2 of the same length
polycontact $x_cross $y_sao
mcon        $x_cross $y_sao
mcon        [expr {-$x_sao}] $y_sao
bus         [expr {-$x_sao - 0.13}] [expr {$x_cross + 0.115}] $y_sao
via         [expr {-$x_sao}] [expr {$y_sao + 0.085}]

polycontact [expr {-$x_cross}] $y_saob
mcon        [expr {-$x_cross}] $y_saob
mcon        $x_sao $y_saob
bus         [expr {-$x_cross - 0.115}] [expr {$x_sao + 0.13}] $y_saob
via         $x_sao [expr {$y_saob + 0.085}]

pair metal2 [expr {$x_sao - 0.13}] 0 [expr {$x_sao + 0.13}] [expr {$y_saob + 0.245}]

# The buses lie between two VDD shields, each 0.15 um from its bus, so that
# SAO and SAOB see the same metal1 and neither sees the SE rail. The lower
# shield lies over M10's S contact.
set y_shield_p  [expr {$y_sao - 0.47}]
set y_shield_n  [expr {$y_saob + 0.47}]
foreach side {-1 1} {
    li   [expr {$side * $x_outer}] [expr {$y_p + 0.5}] [expr {$y_shield_p + 0.205}]
    mcon [expr {$side * $x_outer}] $y_shield_p
    via  [expr {$side * $x_tie}] [expr {$y_shield_p + 0.085}]
    via  [expr {$side * $x_tie}] [expr {$y_shield_n + 0.085}]
}
bus  [expr {-$half}] $half $y_shield_p
bus  [expr {-$half}] $half $y_shield_n
pair metal2 [expr {$x_tie - 0.13}] [expr {$y_shield_p - 0.075}] [expr {$x_tie + 0.13}] [expr {$y_shield_n + 0.245}]

# ------------------------------------------------------------------------------
# Input pair
# ------------------------------------------------------------------------------

# Lower row M2 M1 and upper row M1 M2, so each side has one finger in each
# row. Dummy gates at the row ends run through both rows.
foreach y [list $y_lower $y_upper] {
    rect ndiff [expr {-$in_end}] $y $in_end [expr {$y + $in_w}]
    column ndiffc 0 [expr {$y + 0.06}] [expr {$y + $in_w - 0.06}]
}
pair poly [expr {$x_in - $in_l / 2}] [expr {$y_in_pc - 0.08}] [expr {$x_in + $in_l / 2}] [expr {$y_lower_top + 0.13}]
pair poly [expr {$x_in - $in_l / 2}] [expr {$y_upper - 0.13}] [expr {$x_in + $in_l / 2}] [expr {$y_blb + 0.25}]
pair poly [expr {$x_dummy - $in_l / 2}] [expr {$y_lower - 0.13}] [expr {$x_dummy + $in_l / 2}] [expr {$y_gate + 0.24}]

# S from M10 through both rows up to the footer
li 0 [expr {$y_hold_top - 0.21}] [expr {$y_foot + 0.2}]

# FA from M11 up to M3's outer column, from M3 over to the lower row's near
# drain, up through the band to the FA bus and across to the upper row's far
# drain
foreach side {-1 1} {
    set outer [expr {$side * $x_outer}]
    set near  [expr {$side * $x_near}]
    set far   [expr {$side * $x_far}]
    li $outer [expr {$y_n + 0.5}] [expr {$y_jog + 0.17}]
    set drain [expr {$side * $x_drain_c}]
    column pdiffc $drain [expr {$y_p_top - $drain_w + 0.06}] [expr {$y_p_top - 0.06}]
    li $drain [expr {$y_p_top - $drain_w}] [expr {$y_n + 0.37}]
    rect locali [expr {min($outer, $drain) - 0.085}] [expr {$y_n + 0.20}] [expr {max($outer, $drain) + 0.085}] [expr {$y_n + 0.37}]
    rect locali [expr {min($outer, $near) - 0.085}] $y_jog [expr {max($outer, $near) + 0.085}] [expr {$y_jog + 0.17}]
    column ndiffc $near [expr {$y_lower + 0.06}] [expr {$y_lower_top - 0.06}]
    li $near $y_jog [expr {$y_fb + 0.23}]
    column ndiffc $far [expr {$y_upper + 0.06}] [expr {$y_upper_top - 0.06}]
    li $far [expr {$y_fa - 0.06}] [expr {$y_upper + 0.5}]
}
mcon [expr {-$x_near}] $y_fa
mcon $x_far $y_fa
bus  [expr {-$x_near - 0.115}] [expr {$x_far + 0.115}] $y_fa
mcon $x_near $y_fb
mcon [expr {-$x_far}] $y_fb
bus  [expr {-$x_far - 0.115}] [expr {$x_near + 0.115}] $y_fb

# BLB and BL down metal2 at the sides; below the rows each takes its own
# side's gate, above them the other side's
foreach side {-1 1} {
    set x [expr {$side * $x_in}]
    polycontact $x $y_in_pc
    mcon        $x $y_in_pc
    bus [expr {min($x, $side * $x_bl) - 0.13}] [expr {max($x, $side * $x_bl) + 0.13}] $y_in_pc
    via [expr {$side * $x_bl}] [expr {$y_in_pc + 0.085}]
}
pair metal2 [expr {$x_bl - 0.13}] [expr {$y_in_pc - 0.075}] [expr {$x_bl + 0.13}] $height

polycontact [expr {-$x_in}] $y_bl
mcon        [expr {-$x_in}] $y_bl
bus         [expr {-$x_in - 0.115}] [expr {$x_bl + 0.13}] $y_bl
via         $x_bl [expr {$y_bl + 0.085}]

polycontact $x_in $y_blb
mcon        $x_in $y_blb
bus         [expr {-$x_bl - 0.13}] [expr {$x_in + 0.115}] $y_blb
via         [expr {-$x_bl}] [expr {$y_blb + 0.085}]

# ------------------------------------------------------------------------------
# Footer and ties
# ------------------------------------------------------------------------------

# M7 lies across the centre line: S below its gate, VSS above
rect ndiff [expr {-$x_foot}] $y_foot $x_foot $y_foot_top
row ndiffc [expr {-$x_foot + 0.06}] [expr {$x_foot - 0.06}] [expr {$y_foot + 0.06}]
row ndiffc [expr {-$x_foot + 0.06}] [expr {$x_foot - 0.06}] [expr {$y_foot_top - 0.23}]
rect locali [expr {-$x_foot}] [expr {$y_foot_top - 0.31}] $x_foot [expr {$y_vss + 0.255}]
rect poly [expr {-$x_foot_pc - 0.135}] $y_gate [expr {$x_foot_pc + 0.135}] [expr {$y_gate + $short_l}]
foreach side {-1 1} {
    polycontact [expr {$side * $x_foot_pc}] [expr {$y_gate - 0.01}]
    mcon        [expr {$side * $x_foot_pc}] [expr {$y_gate - 0.01}]
}
bus [expr {-$x_foot_pc - 0.115}] [expr {$x_foot_pc + 0.115}] [expr {$y_gate - 0.01}]

# SE from its rail to the footer on the centre line
via 0 [expr {$y_se + 0.085}]
via 0 [expr {$y_gate + 0.075}]
rect metal2 -0.13 [expr {$y_se - 0.075}] 0.13 [expr {$y_gate + 0.235}]

# Dummy gates tied to VSS. The ties also hold two VSS shields, 0.15 um
# from the BL and BLB buses, which keep the footer's SE bar off BLB.
set y_shield_bl  [expr {$y_bl - 0.47}]
set y_shield_blb [expr {$y_blb + 0.47}]
foreach side {-1 1} {
    set x [expr {$side * $x_dummy}]
    polycontact $x [expr {$y_gate - 0.01}]
    li $x [expr {$y_shield_bl - 0.08}] [expr {$y_vss + 0.255}]
    mcon $x $y_shield_bl
    mcon $x $y_shield_blb
}
bus [expr {-$half}] $half $y_shield_bl
bus [expr {-$half}] $half $y_shield_blb

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

pin BL   metal2 [expr {$x_bl - 0.13}]  [expr {$height - 0.26}] [expr {$x_bl + 0.13}]  $height
pin BLB  metal2 [expr {-$x_bl - 0.13}] [expr {$height - 0.26}] [expr {-$x_bl + 0.13}] $height
pin SE   metal1 [expr {-$half}] [expr {$y_se - 0.085}] $half [expr {$y_se + 0.255}]
pin SAO  metal2 [expr {-$x_sao - 0.13}] 0 [expr {-$x_sao + 0.13}] 0.26
pin SAOB metal2 [expr {$x_sao - 0.13}]  0 [expr {$x_sao + 0.13}]  0.26
pin VDD  metal1 [expr {-$half}] $y_vdd $half [expr {$y_vdd + $rail}]
pin VSS  metal1 [expr {-$half}] $y_vss $half [expr {$y_vss + $rail}]

# ------------------------------------------------------------------------------
# Checks and output
# ------------------------------------------------------------------------------

puts "rt_sense: [format %.2f [expr {2 * $half}]] x [format %.2f $height] um"
finish rt_sense
