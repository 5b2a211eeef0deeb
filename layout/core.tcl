file mkdir build/layout
cd build/layout

# Magic would load a cell that it finds on disk and paint over it
foreach file [glob -nocomplain *.mag] { file delete $file }
set W 3.12                      ;# cell pitch, um
set H 5.31
set rows 16
set bits 16

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# LEAF CELLS
# Kinds: bit, ref, rep and dummy, on one 6T core. Bit, rep and dummy share the two-device read
# stack; ref has four devices of the same size in series. The dummy ties every nfet terminal to VSS
# and every pfet terminal to VDDA, so LVS drops it.

# two-device read stack: read driver (M8) on the VSS column, read access (M7) to the bit line
proc pairstack {kind} {
    global H
    rect ndiff 1.155 0.90 2.905 1.74
    rect poly 2.17 0.45 2.62 1.87
    rect poly 1.44 0.77 1.89 2.18
    rect nfetlvt 2.17 0.90 2.62 1.74
    rect nfetlvt 1.44 0.90 1.89 1.74
    foreach x {1.215 1.945 2.675} {
        foreach y {1.00 1.47} {
            rect ndiffc $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
        }
    }
    rect pc 2.31 0.53 2.48 0.70
    rect li 2.23 0.51 2.56 0.72
    rect li 1.215 0 1.385 3.005
    if {$kind eq "dummy"} {
        rect li 1.135 0.92 2.925 1.72
        rect li 2.31 0.53 2.48 1.00
        return
    }

    # RX, read bit line contact, word line contact
    rect li 1.945 0.92 2.115 1.72
    rect li 2.675 0.92 2.845 1.72
    foreach y {1.00 1.47} {
        rect mcon 2.675 $y 2.845 [expr {$y + 0.17}]
    }
    rect metal1 2.63 0.94 2.89 1.70
    rect via1 2.63 1.19 2.89 1.45
    rect metal2 2.63 0 2.89 $H
    rect mcon 2.31 0.53 2.48 0.70

    # replica: read driver gate out on met1, tied by the core
    if {$kind eq "rep"} {
        rect pc 1.58 1.93 1.75 2.10
        rect li 1.58 1.85 1.75 2.18
        rect mcon 1.58 1.93 1.75 2.10
        rect metal1 0.22 1.90 1.81 2.13
    }
}

# four-device reference stack: VSS - M10 - M9 - M8 - M7 - RBLREF from left to right
proc refstack {} {
    global H
    rect ndiff 0.08 0.90 3.04 1.74

    # gates at a 0.66 pitch with no contact between them, RWL pads below, VDDA pads above
    foreach {x net} {0.345 VDDA 1.005 RWL 1.665 VDDA 2.325 RWL} {
        if {$net eq "RWL"} {
            rect poly $x 0.45 [expr {$x + 0.45}] 1.87
            set xc [expr {$x + 0.225}]
            set y 0.53
            rect li [expr {$xc - 0.165}] 0.51 [expr {$xc + 0.165}] 0.72
        } else {
            rect poly $x 0.77 [expr {$x + 0.45}] 2.18
            set xc [expr {$x + 0.315}]          ;# off centre, clear of the VSS end's li
            set y 1.93
            rect li [expr {$xc - 0.165}] 1.93 [expr {$xc + 0.165}] 2.10
        }
        rect nfetlvt $x 0.90 [expr {$x + 0.45}] 1.74
        rect pc [expr {$xc - 0.085}] $y [expr {$xc + 0.085}] [expr {$y + 0.17}]
        rect mcon [expr {$xc - 0.085}] $y [expr {$xc + 0.085}] [expr {$y + 0.17}]
    }
    foreach x {0.12 2.83} {
        foreach y {1.00 1.47} {
            rect ndiffc $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
        }
    }

    # VSS end to the rail; the 6T's VSS column turns above the stack to reach it
    rect li 0.12 0 0.29 2.50
    rect li 0.12 2.27 1.385 2.50
    rect li 1.215 2.27 1.385 3.005

    # RBLREF end
    rect li 2.83 0.92 3.00 1.72
    foreach y {1.00 1.47} {
        rect mcon 2.83 $y 3.00 [expr {$y + 0.17}]
    }
    rect metal1 2.63 0.94 3.03 1.70
    rect via1 2.63 1.19 2.89 1.45
    rect metal2 2.63 0 2.89 $H

    # VDDA gates through the WBLB drain pad
    rect metal1 0.22 1.90 2.13 2.13
    rect metal1 0.22 1.90 0.48 3.02
}

proc leaf {name kind} {
    global W H
    load $name

    # wells and taps
    rect nwell 0 4.12 $W [expr {$H + 0.18}]
    rect psubdiff 0 0 $W 0.295
    rect nsubdiff 0.18 4.99 [expr {$W - 0.18}] $H
    rect li 0 0 $W 0.33
    rect li 0 4.96 $W $H
    rect metal1 0 0 $W 0.33
    rect metal1 0 4.98 $W $H
    for {set x 0.30} {$x + 0.30 <= $W - 0.18} {set x [expr {$x + 0.48}]} {
        rect psc $x 0.095 [expr {$x + 0.17}] 0.265
        rect mcon $x 0.095 [expr {$x + 0.17}] 0.265
        rect nsc $x [expr {$H - 0.265}] [expr {$x + 0.17}] [expr {$H - 0.095}]
        rect mcon $x [expr {$H - 0.265}] [expr {$x + 0.17}] [expr {$H - 0.095}]
    }

    # 6T diffusion: nfets, pfets
    rect ndiff 0.20 2.52 2.40 3.16
    rect pdiff 0.655 4.30 1.945 4.72

    # pass gates
    rect poly 0.50 2.39 0.65 3.60
    rect poly 0.25 3.27 0.65 3.60
    rect poly 1.95 2.39 2.10 3.60
    rect poly 1.95 3.27 2.35 3.60

    # latch gates: gQ drives M3/M4, gQB drives M1/M2 (and M8 in the bit cell)
    switch $kind {
        bit {
            rect poly 0.95 2.39 1.10 4.85
            rect poly 0.95 3.27 1.275 3.60
            rect poly 1.50 2.18 1.65 4.85
            rect poly 1.325 3.81 1.65 4.14
        }
        ref - rep {
            rect poly 0.95 2.39 1.10 4.85
            rect poly 0.95 3.27 1.275 3.60
            rect poly 1.50 2.39 1.65 4.85
            rect poly 1.325 3.81 1.65 4.14
        }
        dummy {
            # each gate is cut between its n and p halves so that both can be tied off
            rect poly 0.95 2.39 1.10 3.60
            rect poly 0.89 3.27 1.16 3.60
            rect poly 0.95 3.81 1.10 4.85
            rect poly 0.89 3.81 1.16 4.14
            rect poly 1.50 2.18 1.65 3.60
            rect poly 1.44 3.27 1.71 3.60
            rect poly 1.50 3.81 1.65 4.85
            rect poly 1.44 3.81 1.71 4.14
        }
    }

    # 6T diffusion contacts
    foreach x {0.265 0.715 1.215 1.715 2.165} {
        rect ndiffc $x 2.755 [expr {$x + 0.17}] 2.925
    }
    foreach x {0.715 1.215 1.715} {
        rect pdiffc $x 4.425 [expr {$x + 0.17}] 4.595
    }

    # pass gate contacts
    rect pc 0.33 3.35 0.50 3.52
    rect pc 2.10 3.35 2.27 3.52
    rect li 0.25 3.27 0.50 3.60
    rect li 2.10 3.27 2.35 3.60

    # read stack, and the VSS column of the 6T through it
    if {$kind eq "ref"} {
        refstack
    } else {
        pairstack $kind
    }

    # VDDA column
    rect li 1.215 4.345 1.385 $H

    if {$kind eq "dummy"} {
        foreach x {0.94 1.49} {
            rect pc $x 3.35 [expr {$x + 0.17}] 3.52
            rect pc $x 3.89 [expr {$x + 0.17}] 4.06
        }
        rect li 0.185 2.755 2.415 2.925
        rect li 0.635 4.425 1.965 4.595
        rect li 0.94 3.27 1.66 3.60
        rect li 0.94 3.81 1.66 4.14
        rect li 1.215 2.755 1.385 3.60
        rect li 1.215 3.81 1.385 4.595
        rect li 0.265 2.755 0.435 3.52
        rect li 2.165 2.755 2.335 3.52
        save $name
        return
    }

    # cross-coupling: QB column and path to gQB, Q column and path to gQ
    rect pc 1.055 3.35 1.225 3.52
    rect pc 1.375 3.89 1.545 4.06
    rect li 0.715 2.675 0.885 4.675
    rect li 0.715 3.89 1.545 4.06
    rect li 1.375 3.81 1.545 4.14
    rect li 1.715 2.675 1.885 4.675
    rect li 1.055 3.35 1.885 3.52
    rect li 1.055 3.27 1.225 3.60

    # write bit line contacts
    foreach x {0.265 2.165} {
        rect li $x 2.67 [expr {$x + 0.17}] 3.01
        rect mcon $x 2.755 [expr {$x + 0.17}] 2.925
    }
    rect metal1 0.22 2.66 0.48 3.02
    rect metal1 2.12 2.66 2.38 3.02
    rect via1 0.22 2.71 0.48 2.97
    rect via1 2.12 2.71 2.38 2.97

    # write word line contacts
    rect mcon 0.33 3.35 0.50 3.52
    rect mcon 2.10 3.35 2.27 3.52

    switch $kind {
        bit {
            rect metal1 0 0.48 $W 0.75
            rect metal1 0 3.32 $W 3.55
            rect metal2 0.22 0 0.48 $H
            rect metal2 2.12 0 2.38 $H
            pin WWL metal1 0.1 3.32 0.2 3.55
            pin RWL metal1 0.1 0.48 0.2 0.75
            pin WBL metal2 2.12 0.1 2.38 0.2
            pin WBLB metal2 0.22 0.1 0.48 0.2
            pin RBL metal2 2.63 0.1 2.89 0.2
        }
        ref - rep {
            # held 6T core: pass gates off through the ndiff VSS contact, drains to VDDA
            rect metal1 0.27 3.32 2.33 3.55
            rect mcon 1.215 2.755 1.385 2.925
            rect metal1 1.17 2.695 1.43 3.55
            rect metal2 0.22 2.66 0.48 $H
            rect metal2 2.12 2.66 2.38 $H
            rect via1 0.22 [expr {$H - 0.295}] 0.48 [expr {$H - 0.035}]
            rect via1 2.12 [expr {$H - 0.295}] 2.38 [expr {$H - 0.035}]
            if {$kind eq "ref"} {
                rect metal1 0 0.48 $W 0.75
                pin RWL metal1 0.1 0.48 0.2 0.75
                pin RBLREF metal2 2.63 0.1 2.89 0.2
            } else {
                # stops short of both sides: the replica word line comes from the core's met3
                rect metal1 0.16 0.48 [expr {$W - 0.16}] 0.75
                pin RRWL metal1 0.2 0.48 0.3 0.75
                pin RDRV metal1 0.6 1.90 0.7 2.13
                pin RBLREP metal2 2.63 0.1 2.89 0.2
            }
        }
    }
    pin VDDA metal1 1.0 4.98 1.2 $H
    pin VSS metal1 1.0 0 1.2 0.33
    save $name
}

foreach {name kind} {bitcell8t bit refcell ref replcell rep dummy8t dummy} {
    leaf $name $kind
}

# CORE
# Columns: a dummy, 16 bit columns, reference, replica, a dummy. Rows: a dummy, 16 rows, a dummy.
# Odd rows are flipped to share rails with the row below, odd columns to face their neighbour.
load core
set ncol [expr {$bits + 4}]
set nrow [expr {$rows + 2}]

proc place {cell col row} {
    global W H
    set x [expr {$col * $W}]
    set y [expr {$row * $H}]
    set fx [expr {$col % 2}]
    set fy [expr {$row % 2}]
    set orient [lindex {0 h v 180} [expr {$fx + 2 * $fy}]]
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [expr {$x + $fx * $W}]um [expr {$y + $fy * $H}]um
}

# x of a cell-local coordinate in column col, y of one in row row
proc gx {col x} {
    global W
    expr {$col % 2 ? ($col + 1) * $W - $x : $col * $W + $x}
}
proc gy {row y} {
    global H
    expr {$row % 2 ? ($row + 1) * $H - $y : $row * $H + $y}
}

for {set row 0} {$row < $nrow} {incr row} {
    for {set col 0} {$col < $ncol} {incr col} {
        set r [expr {$row - 1}]
        set c [expr {$col - 1}]
        if {$r < 0 || $r >= $rows || $c < 0 || $c > $bits + 1} {
            place dummy8t $col $row
        } elseif {$c < $bits} {
            place bitcell8t $col $row
        } elseif {$c == $bits} {
            place refcell $col $row
        } else {
            place replcell $col $row
        }
    }
}

# word lines out through the left dummy column
for {set r 0} {$r < $rows} {incr r} {
    set row [expr {$r + 1}]
    foreach {name y1 y2} {WWL 3.32 3.55 RWL 0.48 0.75} {
        set ya [gy $row $y1]
        set yb [gy $row $y2]
        if {$ya > $yb} { lassign [list $yb $ya] ya yb }
        rect metal1 0 $ya $W $yb
        pin $name$r metal1 0 $ya 0.2 $yb
    }
}

# bit lines down through the bottom dummy row
for {set c 0} {$c < $bits + 2} {incr c} {
    set col [expr {$c + 1}]
    set lines [list RBL$c 2.63 2.89 WBL$c 2.12 2.38 WBLB$c 0.22 0.48]
    if {$c == $bits} { set lines {RBLREF 2.63 2.89} }
    if {$c == $bits + 1} { set lines {RBLREP 2.63 2.89} }
    foreach {name x1 x2} $lines {
        set xa [gx $col $x1]
        set xb [gx $col $x2]
        if {$xa > $xb} { lassign [list $xb $xa] xa xb }
        rect metal2 $xa 0 $xb $H
        pin $name metal2 $xa 0 $xb 0.2
    }
}

# REPLICA WORD LINE AND DRIVER GATES
# Both on met3 over the replica column: RRWL between the write tracks to the access gates of rows
# 0-9, REPEN at the free WBLB track to the driver gates of rows 2-9. The RRWL line goes on above
# row 9 as a VSS piece that holds the access gates of rows 10-15 off. RRWL keeps off the WBL track,
# which shields RBLREP as VDDA.
set col [expr {$bits + 2}]
proc stack {xc yc} {
    rect via1 [expr {$xc - 0.13}] [expr {$yc - 0.13}] [expr {$xc + 0.13}] [expr {$yc + 0.13}]
    rect metal2 [expr {$xc - 0.14}] [expr {$yc - 0.185}] [expr {$xc + 0.14}] [expr {$yc + 0.185}]
    rect via2 [expr {$xc - 0.14}] [expr {$yc - 0.14}] [expr {$xc + 0.14}] [expr {$yc + 0.14}]
}
set xa [gx $col 0.35]
set xb [gx $col 1.30]

# RRWL and the VSS piece
set ytop [gy 10 0.615]
rect metal3 [expr {$xb - 0.17}] 0 [expr {$xb + 0.17}] [expr {$ytop + 0.17}]
pin RRWL metal3 [expr {$xb - 0.17}] 0 [expr {$xb + 0.17}] 0.2
set ylow [expr {[gy 11 0.615] - 0.17}]
rect metal3 [expr {$xb - 0.17}] $ylow [expr {$xb + 0.17}] [expr {[gy $rows 0.615] + 0.17}]
for {set r 0} {$r < $rows} {incr r} {
    stack $xb [gy [expr {$r + 1}] 0.615]
}
for {set k 12} {$k <= $rows} {incr k 2} {
    stack $xb [expr {$k * $H}]
}

# met1 in the local coordinates of replica row r
proc reprect {r x1 y1 x2 y2} {
    global col
    set ya [gy [expr {$r + 1}] $y1]
    set yb [gy [expr {$r + 1}] $y2]
    if {$ya > $yb} { lassign [list $yb $ya] ya yb }
    rect metal1 [gx $col $x1] $ya [gx $col $x2] $yb
}

# REPEN
# The RDRV strip is narrower than via1 with its enclosure, so each landing widens it by 0.03 above
# and below (via.5a).
set ytop [gy 10 2.015]
rect metal3 [expr {$xa - 0.17}] 0 [expr {$xa + 0.17}] [expr {$ytop + 0.17}]
pin REPEN metal3 [expr {$xa - 0.17}] 0 [expr {$xa + 0.17}] 0.2
for {set r 2} {$r < 10} {incr r} {
    reprect $r 0.22 1.855 0.48 2.175
    stack $xa [gy [expr {$r + 1}] 2.015]
}

# driver gates of rows 0-1 and 10-15 to VDDA through the WBLB drain pad
for {set r 0} {$r < $rows} {incr r} {
    if {$r < 2 || $r >= 10} {
        reprect $r 0.22 1.90 0.48 3.02
    }
}

# SUPPLY STRAPS
# VSS and VDDA on met2 in both dummy columns, one via row on every rail
set top [expr {$nrow * $H}]
foreach col [list 0 [expr {$ncol - 1}]] {
    set x0 [expr {$col * $W}]
    foreach {name x1 x2 first} {VSS 0.30 1.30 0 VDDA 1.80 2.80 1} {
        rect metal2 [expr {$x0 + $x1}] 0 [expr {$x0 + $x2}] $top
        pin $name metal2 [expr {$x0 + $x1}] 0 [expr {$x0 + $x2}] 0.2
        for {set k $first} {$k <= $nrow} {incr k 2} {
            if {$k == 0} {
                set ya 0.035
                set yb 0.295
            } elseif {$k == $nrow} {
                set ya [expr {$top - 0.295}]
                set yb [expr {$top - 0.035}]
            } else {
                set ya [expr {$k * $H - 0.18}]
                set yb [expr {$k * $H + 0.18}]
            }
            rect via1 [expr {$x0 + $x1 + 0.05}] $ya [expr {$x0 + $x2 - 0.05}] $yb
        }
    }
}

# READ BITLINE SHIELDS
# A VSS line on every cell side where two read bitlines meet (RBL1 and RBL2, ..., RBL15 and RBLREF):
# 0.14 wide in the 0.46 gap, so 0.16 from each. A via1 needs 0.26 of met2, so each line widens
# only in the top dummy row, where no bitline runs, and lands there on the VSS rail. RBL0 gets one
# on its dummy side as well, so that every bitline carries the same load.
for {set col 1} {$col <= $bits + 1} {incr col 2} {
    set x [expr {$col * $W}]
    rect metal2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] $top
    rect metal2 [expr {$x - 0.13}] [expr {$top - 0.33}] [expr {$x + 0.13}] $top
    rect via1 [expr {$x - 0.13}] [expr {$top - 0.295}] [expr {$x + 0.13}] [expr {$top - 0.035}]
}

# WBL tracks of the reference and replica columns as whole VDDA lines, through the held cells' stubs
foreach col [list [expr {$bits + 1}] [expr {$bits + 2}]] {
    set xa [gx $col 2.12]
    set xb [gx $col 2.38]
    if {$xa > $xb} { lassign [list $xb $xa] xa xb }
    rect metal2 $xa 0 $xb [expr {($rows + 1) * $H}]
}
save core

# GDS
foreach cell {bitcell8t refcell replcell core} {
    load $cell
    gds write $cell.gds
}
quit -noprompt
