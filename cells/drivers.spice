* drivers: enable and trim drivers with the run-then-hold order
.subckt drivers en trim0 trim1 trim2 trim3 run run_b hold hold_b t0 t1 t2 t3 vdd vss

* The logic is small thin-oxide and the output stages are wide thick-oxide, because the chain
* sits static through power-down and thin oxide leaks about 100 times more at fast, 125 C. The
* sleep switches on run and run_b are the exception. They conduct with no voltage across them
* in power-down, so only their gate leakage counts (about 0.15 uA at fast, 1.32 V, 125 C).

* input buffer
XNI1 en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPI1 en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNI2 en_a en_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPI2 en_a en_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* hold delay, about 4 ns at typical
XRD en_b en_rc vss rppd w=0.5u l=80u b=0
XCD en_rc vss cap_cmim w=8u l=8u
XNI3 en_r en_rc vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPI3 en_r en_rc vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNI4 en_d_b en_r vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPI4 en_d_b en_r vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNI5 en_d en_d_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPI5 en_d en_d_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* run = en or en_d, so run drops after hold closes on sleep
XNR1 run_x en_a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNR2 run_x en_d vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPR1 run_m en_a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPR2 run_x en_d run_m vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* sleep gates, an inverter pair against a pass gate and an inverter
* The devices that are off through power-down (XPI6, XNI7, XPI8) are thick-oxide to keep the
* chain's leakage at fast, 125 C within its share.
XNI6 run_x_b run_x vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPI6 run_x_b run_x vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNI7 sleep_n run_x_b vss vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XPI7 sleep_n run_x_b vdd vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XNPG run_x vdd run_x_p vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPPG run_x vss run_x_p vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNI8 sleep_p run_x_p vss vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XPI8 sleep_p run_x_p vdd vdd sg13_hv_pmos w=16u l=0.4u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* wake gates, straight from en_a
* run and run_b float on their gate loads for the few ns between en falling and the sleep edges.
XNI12 wake_p en_a vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPI12 wake_p en_a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNI13 wake_n wake_p vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPI13 wake_n wake_p vdd vdd sg13_hv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* wake stage, run up and run_b down
XPO1 run wake_p vdd vdd sg13_hv_pmos w=80u l=0.4u as=27.2p ad=27.2p ps=160.7u pd=160.7u
XNO2 run_b wake_n vss vss sg13_hv_nmos w=24u l=0.45u as=8.16p ad=8.16p ps=48.68u pd=48.68u

* sleep stage, run down and run_b up through matched poly resistors
* Each nanosecond that the footers or the headers conduct alone moves every held node by about
* 50 mV, so the two gate lines get RC edges whose cut-off instants stay together over corners
* instead of transistor-limited ones. The wide thin-oxide switches keep their own on-resistance,
* which does not track between NMOS and PMOS, below a tenth of the resistors. run carries only
* the thin-oxide footer switches, about a fifth of run_b's load, and the loads still drain their
* source nodes into the held nodes after the headers cut. XRN makes the footers cut late by
* about that charge, and the balance moves with every fF on run. Set on biquad1's extraction with
* each finger's own gate fringe: at ff, 1.32 V, 125 C 36u left the worst node 30 mV off, 38u
* 28 mV and 42u 53 mV (a dip), while at ss, 1.08 V, 125 C, where the follower sinks little, the
* nodes 100 ns on sat 21 mV off with 36u and 16 mV with 38u.
XNO1 run_r sleep_n vss vss sg13_lv_nmos w=200u l=0.13u as=68p ad=68p ps=400.7u pd=400.7u
XPO2 run_b_r sleep_p vdd vdd sg13_lv_pmos w=400u l=0.13u as=136p ad=136p ps=800.7u pd=800.7u
XRN run run_r vss rppd w=10u l=38u b=0
XRP run_b run_b_r vss rppd w=10u l=3.0u b=0

* hold = not (en and en_d), so hold opens after run on wake
XNH1 hold_x en_a hold_m vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNH2 hold_m en_d vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPH1 hold_x en_a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPH2 hold_x en_d vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNI9 hold_p hold_x vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPI9 hold_p hold_x vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNI10 hold_q hold_x vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPI10 hold_q hold_x vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNI11 hold_r hold_q vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPI11 hold_r hold_q vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNO3 hold_b hold_r vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPO3 hold_b hold_r vdd vdd sg13_hv_pmos w=12u l=0.4u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XNO4 hold hold_p vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPO4 hold hold_p vdd vdd sg13_hv_pmos w=12u l=0.4u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* trim buffers
XNT0a trim0_b trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPT0a trim0_b trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNT0b t0_p trim0_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPT0b t0_p trim0_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNT0c t0_b t0_p vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPT0c t0_b t0_p vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNT0d t0 t0_b vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPT0d t0 t0_b vdd vdd sg13_hv_pmos w=6u l=0.4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XNT1a trim1_b trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPT1a trim1_b trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNT1b t1_p trim1_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPT1b t1_p trim1_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNT1c t1_b t1_p vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPT1c t1_b t1_p vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNT1d t1 t1_b vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPT1d t1 t1_b vdd vdd sg13_hv_pmos w=6u l=0.4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XNT2a trim2_b trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPT2a trim2_b trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNT2b t2_p trim2_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPT2b t2_p trim2_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNT2c t2_b t2_p vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPT2c t2_b t2_p vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNT2d t2 t2_b vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPT2d t2 t2_b vdd vdd sg13_hv_pmos w=6u l=0.4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XNT3a trim3_b trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPT3a trim3_b trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNT3b t3_p trim3_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPT3b t3_p trim3_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNT3c t3_b t3_p vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPT3c t3_b t3_p vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNT3d t3 t3_b vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPT3d t3 t3_b vdd vdd sg13_hv_pmos w=6u l=0.4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
.ends drivers
