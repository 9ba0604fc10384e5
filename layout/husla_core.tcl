# ============================================================================
# husla_core.tcl  drawn core with bitcell array and wordline drivers
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]

# ---------------------------------------------------------------- pitch
set cell_width  1.70
set cell_height 3.40

# A cell is created in memory first, so that no .mag file on disk adds to it.
proc new_cell {name} {
    cellname create $name
    load $name -silent
    box values 0 0 0 0
}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# contact column on a diffusion, 0.16 wide
proc contact {layer x y1 y2} {
    rect $layer $x $y1 [expr {$x + 0.16}] $y2
}

# via from metal1 up to metal2, 0.30 pads, cut centred on (x, y)
proc via1 {x y} {
    rect m1   [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# Magic moves a label off a layer that its own cell lacks. A patch of the
# layer is painted under each label.
proc tag {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.2um 0 0 0 c $layer
}

proc pin {name layer x1 y1 x2 y2} {
    tag $name $layer $x1 $y1 $x2 $y2
    port make
}

# row origin and a y inside the row, mirrored on odd rows
proc row_y {row y} {
    global cell_height
    if {$row % 2} {return [expr {($row + 1) * $cell_height - $y}]}
    return [expr {$row * $cell_height + $y}]
}

proc place {cell x row} {
    set y [row_y $row 0]
    box values ${x}um ${y}um ${x}um ${y}um
    if {$row % 2} {
        getcell $cell v child 0 0
    } else {
        getcell $cell child 0 0
    }
}

# ============================================================================
# Bitcell
# ============================================================================
# Rows are mirrored about y 0 (VSS) and y 3.40 (VDD). The tie strips, the
# well and the bitline shields are drawn across the cell edges and overlap
# their neighbours exactly.

proc draw_bitcell {} {
    new_cell husla_bitcell

    # substrate tie and VSS rail
    rect psd    0    -0.15 1.70  0.15
    rect psc    0.77 -0.08 0.93  0.08
    rect m1    -0.15 -0.15 1.85  0.15

    # access devices, wordline on poly
    rect ndiff  0.11  0.36 0.41  1.19
    rect ndiff  1.29  0.36 1.59  1.19
    rect poly   0     0.70 1.70  0.83
    rect nmos   0.11  0.70 0.41  0.83
    rect nmos   1.29  0.70 1.59  0.83

    # bitlines and shields
    # A VSS shield on Metal2 runs along each cell edge. Without it the
    # extracted coupling from a bitline to the next column's was 9 fF of its
    # 15 fF.
    foreach x {0.18 1.36} {
        rect ndiffc $x 0.43 [expr {$x + 0.16}] 0.59
    }
    rect m1     0.11  0.36 0.56  0.70
    rect via1   0.32  0.43 0.52  0.63
    rect m2     0.32  0    0.52  3.40
    rect m1     1.14  0.36 1.59  0.70
    rect via1   1.18  0.43 1.38  0.63
    rect m2     1.18  0    1.38  3.40
    foreach x {-0.10 1.60} {
        rect m2   $x -0.15 [expr {$x + 0.20}] 3.55
        rect via1 $x -0.10 [expr {$x + 0.20}] 0.10
    }

    # pull-down strip
    rect ndiff  0.11  1.19 1.59  1.79
    rect nmos   0.50  1.19 0.63  1.79
    rect nmos   1.07  1.19 1.20  1.79
    foreach x {0.18 0.77 1.36} {
        rect ndiffc $x 1.41 [expr {$x + 0.16}] 1.57
    }
    rect m1     0.77  0     0.93  1.62

    # inverter gates, 0.13 over the pull-down and 0.15 over the pull-up
    rect poly   0.50  1.01 0.63  2.20
    rect poly   0.48  2.20 0.63  3.10
    rect poly   1.07  1.01 1.20  2.20
    rect poly   1.07  2.20 1.22  3.10

    # cross-coupling
    rect poly   0.50  1.86 0.80  2.16
    rect polyc  0.57  1.93 0.73  2.09
    rect m1     0.52  1.93 1.52  2.09
    rect poly   0.90  2.32 1.20  2.62
    rect polyc  0.97  2.39 1.13  2.55
    rect m1     0.18  2.39 1.18  2.55
    rect m1     0.18  1.36 0.34  2.97
    rect m1     1.36  1.36 1.52  2.97

    # pull-up strip, narrow under the gates
    rect nwell -0.25  2.20 1.95  3.80
    rect pdiff  0.11  2.765 1.59 2.915
    foreach x {0.11 0.70 1.29} {
        rect pdiff  $x 2.69 [expr {$x + 0.30}] 2.99
        rect pdiffc [expr {$x + 0.07}] 2.76 [expr {$x + 0.23}] 2.92
    }
    rect pmos   0.48  2.765 0.63 2.915
    rect pmos   1.07  2.765 1.22 2.915
    rect m1     0.72  2.76  0.98 3.40

    # well tie and VDD rail
    rect nsd    0     3.25 1.70  3.55
    rect nsc    0.77  3.32 0.93  3.48
    rect m1     0     3.25 1.70  3.55
}

# ============================================================================
# Wordline driver
# ============================================================================
# One row of the driver column, mirrored like the array rows. The select
# logic keeps 0.25 between gates and diffusion contacts, which leaves room
# for a gate pad beside every Metal1 strap. The VCL well stands 1.8 from the
# VDD wells on both sides (NW.b1).

proc draw_wl_driver {} {
    new_cell husla_wl_driver

    # rails and ties
    rect m1     0     -0.15 18.80 0.15
    rect m1     0      3.25 18.80 3.55
    rect psd    0     -0.15 12.76 0.15
    rect psd    16.94 -0.15 18.80 0.15
    for {set x 0.42} {$x < 18.7} {set x [expr {$x + 1.0}]} {
        if {$x < 12.5 || $x > 17.0} {rect psc $x -0.08 [expr {$x + 0.16}] 0.08}
    }
    rect m2     0.20  -0.15 1.20  3.55
    rect via1   0.25  -0.10 1.15  0.10
    rect m2     1.50  -0.15 2.50  3.55
    rect via1   1.55   3.30 2.45  3.50
    rect m3     2.80  -0.15 3.10  3.55
    rect m3     3.40  -0.15 3.70  3.55

    # select logic well
    rect nwell  3.65   1.70 11.16 3.80
    rect nsd    3.89   3.25 10.92 3.55
    for {set x 4.22} {$x < 10.8} {set x [expr {$x + 1.0}]} {
        rect nsc $x 3.32 [expr {$x + 0.16}] 3.48
    }

    # inverter, RS_N to SEL
    rect ndiff  4.00  0.88 5.09 1.28
    rect pdiff  4.00  2.12 5.09 2.92
    rect poly   4.48  0.70 4.61 3.10
    rect nmos   4.48  0.88 4.61 1.28
    rect pmos   4.48  2.12 4.61 2.92
    contact ndiffc 4.07 0.95 1.21
    contact pdiffc 4.07 2.19 2.85
    contact ndiffc 4.86 0.95 1.21
    contact pdiffc 4.86 2.19 2.85
    rect m1     4.02  0.95 4.28 1.21
    rect m1     4.07  0    4.23 0.95
    rect m1     4.02  2.19 4.28 2.85
    rect m1     4.07  2.85 4.23 3.40
    rect poly   4.395 1.35 4.695 1.65
    rect polyc  4.465 1.42 4.625 1.58
    rect m1     0     1.42 4.675 1.58
    rect m1     4.86  0.90 5.02 2.90
    via1        4.94  1.01
    rect m1     4.86  1.82 5.975 1.98

    # NAND gates, SEL RD to PUR_N and WR SEL to PUW_N
    rect ndiff  5.30  0.48 8.76 1.28
    rect pdiff  5.30  2.12 8.76 2.52
    foreach x {5.78 6.57 7.36 8.15} {
        rect poly [expr {$x}] 0.30 [expr {$x + 0.13}] 2.70
        rect nmos [expr {$x}] 0.48 [expr {$x + 0.13}] 1.28
        rect pmos [expr {$x}] 2.12 [expr {$x + 0.13}] 2.52
    }
    foreach x {5.37 6.95 8.53} {
        contact ndiffc $x 0.55 1.21
        contact pdiffc $x 2.19 2.45
    }
    foreach x {6.16 7.74} {
        contact pdiffc $x 2.19 2.45
    }

    # NAND straps: VSS, VDD, PUR_N and PUW_N
    rect m1     6.90  0.55 7.16 1.21
    rect m1     6.95  0    7.11 0.55
    foreach x {5.37 6.95 8.53} {
        rect m1 [expr {$x - 0.05}] 2.19 [expr {$x + 0.21}] 2.45
        rect m1 $x 2.45 [expr {$x + 0.16}] 3.40
    }
    rect m1     5.37  0.50 5.53 1.58
    rect m1     6.11  2.19 6.37 2.45
    rect m1     6.16  1.42 6.32 2.19
    rect m1     5.37  1.42 6.32 1.58
    rect m1     8.53  0.50 8.69 1.58
    rect m1     7.69  2.19 7.95 2.45
    rect m1     7.74  1.42 7.90 2.19
    rect m1     7.74  1.42 11.26 1.58

    # NAND gate contacts: SEL below, RD WR SEL above the p diffusion
    rect poly   5.695 1.75 5.995 2.05
    rect polyc  5.765 1.82 5.925 1.98
    foreach {x pad} {6.50 6.42 7.43 7.36 8.10 8.02} {
        rect poly  [expr {$x - 0.07}] 2.63 [expr {$x + 0.23}] 2.93
        rect polyc $x 2.70 [expr {$x + 0.16}] 2.86
        rect m1    $pad 2.63 [expr {$pad + 0.30}] 2.93
    }

    # write pull-up, two fingers of 0.75
    rect pdiff  8.97  2.12 10.85 2.87
    foreach x {9.45 10.24} {
        rect poly [expr {$x}] 1.35 [expr {$x + 0.13}] 3.05
        rect pmos [expr {$x}] 2.12 [expr {$x + 0.13}] 2.87
        rect poly [expr {$x - 0.085}] 1.35 [expr {$x + 0.215}] 1.65
        rect polyc [expr {$x - 0.015}] 1.42 [expr {$x + 0.145}] 1.58
    }
    foreach x {9.04 9.83 10.62} {
        contact pdiffc $x 2.19 2.80
    }
    foreach x {9.04 10.62} {
        rect m1 [expr {$x - 0.05}] 2.19 [expr {$x + 0.21}] 2.80
        rect m1 $x 2.80 [expr {$x + 0.16}] 3.40
    }
    rect m1     9.76  2.19 10.06 2.80

    # pull-down stack, PUW_N at the VSS end
    rect ndiff  11.55 0.48 12.67 2.48
    foreach x {11.89 12.20} {
        rect poly [expr {$x}] 0.30 [expr {$x + 0.13}] 2.85
        rect nmos [expr {$x}] 0.48 [expr {$x + 0.13}] 2.48
    }
    contact ndiffc 11.62 0.55 2.20
    contact ndiffc 12.44 0.55 2.20
    rect m1     11.62 0    11.78 2.25
    rect m1     12.44 0.50 12.60 2.25
    rect poly   11.72 2.55 12.02 2.85
    rect polyc  11.79 2.62 11.95 2.78
    rect m1     11.10 1.42 11.26 2.78
    rect m1     11.10 2.62 12.00 2.78
    rect poly   12.26 2.55 12.56 2.85
    rect polyc  12.33 2.62 12.49 2.78

    # read pull-up in the VCL well, two fingers of 2.5 with horizontal gates
    # The well tie keeps 0.33 from the gates, because Magic trims pSD at the
    # tie and pSD.i needs 0.30 around a PMOS gate.
    rect nwell  13.00 -0.40 16.70 3.80
    rect nsd    13.24 -0.15 13.54 3.55
    rect nsc    13.31  0.67 13.47 0.83
    rect nsc    13.31  1.69 13.47 1.85
    rect pdiff  13.87  0.60 16.37 1.92
    foreach y {0.94 1.45} {
        rect poly 13.69 $y 16.90 [expr {$y + 0.13}]
        rect pmos 13.87 $y 16.37 [expr {$y + 0.13}]
    }
    rect poly   16.60 0.60 16.90 1.58
    rect polyc  16.67 0.67 16.83 0.83
    foreach y {0.67 1.18 1.69} {
        rect pdiffc 13.94 $y 16.30 [expr {$y + 0.16}]
    }
    rect m1     13.24 0.67 16.35 0.83
    rect m1     13.24 1.69 16.35 1.85
    rect m1     13.24 0.67 13.54 1.85
    rect m1     13.89 1.18 17.51 1.34

    # wordline onto the array's poly
    rect poly   17.23 1.11 17.53 1.41
    rect polyc  17.30 1.18 17.46 1.34
    rect poly   17.23 0.70 17.53 1.11
    rect poly   17.23 0.70 18.80 0.83

    # RD, WR and SEL to their gates on Metal2
    via2        2.95  3.10
    rect m2     2.80  3.00 6.65 3.20
    rect m2     6.45  2.63 6.65 3.20
    via1        6.55  2.78
    via2        3.55  2.12
    rect m2     3.40  2.02 7.61 2.22
    rect m2     7.41  2.02 7.61 2.93
    via1        7.51  2.78
    rect m2     4.79  0.91 8.27 1.11
    rect m2     8.07  0.91 8.27 2.93
    via1        8.17  2.78

    # PUR_N on Metal3 to the stack and the read pull-up
    rect m1     5.75  1.37 6.32 1.63
    rect via1   5.80  1.40 6.00 1.60
    rect m2     5.75  1.33 6.05 1.81
    via2        5.90  1.50
    rect m3     5.75  1.40 12.51 1.60
    via1        12.41 2.70
    rect m2     12.26 2.45 12.56 2.93
    rect m3     12.26 2.45 12.56 2.93
    via2        12.41 2.70
    rect m3     12.31 1.40 12.51 2.80
    rect m3     12.31 2.60 16.85 2.80
    rect m3     16.65 0.65 16.85 2.80
    via1        16.75 0.75
    rect m2     16.60 0.45 16.90 0.93
    rect m3     16.60 0.45 16.90 0.93
    via2        16.75 0.75

    # wordline on Metal2 from the write pull-up and the stack
    via1        9.91  2.50
    rect m2     9.81  1.16 10.01 2.65
    rect m2     9.81  1.16 14.65 1.36
    via1        12.52 1.26
    via1        14.50 1.26

    # VCL up to the Metal4 rail
    via1        13.39 1.72
    rect m2     13.24 1.57 13.54 2.05
    via2        13.39 1.72
    rect m3     13.24 1.57 13.54 2.05
    rect via3   13.29 1.62 13.49 1.82
    rect m4     13.14 -0.15 13.64 3.55
}

# ============================================================================
# Array
# ============================================================================
# The wordline poly runs through the row and ends past the last column on
# a stub of its own.

proc draw_array {} {
    global cell_width
    new_cell husla_array
    for {set row 0} {$row < 16} {incr row} {
        for {set column 0} {$column < 16} {incr column} {
            place husla_bitcell [expr {$column * $cell_width}] $row
        }
        lassign [lsort -real [list [row_y $row 0.70] [row_y $row 0.83]]] y1 y2
        rect poly [expr {16 * $cell_width}] $y1 [expr {16 * $cell_width + 0.10}] $y2
    }
}

# ============================================================================
# Wordline supply: clamps, bleed and replica
# ============================================================================
# Each contact and gate sends a Metal1 stub up into the channel above its
# row, where every net of the row has a Metal2 track. Nets that leave a row
# run on Metal3 columns.

namespace eval supply {
    variable pitch   0.44
    variable track   0.44
    variable wide    {VDD 1.0 VSS 1.0 VCL 1.0 VCLR 1.0 IREF 0.3}
    variable ports   {VCL VREP TRIM0 TRIM1 TRIM2 RDE WLEN BST IREF VDD VSS}
    variable apart   {VCL VCLR}
    variable held    {DWL 17.82}
    variable fingers {3 1 2 3 5 8 12 20}
    variable broad   2
    variable dummies 18
}

# ---------------------------------------------------------------- painting

proc supply::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc supply::rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc supply::via1 {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc supply::via2 {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    rect m3 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
}

proc supply::via3 {x y} {
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

proc supply::via4 {x y} {
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m4 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect m5 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

# ---------------------------------------------------------------- devices

# Gate centre to contact centre, rounded up to the stub pitch
proc supply::offset {length} {
    variable pitch
    return [expr {ceil(($length / 2.0 + 0.19) / $pitch - 1e-6) * $pitch}]
}

# Chain of gates on one diffusion, nets alternating contact and gate
# A tied chain (one net on the contacts, one on the gates) joins its contacts
# by a Metal1 rail below and its gates by a poly bar above, and sends up one
# stub of each, which keeps the dummy wordline light. A joined chain carries
# its bar on to the chain before it and sends up no gate stub.
proc supply::chain {type width length nets x0 y0 {tied 0}} {
    variable pitch
    set step [offset $length]
    set half [expr {$length / 2.0}]
    set pad  [expr {max($half, 0.15)}]
    set top  [expr {$y0 + $width}]
    set last [expr {$x0 + ([llength $nets] - 1) * $step}]
    rect ${type}diff [expr {$x0 - 0.15}] $y0 [expr {$last + 0.15}] $top
    if {$tied ne "0"} {
        rect m1 [expr {$x0 - 0.105}] [expr {$y0 - 0.55}] [expr {$last + 0.105}] [expr {$y0 - 0.35}]
        set left [expr {$tied eq "joined" ? $x0 - 2 * $pitch - $step : $x0 + $step - $pad}]
        rect poly $left [expr {$top + 0.07}] [expr {$last - $step + $pad}] [expr {$top + 0.37}]
        variable bar [list [expr {$last - $step}] $top]
    }
    set stubs {}
    set index 0
    foreach net $nets {
        set x [expr {$x0 + $index * $step}]
        set first [expr {$index == 0 || ($index == 1 && $tied ne "joined") || $tied eq "0"}]
        if {$index % 2 == 0} {
            rect ${type}dc [expr {$x - 0.08}] [expr {$y0 + 0.07}] [expr {$x + 0.08}] [expr {$top - 0.07}]
            if {$first} {
                lappend stubs [list $x $net [expr {$y0 + 0.02}]]
            }
            if {$tied ne "0"} {
                rect m1 [expr {$x - 0.105}] [expr {$y0 - 0.55}] [expr {$x + 0.105}] [expr {$top - 0.02}]
            }
        } else {
            rect poly [expr {$x - $half}] [expr {$y0 - 0.18}] [expr {$x + $half}] [expr {$top + 0.07}]
            rect poly [expr {$x - $pad}] [expr {$top + 0.07}] [expr {$x + $pad}] [expr {$top + 0.37}]
            rect ${type}fet [expr {$x - $half}] $y0 [expr {$x + $half}] $top
            if {$first} {
                rect pc [expr {$x - 0.08}] [expr {$top + 0.14}] [expr {$x + 0.08}] [expr {$top + 0.30}]
                lappend stubs [list $x $net [expr {$top + 0.09}]]
            }
        }
        incr index
    }
    return [list $stubs [expr {$last + $step}]]
}

proc supply::tap {type net x y0} {
    set kind [expr {$type eq "p" ? "ntap" : "ptap"}]
    rect $kind [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] [expr {$y0 + 1.0}]
    rect ${kind}c [expr {$x - 0.08}] [expr {$y0 + 0.07}] [expr {$x + 0.08}] [expr {$y0 + 0.93}]
    return [list [list [list $x $net [expr {$y0 + 0.02}]]] $x]
}

# ---------------------------------------------------------------- rows

# Row of chains {w l nets}, taps {tap net}, n-well breaks {well} and room
# for a lying resistor piece up to x {lying x}
proc supply::row {type items y0} {
    variable pitch
    set x [expr {2 * $pitch}]
    set stubs {}
    set top [expr {$y0 + 1.37}]
    set wellx $x
    set wells {}
    foreach item $items {
        switch [lindex $item 0] {
            tap {
                lassign [tap $type [lindex $item 1] $x $y0] more right
            }
            well {
                lappend wells [list $wellx [expr {$x - 2 * $pitch}]]
                set x [expr {$x + 6 * $pitch}]
                set wellx $x
                continue
            }
            lying {
                variable room [list $x [lindex $item 1]]
                set x [lindex $item 1]
                continue
            }
            default {
                lassign $item width length nets tied
                lassign [chain $type $width $length $nets $x $y0 [expr {$tied eq "" ? 0 : $tied}]] more right
                set top [expr {max($top, $y0 + $width + 0.37)}]
                set right [expr {$right - [offset $length]}]
            }
        }
        set stubs [concat $stubs $more]
        set x [expr {$right + 2 * $pitch}]
    }
    lappend wells [list $wellx [expr {$x - 2 * $pitch}]]
    # Wells are kept 2.5 um tall. Magic writes nBuLay under every tapped well,
    # and a narrower well reads back from the GDS as the base of a pnp.
    if {$type eq "p"} {
        foreach well $wells {
            lassign $well left right
            set ceiling [expr {max($top + 0.1, $y0 + 1.9)}]
            rect nwell [expr {$left - 0.6}] [expr {$y0 - 0.6}] [expr {$right + 0.6}] $ceiling
        }
    }
    return [list $stubs $top [expr {$x - 2 * $pitch}]]
}

# ---------------------------------------------------------------- channels

# Left-edge packing of a row's nets onto Metal2 tracks
proc supply::channel {stubs columns y0} {
    variable track
    set spans [dict create]
    foreach stub $stubs {
        lassign $stub x net
        if {[dict exists $columns $net]} {
            set column [lindex [dict get $columns $net] 0]
            dict lappend spans $net $column
        }
        dict lappend spans $net $x
    }
    set order {}
    dict for {net xs} $spans {
        set left  [tcl::mathfunc::min {*}$xs]
        set right [tcl::mathfunc::max {*}$xs]
        if {$right - $left < 0.5} {set right [expr {$left + 0.5}]}
        lappend order [list $left $right $net]
    }
    set ends {}
    set rows [dict create]
    foreach span [lsort -real -index 0 $order] {
        lassign $span left right net
        set slot 0
        while {$slot < [llength $ends] && [lindex $ends $slot] + 0.6 > $left} {incr slot}
        if {$slot == [llength $ends]} {lappend ends $right} else {lset ends $slot $right}
        set y [expr {$y0 + $slot * $track}]
        dict set rows $net $y
        rect m2 [expr {$left - 0.15}] [expr {$y - 0.1}] [expr {$right + 0.15}] [expr {$y + 0.1}]
    }
    foreach stub $stubs {
        lassign $stub x net bottom
        set y [dict get $rows $net]
        rect m1 [expr {$x - 0.105}] $bottom [expr {$x + 0.105}] [expr {$y + 0.15}]
        via1 $x $y
    }
    return [list $rows [expr {$y0 + ([llength $ends] - 1) * $track + 0.1}]]
}

# Metal3 columns, half a pitch off the stubs, near each net's mean
# The two clamp outputs are kept 2 um apart, because side by side over the
# cell height they coupled 19 fF from VCL into the replica. The dummy
# wordline column is held where the full row of dummy gates put it, so the
# port columns beside it keep their places.
proc supply::columns {netrows width} {
    variable pitch
    variable wide
    variable ports
    variable apart
    variable held
    set taken {}
    set columns [dict create]
    set sums [dict create]
    foreach {net rows} $netrows {
        set count [llength [lsort -unique [dict keys $rows]]]
        if {$count < 2 && $net ni $ports} continue
        set xs {}
        dict for {row list} $rows {set xs [concat $xs $list]}
        dict set sums $net [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
    }
    dict for {net x} $held {dict set sums $net $x}
    set limit [expr {int($width / $pitch) - 1}]
    foreach net [lsort [dict keys $sums]] {
        set half [expr {[dict exists $wide $net] ? [dict get $wide $net] / 2.0 : 0.1}]
        set want [expr {int(round([dict get $sums $net] / $pitch - 0.5))}]
        set found -1
        for {set step 0} {$step < 2 * $limit && $found < 0} {incr step} {
            set slot [expr {$want + ($step % 2 ? -1 : 1) * (($step + 1) / 2)}]
            if {$slot < 1 || $slot > $limit - 1} continue
            set x [expr {($slot + 0.5) * $pitch}]
            set found $slot
            foreach {other size name} $taken {
                set space [expr {max($size, $half) > 0.15 ? 0.25 : 0.2}]
                if {$net in $apart && $name in $apart} {set space 2.0}
                if {abs($other - $x) - $size - $half < $space} {set found -1}
            }
        }
        if {$found < 0} {error "no column left for $net"}
        set x [expr {($found + 0.5) * $pitch}]
        lappend taken $x $half $net
        dict set columns $net [list $x $half]
    }
    return $columns
}

# ---------------------------------------------------------------- sub-blocks

# Clamp fingers, interleaved two of each clamp at a time
proc supply::interleave {gates} {
    set nets {VDD}
    foreach {one two} $gates {lappend nets M.$one VCL M.$two VDD R.$one VCLR R.$two VDD}
    return $nets
}

# Clamp segments, two chains to a row
# The smallest segments, as many as broad, have 1.5 um fingers in a chain of
# their own ahead of the first row. The 1 um fingers fill the given number
# of chains, shorter in the first row so that both rows end level.
proc supply::segments {chains} {
    variable fingers
    variable broad
    set wide {}
    set narrow {}
    foreach count $fingers gate {GC G1 G2 G3 G4 G5 G6 G7} index {0 1 2 3 4 5 6 7} {
        for {set k 0} {$k < $count} {incr k} {
            if {$index < $broad} {lappend wide $gate} else {lappend narrow $gate}
        }
    }
    set ahead [expr {[llength $wide] / 2}]
    set total [expr {[llength $narrow] / 2 + $ahead}]
    set items [list {tap VDD} [list 1.5 0.5 [interleave $wide]] {tap VDD}]
    set result {}
    set start 0
    for {set chain 0} {$chain < $chains} {incr chain} {
        set end [expr {$total * ($chain + 1) / $chains - $ahead}]
        set gates [lrange $narrow [expr {2 * $start}] [expr {2 * $end - 1}]]
        lappend items [list 1.0 0.5 [interleave $gates]] {tap VDD}
        set start $end
        if {$chain % 2 == 1} {
            lappend result [list p $items]
            set items {{tap VDD}}
        }
    }
    return $result
}

# Bleed mirrors and the IREF diode, centred, with grounded dummies
proc supply::bleed {} {
    set items {{tap VSS} {2.0 2.0 {VSS VSS VSS}}}
    foreach side {M R D R M} {
        set drain [expr {$side eq "D" ? "IREF" : "$side.NB"}]
        lappend items [list 2.0 2.0 [list $drain IREF VSS]]
    }
    lappend items {2.0 2.0 {VSS VSS VSS}} {tap VSS}
    return [list n $items]
}

# Boost mirrors of both clamps, interleaved, with a tap between two chains
proc supply::boost {} {
    set items {{tap VSS}}
    foreach sides {{M R} {R M}} {
        set nets {VSS}
        foreach side $sides {lappend nets IREF $side.NS IREF VSS}
        lappend items [list 2.4 1.0 $nets] {tap VSS}
    }
    return [list n $items]
}

# Read enable, thermometer decode and gate switches of one clamp
proc supply::logic {p vcl} {
    set n [list {tap VSS} \
        [list 0.6 0.13 [list $p.RDEN RDE VSS]] \
        [list 0.3 0.13 [list VSS TRIM0 $p.TN0 TRIM1 VSS TRIM2 $p.TN0]] \
        [list 0.3 0.13 [list $p.TN1 TRIM1 VSS TRIM2 $p.TN1]] \
        [list 0.3 0.13 [list $p.TN2 TRIM2 VSS TRIM2 $p.TN3]] \
        [list 0.6 0.13 [list VSS TRIM1 $p.N2B TRIM0 $p.TN2]] \
        [list 0.6 0.13 [list $p.TN4 TRIM1 $p.N4A TRIM2 VSS]] \
        [list 0.6 0.13 [list $p.N4A TRIM0 $p.TN4]] \
        {tap VSS} \
        [list 0.6 0.13 [list VSS TRIM2 $p.N5A TRIM1 $p.TN5]] \
        [list 0.9 0.13 [list VSS TRIM2 $p.N6A TRIM1 $p.N6B TRIM0 $p.TN6]] \
        [list 0.3 0.13 [list $p.TP0 $p.TN0 VSS $p.TN1 $p.TP1]] \
        [list 0.3 0.13 [list $p.TP2 $p.TN2 VSS $p.TN3 $p.TP3]] \
        [list 0.3 0.13 [list $p.TP4 $p.TN4 VSS $p.TN5 $p.TP5]] \
        [list 0.3 0.13 [list $p.TP6 $p.TN6 VSS]] \
        [list 1.0 0.13 [list $vcl RDE $p.NB]] \
        [list 1.0 0.13 [list $p.NS BST $vcl BST $p.NS]] \
        {tap VSS}]
    set decode [list {tap VDD} \
        [list 1.0 0.13 [list $p.RDEN RDE VDD]] \
        [list 0.6 0.13 [list VDD TRIM0 $p.P0A TRIM1 $p.P0B TRIM2 $p.TN0]] \
        [list 0.6 0.13 [list VDD TRIM1 $p.P1A TRIM2 $p.TN1]] \
        [list 0.6 0.13 [list VDD TRIM2 $p.P2A TRIM1 $p.TN2 TRIM0 $p.P2A]] \
        {tap VDD} \
        [list 0.3 0.13 [list $p.TN3 TRIM2 VDD TRIM2 $p.TN4]] \
        [list 0.6 0.13 [list VDD TRIM1 $p.P4B TRIM0 $p.TN4]] \
        [list 0.3 0.13 [list $p.TN5 TRIM2 VDD TRIM1 $p.TN5]] \
        [list 0.3 0.13 [list $p.TN6 TRIM2 VDD TRIM1 $p.TN6 TRIM0 VDD]] \
        {tap VDD} \
        [list 0.6 0.13 [list $p.TP0 $p.TN0 VDD $p.TN1 $p.TP1]] \
        [list 0.6 0.13 [list $p.TP2 $p.TN2 VDD $p.TN3 $p.TP3]] \
        [list 0.6 0.13 [list $p.TP4 $p.TN4 VDD $p.TN5 $p.TP5]] \
        [list 0.6 0.13 [list $p.TP6 $p.TN6 VDD]] \
        {tap VDD}]
    # The gate pass stands last, in an n-well of its own on the gate line.
    set switch [list {tap VDD} \
        [list 1.0 0.13 [list $p.GC RDE VDD]] \
        [list 1.0 0.13 [list $p.G1 $p.TN0 $p.GC $p.TN1 $p.G2]] \
        [list 1.0 0.13 [list $p.G3 $p.TN2 $p.GC $p.TN3 $p.G4]] \
        [list 2.0 0.13 [list $p.G5 $p.TN4 $p.GC $p.TN5 $p.G6]] \
        [list 2.0 0.13 [list $p.G7 $p.TN6 $p.GC]] \
        [list 0.3 0.13 [list $p.G1 $p.TP0 VDD $p.TP1 $p.G2]] \
        [list 0.3 0.13 [list $p.G3 $p.TP2 VDD $p.TP3 $p.G4]] \
        [list 0.3 0.13 [list $p.G5 $p.TP4 VDD $p.TP5 $p.G6]] \
        [list 0.3 0.13 [list $p.G7 $p.TP6 VDD]] \
        {tap VDD} \
        {well} \
        [list tap $p.GC] \
        [list 2.0 0.13 [list $vcl $p.RDEN $p.GC $p.RDEN $vcl $p.RDEN $p.GC $p.RDEN $vcl]] \
        [list tap $p.GC]]
    return [list [list n $n] [list p $decode] [list p $switch]]
}

# Replica select NAND, its driver copy, the dummy read pull-ups and the
# dummy wordline gates. The pull-ups sit in their own n-well on VCLR.
# There are fewer dummy gates than a row's 32, because the replica driver's
# wiring is heavier than a real driver's and the two loads are matched in
# total. The first piece of the test pin resistor lies in the spare length
# of the row, with its dummy wordline end at the last gate. The row keeps
# the length it had with 32 gates, so the resistor column and VREP stay put.
proc supply::replica {} {
    variable dummies
    set low  {VSS DWL}
    set high {VDD DWL}
    for {set k 1} {$k < $dummies / 2} {incr k} {
        lappend low VSS DWL
        lappend high VDD DWL
    }
    lappend low VSS
    lappend high VDD
    set n [list {tap VSS} \
        {0.8 0.13 {RSR_N WLEN VS RDE VSS}} \
        {0.4 0.13 {SEL RSR_N VSS}} \
        {0.8 0.13 {PUR_N SEL VR RDE VSS}} \
        {0.8 0.13 {PUW_N SEL VW VSS VSS}} \
        {2.0 0.13 {DWL PUR_N PD PUW_N VSS}} \
        {tap VSS} \
        [list 0.3 0.13 $low tied] \
        [list 0.3 0.13 $high joined] \
        {lying 45.76} \
        {tap VSS}]
    set p [list {tap VDD} \
        {0.4 0.13 {VDD WLEN RSR_N RDE VDD}} \
        {0.8 0.13 {SEL RSR_N VDD}} \
        {0.4 0.13 {VDD SEL PUR_N RDE VDD}} \
        {0.4 0.13 {VDD SEL PUW_N VSS VDD}} \
        {1.5 0.13 {DWL PUW_N VDD}} \
        {tap VDD} \
        {well} \
        {tap VCLR} \
        {2.5 0.13 {DWL PUR_N VCLR PUR_N DWL}} \
        {tap VCLR}]
    foreach drains {8 7} {
        set nets {VCLR}
        for {set k 0} {$k < $drains} {incr k} {lappend nets VDD VSS VDD VCLR}
        lappend p [list 2.5 0.13 $nets] {tap VCLR}
    }
    return [list [list n $n] [list p $p]]
}

# Place a kit device with its lower-left corner at x y
proc supply::device {name instance x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$name $instance {*}$args
    select cell $instance
    box values {*}[select bbox]
    move to [snap $x]um [snap $y]um
    select clear
}

# Place a kit device turned a quarter clockwise, its outline's lower-left at x y
proc supply::turned {name instance x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$name $instance {*}$args
    select cell $instance
    clockwise 90
    box values {*}[select bbox]
    move to [snap $x]um [snap $y]um
    select clear
}

# Test pin resistor
# The 150 um body is split into straight pieces in series, which LVS merges.
# The first piece lies in the replica row, and the rest stand beside the
# logic rows with both ends at the top.
proc supply::resistor {x0 floor ceiling columnsvar reachvar} {
    upvar $columnsvar columns $reachvar reach
    variable bar
    variable room
    lassign $room left right
    lassign $bar gate top
    set far [expr {$right - 0.9}]
    set first [expr {floor(($far - $left - 1.22) / 0.04) * 0.04}]
    set count [expr {2 * int(ceil(150.0 / (2.0 * ($ceiling - $floor - 0.86))))}]
    set length [expr {(150.0 - $first) / $count}]
    set bottom [expr {$ceiling - ($length + 0.86)}]
    set upper [expr {$ceiling - 0.19}]
    set lower [expr {$bottom + 0.19}]

    # lying piece across the room the row left
    # Magic's outline of the device is its poly, and pSD reaches 0.18 past it.
    set near [expr {$far - 0.18 - ($first + 0.86)}]
    set middle [expr {$top + 0.33}]
    turned rhigh resistorlying $near [expr {$middle - 0.25}] w 0.5 l $first bar 0 guard 0 doports 0

    # standing pieces
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$x0 + 1.8 * $k}]
        device rhigh resistor$k $x $bottom w 0.5 l $length bar 0 guard 0 doports 0
        if {$k > 0} {
            set y [expr {$k % 2 ? $lower : $upper}]
            rect m2 [expr {$x - 1.8 + 0.07}] [expr {$y - 0.185}] [expr {$x + 0.43}] [expr {$y + 0.185}]
        }
    }

    # dummy wordline end on Metal1 from the last dummy gate
    set pad [expr {$near + 0.19}]
    rect pc [expr {$gate - 0.08}] [expr {$top + 0.14}] [expr {$gate + 0.08}] [expr {$top + 0.30}]
    rect m1 [expr {$gate - 0.105}] [expr {$top + 0.09}] [expr {$gate + 0.105}] [expr {$top + 0.46}]
    rect m1 [expr {$gate - 0.105}] [expr {$top + 0.20}] $pad [expr {$top + 0.46}]
    rect m2 [expr {$pad - 0.25}] [expr {$middle - 0.185}] [expr {$pad + 0.25}] [expr {$middle + 0.185}]

    # lying piece to the first standing piece on Metal3, pin end straight up
    set turn [expr {$far - 0.37}]
    set start [expr {$x0 + 0.25}]
    rect m2 [expr {$turn - 0.25}] [expr {$middle - 0.185}] [expr {$turn + 0.25}] [expr {$middle + 0.185}]
    via2 $turn $middle
    rect m3 [expr {$turn - 0.1}] $middle [expr {$turn + 0.1}] [expr {$upper + 0.1}]
    rect m3 [expr {$turn - 0.1}] [expr {$upper - 0.1}] $start [expr {$upper + 0.1}]
    rect m2 [expr {$start - 0.25}] [expr {$upper - 0.185}] [expr {$start + 0.25}] [expr {$upper + 0.185}]
    via2 $start $upper
    set end [expr {$x0 + 1.8 * ($count - 1) + 0.25}]
    rect m2 [expr {$end - 0.25}] [expr {$upper - 0.185}] [expr {$end + 0.25}] [expr {$upper + 0.185}]
    via2 $end $upper
    dict set columns VREP [list $end 0.1]
    dict lappend reach VREP $upper
}

# Decoupling MIMs over the rows
proc supply::capacitors {width height columns reachvar} {
    upvar $reachvar reach
    set ground [lindex [dict get $columns VSS] 0]
    set y 2.0
    foreach {net size} {VCL 14 VCLR 14 IREF 26} {
        set plate [expr {$size + 1.2}]
        set column [lindex [dict get $columns $net] 0]
        set left [expr {min(max($column - $plate / 2.0, 0.0), $width - $plate)}]
        device cap_cmim capacitor$net $left $y w $size l $size doports 0

        # bottom plate
        set centre [expr {$y + $plate / 2.0}]
        set x [expr {min(max($ground, $left + 1.0), $left + $plate - 1.0)}]
        via3 $ground $centre
        via4 $x $centre
        rect m4 [expr {min($ground, $x) - 0.15}] [expr {$centre - 0.15}] \
            [expr {max($ground, $x) + 0.15}] [expr {$centre + 0.15}]
        dict lappend reach VSS $centre

        # top plate
        set land [expr {$y + $plate + 1.5}]
        via3 $column $land
        via4 $column $land
        rect m5 [expr {$column - 0.41}] [expr {$land - 0.41}] [expr {$column + 0.41}] [expr {$land + 0.41}]
        rect via5 [expr {$column - 0.31}] [expr {$land - 0.31}] [expr {$column + 0.31}] [expr {$land + 0.31}]
        rect m6 [expr {$column - 0.82}] [expr {$y + $plate - 1.0}] [expr {$column + 0.82}] [expr {$land + 0.82}]
        dict lappend reach $net $land
        set y [expr {$land + 2.5}]
    }
    if {$y > $height} {error "capacitors need [format %.1f $y] um, cell is [format %.1f $height] um"}
}

# ---------------------------------------------------------------- cell

proc draw_husla_supply {} {
    load husla_supply -silent

    # rows, bottom up
    set rows [concat [supply::segments 4] [list [supply::bleed]] \
        [supply::logic M VCL] [supply::logic R VCLR] [supply::replica]]

    # dry run for the stubs, which do not depend on the row height
    tech lock *
    set first [lsearch -exact $rows [supply::bleed]]
    set rows [linsert $rows [expr {$first + 1}] [supply::boost]]
    set netrows [dict create]
    set width 0.0
    set logic 0.0
    set index 0
    foreach row $rows {
        lassign [supply::row {*}$row 0.0] stubs top right
        foreach stub $stubs {
            lassign $stub x net
            dict update netrows $net rowmap {dict lappend rowmap $index $x}
        }
        set width [expr {max($width, $right + 0.88)}]
        if {$index >= $first} {set logic [expr {max($logic, $right)}]}
        incr index
    }
    tech revert
    set columns [supply::columns $netrows $width]

    # rows and channels
    set y 1.0
    set reach [dict create]
    set index 0
    foreach row $rows {
        if {$index == $first} {set floor $y}
        incr index
        lassign [supply::row {*}$row $y] stubs top
        lassign [supply::channel $stubs $columns [expr {$top + 0.4}]] tracks y
        dict for {net ytrack} $tracks {
            if {![dict exists $columns $net]} continue
            supply::via2 [lindex [dict get $columns $net] 0] $ytrack
            dict lappend reach $net $ytrack
        }
        set y [expr {$y + 1.0}]
    }
    set height [expr {$y + 1.0}]

    # resistor and capacitors, then the columns they hang on
    dict for {net column} $columns {set logic [expr {max($logic, [lindex $column 0])}]}
    supply::resistor [expr {$logic + 2.0}] $floor [expr {$height - 2.0}] columns reach
    supply::capacitors $width $height $columns reach

    # columns, ports to the top edge
    dict for {net column} $columns {
        lassign $column x half
        set ys [dict get $reach $net]
        set bottom [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
        set top [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
        if {$net in $supply::ports} {set top $height}
        supply::rect m3 [expr {$x - $half}] $bottom [expr {$x + $half}] $top
    }
    set order 1
    foreach net $supply::ports {
        lassign [dict get $columns $net] x half
        box values [supply::snap [expr {$x - $half}]]um [supply::snap [expr {$height - 0.4}]]um \
            [supply::snap [expr {$x + $half}]]um [supply::snap $height]um
        label $net c metal3
        select area label
        port make $order
        incr order
    }
    foreach net {VCLR DWL} {
        lassign [dict get $columns $net] x half
        set ys [dict get $reach $net]
        set y [tcl::mathfunc::min {*}$ys]
        box values [supply::snap [expr {$x - 0.1}]]um [supply::snap $y]um \
            [supply::snap [expr {$x + 0.1}]]um [supply::snap [expr {$y + 0.1}]]um
        label $net c metal3
    }
    select clear
}

# ============================================================================
# Core
# ============================================================================

proc draw_husla_core {} {
    global cell_width root
    draw_bitcell
    draw_array
    draw_wl_driver

    new_cell husla_core
    getcell husla_array child 0 0
    for {set row 0} {$row < 16} {incr row} {
        place husla_wl_driver -18.80 $row
    }

    # ports and probed nets
    for {set column 0} {$column < 16} {incr column} {
        set x [expr {$column * $cell_width}]
        pin BL$column  m2 [expr {$x + 0.32}] 0 [expr {$x + 0.52}] 0.70
        pin BLB$column m2 [expr {$x + 1.18}] 0 [expr {$x + 1.38}] 0.70
    }
    for {set row 0} {$row < 16} {incr row} {
        lassign [lsort -real [list [row_y $row 1.42] [row_y $row 1.58]]] y1 y2
        pin RS_N$row m1 -18.80 $y1 -18.50 $y2
    }
    pin RD  m3 -16.00 0 -15.70 0.60
    pin WR  m3 -15.40 0 -15.10 0.60
    pin VDD m2 -17.30 0 -16.30 0.60
    pin VSS m2 -18.60 0 -17.60 0.60
    for {set row 0} {$row < 16} {incr row} {
        lassign [lsort -real [list [row_y $row 1.18] [row_y $row 1.34]]] y1 y2
        tag WL$row m1 -1.85 $y1 -1.55 $y2
    }
    tag VCL m4 -5.66 0 -5.16 0.60
    draw_supply_block
}

# ============================================================================
# Wordline supply block
# ============================================================================
# The block sits below the driver column with its right edge on the array's
# left edge, which leaves the bitlines the array's bottom edge and the row
# selects its left edge. Its ports are Metal3 columns that end on its top
# edge, 4 um below the core. The channel between carries VCL on Metal4, VSS
# on Metal2 and VDD on Metal3.

proc draw_supply_block {} {
    new_cell husla_supply
    draw_husla_supply
    load husla_supply
    select top cell
    lassign [box values] left bottom right top
    set ports [dict create]
    foreach net {VCL VREP TRIM0 TRIM1 TRIM2 RDE WLEN BST IREF VDD VSS} {
        findlabel $net
        dict set ports $net [lindex [box values] 0] [lindex [box values] 2]
    }
    set probes [dict create]
    foreach net {VCLR DWL} {
        findlabel $net
        dict set probes $net [box values]
    }

    load husla_core
    set dx [expr {-$right}]
    set dy [expr {-4.0 - $top}]
    box values ${dx}um ${dy}um ${dx}um ${dy}um
    getcell husla_supply child 0 0
    dict for {net span} $ports {
        lassign $span x1 x2
        dict set ports $net [list [expr {$x1 + $dx}] [expr {$x2 + $dx}]]
    }

    # VCL over to the driver column's rail
    lassign [dict get $ports VCL] x1 x2
    set xm [expr {($x1 + $x2) / 2}]
    rect m3   $x1 -4.0 $x2 -2.0
    rect via3 [expr {$xm - 0.10}] -2.60 [expr {$xm + 0.10}] -2.40
    rect m4   $x1 -3.0 -5.16 -2.0
    rect m4   -5.66 -3.0 -5.16 0

    # VSS and VDD to the driver column's rails
    lassign [dict get $ports VSS] x1 x2
    set xm [expr {($x1 + $x2) / 2}]
    rect m3   $x1 -4.0 $x2 -2.0
    via2      $xm -2.50
    rect m2   $x1 -3.0 -17.60 -2.0
    rect m2   -18.60 -3.0 -17.60 0
    lassign [dict get $ports VDD] x1 x2
    rect m3   $x1 -4.0 $x2 -0.5
    rect m3   $x1 -1.0 -16.30 -0.5
    rect m2   -17.30 -1.0 -16.30 0
    rect via2 -17.20 -0.90 -16.40 -0.60

    # replica nets that benches probe, labelled again in the top cell
    dict for {net area} $probes {
        lassign $area x1 y1 x2 y2
        set x1 [expr {$x1 + $dx}]
        set x2 [expr {$x2 + $dx}]
        set y1 [expr {$y1 + $dy}]
        set y2 [expr {$y2 + $dy}]
        tag $net m3 $x1 $y1 $x2 $y2
    }

    # the remaining ports on the block's own columns
    foreach net {VREP TRIM0 TRIM1 TRIM2 RDE WLEN BST IREF} {
        lassign [dict get $ports $net] x1 x2
        pin $net m3 $x1 -4.4 $x2 -4.0
    }
}

# ---------------------------------------------------------------- run
draw_husla_core
file mkdir $root/build/layout
gds write $root/build/layout/husla_core.gds
if {![info exists keep_open]} {quit -noprompt}
