* cmfb_node2: common-mode feedback for the second node pair of a biquad (0.5 to 1 cell unit)
.subckt cmfb_node2 outp outn vcm vcmfb vcmfb_hold vbn run run_b hold hold_b vdd vss

* sense
XRP outp sense vss rhigh w=0.5u l=135u b=0  $ 400k typical, 300k at res_bcs
XRN outn sense vss rhigh w=0.5u l=135u b=0
XCP outp sense cap_cmim w=8u l=8u  $ 96f, kept small against the 1.8p nodes
XCN outn sense cap_cmim w=8u l=8u

* split-tail pair
* MS and MR, and their footers and tails, share one finger geometry, so the pair balances at equal Vgs.
* The pair runs at the cells' input density and the footers at the cells' footer density, so the
* reference tails sit at the Vds of the cells' tails. At 12.5 uA/um and twice the footer density they
* sat 45 mV lower, near triode at ss, 1.08 V, 125 C, and the master lost its range there.
XMS slow sense source_sense vss sg13_lv_nmos w=1.125u l=0.5u ng=1 as=0.3825p ad=0.3825p ps=2.93u pd=2.93u  $ one finger of MR, 9.4 uA
XMR vcmfb vcm source_ref vss sg13_lv_nmos w=2.25u l=0.5u ng=2 as=0.765p ad=0.4275p ps=5.86u pd=3.01u  $ 18.75 uA into the master
XRD source_sense source_ref vss rppd w=1u l=10u b=0  $ takes back the gm that the wider pair adds
XMFS source_sense run tail_sense vss sg13_hv_nmos w=11.25u l=0.45u ng=1 as=3.825p ad=3.825p ps=23.18u pd=23.18u
XMFR source_ref run tail_ref vss sg13_hv_nmos w=22.5u l=0.45u ng=2 as=7.65p ad=4.275p ps=46.36u pd=23.26u
XMTS tail_sense vbn vss vss sg13_lv_nmos w=3.75u l=1u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u  $ 9.4 uA, the finger of cmfb_node1
XMTR tail_ref vbn vss vss sg13_lv_nmos w=7.5u l=1u ng=2 as=2.55p ad=1.425p ps=16.36u pd=8.26u  $ 18.75 uA

* integrator
* The sense drain (slow) integrates on XCZ against a PMOS copy of its own tail current, which gives
* the loop its DC gain. The reference branch repeats MS and its footer to put XMTM at the Vds of XMTS.
XMRM mirror vcm source_mirror vss sg13_lv_nmos w=1.125u l=0.5u ng=1 as=0.3825p ad=0.3825p ps=2.93u pd=2.93u  $ replica of MS
XMFM source_mirror run tail_mirror vss sg13_hv_nmos w=11.25u l=0.45u ng=1 as=3.825p ad=3.825p ps=23.18u pd=23.18u
XMTM tail_mirror vbn vss vss sg13_lv_nmos w=3.75u l=1u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u  $ as XMTS
XMPD mirror mirror vdd vdd sg13_lv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ drain near vcmfb, l=1u for low Vds error
XMPZ slow mirror vdd vdd sg13_lv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XCZ slow vss cap_cmim w=36u l=36u  $ 1.9p, zero near 3 MHz with MZ

* master and trim device
* MM alone is 8% short of the tail current at the loads' density, so MZ sits inside its range at
* most corners.
XMM vcmfb vcmfb header vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ load master, one 10u finger at l=0.5u
XMZ vcmfb slow header vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ slow path
XMH header run_b vdd vdd sg13_hv_pmos w=20.6u l=0.4u ng=2 as=7.004p ad=3.914p ps=42.56u pd=21.36u  $ cells' header density

* holds
* slow is held at vcmfb so that MZ wakes near its operating current. Its switches are long, so that
* slow reaches vcmfb over some tens of ns, after the loads are cut. slow sits up to 50 mV from vcmfb,
* and shared onto the load gates in the few ns before the cut it kicked every held node by 10 to 15 mV.
XMHN vcmfb hold vcmfb_hold vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMHP vcmfb hold_b vcmfb_hold vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMZN slow hold vcmfb vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMZP slow hold_b vcmfb vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
