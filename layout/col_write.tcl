# ==============================================================================
# col_write.tcl  write driver and bitline restore of one column
# ==============================================================================

namespace eval col_write {
    variable width  4.80
    variable height 18.80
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

# bottom-edge tracks
rect m2 0.20 0 0.40 0.54
via1 0.33 0.38
rect m1 0.20 0.25 2.46 0.51
via1 2.33 0.38
rect m2 2.26 0.22 2.40 4.18
rect m2 1.04 0 1.24 0.90
rect m2 0.20 0.70 1.24 0.90
rect m2 3.56 0 3.76 0.90
rect m2 3.56 0.70 4.60 0.90
rect m2 0.20 0.70 0.40 $col_write::height
rect m2 4.40 0.70 4.60 $col_write::height

# s and r tracks
rect m2 1.67 0 1.87 0.45
rect m2 1.70 0.30 1.84 8.93
rect m2 2.93 0 3.13 0.45
rect m2 2.93 0.31 3.17 0.45
rect m2 3.03 0.31 3.17 8.93

# n tap and vddp rail
rect nsd 0.35 0.80 4.45 1.09
rect nsc 0.47 0.86 4.33 1.03
rect li 0.34 0.86 4.46 1.03
rect m1 0.35 0.80 4.45 1.09
foreach x {0.445 1.415 3.385 4.355} { mcon $x 0.945 }
via1 2.715 0.945
via2 2.715 0.945

# data inverters
strip pdiff 0.32 1.40 {c {0.15 2.0} c} 0 0 0.04
strip pdiff 3.80 1.40 {c {0.15 2.0} c} 0 0 0.04
strip ndiff 0.32 5.26 {c {0.15 1.0} c} 0 0 0.04
strip ndiff 3.80 5.26 {c {0.15 1.0} c} 0 0 0.04
rect nwell 0 0.62 4.80 3.58
foreach x {0.66 4.14} { rect poly [expr {$x - 0.075}] 3.40 [expr {$x + 0.075}] 5.26 }
foreach x {0.53 4.01} { pc $x 3.76 }
foreach x {0.875 4.355} { rect li [expr {$x - 0.085}] 3.40 [expr {$x + 0.085}] 5.26 }
foreach x {0.36 3.84} {
    rect li $x 1.03 [expr {$x + 0.17}] 1.40
    rect li $x 6.28 [expr {$x + 0.17}] 7.01
}

# d in, d_b across
rect li 3.925 3.595 4.095 4.265
mcon 4.01 4.18
rect m1 2.20 4.065 4.155 4.295
via1 2.33 4.18
rect li 0.445 3.595 0.615 5.065
mcon 0.53 4.98
mcon 4.355 4.98
rect m1 0.385 4.865 4.50 5.095
via1 3.60 4.98
rect m2 3.53 4.98 3.67 16.015

# d_t up
mcon 0.875 4.58
rect m1 0.73 4.465 1.33 4.695
via1 1.20 4.58 1
rect m2 1.13 4.42 1.27 16.015

# vss rail and tap
rect psd 0.35 6.78 4.45 7.07
rect psc 0.47 6.84 4.33 7.01
rect li 0.34 6.84 4.46 7.01
rect m1 0.35 6.78 4.45 7.07
foreach x {0.445 1.415 3.385 4.355} { mcon $x 6.925 }
via1 0.825 6.925 1
via2 0.825 6.925

# decision and hold inverters
strip ndiff 0.32 7.35 {c {0.15 0.42} c} 0 1
strip ndiff 1.31 7.35 {c {0.15 0.42} c} 0 1
strip pdiff 0.32 9.23 {c {0.15 0.84} c} 0 1
# Decision pull-ups are 0.42 / 0.35, so that s_b and r_b rise slowly and the
# restore holds until the StrongARM has reset.
strip pdiff 1.31 9.65 {c {0.35 0.42} c} 0 1
pair poly 0.605 7.77 0.755 9.23
pair poly 1.595 7.77 1.745 9.65
pair li 0.38 7.01 0.55 7.35
pair li 1.37 7.01 1.54 7.35
pair li 0.38 10.07 0.55 10.41
pair li 1.37 10.07 1.54 10.41

# inverter outputs
pair li 0.81 7.77 0.98 9.23
pair li 1.80 7.77 1.97 9.40
pair li 1.80 9.23 2.17 9.40
pair li 2.00 9.23 2.17 11.085
pair li 1.62 10.90 2.17 11.085

# s_b and r_b to their hold inverters
# Each decision feeds the hold inverter on its own side, so that s_h runs up
# beside bl and r_h beside blb. A rising r_h then lifts blb, with the decision
# that pulls bl down, rather than against it.
foreach x {0.55 4.25} {
    pc $x 8.13
    mcon $x 8.13
}
mcon 1.885 8.13
mcon 2.915 8.13
pair m1 0.405 8.015 2.03 8.245

# inputs and hold outputs
pc 1.54 8.93
mcon 1.54 8.93
via1 1.77 8.93 1
pc 3.26 8.93
mcon 3.26 8.93
via1 3.10 8.93 1
mcon 0.895 8.93
via1 0.80 8.93 1
mcon 3.905 8.93
via1 4.00 8.93 1

# s_h and r_h tracks
# s_h runs on above its turn, and r_h sits 0.03 in from the mirror of s_h,
# which evens their coupling into bl and blb in the extracted column.
rect m2 0.73 8.93 0.87 17.87
rect m2 3.90 8.93 4.04 17.815

# second n tap and vddp rail
rect nsd 0.35 10.35 4.45 10.64
rect nsc 0.47 10.41 1.70 10.58
rect nsc 3.10 10.41 4.33 10.58
rect li 0.34 10.41 1.83 10.58
rect li 2.97 10.41 4.46 10.58
rect m1 0.35 10.35 4.45 10.64
foreach x {0.445 1.415 3.385 4.355} { mcon $x 10.495 }
via1 2.715 10.495 1
via2 2.715 10.495
rect nwell 0 9.0 4.80 13.5

# write and restore pfets
strip pdiff 0.865 11.3 {{c 0.17 {0.55 1.94}} {0.15 2.0} {c 0.22 {0.06 0.62 0.98 1.44}} {0.15 1.5} {c 1.13 {0.06 0.55 0.91 1.44}} {0.15 1.5} {c 0.22 {0.06 0.62 0.98 1.44}} {0.15 2.0} {c 0.17 {0.55 1.94}}}
foreach x {1.705 3.095} {
    pc $x 10.92
    rect poly [expr {$x - 0.075}] 10.90 [expr {$x + 0.075}] 11.30
}
mcon 2.40 12.03
rect m1 2.255 10.64 2.545 12.145
foreach x {1.225 3.575} {
    pc $x 13.66
    rect poly [expr {$x - 0.075}] 13.30 [expr {$x + 0.075}] 13.70
    rect li [expr {$x - 0.085}] 13.495 [expr {$x + 0.085}] 14.345
    mcon $x 14.26
}
mcon 1.01 11.60
via1 1.20 11.60
mcon 3.79 11.60
via1 3.60 11.60
mcon 1.465 12.10
rect m1 0.20 11.985 1.61 12.215
via1 0.33 12.10
mcon 3.335 12.10
rect m1 3.19 11.985 4.60 12.215
via1 4.47 12.10

# control lines
rect m1 0 14.145 4.80 14.375
rect m1 0 14.545 4.80 14.775

# write and restore nfets
strip ndiff 0.865 15.605 {{c 0.17 {0.45 0.94}} {0.15 1.0} {c 0.22 {0.06 0.55}} {0.15 1.5} {c 1.13} {0.15 1.5} {c 0.22 {0.06 0.55}} {0.15 1.0} {c 0.17 {0.45 0.94}}}
foreach x {1.225 3.575} {
    pc $x 15.25
    rect poly [expr {$x - 0.075}] 15.25 [expr {$x + 0.075}] 15.605
    rect li [expr {$x - 0.085}] 14.575 [expr {$x + 0.085}] 15.415
    mcon $x 14.66
}
foreach x {1.705 3.095} {
    pc $x 17.465
    rect poly [expr {$x - 0.075}] 17.105 [expr {$x + 0.075}] 17.465
}
mcon 1.01 15.855
via1 1.20 15.855
mcon 3.79 15.855
via1 3.60 15.855
mcon 1.465 16.355
rect m1 0.20 16.24 1.61 16.47
via1 0.33 16.355
mcon 3.335 16.355
rect m1 3.19 16.24 4.60 16.47
via1 4.47 16.355
rect li 2.315 17.10 2.485 18.20

# s_h and r_h cross to their gates
rect m2 0.73 17.225 3.225 17.545
mcon 3.095 17.385
via1 3.095 17.385
rect li 1.62 17.465 1.79 17.90
mcon 1.705 17.815
rect m1 1.56 17.685 4.16 17.945
via1 4.00 17.815 1

# top vss tap
rect psd 0.35 18.05 4.45 18.34
rect psc 0.47 18.11 4.33 18.28
rect li 0.34 18.11 4.46 18.28
mcon 0.825 18.195
via1 0.825 18.195 1
via2 0.825 18.195

# metal-3 pieces under the straps
rect m3 0.66 6.545 0.99 18.575
rect m3 2.55 0.565 2.88 10.875

# ports
foreach {net layer x y} {
    d       m2 0.30  0.10    bl      m2 1.14  0.10    s       m2 1.77  0.10
    r       m2 3.03  0.10    blb     m2 3.66  0.10
    bl      m2 0.30  18.74   blb     m2 4.50  18.74
    we_en_b m1 0.10  14.26   we_en   m1 0.10  14.66
    vss     m3 0.825 12.00   vddp    m3 2.715 5.00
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
