# ------------------------------------------------------------------------------
# rt_precharge.tcl: bitline precharge and equalize cell
# ------------------------------------------------------------------------------

drc off
source [file join [file dirname [info script]] drawing.tcl]
cellname rename (UNNAMED) rt_precharge
load rt_precharge

# ------------------------------------------------------------------------------
# Well and tap
# ------------------------------------------------------------------------------

rect nwell      0.00  0.33  1.60  3.16
rect nsubdiff   0.18  2.64  1.42  2.98
foreach x {0.30 0.715 1.13} {
    rect nsubdiffcont $x 2.725 [expr {$x + 0.17}] 2.895
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# M1 and M2 share the VDD contact between their gates
rect pdiff      0.245 1.34  1.355 2.34
# M3 under them, its gate on the cell's centre line
rect pdiff      0.245 0.51  1.355 0.93

# gates joined by one bar, contacted under M3
rect poly       0.51  1.06  0.66  2.47
rect poly       0.94  1.06  1.09  2.47
rect poly       0.51  1.06  1.09  1.21
rect poly       0.725 0.02  0.875 1.21
rect poly       0.665 0.02  0.935 0.35
rect polycont   0.715 0.10  0.885 0.27

# diffusion contacts, BL left, VDD middle, BLB right
foreach x {0.285 0.715 1.145} {
    foreach y {1.415 1.755 2.095} {
        rect pdiffc $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
    }
}
foreach x {0.285 1.145} {
    rect pdiffc $x 0.635 [expr {$x + 0.17}] 0.805
}

# ------------------------------------------------------------------------------
# Local interconnect
# ------------------------------------------------------------------------------

rect locali     0.285 0.555 0.455 2.345
rect locali     1.145 0.555 1.315 2.345
rect locali     0.715 1.335 0.885 2.895
rect locali     0.22  2.725 1.38  2.895
rect locali     0.715 0.02  0.885 0.35

# ------------------------------------------------------------------------------
# Metal
# ------------------------------------------------------------------------------

# PCH_B and VDD rails run through the row of abutted cells
rect metal1     0.00  0.02  1.60  0.36
rect viali      0.715 0.10  0.885 0.27
rect metal1     0.00  2.64  1.60  2.98
foreach x {0.30 0.715 1.13} {
    rect viali $x 2.725 [expr {$x + 0.17}] 2.895
}

# bitlines run through the column on metal2
foreach x {0.24 1.10} {
    rect viali     [expr {$x + 0.045}] 1.755 [expr {$x + 0.215}] 1.925
    rect metal1    $x 1.64 [expr {$x + 0.26}] 2.04
    rect via1      $x 1.71 [expr {$x + 0.26}] 1.97
    rect metal2    $x 0.00 [expr {$x + 0.26}] 3.16
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

pin BL    metal2 0.24 0.00 0.50 3.16
pin BLB   metal2 1.10 0.00 1.36 3.16
pin PCH_B metal1 0.00 0.02 1.60 0.36
pin VDD   metal1 0.00 2.64 1.60 2.98

# ------------------------------------------------------------------------------
# Checks and output
# ------------------------------------------------------------------------------

finish rt_precharge
