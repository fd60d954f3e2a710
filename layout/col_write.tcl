# ==============================================================================
# col_write.tcl  write driver, read switches and restore of one column
# ==============================================================================

namespace eval col_write {
    variable width  4.80
    variable height 31.00
    variable centre 2.40
}

if {![info exists ::layout_dir]} { set ::layout_dir build/layout }
file mkdir $::layout_dir

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc col_write::um {value} { return [format %.3fum $value] }

proc col_write::rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# mirror image about the column centre
proc col_write::flip {x} { return [expr {2 * $col_write::centre - $x}] }

proc col_write::pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [flip $x2] $y1 [flip $x1] $y2
}

# A row of devices with vertical gates on one diffusion strip. Items are "c"
# for a contact column, {c width cuts} for a wider or partly cut one, or
# {L W} for a gate, and the diffusion under each gate is W tall from y0.
# Returns the x centre of every item.
proc col_write::strip {diff x0 y0 items {lvt 0} {mirror 0} {end 0.06}} {
    set cut [expr {$diff eq "ndiff" ? "ndc" : "pdc"}]
    set x $x0
    set centres {}
    set previous ""
    set spans {}
    foreach item $items {
        if {[lindex $item 0] eq "c"} {
            set size [expr {[llength $item] > 1 ? [lindex $item 1] : 0.17}]
            set cuts [expr {[llength $item] > 2 ? [lindex $item 2] : {}}]
            set x1 [expr {$previous eq "" ? $x + $end : $x + 0.055}]
            lappend spans [list c $x1 [expr {$x1 + $size}] 0 $cuts]
            set x [expr {$x1 + $size}]
        } else {
            lassign $item length height
            set x1 [expr {$x + 0.055}]
            lappend spans [list g $x1 [expr {$x1 + $length}] $height]
            set x [expr {$x1 + $length}]
        }
        set previous $item
    }
    set count [llength $spans]
    for {set i 0} {$i < $count} {incr i} {
        set span [lindex $spans $i]
        lassign $span kind x1 x2 height
        lappend centres [expr {($x1 + $x2) / 2.0}]
        if {$kind eq "g"} {
            set left  [lindex $spans [expr {$i - 1}] 1]
            set right [lindex $spans [expr {$i + 1}] 2]
            if {$i == 1} { set left [expr {$left - $end}] }
            if {$i == $count - 2} { set right [expr {$right + $end}] }
            # Where a neighbour gate is narrower, the step in the diffusion
            # sits 0.25 from this gate, clear of the neighbour's end cap.
            set bodies {}
            set lower $height
            set inner_left $left
            set inner_right $right
            if {$i > 1 && [lindex $spans [expr {$i - 2}] 3] < $height} {
                set lower [lindex $spans [expr {$i - 2}] 3]
                set inner_left [expr {$x1 - 0.25}]
            }
            if {$i < $count - 2 && [lindex $spans [expr {$i + 2}] 3] < $height} {
                set lower [tcl::mathfunc::min $lower [lindex $spans [expr {$i + 2}] 3]]
                set inner_right [expr {$x2 + 0.25}]
            }
            lappend bodies [list $left $y0 $right [expr {$y0 + $lower}]]
            lappend bodies [list $inner_left $y0 $inner_right [expr {$y0 + $height}]]
            foreach body $bodies {
                if {$mirror} { pair $diff {*}$body } else { rect $diff {*}$body }
            }
        }
    }
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $spans $i] kind x1 x2 height cuts
        if {$kind eq "g"} {
            set gate [list $x1 $y0 $x2 [expr {$y0 + $height}]]
            set poly [list $x1 [expr {$y0 - 0.13}] $x2 [expr {$y0 + $height + 0.13}]]
            if {$mirror} { pair poly {*}$poly } else { rect poly {*}$poly }
            if {$lvt} {
                if {$mirror} { pair nfetlvt {*}$gate } else { rect nfetlvt {*}$gate }
            }
        } else {
            set heights {}
            if {$i > 0} { lappend heights [lindex $spans [expr {$i - 1}] 3] }
            if {$i < $count - 1} { lappend heights [lindex $spans [expr {$i + 1}] 3] }
            set height [tcl::mathfunc::min {*}$heights]
            if {$cuts eq ""} { set cuts [list 0.06 [expr {$height - 0.06}]] }
            set li_box [list $x1 [expr {$y0 - 0.02}] $x2 [expr {$y0 + $height + 0.02}]]
            if {$mirror} { pair li {*}$li_box } else { rect li {*}$li_box }
            foreach {low high} $cuts {
                set cut_box [list $x1 [expr {$y0 + $low}] $x2 [expr {$y0 + $high}]]
                if {$mirror} { pair $cut {*}$cut_box } else { rect $cut {*}$cut_box }
            }
        }
    }
    return $centres
}

# contact stacks, each centred on (x, y)
proc col_write::mcon {x y} {
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

proc col_write::via1 {x y {horizontal 0}} {
    if {$horizontal} {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    } else {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc col_write::via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.38}] [expr {$x + 0.165}] [expr {$y + 0.38}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# poly contact with its poly and li heads stretched along y
proc col_write::pc {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

set col_write::snap_was [snap list]
load col_write -silent
select top cell
erase *
snap internal
namespace eval col_write {

# sense-node equalizer and precharge to VBL
strip ndiff 1.085 1.61 {c {0.5 0.84} c {0.5 0.84} c {0.5 0.84} c} 1
rect poly 1.37 2.58 3.43 2.86
pc 2.40 2.725
rect li 2.315 2.56 2.485 3.25
mcon 2.40 3.10
rect m1 1.295 2.97 2.545 3.23
via1 1.455 3.10
via2 1.455 3.10

mcon 2.01 2.03
mcon 2.79 2.03
rect m1 0.975 1.90 2.155 2.16
rect m1 2.645 1.90 3.825 2.16
via1 1.105 2.03 1
via1 3.695 2.03 1

rect li 1.145 2.47 1.315 3.98
rect li 3.485 2.47 3.655 3.98
rect li 1.145 3.81 3.655 3.98
mcon 2.085 3.895
via1 2.085 3.90
via2 2.085 3.90

# substrate tap beside the equalizer
rect psd 0.40 0.68 0.80 1.22
rect psc 0.515 0.80 0.685 1.10
rect li 0.515 0.72 0.685 1.18
mcon 0.60 0.95
rect m1 0.455 0.835 0.955 1.065
via1 0.825 0.95
via2 0.825 0.95

# read switches, n side
strip ndiff 0.50 5.05 {c {0.15 2.0} c {0.15 2.0} c {0.15 2.0} c} 1 1
rect poly 0.785 4.55 4.015 4.92
pc 2.40 4.70
rect li 2.315 4.365 2.485 4.865
mcon 2.40 4.45
via1 2.40 4.45
pair li 0.99 4.15 1.16 5.03
pair li 1.85 4.15 2.02 5.03
pair li 0.99 4.15 2.02 4.32
mcon 1.14 4.235
mcon 3.66 4.235

# read switches, p side
strip pdiff 0.50 7.60 {c {0.15 2.0} c {0.15 2.0} c {0.15 2.0} c} 0 1
rect poly 0.785 9.73 4.015 10.1
pc 2.40 9.92
pair li 0.31 7.24 1.59 7.41
foreach x {0.645 1.505} { pair li [expr {$x - 0.085}] 7.05 [expr {$x + 0.085}] 7.6 }
mcon 0.45 7.325
mcon 4.35 7.325
via1 0.33 7.325
via1 4.47 7.325
pair li 0.99 9.62 1.16 10.42
pair li 1.85 9.62 2.02 10.42
pair li 0.99 10.25 2.02 10.42
mcon 1.14 10.335
mcon 3.66 10.335

# rd_off from the inverter down to the p-side bar
rect li 2.315 9.755 2.485 11.385
mcon 2.40 11.30
rect m1 2.255 11.185 3.10 11.415
mcon 2.955 11.30
rect li 2.87 11.215 3.04 11.62

# n tap and vddp rail under the logic
rect nsd 0.35 10.7 4.45 10.99
rect nsc 0.47 10.76 2.065 10.93
rect nsc 3.33 10.76 4.33 10.93
rect li 0.34 10.76 2.145 10.93
rect li 3.25 10.76 4.41 10.93
rect m1 0.35 10.7 4.45 10.99
foreach x {0.445 1.415 3.385 3.925} { mcon $x 10.845 }
via1 2.715 10.845
via2 2.715 10.845

# data inverters, read-switch control
strip pdiff 0.32 11.3 {c {0.15 2.0} c} 0 0 0.04
strip pdiff 1.27 11.62 {c {0.15 1.68} {c 0.29} {0.15 1.68} c}
strip pdiff 2.81 11.62 {c {0.15 1.68} c}
strip pdiff 3.80 11.3 {c {0.15 2.0} c} 0 0 0.04
strip ndiff 0.32 15.16 {c {0.15 1.0} c} 0 0 0.04
strip ndiff 1.27 15.16 {c {0.15 0.84} {c 0.29} {0.15 0.84} c}
strip ndiff 2.81 15.16 {c {0.15 0.84} c}
strip ndiff 3.80 15.16 {c {0.15 1.0} c} 0 0 0.04
rect nwell 0 7.39 4.80 13.48

# logic gates through the gap, with inputs on the source side
foreach x {0.66 1.63 2.18 3.17 4.14} { rect poly [expr {$x - 0.075}] 13.3 [expr {$x + 0.075}] 15.16 }
foreach x {0.53 1.50 2.05 3.30 4.01} { pc $x 13.66 }
foreach x {0.875 2.395 2.955 4.355} { rect li [expr {$x - 0.085}] 13.3 [expr {$x + 0.085}] 15.16 }

# d in, d_b across to the second inverter and up
rect li 3.925 13.495 4.095 14.165
mcon 4.01 14.08
via1 4.08 14.08
rect li 0.445 13.495 0.615 14.965
mcon 0.53 14.88
mcon 4.355 14.88
rect m1 0.385 14.765 4.50 14.995
via1 4.08 14.88

# control inputs of the NOR
rect li 1.415 13.495 1.585 14.165
mcon 1.50 14.08
via1 1.58 14.08
rect li 1.965 13.495 2.135 14.165
mcon 2.05 14.08
via1 2.00 14.08

# d_t up, rd_on down and into the inverter
mcon 0.875 14.48
rect m1 0.73 14.365 1.33 14.595
via1 1.20 14.48 1
mcon 2.395 14.48
via1 2.45 14.48 1
rect li 3.215 13.495 3.385 14.565
mcon 3.30 14.48
rect m1 2.29 14.365 3.445 14.595

# second rd_on drain and the sources
rect li 1.33 16.02 1.50 16.495
rect li 2.31 16.02 2.48 16.495
mcon 1.415 16.41
mcon 2.395 16.41
rect m1 1.27 16.295 2.54 16.525
rect li 0.36 16.18 0.53 16.91
rect li 1.76 16.02 2.05 16.91
rect li 3.30 16.02 3.47 16.91
rect li 3.84 16.18 4.01 16.91
rect li 0.36 10.93 0.53 11.3
rect li 1.33 10.93 1.50 11.62
rect li 3.30 10.93 3.47 11.62
rect li 3.84 10.93 4.01 11.3

# substrate tap and vss rail between the logic rows
rect psd 0.35 16.68 4.45 16.97
rect psc 0.47 16.74 4.33 16.91
rect li 0.34 16.74 4.46 16.91
rect m1 0.35 16.68 4.45 16.97
foreach x {0.445 1.905 3.385 3.925} { mcon $x 16.825 }
via1 0.825 16.825 1
via2 0.825 16.825

# decision inverters, s_b on the bl side and r_b on the blb side
strip ndiff 1.27 17.25 {c {0.15 0.42} c}
strip ndiff 2.81 17.25 {c {0.15 0.42} c}
strip pdiff 1.27 19.13 {c {0.15 0.84} c}
strip pdiff 2.81 19.13 {c {0.15 0.84} c}
foreach x {1.63 3.17} { rect poly [expr {$x - 0.075}] 17.67 [expr {$x + 0.075}] 19.13 }
foreach x {1.50 3.30} { pc $x 18.03 }
foreach x {1.845 2.955} { rect li [expr {$x - 0.085}] 17.67 [expr {$x + 0.085}] 19.13 }
foreach x {1.415 3.385} { rect li [expr {$x - 0.085}] 16.91 [expr {$x + 0.085}] 17.27 }
foreach x {1.415 3.385} { rect li [expr {$x - 0.085}] 19.95 [expr {$x + 0.085}] 20.48 }

# s and r from their tracks into the inverters
rect li 1.415 17.865 1.585 18.535
mcon 1.50 18.45
rect m1 1.355 18.335 3.40 18.565
via1 3.24 18.45 1
rect li 3.215 17.865 3.385 18.935
mcon 3.30 18.85
rect m1 3.155 18.735 3.86 18.965
via1 3.70 18.85 1

# n tap and vddp rail between the decision inverters and the restore pfets
rect nsd 0.35 20.25 4.45 20.54
rect nsc 0.47 20.31 1.51 20.48
rect nsc 2.18 20.31 2.62 20.48
rect nsc 3.29 20.31 4.33 20.48
rect li 0.34 20.31 1.59 20.48
rect li 2.10 20.31 2.70 20.48
rect li 3.21 20.31 4.46 20.48
rect m1 0.35 20.25 4.45 20.54
foreach x {0.445 1.415 2.40 3.385 4.355} { mcon $x 20.395 }
via1 2.715 20.395
via2 2.715 20.395
rect nwell 0 18.9 4.80 23.4

# write and restore pfets, mirrored about the centre
strip pdiff 0.865 21.2 {{c 0.17 {0.55 1.94}} {0.15 2.0} {c 0.22 {0.06 0.62 0.98 1.44}} {0.15 1.5} {c 0.22} {0.15 2.0} c {0.15 2.0} {c 0.22} {0.15 1.5} {c 0.22 {0.06 0.62 0.98 1.44}} {0.15 2.0} {c 0.17 {0.55 1.94}}}
foreach x {1.705 3.095} {
    pc $x 20.82
    rect poly [expr {$x - 0.075}] 20.8 [expr {$x + 0.075}] 21.2
}
rect li 1.76 19.97 1.93 20.985
rect li 1.62 20.82 1.93 20.985
rect li 2.87 19.97 3.04 20.985
rect li 2.87 20.82 3.18 20.985
rect li 2.315 20.48 2.485 21.18
foreach x {1.225 3.575} {
    pc $x 23.56
    rect poly [expr {$x - 0.075}] 23.2 [expr {$x + 0.075}] 23.6
    rect li [expr {$x - 0.085}] 23.395 [expr {$x + 0.085}] 24.245
    mcon $x 24.16
}
rect poly 2.11 23.33 2.69 23.72
pc 2.40 23.56
rect li 2.315 23.395 2.485 23.845
mcon 2.40 23.76
mcon 1.01 21.5
via1 1.20 21.5
mcon 3.79 21.5
via1 4.08 21.5
rect m1 3.72 21.385 4.15 21.615
mcon 1.465 22
rect m1 0.20 21.885 1.61 22.115
via1 0.33 22
mcon 3.335 22
rect m1 3.19 21.885 4.60 22.115
via1 4.47 22

# control lines
rect m1 0 23.645 4.80 23.875
rect m1 0 24.045 4.80 24.275
rect m1 0 24.445 4.80 24.675
rect m1 0 24.845 4.80 25.075
via1 1.58 24.56 1
via1 2.00 24.96 1

# write and restore nfets
strip ndiff 0.865 25.505 {{c 0.17 {0.45 0.94}} {0.15 1.0} {c 0.22 {0.06 0.55}} {0.15 1.5} {c 0.22} {0.15 1.0} c {0.15 1.0} {c 0.22} {0.15 1.5} {c 0.22 {0.06 0.55}} {0.15 1.0} {c 0.17 {0.45 0.94}}}
foreach x {1.225 3.575} {
    pc $x 25.15
    rect poly [expr {$x - 0.075}] 25.15 [expr {$x + 0.075}] 25.505
    rect li [expr {$x - 0.085}] 24.475 [expr {$x + 0.085}] 25.315
    mcon $x 24.56
}
rect poly 2.11 24.99 2.69 25.38
pc 2.40 25.15
rect li 2.315 24.875 2.485 25.315
mcon 2.40 24.96
foreach x {1.705 3.095} {
    pc $x 27.365
    rect poly [expr {$x - 0.075}] 27.005 [expr {$x + 0.075}] 27.365
}
rect li 1.62 27.2 1.79 27.85
mcon 1.705 27.765
rect m1 1.56 27.65 3.82 27.88
via1 3.66 27.765 1
mcon 3.095 27.365
via1 3.24 27.365 1
mcon 1.01 25.755
via1 1.20 25.755
mcon 3.79 25.755
via1 4.08 25.755
rect m1 3.72 25.64 4.15 25.87
mcon 1.465 26.255
rect m1 0.20 26.14 1.61 26.37
via1 0.33 26.255
mcon 3.335 26.255
rect m1 3.19 26.14 4.60 26.37
via1 4.47 26.255
rect li 2.315 26.525 2.485 27.985

# write-only charge buckets, gates across the centre
pair ndiff 1.70 27.96 2.12 28.47
pair ndiff 0.84 28.47 2.12 29.815
pair ndiff 1.28 29.815 2.12 30.675
rect poly 1.57 28.245 3.23 28.395
rect poly 0.71 28.81 4.09 29.61
rect poly 1.15 29.89 3.65 30.39
pair nfetlvt 0.84 28.81 2.12 29.61
pair nfetlvt 1.28 29.89 2.12 30.39
pair ndc 1.76 28.02 2.06 28.19
pair ndc 0.90 28.51 2.06 28.68
pair ndc 1.34 29.665 2.06 29.835
pair ndc 1.34 30.445 2.06 30.615
pair li 1.68 28.02 2.14 28.19
pair li 0.90 28.43 2.06 28.76
pair li 0.90 29.585 2.06 29.915
pair li 0.90 28.43 1.07 29.915
pair li 0.25 30.365 2.06 30.695
pc 2.40 28.32
pc 2.40 29.21
pc 2.40 30.14
rect li 2.315 28.155 2.485 28.655
mcon 2.40 28.57
rect m1 1.45 28.455 2.545 28.685
via1 1.58 28.57
rect li 2.315 29.045 2.485 29.545
mcon 2.40 29.46
rect m1 2.255 29.345 2.875 29.575
via1 2.715 29.46 1
via2 2.715 29.46
rect li 2.315 29.975 2.485 30.475
mcon 2.40 30.39
rect m1 1.295 30.275 2.545 30.505
via1 1.455 30.39 1
via2 1.455 30.39
mcon 0.45 30.53
mcon 4.35 30.53
via1 0.33 30.53
via1 4.47 30.53

# substrate tap and vss for the buckets and the restore nfets
rect psd 0.35 27.85 0.62 28.30
rect psc 0.41 27.97 0.58 28.18
rect li 0.41 27.89 0.58 28.26
rect li 0.41 28.02 2.14 28.19
pair li 1.96 27.815 2.14 28.19
rect li 1.96 27.815 2.84 27.985
mcon 0.85 28.105
via1 0.825 28.105
via2 0.825 28.105

# metal-2 tracks
rect m2 0.20 0 0.40 0.54
rect m1 0.20 0.25 4.21 0.51
via1 0.33 0.38
via1 4.08 0.38
rect m2 4.01 0.22 4.15 14.24
rect m2 1.04 0 1.24 0.45
rect m2 1.105 0.30 1.245 2.03
rect m2 1.035 2.03 1.175 10.4
rect m2 3.56 0 3.76 0.45
rect m2 3.555 0.30 3.695 2.03
rect m2 3.625 2.03 3.765 10.4
via1 1.14 4.235
via1 3.66 4.235
via1 1.14 10.335
via1 3.66 10.335
rect m2 1.67 0 1.87 0.45
rect m2 1.70 0.30 1.84 2.775
rect m2 1.70 2.635 1.875 2.775
rect m2 1.735 2.635 1.875 3.575
rect m2 1.665 3.425 1.875 3.575
rect m2 1.665 3.425 1.805 4.365
rect m2 1.665 4.225 1.84 4.365
rect m2 1.70 4.225 1.84 12.16
via1 1.77 12.00
rect m1 1.64 11.885 3.37 12.115
via1 3.24 12.00
rect m2 3.17 11.84 3.31 27.495
rect m2 2.93 0 3.13 0.45
rect m2 2.93 0.31 3.17 0.45
rect m2 3.03 0.31 3.17 11.27
rect m2 3.03 11.13 3.73 11.27
rect m2 3.59 11.13 3.73 27.895
rect m2 2.295 4.29 2.435 14.64
rect m2 1.13 14.32 1.27 25.915
rect m2 4.01 14.72 4.15 25.915
rect m2 1.51 13.92 1.65 28.73
rect m2 1.93 13.92 2.07 25.09
rect m2 0.20 7.16 0.40 $col_write::height
rect m2 4.40 7.16 4.60 $col_write::height

# metal-3 pieces under the straps
rect m3 0.66 0.57 0.99 28.485
rect m3 1.29 2.72 1.62 30.77
rect m3 1.92 3.52 2.25 4.28
rect m3 2.55 10.465 2.88 29.84
rect m3 3.18 11.00 3.51 12.00

# ports
foreach {net layer x y} {
    d      m2 0.30 0.10   sa_bl  m2 1.14 0.10   s      m2 1.77 0.10
    r      m2 3.03 0.10   sa_blb m2 3.66 0.10
    bl     m2 0.30 30.94  blb    m2 4.50 30.94
    rs_b   m1 0.10 23.76  we_en_b m1 0.10 24.16  we_en m1 0.10 24.56  rs m1 0.10 24.96
    vss    m3 0.825 20.6  pre    m3 1.455 20.6  vbl  m3 2.085 3.58
    vddp   m3 2.715 20.6  pre_b  m3 3.345 11.5
} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $net c $layer
    port make
}
}

# ------------------------------------------------------------------------------
# Outline and output
# ------------------------------------------------------------------------------

select top cell
# outline in Magic's internal unit of 5 nm
property FIXED_BBOX [list 0 0 [expr {int(round($col_write::width * 200))}] [expr {int(round($col_write::height * 200))}]]
set col_write::home [pwd]
cd $::layout_dir
save col_write
cd $col_write::home
snap $col_write::snap_was
if {![info exists ::column_build]} {
    gds write [file join $::layout_dir col_write.gds]
    quit -noprompt
}
