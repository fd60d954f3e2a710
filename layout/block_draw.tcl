# ==============================================================================
# block_draw.tcl  drawing helpers shared by the bl_precharge and sense_amp scripts
# ==============================================================================

# Every block of the column is one column pitch wide; mirror reflects about
# its centre line.
namespace eval draw {
    variable width 4.80
    namespace export rect mirror fet polycontact mcon via1 strap tap pin
}

# ------------------------------------------------------------------------------
# Drawing helpers (um)
# ------------------------------------------------------------------------------

proc draw::rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc draw::mirror {layer x1 y1 x2 y2} {
    variable width
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {$width - $x2}] $y1 [expr {$width - $x1}] $y2
}

# Transistor row along x, with segments alternating region width and gate length
proc draw::fet {diff channel x0 y0 w segments} {
    set contact [expr {$diff eq "pdiff" ? "pdc" : "ndc"}]
    set x $x0
    set y1 [expr {$y0 + $w}]
    set centres {}
    set total 0.0
    foreach s $segments { set total [expr {$total + $s}] }
    rect $diff $x0 $y0 [expr {$x0 + $total}] $y1
    set i 0
    foreach s $segments {
        if {$i % 2} {
            rect poly $x [expr {$y0 - 0.13}] [expr {$x + $s}] [expr {$y1 + 0.13}]
            if {$channel ne "poly"} { rect $channel $x $y0 [expr {$x + $s}] $y1 }
        } else {
            set xc [expr {$x + $s / 2.0}]
            lappend centres $xc
            rect li [expr {$xc - 0.085}] [expr {$y0 - 0.02}] [expr {$xc + 0.085}] [expr {$y1 + 0.02}]
            rect $contact [expr {$xc - 0.085}] [expr {$y0 + 0.06}] [expr {$xc + 0.085}] [expr {$y1 - 0.06}]
        }
        set x [expr {$x + $s}]
        incr i
    }
    return $centres
}

# Poly contact, with dir naming the axis of the wider li and poly overlap
proc draw::polycontact {xc yc {dir y}} {
    if {$dir eq "y"} {
        rect poly [expr {$xc - 0.135}] [expr {$yc - 0.165}] [expr {$xc + 0.135}] [expr {$yc + 0.165}]
        rect li   [expr {$xc - 0.085}] [expr {$yc - 0.17}]  [expr {$xc + 0.085}] [expr {$yc + 0.17}]
    } else {
        rect poly [expr {$xc - 0.165}] [expr {$yc - 0.135}] [expr {$xc + 0.165}] [expr {$yc + 0.135}]
        rect li   [expr {$xc - 0.17}]  [expr {$yc - 0.085}] [expr {$xc + 0.17}]  [expr {$yc + 0.085}]
    }
    rect pc [expr {$xc - 0.085}] [expr {$yc - 0.085}] [expr {$xc + 0.085}] [expr {$yc + 0.085}]
}

proc draw::mcon {xc yc} {
    rect m1 [expr {$xc - 0.145}] [expr {$yc - 0.145}] [expr {$xc + 0.145}] [expr {$yc + 0.145}]
    rect mcon [expr {$xc - 0.085}] [expr {$yc - 0.085}] [expr {$xc + 0.085}] [expr {$yc + 0.085}]
}

# Via 1, with m1dir and m2dir naming the axis of the wider overlap
proc draw::via1 {xc yc {m1dir x} {m2dir y}} {
    foreach {layer dir} [list m1 $m1dir m2 $m2dir] {
        if {$dir eq "x"} {
            rect $layer [expr {$xc - 0.16}] [expr {$yc - 0.13}] [expr {$xc + 0.16}] [expr {$yc + 0.13}]
        } else {
            rect $layer [expr {$xc - 0.13}] [expr {$yc - 0.16}] [expr {$xc + 0.13}] [expr {$yc + 0.16}]
        }
    }
    rect via1 [expr {$xc - 0.13}] [expr {$yc - 0.13}] [expr {$xc + 0.13}] [expr {$yc + 0.13}]
}

# Stack from li to a metal-3 pad on a strap
proc draw::strap {xc yc {contact 1}} {
    if {$contact} { mcon $xc $yc }
    rect m1 [expr {$xc - 0.16}] [expr {$yc - 0.16}] [expr {$xc + 0.16}] [expr {$yc + 0.16}]
    rect m2 [expr {$xc - 0.14}] [expr {$yc - 0.185}] [expr {$xc + 0.14}] [expr {$yc + 0.185}]
    rect via1 [expr {$xc - 0.13}] [expr {$yc - 0.13}] [expr {$xc + 0.13}] [expr {$yc + 0.13}]
    rect m3 [expr {$xc - 0.165}] [expr {$yc - 0.165}] [expr {$xc + 0.165}] [expr {$yc + 0.165}]
    rect via2 [expr {$xc - 0.14}] [expr {$yc - 0.14}] [expr {$xc + 0.14}] [expr {$yc + 0.14}]
}

# Substrate or well tap strip with li over it
proc draw::tap {kind x1 x2 yc} {
    set contact [expr {$kind eq "psd" ? "psc" : "nsc"}]
    rect $kind $x1 [expr {$yc - 0.145}] $x2 [expr {$yc + 0.145}]
    rect li $x1 [expr {$yc - 0.115}] $x2 [expr {$yc + 0.115}]
    for {set x [expr {$x1 + 0.12}]} {$x + 0.17 <= $x2 - 0.12} {set x [expr {$x + 0.43}]} {
        rect $contact $x [expr {$yc - 0.085}] [expr {$x + 0.17}] [expr {$yc + 0.085}]
    }
}

proc draw::pin {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}
