* ==============================================================================
* row_decoder.sp  two predecoders and sixteen wordline drivers
* ==============================================================================
* Typed out by spice/gen_netlists.py; edit the generator, not this file.

.subckt row_decoder a3 a2 a1 a0 wle wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp vss

* predecoders
xpre_lo a0 a1 pa0 pa1 pa2 pa3 vddp vss predecoder
xpre_hi a2 a3 pb0 pb1 pb2 pb3 vddp vss predecoder

* wordline drivers
xrow0 pa0 pb0 wle wl0 vddp vss wl_driver
xrow1 pa1 pb0 wle wl1 vddp vss wl_driver
xrow2 pa2 pb0 wle wl2 vddp vss wl_driver
xrow3 pa3 pb0 wle wl3 vddp vss wl_driver
xrow4 pa0 pb1 wle wl4 vddp vss wl_driver
xrow5 pa1 pb1 wle wl5 vddp vss wl_driver
xrow6 pa2 pb1 wle wl6 vddp vss wl_driver
xrow7 pa3 pb1 wle wl7 vddp vss wl_driver
xrow8 pa0 pb2 wle wl8 vddp vss wl_driver
xrow9 pa1 pb2 wle wl9 vddp vss wl_driver
xrow10 pa2 pb2 wle wl10 vddp vss wl_driver
xrow11 pa3 pb2 wle wl11 vddp vss wl_driver
xrow12 pa0 pb3 wle wl12 vddp vss wl_driver
xrow13 pa1 pb3 wle wl13 vddp vss wl_driver
xrow14 pa2 pb3 wle wl14 vddp vss wl_driver
xrow15 pa3 pb3 wle wl15 vddp vss wl_driver

* predecoded lines along the rows
cwire_pa0 pa0 vss 8.0f
cwire_pa1 pa1 vss 8.0f
cwire_pa2 pa2 vss 8.0f
cwire_pa3 pa3 vss 8.0f
cwire_pb0 pb0 vss 8.0f
cwire_pb1 pb1 vss 8.0f
cwire_pb2 pb2 vss 8.0f
cwire_pb3 pb3 vss 8.0f

* driver to array stubs
cwire_wl0 wl0 vss 2.0f
cwire_wl1 wl1 vss 2.0f
cwire_wl2 wl2 vss 2.0f
cwire_wl3 wl3 vss 2.0f
cwire_wl4 wl4 vss 2.0f
cwire_wl5 wl5 vss 2.0f
cwire_wl6 wl6 vss 2.0f
cwire_wl7 wl7 vss 2.0f
cwire_wl8 wl8 vss 2.0f
cwire_wl9 wl9 vss 2.0f
cwire_wl10 wl10 vss 2.0f
cwire_wl11 wl11 vss 2.0f
cwire_wl12 wl12 vss 2.0f
cwire_wl13 wl13 vss 2.0f
cwire_wl14 wl14 vss 2.0f
cwire_wl15 wl15 vss 2.0f

.ends row_decoder
