# ==============================================================================
# col_write.tcl  write driver, read switches and restore of one column
# ==============================================================================

namespace eval col_write {
    variable width  4.80
    variable height 30.80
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
# for a contact column or {L W} for a gate, and the diffusion under each gate
# is W tall from y0. Returns the x centre of every item.
proc col_write::strip {diff x0 y0 items {lvt 0} {mirror 0}} {
    set cut [expr {$diff eq "ndiff" ? "ndc" : "pdc"}]
    set x $x0
    set centres {}
    set previous ""
    set spans {}
    foreach item $items {
        if {[lindex $item 0] eq "c"} {
            set size [expr {[llength $item] > 1 ? [lindex $item 1] : 0.17}]
            set cuts [expr {[llength $item] > 2 ? [lindex $item 2] : {}}]
            set x1 [expr {$previous eq "" ? $x + 0.06 : $x + 0.055}]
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
            if {$i == 1} { set left [expr {$left - 0.06}] }
            if {$i == $count - 2} { set right [expr {$right + 0.06}] }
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
strip ndiff 1.085 0.45 {c {0.5 2.0} c {0.5 2.0} c {0.5 2.0} c} 1
rect poly 1.37 2.58 3.43 2.86
pc 2.40 2.725
rect li 2.315 2.56 2.485 3.25
mcon 2.40 3.10
rect m1 1.295 2.97 2.545 3.23
via1 1.455 3.10
via2 1.455 3.10

mcon 2.01 1.45
mcon 2.79 1.45
rect m1 0.975 1.32 2.155 1.58
rect m1 2.645 1.32 3.825 1.58
via1 1.105 1.45 1
via1 3.695 1.45 1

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
strip ndiff 0.25 5.05 {c {0.15 1.5} c {0.15 1.5} c {0.15 1.5} c {0.15 1.5} c} 1 1
rect poly 0.535 4.55 4.265 4.92
pc 2.40 4.70
rect li 2.315 4.365 2.485 4.865
mcon 2.40 4.45
via1 2.40 4.45
pair li 0.74 4.15 0.91 5.03
pair li 1.60 4.15 1.77 5.03
pair li 0.74 4.15 1.77 4.32
mcon 1.14 4.235
mcon 3.66 4.235

# read switches, p side
strip pdiff 0.25 7.10 {c {0.15 1.5} c {0.15 1.5} c {0.15 1.5} c {0.15 1.5} c} 0 1
rect poly 0.535 8.73 4.265 9.10
pc 2.40 8.92
pair li 0.31 6.74 2.20 6.91
foreach x {0.395 1.255 2.115} { pair li [expr {$x - 0.085}] 6.55 [expr {$x + 0.085}] 7.10 }
mcon 0.45 6.825
mcon 4.35 6.825
via1 0.33 6.825
via1 4.47 6.825
pair li 0.74 8.62 0.91 9.42
pair li 1.60 8.62 1.77 9.42
pair li 0.74 9.25 1.77 9.42
mcon 1.14 9.335
mcon 3.66 9.335

# rd_off from the inverter down to the p-side bar
rect li 2.315 8.755 2.485 9.405
mcon 2.40 9.32
rect m1 2.255 9.205 2.92 9.435
mcon 2.775 9.32
rect li 2.69 9.235 2.86 10.12
rect li 2.69 9.95 3.04 10.12
rect li 2.87 9.95 3.04 10.62

# n tap and vddp rail under the logic
rect nsd 0.35 9.70 4.45 9.99
rect nsc 0.47 9.76 2.44 9.93
rect nsc 3.33 9.76 4.33 9.93
rect li 0.34 9.76 2.52 9.93
rect li 3.25 9.76 4.41 9.93
rect m1 0.35 9.70 4.45 9.99
foreach x {0.425 1.415 2.20 3.385 3.945} { mcon $x 9.845 }
via1 2.715 9.845
via2 2.715 9.845

# data inverters, read-switch control
strip pdiff 0.28 10.30 {c {0.15 2.0} c}
strip pdiff 1.27 10.62 {c {0.15 1.68} {c 0.29} {0.15 1.68} c}
strip pdiff 2.81 10.62 {c {0.15 1.68} c}
strip pdiff 3.80 10.30 {c {0.15 2.0} c}
strip ndiff 0.28 14.16 {c {0.15 1.0} c}
strip ndiff 1.27 14.16 {c {0.15 0.84} {c 0.29} {0.15 0.84} c}
strip ndiff 2.81 14.16 {c {0.15 0.84} c}
strip ndiff 3.80 14.16 {c {0.15 1.0} c}
rect nwell 0 6.89 4.80 12.48

# logic gates through the gap, with inputs on the source side
foreach x {0.64 1.63 2.18 3.17 4.16} { rect poly [expr {$x - 0.075}] 12.30 [expr {$x + 0.075}] 14.16 }
foreach x {0.51 1.50 2.05 3.30 4.03} { pc $x 12.66 }
foreach x {0.855 2.395 2.955 4.375} { rect li [expr {$x - 0.085}] 12.30 [expr {$x + 0.085}] 14.16 }

# d in, d_b across to the second inverter and up
rect li 3.945 12.495 4.115 13.165
mcon 4.03 13.08
via1 4.08 13.08
rect li 0.425 12.495 0.595 13.965
mcon 0.51 13.88
mcon 4.375 13.88
rect m1 0.365 13.765 4.52 13.995
via1 4.08 13.88

# control inputs of the NOR
rect li 1.415 12.495 1.585 13.165
mcon 1.50 13.08
via1 1.58 13.08
rect li 1.965 12.495 2.135 13.165
mcon 2.05 13.08
via1 2.00 13.08

# d_t up, rd_on down and into the inverter
mcon 0.855 13.48
rect m1 0.71 13.365 1.33 13.595
via1 1.20 13.48 1
mcon 2.395 13.48
via1 2.45 13.48 1
rect li 3.215 12.495 3.385 13.565
mcon 3.30 13.48
rect m1 2.29 13.365 3.445 13.595

# second rd_on drain and the sources
rect li 1.33 15.02 1.50 15.495
rect li 2.31 15.02 2.48 15.495
mcon 1.415 15.41
mcon 2.395 15.41
rect m1 1.27 15.295 2.54 15.525
rect li 0.34 15.18 0.51 15.91
rect li 1.76 15.02 2.05 15.91
rect li 3.30 15.02 3.47 15.91
rect li 3.86 15.18 4.03 15.91
rect li 0.34 9.93 0.51 10.30
rect li 1.33 9.93 1.50 10.62
rect li 3.30 9.93 3.47 10.62
rect li 3.86 9.93 4.03 10.30

# substrate tap and vss rail between the logic rows
rect psd 0.35 15.68 4.45 15.97
rect psc 0.47 15.74 4.33 15.91
rect li 0.34 15.74 4.46 15.91
rect m1 0.35 15.68 4.45 15.97
foreach x {0.425 1.905 3.385 3.945} { mcon $x 15.825 }
via1 0.825 15.825 1
via2 0.825 15.825

# decision inverters, set_b chain on the bl side
strip ndiff 0.28 16.25 {c {0.15 0.42} c}
strip ndiff 1.27 16.25 {c {0.15 0.42} c}
strip ndiff 2.81 16.25 {c {0.15 0.42} c}
strip ndiff 3.80 16.25 {c {0.15 0.42} c}
strip pdiff 0.28 18.13 {c {0.15 0.84} c}
strip pdiff 1.27 18.13 {c {0.15 0.84} c}
strip pdiff 2.81 18.13 {c {0.15 0.84} c}
strip pdiff 3.80 18.13 {c {0.15 0.84} c}
foreach x {0.64 1.63 3.17 4.16} { rect poly [expr {$x - 0.075}] 16.67 [expr {$x + 0.075}] 18.13 }
foreach x {0.51 1.50 3.30 4.29} { pc $x 17.03 }
foreach x {0.855 1.845 2.955 3.945} { rect li [expr {$x - 0.085}] 16.67 [expr {$x + 0.085}] 18.13 }
foreach x {0.425 1.415 3.385 4.375} { rect li [expr {$x - 0.085}] 15.91 [expr {$x + 0.085}] 16.27 }
foreach x {0.425 1.415 3.385 4.375} { rect li [expr {$x - 0.085}] 18.95 [expr {$x + 0.085}] 19.48 }

# set_b and rst_b in, s and r across to the second stage
rect li 0.425 16.865 0.595 17.535
mcon 0.51 17.45
via1 3.24 17.45 1
rect m1 0.365 17.335 3.40 17.565
rect li 4.205 16.865 4.375 17.535
mcon 4.29 17.45
via1 3.70 17.45 1
rect m1 3.54 17.335 4.435 17.565
rect li 0.77 17.365 1.585 17.535
rect li 1.415 16.865 1.585 17.535
rect li 3.215 17.365 4.03 17.535
rect li 3.215 16.865 3.385 17.535

# s and r up to the restore drivers
mcon 0.855 17.85
rect m1 0.71 17.735 3.40 17.965
via1 3.24 17.85 1
mcon 3.945 17.85
rect m1 3.54 17.735 4.09 17.965
via1 3.70 17.85 1

# n tap and vddp rail between the decision inverters and the restore pfets
rect nsd 0.35 19.25 4.45 19.54
rect nsc 0.47 19.31 1.51 19.48
rect nsc 2.18 19.31 2.62 19.48
rect nsc 3.29 19.31 4.33 19.48
rect li 0.34 19.31 1.59 19.48
rect li 2.10 19.31 2.70 19.48
rect li 3.21 19.31 4.46 19.48
rect m1 0.35 19.25 4.45 19.54
foreach x {0.425 1.415 2.40 3.385 4.375} { mcon $x 19.395 }
via1 2.715 19.395
via2 2.715 19.395
rect nwell 0 17.9 4.80 22.4

# write and restore pfets, mirrored about the centre
strip pdiff 0.865 20.2 {{c 0.17 {0.55 1.94}} {0.15 2.0} {c 0.22 {0.06 0.62 0.98 1.44}} {0.15 1.5} {c 0.22} {0.15 2.0} c {0.15 2.0} {c 0.22} {0.15 1.5} {c 0.22 {0.06 0.62 0.98 1.44}} {0.15 2.0} {c 0.17 {0.55 1.94}}}
foreach x {1.705 3.095} {
    pc $x 19.82
    rect poly [expr {$x - 0.075}] 19.8 [expr {$x + 0.075}] 20.2
}
rect li 1.76 18.97 1.93 19.985
rect li 1.62 19.82 1.93 19.985
rect li 2.87 18.97 3.04 19.985
rect li 2.87 19.82 3.18 19.985
rect li 2.315 19.48 2.485 20.18
foreach x {1.225 3.575} {
    pc $x 22.56
    rect poly [expr {$x - 0.075}] 22.2 [expr {$x + 0.075}] 22.6
    rect li [expr {$x - 0.085}] 22.395 [expr {$x + 0.085}] 23.245
    mcon $x 23.16
}
rect poly 2.11 22.33 2.69 22.72
pc 2.40 22.56
rect li 2.315 22.395 2.485 22.845
mcon 2.40 22.76
mcon 1.01 20.5
via1 1.20 20.5
mcon 3.79 20.5
via1 4.08 20.5
rect m1 3.72 20.385 4.15 20.615
mcon 1.465 21
rect m1 0.20 20.885 1.61 21.115
via1 0.33 21
mcon 3.335 21
rect m1 3.19 20.885 4.60 21.115
via1 4.47 21

# control lines
rect m1 0 22.645 4.80 22.875
rect m1 0 23.045 4.80 23.275
rect m1 0 23.445 4.80 23.675
rect m1 0 23.845 4.80 24.075
via1 1.58 23.56 1
via1 2.00 23.96 1

# write and restore nfets
strip ndiff 0.865 24.505 {{c 0.17 {0.45 0.94}} {0.15 1.0} {c 0.22 {0.06 0.55}} {0.15 1.5} {c 0.22} {0.15 1.0} c {0.15 1.0} {c 0.22} {0.15 1.5} {c 0.22 {0.06 0.55}} {0.15 1.0} {c 0.17 {0.45 0.94}}}
foreach x {1.225 3.575} {
    pc $x 24.15
    rect poly [expr {$x - 0.075}] 24.15 [expr {$x + 0.075}] 24.505
    rect li [expr {$x - 0.085}] 23.475 [expr {$x + 0.085}] 24.315
    mcon $x 23.56
}
rect poly 2.11 23.99 2.69 24.38
pc 2.40 24.15
rect li 2.315 23.875 2.485 24.315
mcon 2.40 23.96
foreach x {1.705 3.095} {
    pc $x 26.365
    rect poly [expr {$x - 0.075}] 26.005 [expr {$x + 0.075}] 26.365
}
rect li 1.62 26.2 1.79 26.85
mcon 1.705 26.765
rect m1 1.56 26.65 3.82 26.88
via1 3.66 26.765 1
mcon 3.095 26.365
via1 3.24 26.365 1
mcon 1.01 24.755
via1 1.20 24.755
mcon 3.79 24.755
via1 4.08 24.755
rect m1 3.72 24.64 4.15 24.87
mcon 1.465 25.255
rect m1 0.20 25.14 1.61 25.37
via1 0.33 25.255
mcon 3.335 25.255
rect m1 3.19 25.14 4.60 25.37
via1 4.47 25.255
rect li 2.315 25.525 2.485 27.375

# substrate tap and vss rail under the buckets
rect psd 0.35 27.145 4.45 27.435
rect psc 0.47 27.205 4.33 27.375
rect li 0.34 27.205 4.46 27.375
rect m1 0.35 27.145 4.45 27.435
foreach x {0.60 2.40 4.20} { mcon $x 27.29 }
via1 0.825 27.29 1
via2 0.825 27.29

# write-only charge buckets, gates across the centre
pair ndiff 1.70 27.715 2.12 28.225
pair ndiff 0.84 28.225 2.12 29.57
pair ndiff 1.28 29.57 2.12 30.43
rect poly 1.57 28 3.23 28.15
rect poly 0.71 28.565 4.09 29.365
rect poly 1.15 29.645 3.65 30.145
pair nfetlvt 0.84 28.565 2.12 29.365
pair nfetlvt 1.28 29.645 2.12 30.145
pair ndc 1.76 27.775 2.06 27.945
pair ndc 0.90 28.265 2.06 28.435
pair ndc 1.34 29.42 2.06 29.59
pair ndc 1.34 30.2 2.06 30.37
pair li 1.68 27.375 2.14 27.945
pair li 0.90 28.185 2.06 28.515
pair li 0.90 29.34 2.06 29.67
pair li 0.90 28.185 1.07 29.67
pair li 0.25 30.12 2.06 30.45
pc 2.40 28.075
pc 2.40 28.965
pc 2.40 29.895
rect li 2.315 27.91 2.485 28.41
mcon 2.40 28.325
rect m1 1.45 28.21 2.545 28.44
via1 1.58 28.325
rect li 2.315 28.8 2.485 29.3
mcon 2.40 29.215
rect m1 2.255 29.1 2.875 29.33
via1 2.715 29.215 1
via2 2.715 29.215
rect li 2.315 29.73 2.485 30.23
mcon 2.40 30.145
rect m1 1.295 30.03 2.545 30.26
via1 1.455 30.145 1
via2 1.455 30.145
mcon 0.45 30.285
mcon 4.35 30.285
via1 0.33 30.285
via1 4.47 30.285

# metal-2 tracks
rect m2 0.20 0 0.40 0.54
rect m1 0.20 0.25 4.21 0.51
via1 0.33 0.38
via1 4.08 0.38
rect m2 4.01 0.22 4.15 13.24
rect m2 1.04 0 1.24 0.45
rect m2 1.105 0.30 1.245 1.45
rect m2 1.035 1.45 1.175 9.40
rect m2 3.56 0 3.76 0.45
rect m2 3.555 0.30 3.695 1.45
rect m2 3.625 1.45 3.765 9.40
via1 1.14 4.235
via1 3.66 4.235
via1 1.14 9.335
via1 3.66 9.335
rect m2 1.67 0 1.87 0.45
rect m2 1.70 0.30 1.84 2.775
rect m2 1.70 2.635 1.875 2.775
rect m2 1.735 2.635 1.875 3.575
rect m2 1.665 3.425 1.875 3.575
rect m2 1.665 3.425 1.805 4.365
rect m2 1.665 4.225 1.84 4.365
rect m2 1.70 4.225 1.84 11.16
via1 1.77 11.0
rect m1 1.64 10.885 3.37 11.115
via1 3.24 11.0
rect m2 3.17 10.84 3.31 17.58
rect m2 2.93 0 3.13 0.45
rect m2 2.93 0.31 3.17 0.45
rect m2 3.03 0.31 3.17 10.27
rect m2 3.03 10.13 3.73 10.27
rect m2 3.59 10.13 3.73 17.58
rect m2 2.295 4.29 2.435 13.64
rect m2 1.13 13.32 1.27 24.915
rect m2 4.01 13.72 4.15 24.915
rect m2 1.51 12.92 1.65 28.485
rect m2 1.93 12.92 2.07 24.09
rect m2 3.17 17.72 3.31 26.495
rect m2 3.59 17.72 3.73 26.895
rect m2 0.20 6.66 0.40 $col_write::height
rect m2 4.40 6.66 4.60 $col_write::height

# metal-3 pieces under the straps
rect m3 0.66 0.57 0.99 27.67
rect m3 1.29 2.72 1.62 30.525
rect m3 1.92 3.52 2.25 4.28
rect m3 2.55 9.465 2.88 29.595
rect m3 3.18 10.00 3.51 11.00

# ports
foreach {net layer x y} {
    d      m2 0.30 0.10   sa_bl  m2 1.14 0.10   set_b m2 1.77 0.10
    rst_b  m2 3.03 0.10   sa_blb m2 3.66 0.10
    bl     m2 0.30 30.695  blb    m2 4.50 30.695
    rs_b   m1 0.10 22.76  we_en_b m1 0.10 23.16  we_en m1 0.10 23.56  rs m1 0.10 23.96
    vss    m3 0.825 19.6  pre    m3 1.455 19.6  vbl  m3 2.085 3.58
    vddp   m3 2.715 19.6  pre_b  m3 3.345 10.5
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
