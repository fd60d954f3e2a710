# ==============================================================================
# sense_amp.tcl  StrongARM sense amplifier and output stage
# ==============================================================================

namespace eval sense_amp {
    variable width  4.80
    variable height 33.05
}

# Drawing helpers (um), shared with the other block scripts
source [file join [file dirname [file normalize [info script]]] block_draw.tcl]
namespace eval sense_amp { namespace import ::draw::* }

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
    rect m2 2.13 0.345 2.27 21.59

    # vss spines
    rect m1 0.45 0.75 0.82 32.495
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
    fet pdiff pfet 0.40 $y0 1.5 {0.28 0.34 0.28 0.34 0.28}
    fet pdiff pfet 2.88 $y0 1.5 {0.28 0.34 0.28 0.34 0.28}
    rect poly 1.30 18.365 1.64 18.44
    rect poly 3.16 17.935 3.50 18.44
    mirror poly 0.68 20.20 1.02 20.555
    polycontact 0.85 20.39 x
    polycontact 3.95 20.39 x
    mirror li 0.455 20.305 1.245 20.475
    mirror li 0.455 20.05 0.625 20.475
    mirror li 1.075 20.05 1.245 20.73
    rect m1 0.96 20.50 3.84 20.79
    mcon 1.16 20.645
    mcon 3.64 20.645
    rect li 2.315 20.05 2.485 20.85
    mcon 2.40 20.645
    strap 2.715 20.645 0

    # Reset pfets
    set y0 20.85
    fet pdiff pfet 1.83 $y0 0.42 {0.28 0.15 0.28 0.15 0.28}
    rect li 1.695 20.05 1.865 20.75
    rect li 1.695 20.58 2.055 20.75
    rect li 1.885 20.58 2.055 20.85
    rect li 2.935 20.05 3.105 20.75
    rect li 2.745 20.58 3.105 20.75
    rect li 2.745 20.58 2.915 20.85
    rect poly 2.11 21.35 2.69 21.755
    polycontact 2.40 21.59 x
    mcon 2.40 21.59
    via1 2.20 21.59 x x
    rect m1 2.04 21.445 2.53 21.735

    # Well tap and second vddp strap
    tap nsd 0.96 3.84 22.15
    strap 2.715 22.15
    rect m3 2.55 20.25 2.88 22.55

    # s and r inverter pfets
    set y0 22.90
    fet pdiff pfet 1.83 $y0 0.84 {0.28 0.15 0.28 0.15 0.28}
    rect poly 1.355 22.44 2.26 22.71
    rect poly 2.11 22.71 2.26 22.77
    rect poly 2.54 22.44 3.445 22.71
    rect poly 2.54 22.71 2.69 22.77
    polycontact 1.52 22.575 x
    polycontact 3.28 22.575 x
    mcon 1.52 22.575
    mcon 3.28 22.575
    via1 1.52 22.575 x y
    via1 3.28 22.575 x y
    rect li 2.315 22.265 2.485 22.90
    rect li 1.885 23.76 2.055 24.275
    rect li 2.745 23.76 2.915 24.275
    mcon 1.97 24.19
    mcon 2.83 24.19
    via1 1.97 24.19 y y
    via1 2.83 24.19 y y
    rect m2 1.90 24.19 2.04 31.36
    rect m2 2.76 24.19 2.90 31.36

    # q and qx drivers
    set y0 24.54
    fet pdiff pfet 1.83 $y0 1.5 {0.28 0.15 0.28 0.15 0.28}
    rect poly 1.355 24.08 2.26 24.35
    rect poly 2.11 24.35 2.26 24.41
    rect poly 2.54 24.08 3.445 24.35
    rect poly 2.54 24.35 2.69 24.41
    polycontact 1.52 24.215 x
    polycontact 3.28 24.215 x
    mcon 1.52 24.215
    mcon 3.28 24.215
    via1 1.52 24.215 y y
    via1 3.28 24.215 y y
    rect li 2.315 23.76 2.485 24.54

    # Keeper pfets
    set y0 26.51
    fet pdiff pfet 1.68 $y0 0.42 {0.28 0.30 0.28 0.30 0.28}
    mirror li 1.735 26.02 2.055 26.49
    rect li 2.315 26.02 2.485 26.51
    box 2.315um 26.87um 2.485um 26.95um
    erase li
    rect li 2.235 26.57 2.565 26.87

    # Keeper gates
    rect poly 1.96 27.06 2.26 27.95
    rect poly 2.54 27.06 2.84 27.95
    polycontact 2.19 27.255 y
    polycontact 2.61 27.795 y
    rect li 1.735 26.93 1.905 28.08
    rect li 2.895 26.93 3.065 28.08
    mcon 2.19 27.255
    mcon 2.98 27.255
    rect m1 2.045 27.11 3.125 27.40
    mcon 1.82 27.795
    mcon 2.61 27.795
    rect m1 1.675 27.65 4.50 27.94
    via1 4.50 27.795 y y
    rect m2 4.40 0 4.60 27.795

    # Keeper nfets
    set y0 28.08
    fet ndiff nfet 1.68 $y0 0.42 {0.28 0.30 0.28 0.30 0.28}
    mirror li 1.735 28.48 2.055 28.95
    # Trim the li end below the vss contact to clear the keeper gate contact.
    box 2.315um 28.06um 2.485um 28.14um
    erase li
    rect li 2.235 28.14 2.565 28.44

    # q and qx pulldowns
    set y0 28.97
    fet ndiff nfet 1.83 $y0 1.0 {0.28 0.15 0.28 0.15 0.28}
    rect li 2.315 28.52 2.485 28.97
    rect poly 1.635 30.11 2.26 30.38
    rect poly 2.11 30.10 2.26 30.11
    rect poly 2.54 30.54 3.165 30.81
    rect poly 2.54 30.10 2.69 30.54
    polycontact 1.80 30.245 x
    polycontact 3.00 30.675 x
    mcon 1.80 30.245
    via1 2.83 30.245 x y
    rect m1 1.655 30.10 2.99 30.39
    mcon 3.00 30.675
    via1 1.97 30.675 x y
    rect m1 1.81 30.53 3.145 30.82
    rect li 2.315 29.99 2.485 31.15

    # s and r inverter nfets
    set y0 31.15
    fet ndiff nfet 1.83 $y0 0.42 {0.28 0.15 0.28 0.15 0.28}
    mcon 1.97 31.36
    mcon 2.83 31.36
    via1 1.97 31.36 x y
    via1 2.83 31.36 x y
    rect poly 1.355 31.71 2.26 31.98
    rect poly 2.11 31.70 2.26 31.71
    rect poly 2.54 31.71 3.445 31.98
    rect poly 2.54 31.70 2.69 31.71
    polycontact 1.52 31.845 x
    polycontact 3.28 31.845 x
    mcon 1.52 31.845
    mcon 3.28 31.845
    via1 1.52 31.845 x y
    via1 3.28 31.845 x y
    rect li 2.315 31.59 2.485 32.35

    # Top substrate tap
    tap psd 0.50 4.30 32.35
    mcon 0.63 32.35

    # Wells, to both side edges so that the wells of abutting columns merge
    rect nwell 0 18.10 $width 27.65

    # Vertical metal-2 tracks
    # d only passes through here, unlabelled, and the column labels and joins it.
    # set_b and rst_b end at the s and r inverter gates to keep the column wire off the latch outputs.
    rect m2 0.20 0 0.40 $H
    rect m2 1.04 2.60 1.24 $H
    rect m2 3.56 2.60 3.76 $H
    rect m2 1.45 17.80 1.59 31.845
    rect m2 3.21 18.23 3.35 31.845
    rect m2 1.90 31.36 2.04 32.65
    rect m2 1.67 32.45 2.04 32.65
    rect m2 1.67 32.45 1.87 $H
    rect m2 2.76 31.36 2.90 32.65
    rect m2 2.76 32.45 3.13 32.65
    rect m2 2.93 32.45 3.13 $H

    # Strap pieces and ports
    rect m3 0.66 0.50 0.99 1.30
    pin vss   m3 0.66 0.50 0.99 1.30
    pin vddp  m3 2.55 19.50 2.88 21.80
    pin sae   m1 0 0.20 $width 0.49
    pin sa_bl  m2 1.04 [expr {$H - 0.20}] 1.24 $H
    pin s      m2 1.67 [expr {$H - 0.20}] 1.87 $H
    pin r      m2 2.93 [expr {$H - 0.20}] 3.13 $H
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
