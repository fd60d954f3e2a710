# ==============================================================================
# bl_precharge.tcl  bitline precharge, equalizer and read-share buckets
# ==============================================================================

namespace eval bl_precharge {
    variable width  4.80
    variable height 17.30
}

# Drawing helpers (um), shared with the other block scripts
source [file join [file dirname [file normalize [info script]]] block_draw.tcl]
namespace eval bl_precharge { namespace import ::draw::* }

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

    # Precharge switches to vbl and the equalizer, their gates running up to
    # the pd and pre contacts
    fet ndiff nfetlvt 0.35 1.40 1.0 {0.28 0.50 0.28}
    fet ndiff nfetlvt 3.39 1.40 1.0 {0.28 0.50 0.28}
    fet ndiff nfetlvt 1.87 0.40 2.0 {0.28 0.50 0.28}
    rect poly 2.15 2.53 2.65 4.55
    mcon 0.49 1.55
    mcon 2.01 1.55
    via1 0.30 1.55 y y
    rect m1 0.17 1.405 2.155 1.695
    mcon 4.31 1.55
    mcon 2.79 1.55
    via1 4.50 1.55 y y
    rect m1 2.645 1.405 4.63 1.695
    mcon 1.27 2.12
    mcon 3.53 2.12
    rect m1 1.125 1.975 3.675 2.265
    strap 1.455 2.12 0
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
    # The pre stack sits right of centre to offset the pre gates on the left.
    # Its cut stays 0.15 clear of x 2.715, which column.tcl would read as a
    # vddp pad.
    strap 3.00 4.675 0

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
    rect m2 2.43 2.675 2.57 11.93
    mirror li 1.965 5.79 2.135 7.00

    # Bucket capacitors
    fet ndiff nfetlvt 0.83 7.00 0.5 {0.28 0.80 0.28}
    fet ndiff nfetlvt 2.61 7.00 0.5 {0.28 0.80 0.28}
    mirror li 0.885 7.52 2.135 7.69
    mirror poly 1.11 7.50 1.91 7.90
    polycontact 1.51 8.00 x
    polycontact 3.29 8.00 x
    mcon 1.51 8.00
    mcon 3.29 8.00
    rect m1 1.365 7.855 4.135 8.145
    strap 3.975 8.00 0
    mirror li 1.965 7.69 2.135 8.50

    # Bucket reset switches
    fet ndiff nfet 1.05 8.50 0.42 {0.28 0.15 0.28 0.15 0.28}
    fet ndiff nfet 2.61 8.50 0.42 {0.28 0.15 0.28 0.15 0.28}
    mcon 1.19 8.71
    mcon 3.61 8.71
    rect m1 0.665 8.565 3.755 8.855
    strap 0.825 8.71 0
    mirror poly 1.76 9.05 1.91 9.14
    rect poly 1.76 9.14 3.04 9.41
    polycontact 2.40 9.275 x
    mcon 2.40 9.275
    rect m1 2.255 9.13 3.505 9.42
    strap 3.345 9.275 0
    mirror poly 1.33 9.05 1.48 9.62
    rect poly 1.33 9.62 3.47 9.89
    polycontact 2.93 9.755 x
    mcon 2.93 9.755
    via1 2.93 9.755 y y

    # Substrate tap
    tap psd 0.45 4.35 10.25
    strap 0.825 10.25

    # pd and pd_b pulldowns
    fet ndiff nfet 1.44 10.70 0.42 {0.28 0.50 0.28 0.15 0.28 0.15 0.28}
    rect li 2.275 10.30 2.445 10.70
    rect li 3.135 10.30 3.305 10.70
    rect poly 2.50 11.23 3.34 11.66
    polycontact 3.20 11.495 y
    mcon 3.20 11.495
    via1 2.93 11.495 x y
    rect m1 2.77 11.35 3.345 11.64
    # This gate takes pre through the pullup gates' poly rather than from a
    # via stack of its own beside bl.
    rect poly 1.68 11.25 2.22 11.45
    rect poly 1.68 11.45 1.83 11.97
    rect li 1.495 11.14 1.665 11.905
    rect li 1.495 11.735 2.055 11.905
    rect li 1.885 11.735 2.055 12.10
    rect li 2.705 11.14 2.915 12.10
    mcon 2.80 11.93
    via1 2.50 11.93 x y
    rect m1 2.34 11.785 2.945 12.075

    # pd and pd_b pullups
    fet pdiff pfet 1.40 12.10 0.84 {0.28 0.15 0.28 0.15 0.28 0.15 0.28 0.15 0.28}
    mcon 1.54 12.52
    mcon 2.40 12.52
    mcon 3.26 12.52
    rect m1 1.395 12.375 4.135 12.665
    strap 3.975 12.52 0
    rect poly 1.29 13.07 2.26 13.45
    polycontact 1.455 13.315 x
    mcon 1.455 13.315
    rect m1 1.31 13.17 2.56 13.46
    strap 2.40 13.315 0
    rect poly 2.54 13.07 3.12 13.45
    polycontact 2.93 13.315 x
    mcon 2.93 13.315
    rect m1 2.785 13.17 3.075 13.94
    rect li 1.885 12.96 2.055 13.88
    mcon 1.97 13.795
    rect m1 1.825 13.65 3.075 13.94
    via1 2.93 13.795 y y
    rect m2 2.86 9.755 3.00 13.795

    # pd_b balance track
    # A second pd_b track, open at its lower end, mirrors the first about
    # the centre line, so that pd_b and the pd track between them couple
    # equally into bl and blb.
    rect m1 1.74 13.65 1.825 13.94
    via1 1.87 13.795 y y
    rect m2 1.80 9.755 1.94 13.795

    # Precharge and equalizer pfets
    rect poly 0.68 13.66 4.12 13.93
    polycontact 2.93 13.795 x
    mcon 2.93 13.795
    fet pdiff pfet 0.40 14.15 0.5 {0.28 0.15 0.28}
    fet pdiff pfet 3.69 14.15 0.5 {0.28 0.15 0.28}
    fet pdiff pfet 2.045 14.15 2.0 {0.28 0.15 0.28}
    rect poly 0.68 13.93 0.83 14.02
    rect poly 2.325 13.93 2.475 14.02
    rect poly 3.97 13.93 4.12 14.02
    mcon 0.54 14.40
    mcon 2.185 14.40
    via1 0.30 14.40 y y
    rect m1 0.17 14.255 2.33 14.545
    mcon 4.26 14.40
    mcon 2.615 14.40
    via1 4.50 14.40 y y
    rect m1 2.47 14.255 4.63 14.545
    mirror li 0.885 14.65 1.055 15.10
    mcon 0.97 15.00
    mcon 3.83 15.00
    rect m1 0.825 14.855 3.975 15.145
    strap 1.455 15.00 0

    # Well tap
    tap nsd 0.45 4.35 16.60
    strap 3.975 16.60

    # Wells, to both side edges so that the wells of abutting columns merge
    rect nwell 0 11.85 $width 17.00

    # Vertical metal-2 tracks, through the whole block so that the bitlines
    # pass on to the array above
    rect m2 0.20 0 0.40 $H
    rect m2 4.40 0 4.60 $H

    # Strap pieces and ports. pre is 0.96 wide and centred on the column,
    # where its fall as the precharge lets go kicks bl and blb alike.
    pin vss   m3 0.66 8.50 0.99 10.50
    pin pre   m3 1.92 4.45 2.88 13.55
    pin vbl   m3 1.29 1.65 1.62 15.25
    pin pre_b m3 3.18 8.875 3.51 9.675
    pin vdda  m3 3.81 7.75 4.14 16.85
    rect m3 0.66 8.50 0.99 10.50
    rect m3 1.92 4.45 2.88 13.55
    rect m3 1.29 1.65 1.62 15.25
    rect m3 3.18 8.875 3.51 9.675
    rect m3 3.81 7.75 4.14 16.85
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
