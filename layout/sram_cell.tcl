# ==============================================================================
# sram_cell.tcl  6T bit cell, plain geometry
# ==============================================================================

if {![info exists ::layout_dir]} {
    set ::layout_dir build/layout
}
file mkdir $::layout_dir

# The cell is mirrored in x about its centre line, except for the cross-coupling
# and the supply straps. Alternate rows are flipped in y. The top edge is shared
# with the flipped neighbour, and the well tap, its contacts, the vdda metal 1
# and the n-well run up to 0.31 um past it onto the neighbour's identical
# shapes. The bottom edge keeps 0.20 um clear and the n-well stops 0.70 um short
# of it, so that two bottom edges can face each other or the end of the stack.
set sram_cell_width  4.80
set sram_cell_height 1.67

proc sram_cell_rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc sram_cell_pair {layer x1 y1 x2 y2} {
    sram_cell_rect $layer $x1 $y1 $x2 $y2
    sram_cell_rect $layer [format %.3f [expr {4.80 - $x2}]] $y1 \
                          [format %.3f [expr {4.80 - $x1}]] $y2
}

proc sram_cell_label {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# ------------------------------------------------------------------------------
# Fresh cell
# ------------------------------------------------------------------------------

load sram_cell -silent
box values -2um -2um 7um 4um
erase
erase labels
select clear

# ------------------------------------------------------------------------------
# Wells and diffusion
# ------------------------------------------------------------------------------

# n-well
sram_cell_rect nwell      1.25 0.70 3.55 1.975

# access and pull-down strips
sram_cell_pair ndiff      0.33 0.20 0.83 1.115
sram_cell_pair ndiff      0.33 1.115 0.75 1.67

# pull-up strips
sram_cell_pair pdiff      1.43 0.88 1.85 1.67

# substrate and well taps
sram_cell_rect psubdiff   1.38 0.20 1.79 0.45
sram_cell_rect nsubdiff   2.195 1.545 2.605 1.795

# ------------------------------------------------------------------------------
# Poly
# ------------------------------------------------------------------------------

# access gates, L = 0.40
sram_cell_pair poly       0.20 0.465 0.96 0.865
sram_cell_pair poly       0.96 0.58 1.27 0.865

# inverter gates, L = 0.15
sram_cell_rect poly       0.20 1.195 2.13 1.345
sram_cell_rect poly       2.34 1.195 4.60 1.345

# left gate (qb) drops below the drain wiring to reach qb
sram_cell_rect poly       1.98 0.30 2.13 1.345
sram_cell_rect poly       1.98 0.30 2.80 0.45
sram_cell_rect poly       2.72 0.28 3.05 0.55

# right gate (q) contact pad
sram_cell_rect poly       2.34 1.105 2.67 1.375

# ------------------------------------------------------------------------------
# Local interconnect
# ------------------------------------------------------------------------------

# bitline contacts
sram_cell_pair locali     0.37 0.24 0.71 0.41

# wordline contacts
sram_cell_pair locali     0.94 0.63 1.28 0.80

# supply contacts
sram_cell_pair locali     0.37 1.40 0.71 1.57
sram_cell_pair locali     1.475 1.40 1.805 1.57
sram_cell_rect locali     1.41 0.24 1.76 0.41
sram_cell_rect locali     2.235 1.585 2.565 1.755

# node q
sram_cell_rect locali     0.415 0.92 0.745 1.09
sram_cell_rect locali     0.415 0.97 2.59 1.14
sram_cell_rect locali     1.555 0.84 1.725 1.17
sram_cell_rect locali     2.42 1.075 2.59 1.405

# node qb
sram_cell_rect locali     4.055 0.92 4.385 1.09
sram_cell_rect locali     2.80 0.97 4.385 1.14
sram_cell_rect locali     3.075 0.84 3.245 1.17
sram_cell_rect locali     2.80 0.25 2.97 1.14
sram_cell_rect locali     2.97 0.84 3.075 0.97

# ------------------------------------------------------------------------------
# Metal 1
# ------------------------------------------------------------------------------

# wordline, full width
sram_cell_rect metal1     0.00 0.60 4.80 0.83

# bitline landings
sram_cell_pair metal1     0.14 0.20 0.68 0.46

# substrate tap landing
sram_cell_rect metal1     1.44 0.20 2.03 0.46

# pull-down sources
sram_cell_rect metal1     0.395 1.37 0.985 1.67
sram_cell_rect metal1     3.68 1.37 4.405 1.67

# vdda rail, down to its strap pad
sram_cell_rect metal1     1.495 1.37 3.305 1.785
sram_cell_rect metal1     3.22 0.97 3.54 1.67
sram_cell_rect metal1     3.22 0.97 4.135 1.23

# ------------------------------------------------------------------------------
# Metal 2 and metal 3
# ------------------------------------------------------------------------------

# bitlines through the cell
sram_cell_pair metal2     0.20 0.00 0.40 1.67
sram_cell_pair metal2     0.14 0.20 0.46 0.46

# vss rail, substrate tap and strap pad
sram_cell_rect metal2     0.665 1.38 4.00 1.67
sram_cell_rect metal2     1.71 0.20 2.03 0.46
sram_cell_rect metal2     1.74 0.20 2.00 1.67
sram_cell_rect metal2     0.665 0.935 0.985 1.67
sram_cell_rect metal3     0.66 0.70 0.99 1.44

# vdda strap pad
sram_cell_rect metal2     3.815 0.585 4.135 1.23
sram_cell_rect metal3     3.81 0.55 4.14 1.29

# ------------------------------------------------------------------------------
# Contacts
# ------------------------------------------------------------------------------

# diffusion
sram_cell_pair ndc        0.45 0.24 0.62 0.41
sram_cell_rect ndc        0.495 0.92 0.665 1.09
sram_cell_rect ndc        4.135 0.92 4.305 1.09
sram_cell_pair ndc        0.455 1.40 0.625 1.57
sram_cell_rect pdc        1.555 0.92 1.725 1.09
sram_cell_rect pdc        3.075 0.92 3.245 1.09
sram_cell_pair pdc        1.555 1.40 1.725 1.57
sram_cell_rect psc        1.50 0.24 1.67 0.41
sram_cell_rect nsc        2.315 1.585 2.485 1.755

# poly
sram_cell_pair pc         1.02 0.63 1.19 0.80
sram_cell_rect pc         2.42 1.155 2.59 1.325
sram_cell_rect pc         2.80 0.33 2.97 0.50

# local interconnect to metal 1
sram_cell_pair mcon       0.45 0.24 0.62 0.41
sram_cell_pair mcon       1.02 0.63 1.19 0.80
sram_cell_pair mcon       0.455 1.40 0.625 1.57
sram_cell_pair mcon       1.555 1.40 1.725 1.57
sram_cell_rect mcon       1.50 0.24 1.67 0.41
sram_cell_rect mcon       2.315 1.585 2.485 1.755

# metal 1 to metal 2
sram_cell_pair via1       0.17 0.20 0.43 0.46
sram_cell_rect via1       1.74 0.20 2.00 0.46
sram_cell_rect via1       0.695 1.38 0.955 1.64
sram_cell_rect via1       3.71 1.38 3.97 1.64
sram_cell_rect via1       3.845 0.97 4.105 1.23

# metal 2 to metal 3
sram_cell_rect via2       0.685 0.98 0.965 1.26
sram_cell_rect via2       3.835 0.63 4.115 0.91

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

sram_cell_label wl   metal1 2.30 0.66 2.50 0.77
sram_cell_label bl   metal2 0.25 1.00 0.35 1.10
sram_cell_label blb  metal2 4.45 1.00 4.55 1.10
sram_cell_label vdda metal3 3.90 1.00 4.05 1.15
sram_cell_label vss  metal3 0.75 0.80 0.90 0.95

# ------------------------------------------------------------------------------
# Outline and output
# ------------------------------------------------------------------------------

# FIXED_BBOX is read in lambda (0.01 um), not in internal units
box values 0um 0um ${sram_cell_width}um ${sram_cell_height}um
property FIXED_BBOX [lmap v [box values] {expr {$v / 2}}]
select clear

# save by name from inside the folder, because a path in save renames the cell
set sram_cell_here [pwd]
cd $::layout_dir
save sram_cell
cd $sram_cell_here

if {![info exists ::column_build]} {
    gds write $::layout_dir/sram_cell.gds
    quit -noprompt
}
