* wake_ctrl in d_cosim between the bench pins and the filter
* The bench pins tr0..tr3 and en drive the controller, which drives the filter's
* en and trim. The deck that includes this drives dvdd, clk through 200 ohm and rst_n.
* The controller runs in Icarus, because its cells as transistors take about 27 ms a time step
* against about 8 ms for the filter, and the powerdown bench with them did not finish within
* signoff's 30-minute limit on a run at typical. The powerdown bench measures their dvdd current
* in a run of their own.

* XSPICE cuts trtol from 7 to 1 for the whole circuit once a bridge is present, which halves the
* time step of the filter for no gain at the bridges' fixed edges. The filter keeps the trtol
* of the benches without the controller.
.option xtrtol=7

* pin wires
XWclk clk 0 cparasitic c=50f
XWrst rst_n 0 cparasitic c=20f
XWen en 0 cparasitic c=20f

Apins [tr3 tr2 tr1 tr0 en rst_n clk] [d_tr3 d_tr2 d_tr1 d_tr0 d_en d_rst d_clk] pin_bridge
.model pin_bridge adc_bridge in_low={dvdd/2} in_high={dvdd/2}
Actrl [d_tr3 d_tr2 d_tr1 d_tr0 d_en d_rst d_clk] [d_ready d_ft3 d_ft2 d_ft1 d_ft0 d_fe] wake_ctrl_model
.model wake_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/wake_ctrl_cosim.vvp"]

* The outputs switch in 20 ps behind 1.8 kohm, the output resistance of the kit's smallest
* flip-flop from its typical Liberty, so the edges at the drivers take about 0.1 ns.
Aout [d_ready d_ft3 d_ft2 d_ft1 d_ft0 d_fe] [ready_s ft3_s ft2_s ft1_s ft0_s fe_s] out_bridge
.model out_bridge dac_bridge out_low=0 out_high={dvdd} t_rise=20p t_fall=20p
Rready ready_s ready 1.8k
Rft3 ft3_s ft3 1.8k
Rft2 ft2_s ft2 1.8k
Rft1 ft1_s ft1 1.8k
Rft0 ft0_s ft0 1.8k
Rfe fe_s filter_en 1.8k

* estimated wire loads between the controller and the drivers, and on ready
XWRD ready 0 cparasitic c=20f
XWT3 ft3 0 cparasitic c=20f
XWT2 ft2 0 cparasitic c=20f
XWT1 ft1 0 cparasitic c=20f
XWT0 ft0 0 cparasitic c=20f
XWE filter_en 0 cparasitic c=20f
