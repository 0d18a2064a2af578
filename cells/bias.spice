* bias: reference diode and its gate lines
.subckt bias iref vbn vbn_cm vbn_buf vss

* reference diode, 2.5 uA/um at 20 uA, l=1u to match every mirror
XMD iref iref vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* gate line isolation
* The tails kick their gate line through Cgd when the footers close on wake, so each line gets
* its own low resistance and a large cap to vss. 5 kohm with the diode's own 1/gm keeps the
* recovery near 50 ns.
XRG iref vbn vss rppd w=1u l=19u b=0
XCG vbn vss cap_cmim w=70u l=70u
XRC iref vbn_cm vss rppd w=1u l=19u b=0
XCC vbn_cm vss cap_cmim w=35u l=35u
XRB iref vbn_buf vss rppd w=1u l=19u b=0
XCB vbn_buf vss cap_cmim w=35u l=35u
.ends bias
