.subckt furca_core vdd vss inp inn comp_clk_b gclk gclk_b cal force bit dec s1 s1b s2 s2b s3 s3b

* mode inverters
xcal_inv_p calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcal_inv_n calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xforce_inv_p force_b force vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xforce_inv_n force_b force vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* strongarm
* wide tail for a short decision at 100 mV
xsa_tail tail comp_clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt pair for headroom at the slow corner, 0.5 um for offset
xsa_inp drain_p inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xsa_inn drain_n inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
* Lvt cross-coupled pfets, because at ss, 1.62 V and -20 C the regular ones sat below threshold
* at balance (Vsg 0.93 V against 1.01 V) and the latch regenerated with a 1.8 ns time constant.
xsa_cross_pp out_p out_n drain_p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsa_cross_pn out_n out_p drain_n vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsa_cross_np out_p out_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa_cross_nn out_n out_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa_reset_op out_p comp_clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsa_reset_on out_n comp_clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsa_reset_dp drain_p comp_clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsa_reset_dn drain_n comp_clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Hold the tail at vss in reset. Left floating it was pushed below -2 V by the drains' reset and
* started each decision from another level, which kicked the gates by tens of mV.
xsa_reset_tail tail comp_clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sr latch
* high threshold, so these inverters stay still while the strongarm is near balance
* set_b and reset_b drive the bottom of each nand stack, so their load does not depend on the
* stored decision. On top, the stack node followed the latch state and gave 30 uV of hysteresis.
xset_inv_p set_b out_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xset_inv_n set_b out_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xreset_inv_p reset_b out_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_inv_n reset_b out_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsr_nand_q_pa decision set_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr_nand_q_pb decision decision_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr_nand_q_na decision decision_b sr_nand_q_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr_nand_q_nb sr_nand_q_stack set_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr_nand_qb_pa decision_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr_nand_qb_pb decision_b decision vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr_nand_qb_na decision_b decision sr_nand_qb_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr_nand_qb_nb sr_nand_qb_stack reset_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sr latch buffers
xdecision_inv_p result_b decision vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdecision_inv_n result_b decision vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdecision_b_inv_p result decision_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdecision_b_inv_n result decision_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* calibration mux
xcal_mux_dec_n dac_d calb result vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcal_mux_dec_p dac_d cal result vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcal_mux_force_n dac_d cal force vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcal_mux_force_p dac_d calb force vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcal_mux_dec_b_n dac_db calb result_b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcal_mux_dec_b_p dac_db cal result_b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcal_mux_force_b_n dac_db cal force_b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcal_mux_force_b_p dac_db calb force_b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dac retiming latch
* true and complement latches open on the same edge, so bit_on and bit_off switch together
xdac_latch_pass_n dac_store gclk_b dac_d vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac_latch_pass_p dac_store gclk dac_d vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_latch_inv_p bit_off dac_store vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_latch_inv_n bit_off dac_store vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac_latch_fb_pa dac_latch_fb_up bit_off vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_latch_fb_pb dac_store gclk_b dac_latch_fb_up vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_latch_fb_na dac_store gclk dac_latch_fb_down vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac_latch_fb_nb dac_latch_fb_down bit_off vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac_latch_b_pass_n dac_store_b gclk_b dac_db vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac_latch_b_pass_p dac_store_b gclk dac_db vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_latch_b_inv_p bit_on dac_store_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_latch_b_inv_n bit_on dac_store_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac_latch_b_fb_pa dac_latch_b_fb_up bit_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_latch_b_fb_pb dac_store_b gclk_b dac_latch_b_fb_up vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_latch_b_fb_na dac_store_b gclk dac_latch_b_fb_down vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac_latch_b_fb_nb dac_latch_b_fb_down bit_on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit output
* bit_balance loads bit_off as bit_inv loads bit_on
xbit_inv_p bit_b bit_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit_inv_n bit_b bit_on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbit_buf_p bit bit_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbit_buf_n bit bit_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit_balance_p bit_balance_out bit_off vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit_balance_n bit_balance_out bit_off vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* logic retiming latch
* balance_latch loads result_b as the logic latch loads result, because a few femtofarads of
* imbalance there move the comparator threshold by more than 10 uV
xlogic_latch_pass_n logic_store gclk_b result vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlogic_latch_pass_p logic_store gclk result vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlogic_latch_inv_p logic_hold logic_store vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlogic_latch_inv_n logic_hold logic_store vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlogic_latch_fb_pa logic_latch_fb_up logic_hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlogic_latch_fb_pb logic_store gclk_b logic_latch_fb_up vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlogic_latch_fb_na logic_store gclk logic_latch_fb_down vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlogic_latch_fb_nb logic_latch_fb_down logic_hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdec_buf_p dec logic_hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdec_buf_n dec logic_hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbalance_latch_pass_n balance_store gclk_b result_b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbalance_latch_pass_p balance_store gclk result_b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbalance_latch_inv_p balance_hold balance_store vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbalance_latch_inv_n balance_hold balance_store vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbalance_latch_fb_pa balance_latch_fb_up balance_hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbalance_latch_fb_pb balance_store gclk_b balance_latch_fb_up vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbalance_latch_fb_na balance_store gclk balance_latch_fb_down vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbalance_latch_fb_nb balance_latch_fb_down balance_hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* main dac driver
* cross-coupled nor gates let a falling gate lead the rising one, so both switches never turn off at once
xs1_nor_pa s1_nor_stack bit_on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1_nor_pb s1 s1b s1_nor_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1_nor_na s1 bit_on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1_nor_nb s1 s1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1b_nor_pa s1b_nor_stack bit_off vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1b_nor_pb s1b s1 s1b_nor_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1b_nor_na s1b bit_off vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1b_nor_nb s1b s1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* dac2 driver
xdac2_on_nor_pa dac2_on_nor_stack bit_on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdac2_on_nor_pb dac2_on cal dac2_on_nor_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdac2_on_nor_na dac2_on bit_on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac2_on_nor_nb dac2_on cal vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac2_off_nand_pa dac2_off bit_off vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac2_off_nand_pb dac2_off calb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac2_off_nand_na dac2_off bit_off dac2_off_nand_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac2_off_nand_nb dac2_off_nand_stack calb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2_nor_pa s2_nor_stack dac2_on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2_nor_pb s2 s2b s2_nor_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2_nor_na s2 dac2_on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2_nor_nb s2 s2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2b_nor_pa s2b_nor_stack dac2_off vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2b_nor_pb s2b s2 s2b_nor_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2b_nor_na s2b dac2_off vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2b_nor_nb s2b s2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* direct dac driver
xdac3_on_nor_pa dac3_on_nor_stack bit_off vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdac3_on_nor_pb dac3_on cal dac3_on_nor_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdac3_on_nor_na dac3_on bit_off vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac3_on_nor_nb dac3_on cal vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac3_off_nand_pa dac3_off bit_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac3_off_nand_pb dac3_off calb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac3_off_nand_na dac3_off bit_on dac3_off_nand_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac3_off_nand_nb dac3_off_nand_stack calb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3_nor_pa s3_nor_stack dac3_on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3_nor_pb s3 s3b s3_nor_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3_nor_na s3 dac3_on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs3_nor_nb s3 s3b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs3b_nor_pa s3b_nor_stack dac3_off vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3b_nor_pb s3b s3 s3b_nor_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3b_nor_na s3b dac3_off vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs3b_nor_nb s3b s3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
