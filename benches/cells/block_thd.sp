baffle-wake blocks alone at their swing in the filter: distortion at 30 MHz
* Swings are the differential Vpp at each block's input in the whole filter with 200 mVpp at the
* output, typical, code 7 (thd bench, node swings). Transconductors drive outputs held at vcm, so
* the figure is that of their short-circuit current. The post step reads ten periods of each record.
.param f=30meg

Vdd vdd 0 {vdd}
Bref 0 iref i=20u*(temper+273.15)/300.15
XBI iref vbn vbn_cm vbn_buf 0 bias
Vrun run 0 {vdd}
Vrunb run_b 0 0
Vhold hold 0 0
Vholdb hold_b 0 {vdd}
Vcm vcm 0 {0.648*vdd}
Vfbh vcmfb_hold 0 {0.45*vdd}
* code 7
Vt0 t0 0 {vdd}
Vt1 t1 0 {vdd}
Vt2 t2 0 {vdd}
Vt3 t3 0 0

* transconductors, one for each use in the filter
* A bench-only servo sets the load gates for zero common-mode output current at the operating
* point, and the 10 ms RC behind it holds them through the transient.
* gi1: gm_in, 190 mVpp
Vip_gi1 ip_gi1 vcm sin(0 0.0475 {f})
Vin_gi1 in_gi1 vcm sin(0 -0.0475 {f})
Vop_gi1 op_gi1 vcm 0
Von_gi1 on_gi1 vcm 0
Bcm_gi1 gs_gi1 0 v=max(0, min({vdd}, 0.45*{vdd} + 1e5*(i(Vop_gi1) + i(Von_gi1))))
Rcm_gi1 gs_gi1 g_gi1 1meg
Ccm_gi1 g_gi1 0 10n
Xgi1 ip_gi1 in_gi1 op_gi1 on_gi1 g_gi1 vbn run run_b vdd 0 gm_in
* gd1: gm_damp1, 220 mVpp
Vip_gd1 ip_gd1 vcm sin(0 0.055 {f})
Vin_gd1 in_gd1 vcm sin(0 -0.055 {f})
Vop_gd1 op_gd1 vcm 0
Von_gd1 on_gd1 vcm 0
Bcm_gd1 gs_gd1 0 v=max(0, min({vdd}, 0.45*{vdd} + 1e5*(i(Vop_gd1) + i(Von_gd1))))
Rcm_gd1 gs_gd1 g_gd1 1meg
Ccm_gd1 g_gd1 0 10n
Xgd1 ip_gd1 in_gd1 op_gd1 on_gd1 g_gd1 vbn run run_b vdd 0 gm_damp1
* gb1: gm_cell, 292 mVpp
Vip_gb1 ip_gb1 vcm sin(0 0.073 {f})
Vin_gb1 in_gb1 vcm sin(0 -0.073 {f})
Vop_gb1 op_gb1 vcm 0
Von_gb1 on_gb1 vcm 0
Bcm_gb1 gs_gb1 0 v=max(0, min({vdd}, 0.45*{vdd} + 1e5*(i(Vop_gb1) + i(Von_gb1))))
Rcm_gb1 gs_gb1 g_gb1 1meg
Ccm_gb1 g_gb1 0 10n
Xgb1 ip_gb1 in_gb1 op_gb1 on_gb1 g_gb1 vbn run run_b vdd 0 gm_cell
* gf1: gm_cell, 220 mVpp
Vip_gf1 ip_gf1 vcm sin(0 0.055 {f})
Vin_gf1 in_gf1 vcm sin(0 -0.055 {f})
Vop_gf1 op_gf1 vcm 0
Von_gf1 on_gf1 vcm 0
Bcm_gf1 gs_gf1 0 v=max(0, min({vdd}, 0.45*{vdd} + 1e5*(i(Vop_gf1) + i(Von_gf1))))
Rcm_gf1 gs_gf1 g_gf1 1meg
Ccm_gf1 g_gf1 0 10n
Xgf1 ip_gf1 in_gf1 op_gf1 on_gf1 g_gf1 vbn run run_b vdd 0 gm_cell
* gi2: gm_in, 220 mVpp
Vip_gi2 ip_gi2 vcm sin(0 0.055 {f})
Vin_gi2 in_gi2 vcm sin(0 -0.055 {f})
Vop_gi2 op_gi2 vcm 0
Von_gi2 on_gi2 vcm 0
Bcm_gi2 gs_gi2 0 v=max(0, min({vdd}, 0.45*{vdd} + 1e5*(i(Vop_gi2) + i(Von_gi2))))
Rcm_gi2 gs_gi2 g_gi2 1meg
Ccm_gi2 g_gi2 0 10n
Xgi2 ip_gi2 in_gi2 op_gi2 on_gi2 g_gi2 vbn run run_b vdd 0 gm_in
* gd2: gm_damp2, 235 mVpp
Vip_gd2 ip_gd2 vcm sin(0 0.05875 {f})
Vin_gd2 in_gd2 vcm sin(0 -0.05875 {f})
Vop_gd2 op_gd2 vcm 0
Von_gd2 on_gd2 vcm 0
Bcm_gd2 gs_gd2 0 v=max(0, min({vdd}, 0.45*{vdd} + 1e5*(i(Vop_gd2) + i(Von_gd2))))
Rcm_gd2 gs_gd2 g_gd2 1meg
Ccm_gd2 g_gd2 0 10n
Xgd2 ip_gd2 in_gd2 op_gd2 on_gd2 g_gd2 vbn run run_b vdd 0 gm_damp2
* gb2: gm_cell, 282 mVpp
Vip_gb2 ip_gb2 vcm sin(0 0.0705 {f})
Vin_gb2 in_gb2 vcm sin(0 -0.0705 {f})
Vop_gb2 op_gb2 vcm 0
Von_gb2 on_gb2 vcm 0
Bcm_gb2 gs_gb2 0 v=max(0, min({vdd}, 0.45*{vdd} + 1e5*(i(Vop_gb2) + i(Von_gb2))))
Rcm_gb2 gs_gb2 g_gb2 1meg
Ccm_gb2 g_gb2 0 10n
Xgb2 ip_gb2 in_gb2 op_gb2 on_gb2 g_gb2 vbn run run_b vdd 0 gm_cell
* gf2: gm_half, 235 mVpp
Vip_gf2 ip_gf2 vcm sin(0 0.05875 {f})
Vin_gf2 in_gf2 vcm sin(0 -0.05875 {f})
Vop_gf2 op_gf2 vcm 0
Von_gf2 on_gf2 vcm 0
Bcm_gf2 gs_gf2 0 v=max(0, min({vdd}, 0.45*{vdd} + 1e5*(i(Vop_gf2) + i(Von_gf2))))
Rcm_gf2 gs_gf2 g_gf2 1meg
Ccm_gf2 g_gf2 0 10n
Xgf2 ip_gf2 in_gf2 op_gf2 on_gf2 g_gf2 vbn run run_b vdd 0 gm_half

* buffer from the second biquad's output into the 2 pF loads
Vbp bp vcm sin(0 0.05875 {f})
Vbn bn vcm sin(0 -0.05875 {f})
XBU bp bn bop bon vbn_buf run_b vdd 0 buffer
Clp bop 0 2p
Cln bon 0 2p

* capacitor banks at code 7 and CMFB sense, each on its node's swing
Vkp_b1n1 kp_b1n1 vcm sin(0 0.055 {f})
Vkn_b1n1 kn_b1n1 vcm sin(0 -0.055 {f})
Xb1n1_k kp_b1n1 kn_b1n1 t0 t1 t2 t3 hold hold_b vcm vdd 0 capbank_b1n1
Vsp_b1n1 sp_b1n1 vcm sin(0 0.055 {f})
Vsn_b1n1 sn_b1n1 vcm sin(0 -0.055 {f})
Xb1n1_c sp_b1n1 sn_b1n1 vcm fb_b1n1 vcmfb_hold vbn_cm run run_b hold hold_b vdd 0 cmfb_node1
Vkp_b1n2 kp_b1n2 vcm sin(0 0.073 {f})
Vkn_b1n2 kn_b1n2 vcm sin(0 -0.073 {f})
Xb1n2_k kp_b1n2 kn_b1n2 t0 t1 t2 t3 hold hold_b vcm vdd 0 capbank_b1n2
Vsp_b1n2 sp_b1n2 vcm sin(0 0.073 {f})
Vsn_b1n2 sn_b1n2 vcm sin(0 -0.073 {f})
Xb1n2_c sp_b1n2 sn_b1n2 vcm fb_b1n2 vcmfb_hold vbn_cm run run_b hold hold_b vdd 0 cmfb_node2
Vkp_b2n1 kp_b2n1 vcm sin(0 0.05875 {f})
Vkn_b2n1 kn_b2n1 vcm sin(0 -0.05875 {f})
Xb2n1_k kp_b2n1 kn_b2n1 t0 t1 t2 t3 hold hold_b vcm vdd 0 capbank_b2n1
Vsp_b2n1 sp_b2n1 vcm sin(0 0.05875 {f})
Vsn_b2n1 sn_b2n1 vcm sin(0 -0.05875 {f})
Xb2n1_c sp_b2n1 sn_b2n1 vcm fb_b2n1 vcmfb_hold vbn_cm run run_b hold hold_b vdd 0 cmfb_node1
Vkp_b2n2 kp_b2n2 vcm sin(0 0.0705 {f})
Vkn_b2n2 kn_b2n2 vcm sin(0 -0.0705 {f})
Xb2n2_k kp_b2n2 kn_b2n2 t0 t1 t2 t3 hold hold_b vcm vdd 0 capbank_b2n2
Vsp_b2n2 sp_b2n2 vcm sin(0 0.0705 {f})
Vsn_b2n2 sn_b2n2 vcm sin(0 -0.0705 {f})
Xb2n2_c sp_b2n2 sn_b2n2 vcm fb_b2n2 vcmfb_hold vbn_cm run run_b hold hold_b vdd 0 cmfb_node2

.control
tran 0.05n 440n 100n 0.05n
let gi1 = i(vop_gi1) - i(von_gi1)
let gd1 = i(vop_gd1) - i(von_gd1)
let gb1 = i(vop_gb1) - i(von_gb1)
let gf1 = i(vop_gf1) - i(von_gf1)
let gi2 = i(vop_gi2) - i(von_gi2)
let gd2 = i(vop_gd2) - i(von_gd2)
let gb2 = i(vop_gb2) - i(von_gb2)
let gf2 = i(vop_gf2) - i(von_gf2)
let buffer = v(bop) - v(bon)
let bank_b1n1 = i(vkp_b1n1) - i(vkn_b1n1)
let sense_b1n1 = i(vsp_b1n1) - i(vsn_b1n1)
let cmfb_b1n1 = v(fb_b1n1)
let bank_b1n2 = i(vkp_b1n2) - i(vkn_b1n2)
let sense_b1n2 = i(vsp_b1n2) - i(vsn_b1n2)
let cmfb_b1n2 = v(fb_b1n2)
let bank_b2n1 = i(vkp_b2n1) - i(vkn_b2n1)
let sense_b2n1 = i(vsp_b2n1) - i(vsn_b2n1)
let cmfb_b2n1 = v(fb_b2n1)
let bank_b2n2 = i(vkp_b2n2) - i(vkn_b2n2)
let sense_b2n2 = i(vsp_b2n2) - i(vsn_b2n2)
let cmfb_b2n2 = v(fb_b2n2)
set wr_vecnames
set wr_singlescale
wrdata blocks.txt gi1 gd1 gb1 gf1 gi2 gd2 gb2 gf2 buffer bank_b1n1 sense_b1n1 cmfb_b1n1 bank_b1n2 sense_b1n2 cmfb_b1n2 bank_b2n1 sense_b2n1 cmfb_b2n1 bank_b2n2 sense_b2n2 cmfb_b2n2
.endc
.end
