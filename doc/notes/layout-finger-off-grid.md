# biquad1 layout: a PCell finger off the 5 nm grid

The first DRC of the biquad1 layout failed on off-grid GatPoly, Cont, Metal1 and vias, a Via1 of
the wrong width and a GatPoly space. All of them sat in the CMFB header of cmfb_node1 (XMH,
82.5 um in 8 fingers). Its finger is 10.3125 um, and the nmos and pmos PCells draw the finger as
given, so the active edge and everything placed from it fell between grid points.

The layout script now draws such a device as two PCells in parallel, with fingers one grid step
apart (four of 10.310 um and four of 10.315 um here). LVS merges parallel devices and compares
the summed width, so the match is exact to the grid. The script reads every size from the cells'
SPICE, so a later width that divides evenly goes back to one PCell by itself.
