* gm_cell: 1 mS fully differential transconductor, triode-degenerated NMOS pair
.subckt gm_cell inp inn outp outn vcmfb vbn run run_b vdd vss

* headers, 240u for about 16 mV at slow and -40 C
XMHP hp run_b vdd vdd sg13_hv_pmos w=240u l=0.4u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u
XMHN hn run_b vdd vdd sg13_hv_pmos w=240u l=0.4u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u

* loads, shared size with the CMFB and the vcmfb_hold replica
XMLP outp vcmfb hp vdd sg13_lv_pmos w=160u l=0.5u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u
XMLN outn vcmfb hn vdd sg13_lv_pmos w=160u l=0.5u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u

* input pair
* Each device drains to the opposite output, so raising inp above inn drives current out of outp.
* The width sets Gm to 1 mS at typical and keeps the pair near 8.5 uA/um.
XMP outn inp sp vss sg13_lv_nmos w=29.25u l=0.5u ng=3 as=7.02p ad=7.02p ps=40.44u pd=40.44u
XMN outp inn sn vss sg13_lv_nmos w=29.25u l=0.5u ng=3 as=7.02p ad=7.02p ps=40.44u pd=40.44u

* triode degeneration gated by the inputs
* (W/L) is 1/8 of the pair's. Near moderate inversion the flattest Gm over +-200 mV is found there
* rather than at the square-law ratio of about 7. The longer gate lowers the threshold of these
* devices against the pair, which keeps the curvature from drifting far between -40 and 125 C.
* Gm follows the finger widths of these four devices (two degeneration fingers instead of one
* lower it by 6%), so a change of ng must keep both finger widths in step.
XMDP sp inp sn vss sg13_lv_nmos w=7.28u l=1u ng=1 as=2.475p ad=2.475p ps=15.24u pd=15.24u
XMDN sn inn sp vss sg13_lv_nmos w=7.28u l=1u ng=1 as=2.475p ad=2.475p ps=15.24u pd=15.24u

* footers between tail drain and pair source
* Placed here, the drop comes out of tail Vds and never shifts the mirror's Vgs. Each footer is a
* thin-oxide switch on run next to the pair's source and a thick-oxide device below it. The switch
* cuts the tail on the sleep edge with about a sixth of the thick device's channel charge, and
* run_f only falls once it is open, so the thick device's charge lands on fp and tp and never
* pulls the held nodes down through the pair. The thick device blocks the switch's leakage in
* power-down. With the order reversed the thick device's charge reached the pair's source again
* (all nodes 90 mV low at fast). The channel capacitance on the degenerated source node gives Gm
* a phase lead of about 2.5 degrees at 30 MHz, so 300u is a compromise between that lead and the
* drop at slow, 18 mV plus 9 mV for the switch. The switch's own capacitance on that node costs
* gain as well, 0.04 dB at ff, 1.08 V, 125 C for 25u against 0.14 dB for 40u.
XMSP sp run fp vss sg13_lv_nmos w=25u l=0.13u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
XMSN sn run fn vss sg13_lv_nmos w=25u l=0.13u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
XMFP fp run_f tp vss sg13_hv_nmos w=300u l=0.45u ng=30 as=60p ad=57p ps=332u pd=311.4u
XMFN fn run_f tn vss sg13_hv_nmos w=300u l=0.45u ng=30 as=60p ad=57p ps=332u pd=311.4u

* run_f, an inverter on run_b
* XMFU brings the thick footers on with run_b's wake edge. On sleep XMFD only starts to pull
* run_f down once run_b has cut XMFU and the headers.
XMFU run_f run_b vdd vdd sg13_hv_pmos w=16u l=0.4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMFD run_f run_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tails, 250 uA mirrors of the bias diode with the same 4u fingers
XMTP tp vbn vss vss sg13_lv_nmos w=100u l=1u ng=25 as=19.6p ad=19.6p ps=113.8u pd=113.8u
XMTN tn vbn vss vss sg13_lv_nmos w=100u l=1u ng=25 as=19.6p ad=19.6p ps=113.8u pd=113.8u

.ends gm_cell
