# ==============================================================================
# sense_amp.tcl  StrongARM sense amplifier and output stage
# ==============================================================================

namespace eval sense_amp {
    variable width  4.80
    variable height 32.30
}

# ------------------------------------------------------------------------------
# Drawing helpers (um)
# ------------------------------------------------------------------------------

proc sense_amp::rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc sense_amp::mirror {layer x1 y1 x2 y2} {
    variable width
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {$width - $x2}] $y1 [expr {$width - $x1}] $y2
}

# Transistor row along x, with segments alternating region width and gate length
proc sense_amp::fet {diff channel x0 y0 w segments} {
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
proc sense_amp::polycontact {xc yc {dir y}} {
    if {$dir eq "y"} {
        rect poly [expr {$xc - 0.135}] [expr {$yc - 0.165}] [expr {$xc + 0.135}] [expr {$yc + 0.165}]
        rect li   [expr {$xc - 0.085}] [expr {$yc - 0.17}]  [expr {$xc + 0.085}] [expr {$yc + 0.17}]
    } else {
        rect poly [expr {$xc - 0.165}] [expr {$yc - 0.135}] [expr {$xc + 0.165}] [expr {$yc + 0.135}]
        rect li   [expr {$xc - 0.17}]  [expr {$yc - 0.085}] [expr {$xc + 0.17}]  [expr {$yc + 0.085}]
    }
    rect pc [expr {$xc - 0.085}] [expr {$yc - 0.085}] [expr {$xc + 0.085}] [expr {$yc + 0.085}]
}

proc sense_amp::mcon {xc yc} {
    rect m1 [expr {$xc - 0.145}] [expr {$yc - 0.145}] [expr {$xc + 0.145}] [expr {$yc + 0.145}]
    rect mcon [expr {$xc - 0.085}] [expr {$yc - 0.085}] [expr {$xc + 0.085}] [expr {$yc + 0.085}]
}

# Via 1, with m1dir and m2dir naming the axis of the wider overlap
proc sense_amp::via1 {xc yc {m1dir x} {m2dir y}} {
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
proc sense_amp::strap {xc yc {contact 1}} {
    if {$contact} { mcon $xc $yc }
    rect m1 [expr {$xc - 0.16}] [expr {$yc - 0.16}] [expr {$xc + 0.16}] [expr {$yc + 0.16}]
    rect m2 [expr {$xc - 0.14}] [expr {$yc - 0.185}] [expr {$xc + 0.14}] [expr {$yc + 0.185}]
    rect via1 [expr {$xc - 0.13}] [expr {$yc - 0.13}] [expr {$xc + 0.13}] [expr {$yc + 0.13}]
    rect m3 [expr {$xc - 0.165}] [expr {$yc - 0.165}] [expr {$xc + 0.165}] [expr {$yc + 0.165}]
    rect via2 [expr {$xc - 0.14}] [expr {$yc - 0.14}] [expr {$xc + 0.14}] [expr {$yc + 0.14}]
}

# Substrate or well tap strip with li over it
proc sense_amp::tap {kind x1 x2 yc} {
    set contact [expr {$kind eq "psd" ? "psc" : "nsc"}]
    rect $kind $x1 [expr {$yc - 0.145}] $x2 [expr {$yc + 0.145}]
    rect li $x1 [expr {$yc - 0.115}] $x2 [expr {$yc + 0.115}]
    for {set x [expr {$x1 + 0.12}]} {$x + 0.17 <= $x2 - 0.12} {set x [expr {$x + 0.43}]} {
        rect $contact $x [expr {$yc - 0.085}] [expr {$x + 0.17}] [expr {$yc + 0.085}]
    }
}

proc sense_amp::pin {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

proc sense_amp::build {} {
    variable width
    variable height
    set H $height

    # The kit's SRAM library holds a cell of the same name, so create it in memory first
    if {[lsearch -exact [cellname list allcells] sense_amp] < 0} {
        cellname create sense_amp
    }
    load sense_amp -silent
    box values -100000 -100000 100000 100000
    erase
    erase labels

    # sae line and bottom substrate tap
    rect m1 0 0.20 $width 0.49
    tap psd 0.40 4.40 0.85
    strap 0.825 0.85
    mcon 4.165 0.85
    via1 2.20 0.345 x x
    rect m2 2.13 0.345 2.27 20.84

    # vss spines
    rect m1 0.45 0.75 0.82 31.745
    rect m1 3.98 0.75 4.35 17.00

    # Tail and sae capacitors
    set y0 1.60
    fet ndiff nfetlvt 0.22 $y0 2.0 {0.28 0.50 0.28}
    fet ndiff nfetlvt 3.52 $y0 2.0 {0.28 0.50 0.28}
    fet ndiff nfet    1.83 $y0 2.0 {0.28 0.15 0.28 0.15 0.28}
    rect poly 0.50 1.18 4.30 1.45
    rect poly 0.50 1.45 1.00 1.60
    rect poly 3.80 1.45 4.30 1.60
    rect poly 2.11 1.45 2.26 1.60
    rect poly 2.54 1.45 2.69 1.60
    polycontact 2.40 1.315 x
    mcon 2.40 1.315
    rect m1 2.285 0.49 2.515 1.315
    mirror li 1.885 0.90 2.055 1.60
    mirror li 0.275 3.62 1.225 3.79
    mcon 1.14 2.60
    via1 1.14 2.60 x y
    mcon 3.66 2.60
    via1 3.66 2.60 x y

    # Input pair with end dummies
    set y0 4.50
    fet ndiff nfetlvt 1.68 $y0 10.0 {0.28 0.30 0.28 0.30 0.28}
    fet ndiff nfetlvt 0.55 $y0 10.0 {0.28 0.30 0.28}
    fet ndiff nfetlvt 3.39 $y0 10.0 {0.28 0.30 0.28}
    rect li 2.315 3.62 2.485 4.50
    rect poly 1.525 3.95 2.26 4.22
    rect poly 1.96 4.22 2.26 4.37
    rect poly 2.54 3.95 3.275 4.22
    rect poly 2.54 4.22 2.84 4.37
    polycontact 1.70 4.085 x
    polycontact 3.10 4.085 x
    mcon 1.70 4.085
    mcon 3.10 4.085
    via1 1.14 4.085 x y
    via1 3.66 4.085 x y
    rect m1 1.01 3.94 1.845 4.23
    rect m1 2.955 3.94 3.79 4.23
    mirror poly 0.83 3.945 1.13 4.37
    polycontact 0.98 4.11 x
    polycontact 3.82 4.11 x
    mirror li 0.605 4.025 1.355 4.195
    mirror li 0.605 4.195 0.775 4.48
    mirror li 1.185 4.195 1.355 4.48
    mcon 0.69 9.50
    mcon 4.11 9.50

    # Latch nfets with end dummies
    set y0 15.50
    fet ndiff nfetlvt 1.325 $y0 2.0 {0.28 0.25 0.28}
    fet ndiff nfetlvt 2.665 $y0 2.0 {0.28 0.25 0.28}
    fet ndiff nfetlvt 0.245 $y0 2.0 {0.28 0.25 0.28}
    fet ndiff nfetlvt 3.745 $y0 2.0 {0.28 0.25 0.28}
    mirror li 1.735 14.52 1.905 14.97
    mirror li 1.735 14.80 2.08 14.97
    mirror li 1.91 14.80 2.08 15.48
    mirror poly 0.525 15.06 0.775 15.37
    polycontact 0.65 15.225 x
    polycontact 4.15 15.225 x
    mirror li 0.30 15.14 1.00 15.31
    mirror li 0.30 15.31 0.47 15.48
    mirror li 0.83 15.31 1.00 15.48
    mcon 0.385 16.50
    mcon 4.415 16.50

    # Substrate tap between pair and latch
    rect psd 2.18 14.80 2.62 15.20
    rect li 2.315 14.835 2.485 15.165
    rect psc 2.315 14.915 2.485 15.085
    mcon 2.40 15.0
    rect m1 0.45 14.855 2.545 15.145

    # Cross-coupled gates and drains between the latch rows
    rect poly 1.605 17.63 1.855 18.095
    rect poly 1.30 18.065 2.29 18.395
    rect poly 2.945 17.63 3.195 17.665
    rect poly 2.51 17.665 3.50 17.935
    polycontact 2.15 18.23 y
    polycontact 2.70 17.80 x
    rect li 1.38 17.52 1.55 17.885
    rect li 1.38 17.715 1.865 17.885
    rect li 1.695 17.715 1.865 18.57
    rect li 3.25 17.52 3.42 18.315
    rect li 2.935 18.145 3.42 18.315
    rect li 2.935 18.145 3.105 18.57
    mcon 1.78 17.80
    mcon 2.70 17.80
    via1 1.52 17.80 x y
    rect m1 1.36 17.655 2.845 17.945
    mcon 2.15 18.23
    mcon 3.02 18.23
    via1 3.28 18.23 x y
    rect m1 2.005 18.085 3.44 18.375

    # Latch pfets with end dummies
    set y0 18.57
    fet pdiff pfet 0.40 $y0 0.75 {0.28 0.34 0.28 0.34 0.28 0.34 0.28 0.34 0.28 0.34 0.28 0.34 0.28}
    rect poly 1.30 18.365 1.64 18.44
    rect poly 1.92 18.365 2.26 18.44
    rect poly 2.54 17.935 2.88 18.44
    rect poly 3.16 17.935 3.50 18.44
    mirror poly 0.68 19.45 1.02 19.805
    polycontact 0.85 19.64 x
    polycontact 3.95 19.64 x
    mirror li 0.455 19.555 1.245 19.725
    mirror li 0.455 19.30 0.625 19.725
    mirror li 1.075 19.30 1.245 19.98
    rect m1 0.96 19.75 3.84 20.04
    mcon 1.16 19.895
    mcon 3.64 19.895
    rect li 2.315 19.30 2.485 20.10
    mcon 2.40 19.895
    strap 2.715 19.895 0

    # Reset pfets
    set y0 20.10
    fet pdiff pfet 1.83 $y0 0.42 {0.28 0.15 0.28 0.15 0.28}
    rect li 1.695 19.30 1.865 20.00
    rect li 1.695 19.83 2.055 20.00
    rect li 1.885 19.83 2.055 20.10
    rect li 2.935 19.30 3.105 20.00
    rect li 2.745 19.83 3.105 20.00
    rect li 2.745 19.83 2.915 20.10
    rect poly 2.11 20.60 2.69 21.005
    polycontact 2.40 20.84 x
    mcon 2.40 20.84
    via1 2.20 20.84 x x
    rect m1 2.04 20.695 2.53 20.985

    # Well tap and second vddp strap
    tap nsd 0.96 3.84 21.40
    strap 2.715 21.40
    rect m3 2.55 19.50 2.88 21.80

    # s and r inverter pfets
    set y0 22.15
    fet pdiff pfet 1.83 $y0 0.84 {0.28 0.15 0.28 0.15 0.28}
    rect poly 1.355 21.69 2.26 21.96
    rect poly 2.11 21.96 2.26 22.02
    rect poly 2.54 21.69 3.445 21.96
    rect poly 2.54 21.96 2.69 22.02
    polycontact 1.52 21.825 x
    polycontact 3.28 21.825 x
    mcon 1.52 21.825
    mcon 3.28 21.825
    via1 1.52 21.825 x y
    via1 3.28 21.825 x y
    rect li 2.315 21.515 2.485 22.15
    rect li 1.885 23.01 2.055 23.525
    rect li 2.745 23.01 2.915 23.525
    mcon 1.97 23.44
    mcon 2.83 23.44
    via1 1.97 23.44 y y
    via1 2.83 23.44 y y
    rect m2 1.90 23.44 2.04 30.61
    rect m2 2.76 23.44 2.90 30.61

    # q and qx drivers
    set y0 23.79
    fet pdiff pfet 1.83 $y0 1.5 {0.28 0.15 0.28 0.15 0.28}
    rect poly 1.355 23.33 2.26 23.60
    rect poly 2.11 23.60 2.26 23.66
    rect poly 2.54 23.33 3.445 23.60
    rect poly 2.54 23.60 2.69 23.66
    polycontact 1.52 23.465 x
    polycontact 3.28 23.465 x
    mcon 1.52 23.465
    mcon 3.28 23.465
    via1 1.52 23.465 y y
    via1 3.28 23.465 y y
    rect li 2.315 23.01 2.485 23.79

    # Keeper pfets
    set y0 25.76
    fet pdiff pfet 1.68 $y0 0.42 {0.28 0.30 0.28 0.30 0.28}
    mirror li 1.735 25.27 2.055 25.74
    rect li 2.315 25.27 2.485 25.76
    box 2.315um 26.12um 2.485um 26.20um
    erase li
    rect li 2.235 25.82 2.565 26.12

    # Keeper gates
    rect poly 1.96 26.31 2.26 27.20
    rect poly 2.54 26.31 2.84 27.20
    polycontact 2.19 26.505 y
    polycontact 2.61 27.045 y
    rect li 1.735 26.18 1.905 27.33
    rect li 2.895 26.18 3.065 27.33
    mcon 2.19 26.505
    mcon 2.98 26.505
    rect m1 2.045 26.36 3.125 26.65
    mcon 1.82 27.045
    mcon 2.61 27.045
    rect m1 1.675 26.90 4.50 27.19
    via1 4.50 27.045 y y
    rect m2 4.40 0 4.60 27.045

    # Keeper nfets
    set y0 27.33
    fet ndiff nfet 1.68 $y0 0.42 {0.28 0.30 0.28 0.30 0.28}
    mirror li 1.735 27.73 2.055 28.20
    # Trim the li end below the vss contact to clear the keeper gate contact.
    box 2.315um 27.31um 2.485um 27.39um
    erase li
    rect li 2.235 27.39 2.565 27.69

    # q and qx pulldowns
    set y0 28.22
    fet ndiff nfet 1.83 $y0 1.0 {0.28 0.15 0.28 0.15 0.28}
    rect li 2.315 27.77 2.485 28.22
    rect poly 1.635 29.36 2.26 29.63
    rect poly 2.11 29.35 2.26 29.36
    rect poly 2.54 29.79 3.165 30.06
    rect poly 2.54 29.35 2.69 29.79
    polycontact 1.80 29.495 x
    polycontact 3.00 29.925 x
    mcon 1.80 29.495
    via1 2.83 29.495 x y
    rect m1 1.655 29.35 2.99 29.64
    mcon 3.00 29.925
    via1 1.97 29.925 x y
    rect m1 1.81 29.78 3.145 30.07
    rect li 2.315 29.24 2.485 30.40

    # s and r inverter nfets
    set y0 30.40
    fet ndiff nfet 1.83 $y0 0.42 {0.28 0.15 0.28 0.15 0.28}
    mcon 1.97 30.61
    mcon 2.83 30.61
    via1 1.97 30.61 x y
    via1 2.83 30.61 x y
    rect poly 1.355 30.96 2.26 31.23
    rect poly 2.11 30.95 2.26 30.96
    rect poly 2.54 30.96 3.445 31.23
    rect poly 2.54 30.95 2.69 30.96
    polycontact 1.52 31.095 x
    polycontact 3.28 31.095 x
    mcon 1.52 31.095
    mcon 3.28 31.095
    via1 1.52 31.095 x y
    via1 3.28 31.095 x y
    rect li 2.315 30.84 2.485 31.60

    # Top substrate tap
    tap psd 0.50 4.30 31.60
    mcon 0.63 31.60

    # Wells
    rect nwell 0.20 18.10 4.60 26.90

    # Vertical metal-2 tracks
    # d only passes through here, unlabelled, and the column labels and joins it.
    # set_b and rst_b step inward below the top edge to clear the vddp strap stacks.
    rect m2 0.20 0 0.40 $H
    rect m2 1.04 2.60 1.24 $H
    rect m2 3.56 2.60 3.76 $H
    rect m2 1.67 31.70 1.87 $H
    rect m2 1.45 31.70 1.87 31.90
    rect m2 1.45 17.80 1.59 31.90
    rect m2 2.93 31.70 3.13 $H
    rect m2 2.93 31.70 3.35 31.90
    rect m2 3.21 18.23 3.35 31.90

    # Strap pieces and ports
    rect m3 0.66 0.50 0.99 1.30
    pin vss   m3 0.66 0.50 0.99 1.30
    pin vddp  m3 2.55 19.50 2.88 21.80
    pin sae   m1 0 0.20 $width 0.49
    pin sa_bl  m2 1.04 [expr {$H - 0.20}] 1.24 $H
    pin set_b  m2 1.67 [expr {$H - 0.20}] 1.87 $H
    pin rst_b  m2 2.93 [expr {$H - 0.20}] 3.13 $H
    pin sa_blb m2 3.56 [expr {$H - 0.20}] 3.76 $H
    pin q      m2 4.40 0 4.60 0.20

    property FIXED_BBOX "0 0 [expr {round($width * 100)}] [expr {round($H * 100)}]"
}

# ------------------------------------------------------------------------------
# Save
# ------------------------------------------------------------------------------

if {![info exists ::layout_dir]} { set ::layout_dir build/layout }
file mkdir $::layout_dir
sense_amp::build
cellname filepath sense_amp $::layout_dir
save
if {![info exists ::column_build]} {
    gds write $::layout_dir/sense_amp.gds
    quit -noprompt
}
