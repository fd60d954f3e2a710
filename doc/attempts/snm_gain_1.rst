.. ============================================================================
.. snm_gain_1.rst  read SNM gain of half-VDD bitlines, attempt 1
.. ============================================================================

=========================================
snm_gain attempt 1: low cell ratio
=========================================

1 Change
========

The first cut (pull-down 0.42/0.15, pull-up 0.42/0.15, access 0.50/0.40)
read a lowest snm_gain of 0.867 over 100 samples (ss_cold), with a nominal
gain between 0.97 (sf_hot) and 1.02 (fs_cold). The gain can only exceed 1.3
where the full-rail margin is small, so this attempt lowered the cell ratio
until full-rail bitlines left the cell marginal. The access device was
shortened and widened against a minimum pull-down, and the pull-down was
lengthened with the access device held.

2 Runs
======

Each sizing was run without mismatch at the five corners at 1.5 V by
``signoff sim signoff/microcache.toml snm --corner CORNER --samples 0
--at vdd=1.5`` on the schematic, with the cell's device sizes changed in the
built netlist. The following table gives read SNM at VDD/2 over read SNM at
full rail.

========================================  =====  =======  ======  ======  =======
Pull-down, access (W/L in um)             tt     ss_cold  ff_hot  sf_hot  fs_cold
========================================  =====  =======  ======  ======  =======
0.42/0.15, 0.42/0.15                      1.075  1.071    1.065   0.853   1.058
0.42/0.40, 0.42/0.15                      1.107  1.095    1.091   0.690   1.074
0.42/0.15, 0.84/0.15                      1.056  0.999    1.055   0.629   1.085
0.42/0.40, 0.80/0.40                      1.020  0.994    1.022   0.908   1.030
========================================  =====  =======  ======  ======  =======

3 Result
========

The lowest nominal gain fell to 0.63 at sf_hot. With a weak pull-down the
low node rises by nearly the same amount at VDD/2 as at full rail, because
the short access device is velocity saturated at both drain voltages, and at
sf_hot the fast access device also pulls the high node toward VBL against a
slow pull-up. No sizing of this attempt reached 1.3 at any corner.
