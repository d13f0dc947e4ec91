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

rect nwell      0.00  0.33  1.60  4.74
rect nsubdiff   0.18  4.22  1.42  4.56
foreach x {0.30 0.715 1.13} {
    rect nsubdiffcont $x 4.305 [expr {$x + 0.17}] 4.475
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# M1 and M2 share the VDD contact between their gates
rect pdiff      0.245 2.92  1.355 3.92
# M3 under them, its gate on the cell's centre line
rect pdiff      0.245 0.51  1.355 2.51

# gates joined by one bar, contacted under M3
rect poly       0.51  2.64  0.66  4.05
rect poly       0.94  2.64  1.09  4.05
rect poly       0.51  2.64  1.09  2.79
rect poly       0.725 0.02  0.875 2.79
rect poly       0.665 0.02  0.935 0.35
rect polycont   0.715 0.10  0.885 0.27

# diffusion contacts, BL left, VDD middle, BLB right
foreach x {0.285 0.715 1.145} {
    foreach y {2.995 3.335 3.675} {
        rect pdiffc $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
    }
}
foreach x {0.285 1.145} {
    foreach y {0.575 0.915 1.255 1.595 1.935 2.275} {
        rect pdiffc $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
    }
}

# ------------------------------------------------------------------------------
# Local interconnect
# ------------------------------------------------------------------------------

rect locali     0.285 0.495 0.455 3.925
rect locali     1.145 0.495 1.315 3.925
rect locali     0.715 2.915 0.885 4.475
rect locali     0.22  4.305 1.38  4.475
rect locali     0.715 0.02  0.885 0.35

# ------------------------------------------------------------------------------
# Metal
# ------------------------------------------------------------------------------

# PCH_B and VDD rails run through the row of abutted cells
rect metal1     0.00  0.02  1.60  0.36
rect viali      0.715 0.10  0.885 0.27
rect metal1     0.00  4.22  1.60  4.56
foreach x {0.30 0.715 1.13} {
    rect viali $x 4.305 [expr {$x + 0.17}] 4.475
}

# bitlines run through the column on metal2
foreach x {0.24 1.10} {
    rect viali     [expr {$x + 0.045}] 3.335 [expr {$x + 0.215}] 3.505
    rect metal1    $x 3.22 [expr {$x + 0.26}] 3.62
    rect via1      $x 3.29 [expr {$x + 0.26}] 3.55
    rect metal2    $x 0.00 [expr {$x + 0.26}] 4.74
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

pin BL    metal2 0.24 0.00 0.50 4.74
pin BLB   metal2 1.10 0.00 1.36 4.74
pin PCH_B metal1 0.00 0.02 1.60 0.36
pin VDD   metal1 0.00 4.22 1.60 4.56

# ------------------------------------------------------------------------------
# Checks and output
# ------------------------------------------------------------------------------

finish rt_precharge
