# ------------------------------------------------------------------------------
# rt_replica_column.tcl: replica bitline column of sixteen cells
# ------------------------------------------------------------------------------

drc off
source [file join [file dirname [info script]] drawing.tcl]
cellname rename (UNNAMED) rt_replica_column
load rt_replica_column

# ------------------------------------------------------------------------------
# Sizes and pitch
# ------------------------------------------------------------------------------

set access_w    0.42    ;# M1 M2, drawn as vertical stripes under RWL
set access_l    0.80
set pd_w        0.84    ;# M3 M4
set pd_l        0.15
set pu_w        0.42    ;# M5 M6, gates across vertical stripes
set pu_l        1.60
set rows        16

# x is measured from the cell's centre line, y from its bitline edge
set pitch       2.14
set height      5.39
set cx          [expr {$pitch / 2}]

# stripes of diffusion: access under the bitlines, pull-ups above them, each
# stripe's outer gate end 0.105 um inside the cell edge
set x_out       [expr {$cx - 0.235}]
set x_in        [expr {$x_out - $access_w}]
set x_pu_in     [expr {$x_out - $pu_w}]
set x_cut       [expr {$x_out - $access_w / 2}]
set x_gate      0.14
set x_gate_out  [expr {$x_gate + $pd_l}]

# rows of the cell from the bitline contacts up to the VDD edge
set y_rwl       0.26
set y_row       [expr {$y_rwl + $access_l + 0.34}]
set y_row_top   [expr {$y_row + $pd_w}]
set y_pad_q     [expr {$y_row_top + 0.275}]
set y_pad_qb    [expr {$y_pad_q + 0.54}]
set y_pu        [expr {$y_pad_qb + 0.325}]
set y_pu_gate   [expr {$y_pu + 0.265}]
if {abs($y_pu_gate + $pu_l + 0.145 - $height) > 0.001} {
    error "rt_replica_column: height must be [expr {$y_pu_gate + $pu_l + 0.145}]"
}
if {$pu_w != $access_w} {
    error "rt_replica_column: Q and QB run straight up, so pull-up and access widths must match"
}

# straps down the right side of the column
set x_rwl       2.41
set x_vss       2.81
set x_vdd       3.21
set rail        0.34

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# one shape of the current row; odd rows are mirrored about their middle
proc cell {layer x1 y1 x2 y2} {
    global cx height y0 flip
    set xa [format %.3f [expr {$cx + $x1}]]
    set xb [format %.3f [expr {$cx + $x2}]]
    if {$flip} {
        set ya [format %.3f [expr {$y0 + $height - $y2}]]
        set yb [format %.3f [expr {$y0 + $height - $y1}]]
    } else {
        set ya [format %.3f [expr {$y0 + $y1}]]
        set yb [format %.3f [expr {$y0 + $y2}]]
    }
    rect $layer $xa $ya $xb $yb
}

# a shape and its mirror image across the centre line
proc pair {layer x1 y1 x2 y2} {
    cell $layer $x1 $y1 $x2 $y2
    cell $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

proc cut {layer x y} {
    cell $layer [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# ------------------------------------------------------------------------------
# Replica cell
# ------------------------------------------------------------------------------

proc replica_cell {stage} {
    global access_l pd_w pu_l height cx x_out x_in x_pu_in x_cut x_gate x_gate_out
    global y_rwl y_row y_row_top y_pad_q y_pad_qb y_pu y_pu_gate x_rwl x_vss x_vdd rail

    # access stripes, shared with the mirrored row below at the bitline contact
    pair ndiff [expr {-$x_out}] -0.145 [expr {-$x_in}] $y_row
    cell ndiff [expr {-$x_out}] $y_row $x_out $y_row_top
    cell poly  [expr {-$x_out - 0.13}] $y_rwl [expr {$x_rwl + 0.165 - $cx}] [expr {$y_rwl + $access_l}]

    # pull-downs, VSS between their gates
    pair poly [expr {-$x_gate_out}] [expr {$y_row - 0.13}] [expr {-$x_gate}] [expr {$y_pu_gate + 0.15}]

    # pull-ups in the n-well, sharing VDD with the mirrored row above
    pair pdiff [expr {-$x_out}] $y_pu [expr {-$x_pu_in}] [expr {$height + 0.145}]
    pair poly  [expr {-$x_out - 0.13}] $y_pu_gate [expr {-$x_pu_in + 0.13}] [expr {$y_pu_gate + $pu_l}]
    cell nwell [expr {-$cx}] [expr {$y_pu - 0.18}] $cx [expr {$height + 0.18}]

    # taps: substrate between the bitline contacts, n-well between the VDD contacts
    cell psubdiff -0.145 -0.205 0.145 0.205
    cell nsubdiff -0.145 [expr {$height - 0.205}] 0.145 [expr {$height + 0.205}]

    # cross-coupling: Q onto the M4 and M6 gate, QB onto the M3 and M5 gate
    set x_pad [expr {($x_gate + $x_gate_out) / 2}]
    cell poly [expr {$x_pad - 0.135}] [expr {$y_pad_q - 0.165}] [expr {$x_pad + 0.135}] [expr {$y_pad_q + 0.165}]
    cell poly [expr {-$x_pad - 0.135}] [expr {$y_pad_qb - 0.165}] [expr {-$x_pad + 0.135}] [expr {$y_pad_qb + 0.165}]
    if {$stage eq "base"} return

    # contacts
    cut psubdiffcont 0 0
    cut nsubdiffcont 0 $height

    set y_mid [expr {($y_row + $y_row_top) / 2}]
    foreach x [list [expr {-$x_cut}] $x_cut] {
        cut ndiffc $x 0
        cut ndiffc $x $y_mid
        cut pdiffc $x [expr {$y_pu + 0.125}]
        cut pdiffc $x $height
    }
    cut ndiffc 0 $y_mid

    cut polycont $x_pad $y_pad_q
    cut polycont [expr {-$x_pad}] $y_pad_qb

    # Q: pull-down drain up to the M5 drain, across to the M4 and M6 gate
    cell locali [expr {-$x_cut - 0.085}] [expr {$y_mid - 0.165}] [expr {-$x_cut + 0.085}] [expr {$y_pu + 0.29}]
    cell locali [expr {-$x_cut - 0.085}] [expr {$y_pad_q - 0.165}] [expr {$x_pad + 0.085}] [expr {$y_pad_q + 0.165}]

    # QB tied to VDD: M4 drain, M6 drain and the M3 and M5 gate join the VDD
    # contacts, which leaves M6 with both ends on VDD as in the schematic
    cell locali [expr {$x_cut - 0.085}] [expr {$y_mid - 0.165}] [expr {$x_cut + 0.085}] $height
    cell locali [expr {-$x_pad - 0.085}] [expr {$y_pad_qb - 0.165}] [expr {$x_cut + 0.085}] [expr {$y_pad_qb + 0.165}]

    # VSS: substrate tap up to the pull-down sources
    cell locali -0.085 -0.165 0.085 [expr {$y_mid + 0.165}]

    # bitline and VDD contacts
    foreach x [list [expr {-$x_cut}] $x_cut] {
        cell locali [expr {$x - 0.085}] -0.17 [expr {$x + 0.085}] 0.17
    }
    cell locali [expr {-$x_cut - 0.165}] [expr {$height - 0.085}] [expr {$x_cut + 0.165}] [expr {$height + 0.085}]

    # VSS rail over the pull-downs, VDD rail on the shared edge
    cut  viali 0 $y_mid
    cell metal1 [expr {-$cx}] [expr {$y_mid - $rail / 2}] [expr {$x_vss + 0.13 - $cx}] [expr {$y_mid + $rail / 2}]
    foreach x [list [expr {-$x_cut}] 0 $x_cut] {
        cut viali $x $height
    }
    cell metal1 [expr {-$cx}] [expr {$height - $rail / 2}] [expr {$x_vdd + 0.13 - $cx}] [expr {$height + $rail / 2}]

    # bitline contacts up to metal2
    foreach x [list [expr {-$x_cut}] $x_cut] {
        cut  viali $x 0
        cell metal1 [expr {$x - 0.13}] -0.17 [expr {$x + 0.13}] 0.17
        cell via1   [expr {$x - 0.13}] -0.13 [expr {$x + 0.13}] 0.13
    }

    # RWL into its strap
    set y_mid_rwl [expr {$y_rwl + $access_l / 2}]
    set x_strap   [expr {$x_rwl - $cx}]
    cut  polycont $x_strap $y_mid_rwl
    cell locali   [expr {$x_strap - 0.085}] [expr {$y_mid_rwl - 0.17}] [expr {$x_strap + 0.085}] [expr {$y_mid_rwl + 0.17}]
    cut  viali    $x_strap $y_mid_rwl
    cell metal1   [expr {$x_strap - 0.13}] [expr {$y_mid_rwl - 0.17}] [expr {$x_strap + 0.13}] [expr {$y_mid_rwl + 0.17}]
    cell via1     [expr {$x_strap - 0.13}] [expr {$y_mid_rwl - 0.13}] [expr {$x_strap + 0.13}] [expr {$y_mid_rwl + 0.13}]

    # rails into their straps
    cell via1 [expr {$x_vss - 0.13 - $cx}] [expr {$y_mid - 0.13}] [expr {$x_vss + 0.13 - $cx}] [expr {$y_mid + 0.13}]
    cell via1 [expr {$x_vdd - 0.13 - $cx}] [expr {$height - 0.13}] [expr {$x_vdd + 0.13 - $cx}] [expr {$height + 0.13}]
}

# ------------------------------------------------------------------------------
# Column
# ------------------------------------------------------------------------------

# Diffusion, poly and wells of every row go down before any contact, because
# the shared bitline and VDD contacts lie on diffusion that both rows paint.
foreach stage {base wiring} {
    for {set row 0} {$row < $rows} {incr row} {
        set y0   [expr {$row * $height}]
        set flip [expr {$row % 2}]
        replica_cell $stage
    }
}

# bitlines and straps over the full height
set top [expr {$rows * $height}]
foreach x [list [expr {$cx - $x_cut}] [expr {$cx + $x_cut}] $x_rwl $x_vss $x_vdd] {
    rect metal2 [expr {$x - 0.13}] -0.17 [expr {$x + 0.13}] [expr {$top + 0.17}]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set x_rbl  [expr {$cx - $x_cut}]
set x_rblb [expr {$cx + $x_cut}]
pin RBL  metal2 [expr {$x_rbl - 0.13}]  -0.17 [expr {$x_rbl + 0.13}]  [expr {$top + 0.17}]
pin RBLB metal2 [expr {$x_rblb - 0.13}] -0.17 [expr {$x_rblb + 0.13}] [expr {$top + 0.17}]
pin RWL  metal2 [expr {$x_rwl - 0.13}]  -0.17 [expr {$x_rwl + 0.13}]  [expr {$top + 0.17}]
pin VDD  metal2 [expr {$x_vdd - 0.13}]  -0.17 [expr {$x_vdd + 0.13}]  [expr {$top + 0.17}]
pin VSS  metal2 [expr {$x_vss - 0.13}]  -0.17 [expr {$x_vss + 0.13}]  [expr {$top + 0.17}]

# ------------------------------------------------------------------------------
# Checks and output
# ------------------------------------------------------------------------------

puts "rt_replica_column: cell [format %.2f $pitch] x [format %.2f $height] um, $rows rows"
finish rt_replica_column
