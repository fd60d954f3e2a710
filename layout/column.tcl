# ==============================================================================
# column.tcl  one bit column, sixteen cells with periphery
# ==============================================================================

set ::column_build 1
if {![info exists ::layout_dir]} { set ::layout_dir build/layout }
file mkdir $::layout_dir
set script_dir [file dirname [info script]]

foreach block {sram_cell bl_precharge col_write sense_amp} {
    source [file join $script_dir $block.tcl]
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

set pitch_x 4.80
set gap     1.00
set rows    16

# Straps on metal 3, x centre in um; vss and vdda run over the array as well.
# pre sits on the centre line and shares no height with vddp.
set straps {vss 0.825 vbl 1.455 pre 2.40 vddp 2.715 pre_b 3.345 vdda 3.975}
set strap_width 0.33

# Metal-2 tracks that cross the gaps, x centre in um
set track_width 0.20
set array_tracks     {bl 0.30 blb 4.50}
set periphery_tracks {d 0.30 bl 1.14 s 1.77 r 3.03 blb 3.66}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc um {value} { return "${value}um" }

# Outline of every block, reset here from the heights its script declares. The
# property is read in the snap units in force when it is set, and the block
# scripts leave different ones, so it is set again in internal units.
proc set_outline {cell height} {
    load $cell
    snap internal
    box 0um 0um [um $::pitch_x] [um $height]
    property FIXED_BBOX [box values]
    snap lambda
}

# Outline's lower-left corner of the placed use at x, y (um)
proc place {cell use x y {orient ""}} {
    load column
    box [um $x] [um $y] [um $x] [um $y]
    if {$orient eq ""} { getcell $cell } else { getcell $cell $orient }
    identify $use
    select clear
}

proc paint_rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# A port label on metal drawn in the top cell over a block's own pin. A pin
# given as a point gets a 0.14 um square around it.
proc port_label {name layer x0 y0 x1 y1 index} {
    if {$x1 - $x0 < 0.14} {
        set middle [expr {($x0 + $x1) / 2}]
        set x0 [expr {$middle - 0.07}]
        set x1 [expr {$middle + 0.07}]
    }
    if {$y1 - $y0 < 0.14} {
        set middle [expr {($y0 + $y1) / 2}]
        set y0 [expr {$middle - 0.07}]
        set y1 [expr {$middle + 0.07}]
    }
    paint_rect $layer $x0 $y0 $x1 $y1
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make $index
}

# Port label over the top 0.33 um of a strap
proc strap_label {net index} {
    set x [dict get $::straps $net]
    set high [lindex [dict get $::strap_ends $net] 1]
    port_label $net metal3 [expr {$x - $::strap_width / 2}] [expr {$high - 0.33}] \
        [expr {$x + $::strap_width / 2}] $high $index
}

# Via stacks of a block under the strap at x, as y pairs of their metal-3
# enclosure, from its saved .mag. A pad with no via is only a port piece of
# the block's own check and is left off the strap.
proc block_pads {cell x} {
    set handle [open [file join $::layout_dir $cell.mag]]
    set text [read $handle]
    close $handle
    set pads {}
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {$layer ne "via2" || ![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            continue
        }
        if {abs(($x0 + $x1) * 0.0025 - $x) < 0.1} {
            lappend pads [expr {$y0 * 0.005 - 0.065}] [expr {$y1 * 0.005 + 0.065}]
        }
    }
    return $pads
}

# A net label that is not a port, for probes of inner nets
proc net_label {name layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name FreeSans 0.1um 0 0 0 c $layer
}

# Rectangle of a block's own port label, read from its saved .mag file (um)
proc block_label {cell name} {
    set handle [open [file join $::layout_dir $cell.mag]]
    set text [read $handle]
    close $handle
    set scale 0.01
    regexp {magscale (\d+) (\d+)} $text -> numerator denominator
    if {[info exists numerator]} { set scale [expr {0.01 * $numerator / $denominator}] }
    foreach line [split $text \n] {
        set fields [split [string trim $line]]
        if {[lindex $fields 0] eq "flabel" && [lindex $fields end] eq $name} {
            lassign [lrange $fields 2 5] x0 y0 x1 y1
            return [list [lindex $fields 1] [expr {$x0 * $scale}] [expr {$y0 * $scale}] \
                        [expr {$x1 * $scale}] [expr {$y1 * $scale}]]
        }
        if {[lindex $fields 0] eq "rlabel" && [lindex $fields end] eq $name} {
            lassign [lrange $fields 2 5] x0 y0 x1 y1
            return [list [lindex $fields 1] [expr {$x0 * $scale}] [expr {$y0 * $scale}] \
                        [expr {$x1 * $scale}] [expr {$y1 * $scale}]]
        }
    }
    error "$cell has no label $name"
}

# ------------------------------------------------------------------------------
# Placement, bottom to top
# ------------------------------------------------------------------------------

set sense_height     $sense_amp::height
set write_height     $col_write::height
set cell_height      $sram_cell_height
set precharge_height $bl_precharge::height

set_outline sense_amp    $sense_height
set_outline col_write    $write_height
set_outline sram_cell    $cell_height
set_outline bl_precharge $precharge_height

# A cell of this name may exist on the kit's search path, so it is made first
cellname create column
load column
set y 0.0
place sense_amp xsense 0 $y
set sense_top [expr {$y + $sense_height}]

set y [expr {$sense_top + $gap}]
place col_write xwrite 0 $y
set write_bottom $y
set write_top [expr {$y + $write_height}]

# The precharge sits between col_write and the array, so that pre, pre_b and
# vbl stay in the periphery and never run over the array.
set precharge_bottom [expr {$write_top + $gap}]
place bl_precharge xpre 0 $precharge_bottom
set precharge_top [expr {$precharge_bottom + $precharge_height}]

# Odd rows are flipped so that neighbours share their rails
set array_bottom [expr {$precharge_top + $gap}]
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$array_bottom + $row * $cell_height}]
    if {$row % 2} {
        place sram_cell xcell$row 0 $y v
    } else {
        place sram_cell xcell$row 0 $y
    }
}
set array_top [expr {$array_bottom + $rows * $cell_height}]
set column_top $array_top

# ------------------------------------------------------------------------------
# Straps and gap tracks
# ------------------------------------------------------------------------------

# Each strap runs only from its lowest to its highest via stack, because a
# strap along the whole column couples tens of fF into its neighbours.
set placed [list sense_amp 0.0 col_write $write_bottom bl_precharge $precharge_bottom]
set strap_ends {}
foreach {net x} $straps {
    set low  {}
    set high {}
    foreach {cell base} $placed {
        foreach {y0 y1} [block_pads $cell $x] {
            set y0 [expr {$base + $y0}]
            set y1 [expr {$base + $y1}]
            if {$low eq "" || $y0 < $low} { set low $y0 }
            if {$high eq "" || $y1 > $high} { set high $y1 }
        }
    }
    if {$net in {vss vdda}} {
        if {$low eq "" || $array_bottom < $low} { set low $array_bottom }
        if {$high eq "" || $array_top > $high} { set high $array_top }
    }
    dict set strap_ends $net [list $low $high]
}

proc strap_piece {x low high} {
    paint_rect metal3 [expr {$x - $::strap_width / 2}] $low [expr {$x + $::strap_width / 2}] $high
}

load column
foreach {net x} $straps {
    lassign [dict get $strap_ends $net] low high
    strap_piece $x $low $high
}

foreach {net x} $array_tracks {
    set x0 [expr {$x - $track_width / 2}]
    set x1 [expr {$x + $track_width / 2}]
    paint_rect metal2 $x0 $write_top $x1 $precharge_bottom
    paint_rect metal2 $x0 $precharge_top $x1 $array_bottom
}

foreach {net x} $periphery_tracks {
    paint_rect metal2 [expr {$x - $track_width / 2}] $sense_top [expr {$x + $track_width / 2}] $write_bottom
}

# ------------------------------------------------------------------------------
# Ports and probed nets
# ------------------------------------------------------------------------------

set index 1
for {set row 0} {$row < $rows} {incr row} {
    lassign [block_label sram_cell wl] layer x0 y0 x1 y1
    set base [expr {$array_bottom + $row * $cell_height}]
    if {$row % 2} {
        set low  [expr {$base + $cell_height - $y1}]
        set high [expr {$base + $cell_height - $y0}]
    } else {
        set low  [expr {$base + $y0}]
        set high [expr {$base + $y1}]
    }
    port_label wl$row $layer $x0 $low $x1 $high $index
    incr index
}

foreach net {pre pre_b} {
    strap_label $net $index
    incr index
}

# The data input and output leave at the bottom edge
port_label d metal2 0.20 0 0.40 0.4 $index
incr index

foreach net {we_en we_en_b sae} {
    if {$net eq "sae"} {
        lassign [block_label sense_amp $net] layer x0 y0 x1 y1
        port_label $net $layer $x0 $y0 $x1 $y1 $index
    } else {
        lassign [block_label col_write $net] layer x0 y0 x1 y1
        port_label $net $layer $x0 [expr {$write_bottom + $y0}] $x1 [expr {$write_bottom + $y1}] $index
    }
    incr index
}

lassign [block_label sense_amp q] layer x0 y0 x1 y1
port_label q $layer $x0 $y0 $x1 $y1 $index
incr index

foreach net {vbl vdda vddp vss} {
    strap_label $net $index
    incr index
}

# Inner nets that the benches probe
foreach {net x} $array_tracks {
    net_label $net metal2 [expr {$x - $track_width / 2}] $precharge_top [expr {$x + $track_width / 2}] $array_bottom
}
foreach {net x} $periphery_tracks {
    if {$net eq "d"} { continue }
    net_label $net metal2 [expr {$x - $track_width / 2}] $sense_top [expr {$x + $track_width / 2}] $write_bottom
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

load column
select top cell
puts "column: [format %.2f $pitch_x] x [format %.2f $column_top] um"
cellname filepath column $::layout_dir
save
gds write [file join $::layout_dir column.gds]
quit -noprompt
