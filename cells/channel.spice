* olepad channel

.subckt channel vdda vssa vddd vssd pad iref vthr vped vrefh vcm
+ clk rst_n enable ext_trigger
+ trim4 trim3 trim2 trim1 trim0 gain2 gain1 gain0
+ hit valid busy code7 code6 code5 code4 code3 code2 code1 code0

* The core comes first, so that a deck that drives channel_core alone draws each mismatch
* sample's devices as the channel does
xcore vdda vssa vddd vssd pad iref vthr vped vrefh vcm
+ trim4 trim3 trim2 trim1 trim0 gain2 gain1 gain0
+ rst_gated soft_a settle_a smpt_a cmp_clk_gated disc_en_a arm_a trk_a d7_a d6_a d5_a d4_a d3_a d2_a d1_a d0_a
+ hit decision out rst soft settle arm smpt trk hit_raw channel_core
xlogic vddd vssd clk rst_n enable ext_trigger hit decision
+ rst_gated soft_a settle_a smpt_a cmp_clk_gated disc_en_a arm_a trk_a d7_a d6_a d5_a d4_a d3_a d2_a d1_a d0_a
+ valid busy code7 code6 code5 code4 code3 code2 code1 code0 channel_logic

.ends channel

* Analog core, its switch drivers and the buffers of its two logic outputs
.subckt channel_core vdda vssa vddd vssd pad iref vthr vped vrefh vcm
+ trim4 trim3 trim2 trim1 trim0 gain2 gain1 gain0
+ rst_gated soft_a settle_a smpt_a cmp_clk_gated disc_en_a arm_a trk_a d7_a d6_a d5_a d4_a d3_a d2_a d1_a d0_a
+ hit decision out rst soft settle arm smpt trk hit_raw

xbias vdda vssa iref ib_csa ib_disc ib_trim bias
xcsa vdda vssa ib_csa pad out rst soft gain0 gain1 gain2 settle csa
xdisc vdda vssa ib_disc disc_en arm out vthr tp tn hit_raw disc
xtrim vdda vssa ib_trim disc_en trim0 trim1 trim2 trim3 trim4 tp tn trim_dac
xdac vdda vssa out top vcm vrefh vped trk smpt d7 d6 d5 d4 d3 d2 d1 d0 sar_dac
xcmp vdda vssa vcm top cmp_clk decision_raw sar_comparator

* wire load estimates
cw_out out vssa 8f
cw_hit hit_raw vssa 2f

* buffers into the logic
xb_hit hit_raw vssd vssd vddd vddd hit sky130_fd_sc_hd__buf_2
xb_dec decision_raw vssd vssd vddd vddd decision sky130_fd_sc_hd__buf_2

* switch drivers
xd_rst rst_gated vssd vssd vddd vddd rst sky130_fd_sc_hd__buf_4
xd_soft soft_a vssd vssd vddd vddd soft sky130_fd_sc_hd__buf_2
xd_settle settle_a vssd vssd vddd vddd settle sky130_fd_sc_hd__buf_2
xd_smpt smpt_a vssd vssd vddd vddd smpt sky130_fd_sc_hd__buf_4
xd_cmp cmp_clk_gated vssd vssd vddd vddd cmp_clk sky130_fd_sc_hd__clkbuf_4
xd_en disc_en_a vssd vssd vddd vddd disc_en sky130_fd_sc_hd__buf_2
xd_arm arm_a vssd vssd vddd vddd arm sky130_fd_sc_hd__buf_2

* bottom plates leave a delay cell after the top plate opens
xd_trkdly trk_a vssd vssd vddd vddd trk_late sky130_fd_sc_hd__dlygate4sd3_1
xd_trk trk_late vssd vssd vddd vddd trk sky130_fd_sc_hd__buf_4

xd_d7 d7_a vssd vssd vddd vddd d7 sky130_fd_sc_hd__buf_2
xd_d6 d6_a vssd vssd vddd vddd d6 sky130_fd_sc_hd__buf_2
xd_d5 d5_a vssd vssd vddd vddd d5 sky130_fd_sc_hd__buf_2
xd_d4 d4_a vssd vssd vddd vddd d4 sky130_fd_sc_hd__buf_2
xd_d3 d3_a vssd vssd vddd vddd d3 sky130_fd_sc_hd__buf_2
xd_d2 d2_a vssd vssd vddd vddd d2 sky130_fd_sc_hd__buf_2
xd_d1 d1_a vssd vssd vddd vddd d1 sky130_fd_sc_hd__buf_2
xd_d0 d0_a vssd vssd vddd vddd d0 sky130_fd_sc_hd__buf_2

.ends channel_core

* Control logic with its bridges, clock gates and pad buffers
.subckt channel_logic vddd vssd clk rst_n enable ext_trigger hit decision
+ rst_gated soft_a settle_a smpt_a cmp_clk_gated disc_en_a arm_a trk_a d7_a d6_a d5_a d4_a d3_a d2_a d1_a d0_a
+ valid busy code7 code6 code5 code4 code3 code2 code1 code0

* input buffers
xb_clk clk vssd vssd vddd vddd clk_b sky130_fd_sc_hd__clkbuf_2
xb_rstn rst_n vssd vssd vddd vddd rst_n_b sky130_fd_sc_hd__buf_2
xb_en enable vssd vssd vddd vddd enable_b sky130_fd_sc_hd__buf_2
xb_ext ext_trigger vssd vssd vddd vddd ext_b sky130_fd_sc_hd__buf_2

* bridges into the logic
ain [clk_b rst_n_b enable_b ext_b hit decision] [clk_d rst_n_d enable_d ext_d hit_d decision_d] to_logic
.model to_logic adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p

* conversion control
acontrol [clk_d rst_n_d enable_d ext_d hit_d decision_d]
+ [settle_d wide_gate_d soft_d trk_d smpt_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d cmp_gate_d disc_en_d arm_d
+ valid_d busy_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d] control
.model control d_cosim simulation="$ROOT/build/rtl/channel_cosim.so"

* bridges out of the logic
aout [settle_d wide_gate_d soft_d trk_d smpt_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d cmp_gate_d disc_en_d arm_d
+ valid_d busy_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [settle_a wide_gate_a soft_a trk_a smpt_a d7_a d6_a d5_a d4_a d3_a d2_a d1_a d0_a cmp_gate_a disc_en_a arm_a
+ valid_a busy_a code7_a code6_a code5_a code4_a code3_a code2_a code1_a code0_a] from_logic
.model from_logic dac_bridge out_low=0 out_high={vddd} out_undef=0
+ input_load=1f t_rise=200p t_fall=200p

* clock gates: the wide step is the high half of clk, the comparator clock the low half
xg_clkinv clk_b vssd vssd vddd vddd clk_inv sky130_fd_sc_hd__clkinv_2
xg_wide clk_b wide_gate_a vssd vssd vddd vddd rst_gated sky130_fd_sc_hd__dlclkp_1
xg_cmp clk_inv cmp_gate_a vssd vssd vddd vddd cmp_clk_gated sky130_fd_sc_hd__dlclkp_1

* output buffers
xo_valid valid_a vssd vssd vddd vddd valid sky130_fd_sc_hd__buf_2
xo_busy busy_a vssd vssd vddd vddd busy sky130_fd_sc_hd__buf_2
xo_c7 code7_a vssd vssd vddd vddd code7 sky130_fd_sc_hd__buf_2
xo_c6 code6_a vssd vssd vddd vddd code6 sky130_fd_sc_hd__buf_2
xo_c5 code5_a vssd vssd vddd vddd code5 sky130_fd_sc_hd__buf_2
xo_c4 code4_a vssd vssd vddd vddd code4 sky130_fd_sc_hd__buf_2
xo_c3 code3_a vssd vssd vddd vddd code3 sky130_fd_sc_hd__buf_2
xo_c2 code2_a vssd vssd vddd vddd code2 sky130_fd_sc_hd__buf_2
xo_c1 code1_a vssd vssd vddd vddd code1 sky130_fd_sc_hd__buf_2
xo_c0 code0_a vssd vssd vddd vddd code0 sky130_fd_sc_hd__buf_2

.ends channel_logic
