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
    via1 2.36 0.345 x x
    rect m2 2.29 0.345 2.43 21.59

    # vss spines
    rect m1 0.45 0.75 0.82 32.645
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

    # Input pair in two finger rows, with end dummies
    foreach y0 {4.50 7.40} {
        fet ndiff nfetlvt 1.68 $y0 2.5 {0.28 0.30 0.28 0.30 0.28}
        fet ndiff nfetlvt 0.55 $y0 2.5 {0.28 0.30 0.28}
        fet ndiff nfetlvt 3.39 $y0 2.5 {0.28 0.30 0.28}
    }
    mirror poly 0.83 7.13 1.13 7.27
    mirror poly 1.96 7.13 2.26 7.27
    mirror li 0.605 7.02 0.775 7.38
    mirror li 1.185 7.02 1.355 7.38
    mirror li 1.735 7.02 1.905 7.38
    rect li 2.315 7.02 2.485 7.38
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

    # xp and xn up to the latch
    mirror li 1.735 9.92 1.905 14.52

    # vss screen off bl and blb
    mirror m1 0.45 9.50 1.50 14.855

    # Inner node equalizer in its own well
    rect nwell 1.60 10.30 3.20 12.40
    tap nsd 2.10 2.70 10.75
    mcon 2.40 10.75
    strap 2.715 10.75 0
    rect m1 2.255 10.59 2.875 10.91
    fet pdiff pfetlvt 2.045 11.40 0.42 {0.28 0.35 0.28}
    mirror li 1.735 11.52 2.27 11.69
    rect poly 2.325 11.95 2.675 12.035
    polycontact 2.40 12.20 y
    mcon 2.40 12.20
    via1 2.36 12.20 x y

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
    rect m1 1.635 17.655 2.845 17.945
    mcon 2.15 18.23
    mcon 3.02 18.23
    rect m1 2.005 18.085 3.165 18.375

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
    via1 2.36 21.59 x y
    rect m1 2.20 21.445 2.545 21.735
    mcon 1.97 21.15
    mcon 2.83 21.15
    via1 1.97 21.15 x y
    via1 2.83 21.15 x y

    # Well tap
    # The tap takes vddp from the line below through m1 legs, because a via stack of its own
    # would sit on the rst_b track.
    tap nsd 0.96 3.84 22.15
    mirror m1 0.995 20.50 1.285 22.295
    mcon 1.14 22.15
    mcon 3.66 22.15

    # s and r inverter pfets
    set y0 22.90
    fet pdiff pfet 1.83 $y0 0.42 {0.28 0.15 0.28 0.15 0.28}
    rect poly 1.355 22.44 2.26 22.71
    rect poly 2.11 22.71 2.26 22.77
    rect poly 2.54 22.44 3.445 22.71
    rect poly 2.54 22.71 2.69 22.77
    polycontact 1.52 22.575 x
    polycontact 3.28 22.575 x
    mcon 1.52 22.575
    mcon 3.28 22.575
    mirror m1 1.375 22.43 2.13 22.72
    via1 1.97 22.575 x y
    via1 2.83 22.575 x y
    rect li 2.315 22.265 2.485 22.90
    mirror li 1.40 23.03 2.055 23.20
    mcon 1.52 23.115
    mcon 3.28 23.115
    via1 1.52 23.115 x y
    via1 3.28 23.115 x y

    # q and qx drivers
    rect poly 1.355 23.66 2.26 23.93
    rect poly 2.11 23.93 2.26 23.99
    rect poly 2.54 23.66 3.445 23.93
    rect poly 2.54 23.93 2.69 23.99
    polycontact 1.52 23.795 x
    polycontact 3.28 23.795 x
    mcon 1.52 23.795
    mcon 3.28 23.795
    mirror m1 1.375 23.65 2.13 23.94
    via1 1.97 23.795 x y
    via1 2.83 23.795 x y
    rect li 2.315 23.34 2.485 24.12
    set y0 24.12
    fet pdiff pfet 1.83 $y0 1.5 {0.28 0.15 0.28 0.15 0.28}

    # Keeper pfets
    set y0 26.09
    fet pdiff pfet 1.68 $y0 0.42 {0.28 0.30 0.28 0.30 0.28}
    mirror li 1.735 25.60 2.055 26.07
    rect li 2.315 25.60 2.485 26.09
    box 2.315um 26.45um 2.485um 26.53um
    erase li
    rect li 2.235 26.15 2.565 26.45

    # Keeper gates
    rect poly 1.96 26.64 2.26 27.53
    rect poly 2.54 26.64 2.84 27.53
    polycontact 2.19 26.835 y
    polycontact 2.61 27.375 y
    rect li 1.735 26.51 1.905 27.66
    rect li 2.895 26.51 3.065 27.66
    mcon 2.19 26.835
    mcon 2.98 26.835
    rect m1 2.045 26.69 3.125 26.98
    mcon 1.82 27.375
    mcon 2.61 27.375
    rect m1 1.675 27.23 4.50 27.52
    via1 4.50 27.375 y y
    rect m2 4.40 0 4.60 27.375

    # Keeper nfets
    set y0 27.66
    fet ndiff nfet 1.68 $y0 0.42 {0.28 0.30 0.28 0.30 0.28}
    mirror li 1.735 28.06 2.055 28.53
    # Trim the li end below the vss contact to clear the keeper gate contact.
    box 2.315um 27.64um 2.485um 27.72um
    erase li
    rect li 2.235 27.72 2.565 28.02

    # q and qx pulldowns
    set y0 28.55
    fet ndiff nfet 1.83 $y0 1.0 {0.28 0.15 0.28 0.15 0.28}
    rect li 2.315 28.10 2.485 28.55
    rect poly 1.635 29.69 2.26 29.96
    rect poly 2.11 29.68 2.26 29.69
    rect poly 2.54 30.12 3.165 30.39
    rect poly 2.54 29.68 2.69 30.12
    polycontact 1.80 29.825 x
    polycontact 3.00 30.255 x
    mcon 1.80 29.825
    via1 3.28 29.825 x y
    rect m1 1.655 29.68 3.44 29.97
    mcon 3.00 30.255
    via1 1.52 30.255 x y
    rect m1 1.36 30.11 3.145 30.40
    rect li 2.315 29.57 2.485 30.73

    # s and r inverter nfets, wide for a low threshold
    set y0 30.73
    fet ndiff nfet 1.83 $y0 1.0 {0.28 0.15 0.28 0.15 0.28}
    mirror li 1.40 31.14 2.055 31.31
    mcon 1.52 31.225
    mcon 3.28 31.225
    via1 1.52 31.225 x y
    via1 3.28 31.225 x y
    rect poly 1.355 31.87 2.26 32.14
    rect poly 2.11 31.86 2.26 31.87
    rect poly 2.54 31.87 3.445 32.14
    rect poly 2.54 31.86 2.69 31.87
    polycontact 1.52 32.005 x
    polycontact 3.28 32.005 x
    mcon 1.52 32.005
    mcon 3.28 32.005
    mirror m1 1.375 31.86 2.13 32.15
    via1 1.97 32.005 x y
    via1 2.83 32.005 x y
    rect li 2.315 31.73 2.485 32.50

    # Top substrate tap
    tap psd 0.50 4.30 32.50
    mcon 0.63 32.50

    # Wells, to both side edges so that the wells of abutting columns merge
    rect nwell 0 18.10 $width 27.23

    # Vertical metal-2 tracks
    # d only passes through here, unlabelled, and the column labels and joins it.
    # set_b and rst_b end at the s and r inverter gates to keep the column wire off the latch outputs.
    # s and r run beside bl and blb, with set_b and rst_b one track further in. A latch output
    # falling beside its own input drags that input down with it and stalls decisions of a few mV.
    rect m2 0.20 0 0.40 $H
    rect m2 1.04 2.60 1.24 $H
    rect m2 3.56 2.60 3.76 $H
    rect m2 1.90 21.15 2.04 32.005
    rect m2 2.76 21.15 2.90 32.005
    rect m2 1.45 23.115 1.59 32.65
    rect m2 1.45 32.45 1.87 32.65
    rect m2 1.67 32.45 1.87 $H
    rect m2 3.21 23.115 3.35 32.65
    rect m2 2.93 32.45 3.35 32.65
    rect m2 2.93 32.45 3.13 $H

    # Strap pieces and ports
    rect m3 0.66 0.50 0.99 1.30
    rect m3 2.55 10.585 2.88 22.55
    pin vss   m3 0.66 0.50 0.99 1.30
    pin vddp  m3 2.55 19.50 2.88 21.80
    pin sae   m1 0 0.20 $width 0.49
    pin bl    m2 1.04 [expr {$H - 0.20}] 1.24 $H
    pin s     m2 1.67 [expr {$H - 0.20}] 1.87 $H
    pin r     m2 2.93 [expr {$H - 0.20}] 3.13 $H
    pin set_b m2 1.90 31.50 2.04 31.70
    pin rst_b m2 2.76 31.50 2.90 31.70
    pin blb   m2 3.56 [expr {$H - 0.20}] 3.76 $H
    pin q     m2 4.40 0 4.60 0.20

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
