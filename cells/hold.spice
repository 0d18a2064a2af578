* hold: vcm divider, vcm_hold follower and vcmfb_hold replica load
.subckt hold vcm vcm_hold sense vcmfb_hold vbn run hold vdd vss

* vcm divider
* Equal units set the ratio at 24/37 = 0.6486. The 37 units of 42 um add up to about 3 Mohm
* at fast and 125 C (0.45 uA), where rhigh is lowest. vcm is a gate-only pin.
XRD0 vdd div1 vss rhigh w=0.5u l=42u b=0
XRD1 div1 div2 vss rhigh w=0.5u l=42u b=0
XRD2 div2 div3 vss rhigh w=0.5u l=42u b=0
XRD3 div3 div4 vss rhigh w=0.5u l=42u b=0
XRD4 div4 div5 vss rhigh w=0.5u l=42u b=0
XRD5 div5 div6 vss rhigh w=0.5u l=42u b=0
XRD6 div6 div7 vss rhigh w=0.5u l=42u b=0
XRD7 div7 div8 vss rhigh w=0.5u l=42u b=0
XRD8 div8 div9 vss rhigh w=0.5u l=42u b=0
XRD9 div9 div10 vss rhigh w=0.5u l=42u b=0
XRD10 div10 div11 vss rhigh w=0.5u l=42u b=0
XRD11 div11 div12 vss rhigh w=0.5u l=42u b=0
XRD12 div12 vcm vss rhigh w=0.5u l=42u b=0
XRD13 vcm div14 vss rhigh w=0.5u l=42u b=0
XRD14 div14 div15 vss rhigh w=0.5u l=42u b=0
XRD15 div15 div16 vss rhigh w=0.5u l=42u b=0
XRD16 div16 div17 vss rhigh w=0.5u l=42u b=0
XRD17 div17 div18 vss rhigh w=0.5u l=42u b=0
XRD18 div18 div19 vss rhigh w=0.5u l=42u b=0
XRD19 div19 div20 vss rhigh w=0.5u l=42u b=0
XRD20 div20 div21 vss rhigh w=0.5u l=42u b=0
XRD21 div21 div22 vss rhigh w=0.5u l=42u b=0
XRD22 div22 div23 vss rhigh w=0.5u l=42u b=0
XRD23 div23 div24 vss rhigh w=0.5u l=42u b=0
XRD24 div24 div25 vss rhigh w=0.5u l=42u b=0
XRD25 div25 div26 vss rhigh w=0.5u l=42u b=0
XRD26 div26 div27 vss rhigh w=0.5u l=42u b=0
XRD27 div27 div28 vss rhigh w=0.5u l=42u b=0
XRD28 div28 div29 vss rhigh w=0.5u l=42u b=0
XRD29 div29 div30 vss rhigh w=0.5u l=42u b=0
XRD30 div30 div31 vss rhigh w=0.5u l=42u b=0
XRD31 div31 div32 vss rhigh w=0.5u l=42u b=0
XRD32 div32 div33 vss rhigh w=0.5u l=42u b=0
XRD33 div33 div34 vss rhigh w=0.5u l=42u b=0
XRD34 div34 div35 vss rhigh w=0.5u l=42u b=0
XRD35 div35 div36 vss rhigh w=0.5u l=42u b=0
XRD36 div36 vss vss rhigh w=0.5u l=42u b=0
* pickup filter, about 1 us with the string's 1 Mohm
XCM vcm vss cap_cmim w=25u l=25u

* active vcm divider
* Same 24/37 ratio from 37 rppd units of about 2.1 kohm (18 kohm Thevenin, 15 uA at typical),
* switched in by run at both ends, so vcm is stiff in active mode and the string draws nothing in
* power-down. The DC solver needs it: gmin stepping shunts every node, and through the high-value
* string vcm stays near zero until the CMFB loops have left their range. Units of 5.7 kohm
* (48 kohm) still failed at slow, because each of the 13 upper nodes carries its own shunt.
XRS0 stiff_top stiff1 vss rppd w=1u l=8u b=0
XRS1 stiff1 stiff2 vss rppd w=1u l=8u b=0
XRS2 stiff2 stiff3 vss rppd w=1u l=8u b=0
XRS3 stiff3 stiff4 vss rppd w=1u l=8u b=0
XRS4 stiff4 stiff5 vss rppd w=1u l=8u b=0
XRS5 stiff5 stiff6 vss rppd w=1u l=8u b=0
XRS6 stiff6 stiff7 vss rppd w=1u l=8u b=0
XRS7 stiff7 stiff8 vss rppd w=1u l=8u b=0
XRS8 stiff8 stiff9 vss rppd w=1u l=8u b=0
XRS9 stiff9 stiff10 vss rppd w=1u l=8u b=0
XRS10 stiff10 stiff11 vss rppd w=1u l=8u b=0
XRS11 stiff11 stiff12 vss rppd w=1u l=8u b=0
XRS12 stiff12 vcm vss rppd w=1u l=8u b=0
XRS13 vcm stiff14 vss rppd w=1u l=8u b=0
XRS14 stiff14 stiff15 vss rppd w=1u l=8u b=0
XRS15 stiff15 stiff16 vss rppd w=1u l=8u b=0
XRS16 stiff16 stiff17 vss rppd w=1u l=8u b=0
XRS17 stiff17 stiff18 vss rppd w=1u l=8u b=0
XRS18 stiff18 stiff19 vss rppd w=1u l=8u b=0
XRS19 stiff19 stiff20 vss rppd w=1u l=8u b=0
XRS20 stiff20 stiff21 vss rppd w=1u l=8u b=0
XRS21 stiff21 stiff22 vss rppd w=1u l=8u b=0
XRS22 stiff22 stiff23 vss rppd w=1u l=8u b=0
XRS23 stiff23 stiff24 vss rppd w=1u l=8u b=0
XRS24 stiff24 stiff25 vss rppd w=1u l=8u b=0
XRS25 stiff25 stiff26 vss rppd w=1u l=8u b=0
XRS26 stiff26 stiff27 vss rppd w=1u l=8u b=0
XRS27 stiff27 stiff28 vss rppd w=1u l=8u b=0
XRS28 stiff28 stiff29 vss rppd w=1u l=8u b=0
XRS29 stiff29 stiff30 vss rppd w=1u l=8u b=0
XRS30 stiff30 stiff31 vss rppd w=1u l=8u b=0
XRS31 stiff31 stiff32 vss rppd w=1u l=8u b=0
XRS32 stiff32 stiff33 vss rppd w=1u l=8u b=0
XRS33 stiff33 stiff34 vss rppd w=1u l=8u b=0
XRS34 stiff34 stiff35 vss rppd w=1u l=8u b=0
XRS35 stiff35 stiff36 vss rppd w=1u l=8u b=0
XRS36 stiff36 stiff_bottom vss rppd w=1u l=8u b=0
* The switch drops nearly cancel at the tap, where the top one counts 24/37 and the bottom one 13/37
* (vcm within 0.4 mV of the high-value string). A wider top switch leaks more into vcm in
* power-down: 2 mV at fast, 125 C for this size, 4 mV at 80u.
XMST stiff_top run_local_b vdd vdd sg13_hv_pmos w=40u l=0.4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMSB stiff_bottom run_local vss vss sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* local edges
* Both switches take their gates from one sharp local edge, because while one end conducts alone
* the string pulls vcm through 27 or 50 kohm. Driven straight from run (15 ns edges at slow, 125 C)
* that window kicked vcm by +80 mV on every sleep.
XNRL run_local_b run vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPRL run_local_b run vdd vdd sg13_hv_pmos w=6u l=0.4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XNRS run_local run_local_b vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPRS run_local run_local_b vdd vdd sg13_hv_pmos w=6u l=0.4u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* vcm_hold tie in active mode
* Left floating, vcm_hold sat at 1.03 V on leakage at slow, 125 C, and gmin and source stepping
* failed on it; its level also shared onto the held nodes when the holds closed. A PMOS switch
* from the same local edge keeps it at vcm while run is high and opens as the follower takes
* over. With its gate low it has 0.7 to 0.86 V of source-gate drive at every corner, where an
* NMOS with its gate at vdd would sit near threshold at slow, -40 C (with both devices, the
* power-down operating point at slow lost gmin stepping again).
* Minimum length: its channel charge (about 1 fF) is nothing on the 50 pF of held nodes.
XTP vcm_hold run_local_b vcm vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* follower input pair
* 2u/2u keeps the pair's threshold mismatch near 2.5 mV per device at 50 nA a side.
* The diode side senses vcm_hold so that the loop is negative. sense is the feedback input,
* tied to vcm_hold in bpf and kept a port of its own so that the holdloop testbench can break it.
XM1 fd sense ft vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2 fo vcm ft vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tail, enabled by hold
* The follower only runs in power-down. In active mode it is off, because nothing reads
* vcm_hold there and a follower with no load capacitance would ring; the tie below holds it.
XMTE ft hold tail0 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 16 stacked 1u/1u units give 0.11 uA at typical and 0.19 uA at fast, 125 C. Sub-uA mirrors
* are stacks because single long devices track the reference diode worse over corners.
XMTAIL0 tail0 vbn tail1 vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTAIL1 tail1 vbn tail2 vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTAIL2 tail2 vbn tail3 vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTAIL3 tail3 vbn tail4 vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTAIL4 tail4 vbn tail5 vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTAIL5 tail5 vbn tail6 vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTAIL6 tail6 vbn tail7 vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTAIL7 tail7 vbn tail8 vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTAIL8 tail8 vbn tail9 vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTAIL9 tail9 vbn tail10 vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTAIL10 tail10 vbn tail11 vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTAIL11 tail11 vbn tail12 vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTAIL12 tail12 vbn tail13 vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTAIL13 tail13 vbn tail14 vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTAIL14 tail14 vbn tail15 vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTAIL15 tail15 vbn vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* mirror load with resistive split
* The 6 Mohm split between the diode and the output node sets the first-stage gain near 4,
* so the pole at fo stays above the loop crossover that the held capacitors set.
XM3 fd fd vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4 fo fd vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRF fd fo vss rhigh w=0.5u l=127u b=15

* output stage
* XM5 carries the sink current with fo at the diode level, which removes the systematic offset.
* It sources far more than its bias when fo falls, so a low kick recovers in about 2 us. Sinking
* is class A and set by the three-unit stack (1 uA at fast, 125 C), twice the leakage that the
* held nodes draw there, so XM5 keeps its gm and the follower stays within 8 mV of vcm.
XM5 vcm_hold fo vdd vdd sg13_lv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMSE vcm_hold hold sink0 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSINK0 sink0 vbn sink1 vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSINK1 sink1 vbn sink2 vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSINK2 sink2 vbn vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* replica load
* Header replica at the density of a 300u/0.4u header at 250 uA, always on.
XMRH rsrc vss vdd vdd sg13_hv_pmos w=0.45u l=0.4u as=0.153p ad=0.153p ps=1.58u pd=1.58u
* 0.18u instead of the density-exact 0.23u centres the level on the real 160u/0.5u load
* gate over corners. A narrow device runs stronger than a 10 um finger, and the stacked
* mirror gives about 10% less than its ratio, so the exact width would sit 15 to 40 mV high.
XMRL vcmfb_hold vcmfb_hold rsrc vdd sg13_lv_pmos w=0.18u l=0.5u as=0.0612p ad=0.0612p ps=1.04u pd=1.04u
* 26 stacked units of the diode's own 4u finger, 0.35 uA at typical and 0.5 uA at fast, 125 C
XMREP0 vcmfb_hold vbn rep1 vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMREP1 rep1 vbn rep2 vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMREP2 rep2 vbn rep3 vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMREP3 rep3 vbn rep4 vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMREP4 rep4 vbn rep5 vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMREP5 rep5 vbn rep6 vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMREP6 rep6 vbn rep7 vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMREP7 rep7 vbn rep8 vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMREP8 rep8 vbn rep9 vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMREP9 rep9 vbn rep10 vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMREP10 rep10 vbn rep11 vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMREP11 rep11 vbn rep12 vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMREP12 rep12 vbn rep13 vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMREP13 rep13 vbn rep14 vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMREP14 rep14 vbn rep15 vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMREP15 rep15 vbn rep16 vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMREP16 rep16 vbn rep17 vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMREP17 rep17 vbn rep18 vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMREP18 rep18 vbn rep19 vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMREP19 rep19 vbn rep20 vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMREP20 rep20 vbn rep21 vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMREP21 rep21 vbn rep22 vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMREP22 rep22 vbn rep23 vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMREP23 rep23 vbn rep24 vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMREP24 rep24 vbn rep25 vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMREP25 rep25 vbn vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends hold
