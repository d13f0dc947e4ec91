# ------------------------------------------------------------------------------
# rt_sense.tcl: latch sense amplifier with common-centroid pairs
# ------------------------------------------------------------------------------

drc off
source [file join [file dirname [info script]] drawing.tcl]
cellname rename (UNNAMED) rt_sense
load rt_sense

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

# W is a device's total width, spread over nf fingers. Lengths are kept to
# multiples of 0.01 um so that both edges of a centred gate stay on grid.
set latch_n_w   6.00    ;# M1 M2
set latch_n_l   0.25
set latch_n_nf  2
set latch_p_w   2.00    ;# M3 M4
set latch_p_l   0.25
set latch_p_nf  2
set iso_w       1.50    ;# M6 M8
set iso_l       0.15
set iso_nf      1
set pull_w      0.42    ;# M10 M11
set pull_l      0.15
set pull_nf     1

# The SAOB drain shared by the two B fingers is drawn longer than the other
# drains. It makes up for the two outer SAO drains of each latch row and for
# the li of their columns, so that the extracted cell shows no offset without
# mismatch at tt, taken midway between the searches after a 0 and after a 1.
# Set it again that way after a resize: the offset moves about 2.6 mV for
# each 10 nm here.
set saob_drain  0.82

# The latch rows share their gate columns and interleave the pair, so both
# rows need the same even finger count. The other devices are drawn single.
if {$latch_n_nf != $latch_p_nf || $latch_n_nf % 2} {
    error "rt_sense: latch finger counts must be equal and even"
}
if {$iso_nf != 1 || $pull_nf != 1} {
    error "rt_sense: isolation and pull-up devices are drawn as one finger"
}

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
    list [expr {$c1 - 0.08}] [expr {$c2 + 0.08}]
}

# a row of tap contacts under li and metal1, li running 0.08 um past both ends
proc taprow {layer x1 y1 x2 y2} {
    lassign [cuts $layer $x1 $y1 $x2 $y2] c1 yy1 c2 yy2
    rect locali [expr {$c1 - 0.08}] $yy1 [expr {$c2 + 0.08}] $yy2
    cuts viali $x1 $y1 $x2 $y2 0.36
}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

# latch rows: A B B A for each pair of fingers, both rows on one set of gate
# columns; drain and gate centres are listed from the left
set rail        0.34
set latch_l     [expr {max($latch_n_l, $latch_p_l)}]
set fingers     [expr {2 * $latch_n_nf}]
set lengths     {}
for {set j 0} {$j <= $fingers} {incr j} {
    if {$j == 0 || $j == $fingers} {
        lappend lengths 0.275
    } elseif {$j % 4 == 2} {
        lappend lengths $saob_drain
    } else {
        lappend lengths 0.30
    }
}
set latch_end   [expr {([tcl::mathop::+ {*}$lengths] + $fingers * $latch_l) / 2}]
set drain_x     {}
set gate_x      {}
set x           [expr {-$latch_end}]
for {set j 0} {$j <= $fingers} {incr j} {
    set length [lindex $lengths $j]
    if {$j == 0} {
        lappend drain_x [expr {$x + $length - 0.15}]
    } elseif {$j == $fingers} {
        lappend drain_x [expr {$x + 0.15}]
    } else {
        lappend drain_x [expr {$x + $length / 2}]
    }
    set x [expr {$x + $length}]
    if {$j < $fingers} {
        lappend gate_x [expr {$x + $latch_l / 2}]
        set x [expr {$x + $latch_l}]
    }
}
set dummy_x     [expr {$latch_end + 0.075 + $latch_l / 2}]

# isolation row from the centre out: VDD, WEB gate, SAO, SEI gate, BL. The
# SAO diffusion widens from the pull-up's width to the isolation device's
# 0.075 um clear of the WEB gate (poly.4) and 0.25 um short of the SEI gate
# (poly.7), which sets the SEI gate further out than its contact needs.
set x_web       [expr {0.14 + $pull_l / 2}]
set x_sao       [expr {0.14 + $pull_l + 0.14}]
set x_jog       [expr {$x_web + $pull_l / 2 + 0.075}]
set x_sei       [expr {max($x_sao + 0.14, $x_jog + 0.25) + $iso_l / 2}]
set x_bl        [expr {$x_sei + $iso_l / 2 + 0.14}]
set iso_end     [expr {$x_bl + 0.125}]

set half        [expr {ceil(($dummy_x + $latch_l / 2 + 0.115) * 100.0) / 100.0}]
set half        [expr {max($half, $iso_end + 0.25)}]
set cx          $half
set origin      $cx
set width       [expr {2 * $half}]

# Rows from the bottom edge up. A poly contact keeps 0.235 um from p-type
# diffusion and taps (licon.9 with psdm.5a), and li runs 0.08 um past the
# last diffusion contact, so rows are spaced for both.
set n_fw        [expr {$latch_n_w / $latch_n_nf}]
set p_fw        [expr {$latch_p_w / $latch_p_nf}]
set p1_h        [expr {max($iso_w, $pull_w)}]

set y_vdd       0.18
set y_p2        [expr {$y_vdd + $rail + 0.68}]
set y_p2_top    [expr {$y_p2 + $p_fw}]
set y_band_b    [expr {$y_p2_top + 0.27}]
set y_band_a    [expr {$y_band_b + 0.54}]
set y_n1        [expr {$y_band_a + 0.17 + 0.27}]
set y_n1_top    [expr {$y_n1 + $n_fw}]
set y_tail      [expr {$y_n1_top + 0.19}]
set y_dummy_pc  [expr {$y_n1_top + 0.27}]
set y_vss       [expr {$y_dummy_pc + 0.17 + 0.24}]
set y_sei_pc    [expr {$y_vss + $rail + 0.24}]
set y_sei       [expr {$y_sei_pc - 0.085}]
set y_web_pc    [expr {$y_sei_pc + $rail + 0.14}]
set y_web       [expr {$y_web_pc - 0.085}]
set y_p1        [expr {$y_web_pc + 0.17 + 0.27}]
set y_well      [expr {$y_p1 - 0.18}]
set y_p1_mid    [expr {$y_p1 + $p1_h / 2}]
set y_p1_top    [expr {$y_p1 + $p1_h}]
set y_strap     [expr {$y_p1_top + 0.27}]
set height      [expr {$y_strap + $rail + 0.18}]

proc xg {i} {
    global gate_x
    lindex $gate_x $i
}
proc xd {j} {
    global drain_x
    lindex $drain_x $j
}

# ------------------------------------------------------------------------------
# Wells and taps
# ------------------------------------------------------------------------------

rect nwell [expr {-$half}] 0 $half [expr {$y_p2_top + 0.18}]
rect nwell [expr {-$half}] $y_well $half $height

# VDD rail at the bottom, strap at the top
set tap [expr {$half - 0.20}]
foreach y [list $y_vdd $y_strap] {
    rect nsubdiff [expr {-$tap}] $y $tap [expr {$y + $rail}]
    taprow nsubdiffcont [expr {-$tap + 0.12}] [expr {$y + 0.085}] [expr {$tap - 0.12}] [expr {$y + 0.255}]
    rect metal1 [expr {-$half}] $y $half [expr {$y + $rail}]
}
rect locali [expr {-$dummy_x - 0.085}] [expr {$y_vdd + 0.085}] [expr {$dummy_x + 0.085}] [expr {$y_vdd + 0.255}]

# VSS rail over the NMOS row
rect psubdiff [expr {-$tap}] $y_vss $tap [expr {$y_vss + $rail}]
taprow psubdiffcont [expr {-$tap + 0.12}] [expr {$y_vss + 0.085}] [expr {$tap - 0.12}] [expr {$y_vss + 0.255}]
rect locali [expr {-$dummy_x - 0.085}] [expr {$y_vss + 0.085}] [expr {$dummy_x + 0.085}] [expr {$y_vss + 0.255}]
rect metal1 [expr {-$half}] $y_vss $half [expr {$y_vss + $rail}]

# ------------------------------------------------------------------------------
# Latch rows
# ------------------------------------------------------------------------------

# NMOS M1 (A) and M2 (B) share TAIL, PMOS M3 (A) and M4 (B) share VDD, and
# each gate column runs through both rows as in an inverter
rect ndiff [expr {-$latch_end}] $y_n1 $latch_end $y_n1_top
rect pdiff [expr {-$latch_end}] $y_p2 $latch_end $y_p2_top

set band_l [expr {min($latch_n_l, $latch_p_l)}]
for {set i 0} {$i < $fingers} {incr i} {
    set x [xg $i]
    rect poly [expr {$x - $latch_n_l / 2}] [expr {$y_n1 - 0.13}] [expr {$x + $latch_n_l / 2}] [expr {$y_n1_top + 0.13}]
    rect poly [expr {$x - $latch_p_l / 2}] [expr {$y_p2 - 0.13}] [expr {$x + $latch_p_l / 2}] [expr {$y_p2_top + 0.13}]
    rect poly [expr {$x - $band_l / 2}] $y_p2 [expr {$x + $band_l / 2}] $y_n1_top
}

# dummy gates beside the row ends, tied off to VSS and VDD
foreach side {-1 1} {
    set x [expr {$side * $dummy_x}]
    rect poly [expr {$x - $latch_l / 2}] [expr {$y_n1 - 0.13}] [expr {$x + $latch_l / 2}] $y_dummy_pc
    polycontact $x $y_dummy_pc
    rect locali [expr {$x - 0.085}] $y_dummy_pc [expr {$x + 0.085}] [expr {$y_vss + 0.255}]
    rect poly [expr {$x - $latch_l / 2}] [expr {$y_p2 - 0.44}] [expr {$x + $latch_l / 2}] [expr {$y_p2_top + 0.13}]
    polycontact $x [expr {$y_p2 - 0.44}]
    rect locali [expr {$x - 0.085}] [expr {$y_vdd + 0.085}] [expr {$x + 0.085}] [expr {$y_p2 - 0.44}]
}

# drains on even columns run through the band, TAIL and VDD on odd ones
for {set j 0} {$j <= $fingers} {incr j} {
    set x  [xd $j]
    lassign [column ndiffc $x [expr {$y_n1 + 0.06}] [expr {$y_n1_top - 0.06}]] n1 n2
    lassign [column pdiffc $x [expr {$y_p2 + 0.06}] [expr {$y_p2_top - 0.06}]] p1 p2
    if {$j % 2 == 0} {
        rect locali [expr {$x - 0.085}] $p1 [expr {$x + 0.085}] $n2
    } else {
        rect locali [expr {$x - 0.085}] $n1 [expr {$x + 0.085}] [expr {$y_tail + 0.17}]
        rect locali [expr {$x - 0.085}] [expr {$y_vdd + 0.085}] [expr {$x + 0.085}] $p2
    }
}

# ------------------------------------------------------------------------------
# Cross-coupling
# ------------------------------------------------------------------------------

# The SAO bus (upper) takes the B gates and the outer drains, the SAOB bus
# (lower) the A gates and the centre drain. A gate contact sits on its gate
# unless that is within 0.34 um of the drain column, then just clear of it.
# Both buses are drawn equally long.
set bus_x [expr {[xd $fingers] + 0.145}]
rect metal1 [expr {-$bus_x}] [expr {$y_band_a - 0.075}] $bus_x [expr {$y_band_a + 0.245}]
rect metal1 [expr {-$bus_x}] [expr {$y_band_b - 0.075}] $bus_x [expr {$y_band_b + 0.245}]

for {set i 0} {$i < $fingers} {incr i} {
    set drain  [xd [expr {$i % 2 == 0 ? $i : $i + 1}]]
    set offset [expr {max(0.34, abs([xg $i] - $drain))}]
    set x      [expr {[xg $i] > $drain ? $drain + $offset : $drain - $offset}]
    if {$i % 4 == 0 || $i % 4 == 3} {
        polycontact $x $y_band_b
        mcon $x $y_band_b
    } else {
        polycontact $x $y_band_a
        mcon $x $y_band_a
    }
}
for {set j 0} {$j <= $fingers} {incr j 2} {
    if {$j % 4 == 0} {
        mcon [xd $j] $y_band_a
    } else {
        mcon [xd $j] $y_band_b
    }
}

# ------------------------------------------------------------------------------
# TAIL
# ------------------------------------------------------------------------------

# The footer is shared by all amplifiers of the macro, so TAIL leaves the
# cell on a rail that abuts its neighbours'
set tail_x [expr {[xd [expr {$fingers - 1}]] + 0.085}]
rect locali [expr {-$tail_x}] $y_tail $tail_x [expr {$y_tail + 0.17}]
for {set j 1} {$j < $fingers} {incr j 2} {
    mcon [xd $j] $y_tail
}
rect metal1 [expr {-$half}] [expr {$y_tail - 0.085}] $half [expr {$y_tail + 0.255}]

# ------------------------------------------------------------------------------
# Isolation and pull-up row
# ------------------------------------------------------------------------------

# BL, M6, SAO, M10, VDD and the mirror image: one strip about the centre
# line, as high as the pull-up from VDD to just past the WEB gates
proc strip {x1 x2 h} {
    global y_p1_mid
    pair pdiff $x1 [expr {$y_p1_mid - $h / 2}] $x2 [expr {$y_p1_mid + $h / 2}]
}
strip 0      $x_jog   $pull_w
strip $x_jog $iso_end $iso_w

# WEB gates joined under the row and contacted on the centre line
set top [expr {$y_p1_mid + $p1_h / 2 + 0.13}]
set y_web_bar [expr {$y_web_pc - 0.08}]
pair poly [expr {$x_web - $pull_l / 2}] $y_web_bar [expr {$x_web + $pull_l / 2}] $top
rect poly [expr {-$x_web - $pull_l / 2}] $y_web_bar [expr {$x_web + $pull_l / 2}] [expr {$y_web_bar + 0.33}]
polycontact 0 $y_web_pc
mcon 0 $y_web_pc
rect metal1 [expr {-$half}] $y_web $half [expr {$y_web + $rail}]

# SEI gates down to their rail below the WEB rail
pair poly [expr {$x_sei - $iso_l / 2}] [expr {$y_sei_pc - 0.08}] [expr {$x_sei + $iso_l / 2}] $top
foreach side {-1 1} {
    polycontact [expr {$side * $x_sei}] $y_sei_pc
    mcon [expr {$side * $x_sei}] $y_sei_pc
}
rect metal1 [expr {-$half}] $y_sei $half [expr {$y_sei + $rail}]

# contacts: VDD up to the strap, SAO and BL to metal2
set h [expr {min($iso_w, $pull_w)}]
set c1 [expr {$y_p1_mid - $h / 2 + 0.06}]
set c2 [expr {$y_p1_mid + $h / 2 - 0.06}]
column pdiffc 0 $c1 $c2
rect locali -0.085 $c1 0.085 [expr {$y_strap + 0.255}]
foreach side {-1 1} {
    column pdiffc [expr {$side * $x_sao}] $c1 $c2
    column pdiffc [expr {$side * $x_bl}] [expr {$y_p1 + 0.06}] [expr {$y_p1_top - 0.06}]
    foreach x [list $x_sao $x_bl] {
        mcon [expr {$side * $x}] [expr {$y_p1_mid - 0.085}]
        via  [expr {$side * $x}] $y_p1_mid
    }
}

# ------------------------------------------------------------------------------
# Metal2
# ------------------------------------------------------------------------------

# VDD between SAO and SAOB joins the bottom rail and the top strap
rect metal2 -0.13 [expr {$y_vdd + $rail / 2 - 0.16}] 0.13 [expr {$y_strap + $rail / 2 + 0.16}]
via 0 [expr {$y_vdd + $rail / 2}]
via 0 [expr {$y_strap + $rail / 2}]

# SAO and SAOB to the bottom edge, through the cross-coupling buses
pair metal2 [expr {$x_sao - 0.13}] 0 [expr {$x_sao + 0.13}] $y_p1_mid
via -$x_sao [expr {$y_band_a + 0.085}]
via  $x_sao [expr {$y_band_b + 0.085}]

# BL and BLB from the top edge
pair metal2 [expr {$x_bl - 0.13}] $y_p1_mid [expr {$x_bl + 0.13}] $height

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

pin BL   metal2 [expr {-$x_bl - 0.13}] [expr {$height - 0.26}] [expr {-$x_bl + 0.13}] $height
pin BLB  metal2 [expr {$x_bl - 0.13}]  [expr {$height - 0.26}] [expr {$x_bl + 0.13}]  $height
pin SEI  metal1 [expr {-$half}] $y_sei $half [expr {$y_sei + $rail}]
pin WEB  metal1 [expr {-$half}] $y_web $half [expr {$y_web + $rail}]
pin TAIL metal1 [expr {-$half}] [expr {$y_tail - 0.085}] $half [expr {$y_tail + 0.255}]
pin SAO  metal2 [expr {-$x_sao - 0.13}] 0 [expr {-$x_sao + 0.13}] 0.26
pin SAOB metal2 [expr {$x_sao - 0.13}]  0 [expr {$x_sao + 0.13}]  0.26
pin VDD  metal1 [expr {-$half}] $y_vdd $half [expr {$y_vdd + $rail}]
pin VSS  metal1 [expr {-$half}] $y_vss $half [expr {$y_vss + $rail}]

# ------------------------------------------------------------------------------
# Checks and output
# ------------------------------------------------------------------------------

puts "rt_sense: [format %.2f $width] x [format %.2f $height] um"
finish rt_sense
