* buffer: differential source-follower output stage
.subckt buffer inp inn outp outn vbn run_b vdd vss

* followers, 2 uA/um keeps Vgs low so that the sink stays saturated at the trough
XMFP dp inp outp vss sg13_lv_nmos w=75u l=0.5u ng=10 as=16.5p ad=14.2p ps=94.4u pd=78.8u
XMFN dn inn outn vss sg13_lv_nmos w=75u l=0.5u ng=10 as=16.5p ad=14.2p ps=94.4u pd=78.8u

* drain switches, where about 0.9 V is spare, so that the sinks lose no headroom
XMSP dp run_b vdd vdd sg13_hv_pmos w=40u l=0.4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMSN dn run_b vdd vdd sg13_hv_pmos w=40u l=0.4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* sinks, 150 uA each from the 20 uA diode
XMKP outp vbn vss vss sg13_lv_nmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XMKN outn vbn vss vss sg13_lv_nmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
.ends buffer
