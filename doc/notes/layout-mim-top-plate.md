# biquad1 layout: the cap_cmim PCell moves its TopMetal1

The risers that lift the top plates of the CMFB capacitors failed TM1.a and TM1.b. The script
assumed the TopMetal1 of a cap_cmim always extends 0.04 um beyond the MIM, which is true of the
10 um cap. For 8 um the PCell insets it by 0.22 um, for 15.64 um by 0.26 um and for 54 um by
0.54 um, so the riser either left a 20 nm step beside the plate or stopped 0.14 um short of it.

The script now reads the TopMetal1 box of each PCell and lines the riser up with its edge.
