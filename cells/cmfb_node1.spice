* cmfb_node1: common-mode feedback for the first node pair of a biquad (3.3 to 4.3 cell units)
.subckt cmfb_node1 outp outn vcm vcmfb vcmfb_hold vbn run run_b hold hold_b vdd vss

* sense
XRP outp sense vss rhigh w=0.5u l=135u b=0  $ 400k typical, 300k at res_bcs
XRN outn sense vss rhigh w=0.5u l=135u b=0
XCP outp sense cap_cmim w=10u l=10u  $ 150f, about 4x the sense node's own capacitance
XCN outn sense cap_cmim w=10u l=10u

* split-tail pair
* MS and MR, and their footers and tails, share one finger geometry, so the pair balances at equal Vgs.
* The pair runs at the cells' input density and the footers at the cells' footer density, so the
* reference tails sit at the Vds of the cells' tails. At 12.5 uA/um and twice the footer density they
* sat 45 mV lower, near triode at ss, 1.08 V, 125 C, and the master lost its range there.
XMS slow sense source_sense vss sg13_lv_nmos w=2.25u l=0.5u ng=1 as=0.765p ad=0.765p ps=5.18u pd=5.18u  $ one finger of MR, 18.75 uA
XMR vcmfb vcm source_ref vss sg13_lv_nmos w=9u l=0.5u ng=4 as=2.385p ad=1.71p ps=15.62u pd=10.52u  $ 75 uA into the master
XRD source_sense source_ref vss rppd w=1u l=6u b=0  $ takes back the gm that the wider pair adds
XMFS source_sense run tail_sense vss sg13_hv_nmos w=22.5u l=0.45u ng=2 as=7.65p ad=4.275p ps=46.36u pd=23.26u
XMFR source_ref run tail_ref vss sg13_hv_nmos w=90u l=0.45u ng=8 as=20.475p ad=17.1p ps=116.14u pd=93.04u
XMTS tail_sense vbn vss vss sg13_lv_nmos w=7.5u l=1u ng=2 as=2.55p ad=1.425p ps=16.36u pd=8.26u  $ 18.75 uA
XMTR tail_ref vbn vss vss sg13_lv_nmos w=30u l=1u ng=8 as=6.825p ad=5.7p ps=41.14u pd=33.04u  $ 75 uA

* integrator
* The sense drain (slow) integrates on XCZ against a PMOS copy of its own tail current, which gives
* the loop its DC gain. The vbn mirrors at l=1u move by several percent per 0.1 V of Vds, so the
* reference branch repeats MS and its footer to put XMTM at the same Vds as XMTS.
XMRM mirror vcm source_mirror vss sg13_lv_nmos w=2.25u l=0.5u ng=1 as=0.765p ad=0.765p ps=5.18u pd=5.18u  $ replica of MS
XMFM source_mirror run tail_mirror vss sg13_hv_nmos w=22.5u l=0.45u ng=2 as=7.65p ad=4.275p ps=46.36u pd=23.26u
XMTM tail_mirror vbn vss vss sg13_lv_nmos w=7.5u l=1u ng=2 as=2.55p ad=1.425p ps=16.36u pd=8.26u  $ as XMTS
XMPD mirror mirror vdd vdd sg13_lv_pmos w=24u l=1u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u  $ drain near vcmfb, l=1u for low Vds error
XMPZ slow mirror vdd vdd sg13_lv_pmos w=24u l=1u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
XCZ slow vss cap_cmim w=54u l=54u  $ 4.4p, zero near 3 MHz with MZ

* master and trim device
* MM alone is 8% short of the tail current at the loads' density, so MZ sits inside its range at
* every corner and takes up the mismatch between loads, master and tails.
XMM vcmfb vcmfb header vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  $ load master, 10u fingers at l=0.5u
XMZ vcmfb slow header vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ slow path, small gm for a small XCZ
XMH header run_b vdd vdd sg13_hv_pmos w=82.5u l=0.4u ng=8 as=18.77p ad=15.68p ps=106.8u pd=85.54u  $ cells' header density

* holds
* slow is held at vcmfb so that MZ wakes near its operating current. Its switches are long, so that
* slow reaches vcmfb over some tens of ns, after the loads are cut. slow sits up to 50 mV from vcmfb,
* and shared onto the load gates in the few ns before the cut it kicked every held node by 10 to 15 mV.
XMHN vcmfb hold vcmfb_hold vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMHP vcmfb hold_b vcmfb_hold vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMZN slow hold vcmfb vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMZP slow hold_b vcmfb vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
