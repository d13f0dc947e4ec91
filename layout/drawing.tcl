# ------------------------------------------------------------------------------
# drawing.tcl: shapes, cuts and ports shared by the cell scripts
# ------------------------------------------------------------------------------

# x of every shape is taken from origin, which a script may move
set origin 0.0

proc grid {value} {
    format %.3f [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    global origin
    box values [grid [expr {$origin + $x1}]]um [grid $y1]um \
               [grid [expr {$origin + $x2}]]um [grid $y2]um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    global origin
    box values [grid [expr {$origin + $x1}]]um [grid $y1]um \
               [grid [expr {$origin + $x2}]]um [grid $y2]um
    label $name c $layer
    port make
}

# poly contact with its poly and li pads, bottom of the cut at y
proc polycontact {x y} {
    rect poly     [expr {$x - 0.135}] [expr {$y - 0.08}] [expr {$x + 0.135}] [expr {$y + 0.25}]
    rect polycont [expr {$x - 0.085}] $y                 [expr {$x + 0.085}] [expr {$y + 0.17}]
    rect locali   [expr {$x - 0.085}] [expr {$y - 0.08}] [expr {$x + 0.085}] [expr {$y + 0.25}]
}

# li to metal1, bottom of the cut at y
proc mcon {x y} {
    rect viali    [expr {$x - 0.085}] $y                 [expr {$x + 0.085}] [expr {$y + 0.17}]
    rect metal1   [expr {$x - 0.115}] [expr {$y - 0.06}] [expr {$x + 0.115}] [expr {$y + 0.23}]
}

# metal1 to metal2, centred on x y
proc via {x y} {
    rect via1     [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1   [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2   [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# full DRC of the top cell, then the GDS
proc finish {cell} {
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    puts "DRC errors: [drc list count total]"
    puts [drc listall why]
    gds write $cell
    quit -noprompt
}
