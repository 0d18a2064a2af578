* wake_ctrl in d_cosim between the bench pins and the filter
* The bench pins tr0..tr3 and en drive the controller, which drives the filter's
* en and trim. The deck that includes this drives dvdd, clk through 200 ohm, rst_n and
* supply_good.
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
XWsg supply_good 0 cparasitic c=20f

Apins [supply_good tr3 tr2 tr1 tr0 en rst_n clk] [d_sg d_tr3 d_tr2 d_tr1 d_tr0 d_en d_rst d_clk] pin_bridge
.model pin_bridge adc_bridge in_low={dvdd/2} in_high={dvdd/2}
Actrl [d_sg d_tr3 d_tr2 d_tr1 d_tr0 d_en d_rst d_clk] [d_ready d_ft3 d_ft2 d_ft1 d_ft0 d_fe] wake_ctrl_model
.model wake_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/wake_ctrl_cosim.vvp"]

* Each output leaves through a kit buffer on dvdd, so its level follows dvdd while the supply
* ramps. The bridge only decides the buffer's input, which it drives with 20 ps edges.
Aout [d_ready d_ft3 d_ft2 d_ft1 d_ft0 d_fe] [ready_d ft3_d ft2_d ft1_d ft0_d fe_d] out_bridge
.model out_bridge dac_bridge out_low=0 out_high={dvdd} t_rise=20p t_fall=20p
XBready ready ready_d dvdd 0 sg13g2_buf_1
XBft3 ft3 ft3_d dvdd 0 sg13g2_buf_1
XBft2 ft2 ft2_d dvdd 0 sg13g2_buf_1
XBft1 ft1 ft1_d dvdd 0 sg13g2_buf_1
XBft0 ft0 ft0_d dvdd 0 sg13g2_buf_1
XBfe filter_en fe_d dvdd 0 sg13g2_buf_1

* estimated wire loads between the controller and the drivers, and on ready
XWRD ready 0 cparasitic c=20f
XWT3 ft3 0 cparasitic c=20f
XWT2 ft2 0 cparasitic c=20f
XWT1 ft1 0 cparasitic c=20f
XWT0 ft0 0 cparasitic c=20f
XWE filter_en 0 cparasitic c=20f
