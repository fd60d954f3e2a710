# ==============================================================================
# bl_precharge.tcl  bitline precharge, equalizer and read-share buckets
# ==============================================================================

namespace eval bl_precharge {
    variable width  4.80
    variable height 17.00
}

# ------------------------------------------------------------------------------
# Drawing helpers (um)
# ------------------------------------------------------------------------------

proc bl_precharge::rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc bl_precharge::mirror {layer x1 y1 x2 y2} {
    variable width
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {$width - $x2}] $y1 [expr {$width - $x1}] $y2
}

# Transistor row along x, with segments alternating region width and gate length
proc bl_precharge::fet {diff channel x0 y0 w segments} {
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
proc bl_precharge::polycontact {xc yc {dir y}} {
    if {$dir eq "y"} {
        rect poly [expr {$xc - 0.135}] [expr {$yc - 0.165}] [expr {$xc + 0.135}] [expr {$yc + 0.165}]
        rect li   [expr {$xc - 0.085}] [expr {$yc - 0.17}]  [expr {$xc + 0.085}] [expr {$yc + 0.17}]
    } else {
        rect poly [expr {$xc - 0.165}] [expr {$yc - 0.135}] [expr {$xc + 0.165}] [expr {$yc + 0.135}]
        rect li   [expr {$xc - 0.17}]  [expr {$yc - 0.085}] [expr {$xc + 0.17}]  [expr {$yc + 0.085}]
    }
    rect pc [expr {$xc - 0.085}] [expr {$yc - 0.085}] [expr {$xc + 0.085}] [expr {$yc + 0.085}]
}

proc bl_precharge::mcon {xc yc} {
    rect m1 [expr {$xc - 0.145}] [expr {$yc - 0.145}] [expr {$xc + 0.145}] [expr {$yc + 0.145}]
    rect mcon [expr {$xc - 0.085}] [expr {$yc - 0.085}] [expr {$xc + 0.085}] [expr {$yc + 0.085}]
}

# Via 1, with m1dir and m2dir naming the axis of the wider overlap
proc bl_precharge::via1 {xc yc {m1dir x} {m2dir y}} {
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
proc bl_precharge::strap {xc yc {contact 1}} {
    if {$contact} { mcon $xc $yc }
    rect m1 [expr {$xc - 0.16}] [expr {$yc - 0.16}] [expr {$xc + 0.16}] [expr {$yc + 0.16}]
    rect m2 [expr {$xc - 0.14}] [expr {$yc - 0.185}] [expr {$xc + 0.14}] [expr {$yc + 0.185}]
    rect via1 [expr {$xc - 0.13}] [expr {$yc - 0.13}] [expr {$xc + 0.13}] [expr {$yc + 0.13}]
    rect m3 [expr {$xc - 0.165}] [expr {$yc - 0.165}] [expr {$xc + 0.165}] [expr {$yc + 0.165}]
    rect via2 [expr {$xc - 0.14}] [expr {$yc - 0.14}] [expr {$xc + 0.14}] [expr {$yc + 0.14}]
}

# Substrate or well tap strip with li over it
proc bl_precharge::tap {kind x1 x2 yc} {
    set contact [expr {$kind eq "psd" ? "psc" : "nsc"}]
    rect $kind $x1 [expr {$yc - 0.145}] $x2 [expr {$yc + 0.145}]
    rect li $x1 [expr {$yc - 0.115}] $x2 [expr {$yc + 0.115}]
    for {set x [expr {$x1 + 0.12}]} {$x + 0.17 <= $x2 - 0.12} {set x [expr {$x + 0.43}]} {
        rect $contact $x [expr {$yc - 0.085}] [expr {$x + 0.17}] [expr {$yc + 0.085}]
    }
}

proc bl_precharge::pin {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

proc bl_precharge::build {} {
    variable width
    variable height
    set H $height

    # Create the cell in memory first, so that load never reads a kit cell of the same name
    if {[lsearch -exact [cellname list allcells] bl_precharge] < 0} {
        cellname create bl_precharge
    }
    load bl_precharge -silent
    box values -100000 -100000 100000 100000
    erase
    erase labels

    # Precharge switches to vbl and the equalizer
    fet ndiff nfetlvt 0.35 0.40 2.0 {0.28 0.50 0.28}
    fet ndiff nfetlvt 3.39 0.40 2.0 {0.28 0.50 0.28}
    fet ndiff nfetlvt 1.87 0.40 4.0 {0.28 0.50 0.28}
    mcon 0.49 1.10
    mcon 2.01 1.10
    via1 0.30 1.10 y y
    rect m1 0.17 0.955 2.155 1.245
    mcon 4.31 1.10
    mcon 2.79 1.10
    via1 4.50 1.10 y y
    rect m1 2.645 0.955 4.63 1.245
    mcon 1.27 1.90
    mcon 3.53 1.90
    rect m1 1.125 1.755 3.675 2.045
    strap 2.085 1.90 0
    polycontact 0.88 2.675 y
    polycontact 3.92 2.675 y
    mcon 0.88 2.675
    mcon 3.92 2.675
    rect m1 0.735 2.53 4.065 2.82
    via1 2.50 2.675 x y

    # pre line
    polycontact 2.40 4.675 y
    polycontact 0.88 4.675 y
    polycontact 3.92 4.675 y
    mcon 0.88 4.675
    mcon 2.40 4.675
    mcon 3.92 4.675
    rect m1 0.735 4.53 4.065 4.82
    strap 1.455 4.675 0

    # Bucket switches
    fet ndiff nfetlvt 0.35 4.95 0.84 {0.28 0.50 0.28 0.50 0.28}
    fet ndiff nfetlvt 2.61 4.95 0.84 {0.28 0.50 0.28 0.50 0.28}
    mcon 0.49 5.37
    via1 0.30 5.37 y y
    rect m1 0.17 5.225 0.635 5.515
    mcon 4.31 5.37
    via1 4.50 5.37 y y
    rect m1 4.165 5.225 4.63 5.515
    polycontact 1.66 6.065 y
    polycontact 3.14 6.065 y
    mcon 1.66 6.065
    mcon 3.14 6.065
    rect m1 1.515 5.92 3.285 6.21
    via1 2.50 6.065 x y
    rect m2 2.43 2.675 2.57 11.63
    mirror li 1.965 5.79 2.135 6.60

    # Bucket capacitors
    fet ndiff nfetlvt 0.83 6.60 0.6 {0.28 0.80 0.28}
    fet ndiff nfetlvt 2.61 6.60 0.6 {0.28 0.80 0.28}
    mirror li 0.885 7.22 2.135 7.39
    mirror poly 1.11 7.20 1.91 7.60
    polycontact 1.51 7.70 x
    polycontact 3.29 7.70 x
    mcon 1.51 7.70
    mcon 3.29 7.70
    rect m1 1.365 7.555 4.135 7.845
    strap 3.975 7.70 0
    mirror li 1.965 7.39 2.135 8.20

    # Bucket reset switches
    fet ndiff nfet 1.05 8.20 0.42 {0.28 0.15 0.28 0.15 0.28}
    fet ndiff nfet 2.61 8.20 0.42 {0.28 0.15 0.28 0.15 0.28}
    mcon 1.19 8.41
    mcon 3.61 8.41
    rect m1 0.665 8.265 3.755 8.555
    strap 0.825 8.41 0
    mirror poly 1.76 8.75 1.91 8.84
    rect poly 1.76 8.84 3.04 9.11
    polycontact 2.40 8.975 x
    mcon 2.40 8.975
    rect m1 2.255 8.83 3.505 9.12
    strap 3.345 8.975 0
    mirror poly 1.33 8.75 1.48 9.32
    rect poly 1.33 9.32 3.47 9.59
    polycontact 2.93 9.455 x
    mcon 2.93 9.455
    via1 2.93 9.455 y y

    # Substrate tap
    tap psd 0.45 4.35 9.95
    strap 0.825 9.95

    # pd and pd_b pulldowns
    fet ndiff nfet 1.44 10.40 0.42 {0.28 0.50 0.28 0.15 0.28 0.15 0.28}
    rect li 2.275 10.0 2.445 10.40
    rect li 3.135 10.0 3.305 10.40
    rect poly 2.50 10.93 3.34 11.36
    polycontact 3.20 11.195 y
    mcon 3.20 11.195
    via1 2.93 11.195 x y
    rect m1 2.77 11.05 3.345 11.34
    polycontact 1.97 11.095 y
    mcon 1.97 11.095
    rect m1 1.295 10.95 2.115 11.24
    strap 1.455 11.095 0
    rect li 1.495 10.84 1.665 11.605
    rect li 1.495 11.435 2.055 11.605
    rect li 1.885 11.435 2.055 11.80
    rect li 2.705 10.84 2.915 11.80
    mcon 2.80 11.63
    via1 2.50 11.63 x y
    rect m1 2.34 11.485 2.945 11.775

    # pd and pd_b pullups
    fet pdiff pfet 1.40 11.80 0.84 {0.28 0.15 0.28 0.15 0.28 0.15 0.28 0.15 0.28}
    mcon 1.54 12.22
    mcon 2.40 12.22
    mcon 3.26 12.22
    rect m1 1.395 12.075 4.135 12.365
    strap 3.975 12.22 0
    rect poly 1.29 12.77 2.26 13.15
    polycontact 1.455 13.015 x
    strap 1.455 13.015
    rect poly 2.54 12.77 3.12 13.15
    polycontact 2.93 13.015 x
    mcon 2.93 13.015
    rect m1 2.785 12.87 3.075 13.64
    rect li 1.885 12.66 2.055 13.58
    mcon 1.97 13.495
    rect m1 1.825 13.35 3.075 13.64
    via1 2.93 13.495 y y
    rect m2 2.86 9.455 3.00 13.495

    # Precharge and equalizer pfets
    rect poly 0.68 13.36 4.12 13.63
    polycontact 2.93 13.495 x
    mcon 2.93 13.495
    fet pdiff pfet 0.40 13.85 0.5 {0.28 0.15 0.28}
    fet pdiff pfet 3.69 13.85 0.5 {0.28 0.15 0.28}
    fet pdiff pfet 2.045 13.85 2.0 {0.28 0.15 0.28}
    rect poly 0.68 13.63 0.83 13.72
    rect poly 2.325 13.63 2.475 13.72
    rect poly 3.97 13.63 4.12 13.72
    mcon 0.54 14.10
    mcon 2.185 14.10
    via1 0.30 14.10 y y
    rect m1 0.17 13.955 2.33 14.245
    mcon 4.26 14.10
    mcon 2.615 14.10
    via1 4.50 14.10 y y
    rect m1 2.47 13.955 4.63 14.245
    mirror li 0.885 14.35 1.055 14.80
    mcon 0.97 14.70
    mcon 3.83 14.70
    rect m1 0.825 14.555 3.975 14.845
    strap 2.085 14.70 0

    # Well tap
    tap nsd 0.45 4.35 16.30
    strap 3.975 16.30

    # Wells
    rect nwell 0.20 11.55 4.60 16.70

    # Vertical metal-2 tracks
    rect m2 0.20 0 0.40 14.10
    rect m2 4.40 0 4.60 14.10

    # Strap pieces and ports
    pin vss   m3 0.66 8.20 0.99 10.20
    pin pre   m3 1.29 4.45 1.62 13.25
    pin vbl   m3 1.92 1.65 2.25 14.95
    pin pre_b m3 3.18 8.575 3.51 9.375
    pin vdda  m3 3.81 7.45 4.14 16.55
    rect m3 0.66 8.20 0.99 10.20
    rect m3 1.29 4.45 1.62 13.25
    rect m3 1.92 1.65 2.25 14.95
    rect m3 3.18 8.575 3.51 9.375
    rect m3 3.81 7.45 4.14 16.55
    pin bl    m2 0.20 0 0.40 0.20
    pin blb   m2 4.40 0 4.60 0.20

    property FIXED_BBOX "0 0 [expr {round($width * 100)}] [expr {round($H * 100)}]"
}

# ------------------------------------------------------------------------------
# Save
# ------------------------------------------------------------------------------

if {![info exists ::layout_dir]} { set ::layout_dir build/layout }
file mkdir $::layout_dir
bl_precharge::build
cellname filepath bl_precharge $::layout_dir
save
if {![info exists ::column_build]} {
    gds write $::layout_dir/bl_precharge.gds
    quit -noprompt
}
