.subckt furca_front vdd vss clk en cal cmp ref y1 vcal inp inn comp_clk_b gclk gclk_b

* mode inverter
xcal_inv_p calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcal_inv_n calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input mux
xmux_cmp_n inp calb cmp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmux_cmp_p inp cal cmp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmux_pre_p_n inp cal pre_p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmux_pre_p_p inp calb pre_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmux_ref_n inn calb ref vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmux_ref_p inn cal ref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmux_pre_n_n inn cal pre_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmux_pre_n_p inn calb pre_n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_inp inp vss 5f
cw_inn inn vss 5f

* calibration preamplifier
* Compared directly at 0.3 V, the strongarm's kick of several hundred millivolts met y1's OTA output
* and the decoupled vcal tap unequally and left 35 mV sigma of offset. This stage takes the kick on
* matched loads, gains about 10 and holds the strongarm's inputs near 0.6 V.
xpre_gate_y1_n pre_gate_y1 cal y1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpre_gate_y1_p pre_gate_y1 calb y1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_gate_vcal_n pre_gate_vcal cal vcal vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpre_gate_vcal_p pre_gate_vcal calb vcal vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the pair's gates rest at vss outside calibration, so y1 never carries their 1.4 pF
xpre_park_y1 pre_gate_y1 calb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpre_park_vcal pre_gate_vcal calb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* about 8 uA at tt from a 95 kOhm tail, on only in calibration
xpre_switch pre_supply calb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpre_tail pre_supply pre_tail vss sky130_fd_pr__res_high_po w=0.69 l=200
* 160 um2 a device for 1.2 mV sigma of pair offset, W/L = 40 for gm/Id near 15
xpre_y1 pre_n pre_gate_y1 pre_tail vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=16 ad=23.2 as=23.2 pd=160.58 ps=160.58
xpre_vcal pre_p pre_gate_vcal pre_tail vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=16 ad=23.2 as=23.2 pd=160.58 ps=160.58
* 150 kOhm loads, the output common mode follows their ratio to the tail resistor
xpre_load_n pre_n vss vss sky130_fd_pr__res_high_po w=0.69 l=315
xpre_load_p pre_p vss vss sky130_fd_pr__res_high_po w=0.69 l=315
cw_pre_gate_y1 pre_gate_y1 vss 10f
cw_pre_gate_vcal pre_gate_vcal vss 10f
cw_pre_n pre_n vss 10f
cw_pre_p pre_p vss 10f

* clock input
xclk_inv1_p clk_buf_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk_inv1_n clk_buf_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xclk_inv2_p clk_buf clk_buf_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk_inv2_n clk_buf clk_buf_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* clock gate
xen_latch_pass_n en_store clk_buf_b en vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xen_latch_pass_p en_store clk_buf en vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_latch_inv_p en_hold en_store vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_latch_inv_n en_hold en_store vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xen_latch_fb_pa en_latch_fb_up en_hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_latch_fb_pb en_store clk_buf_b en_latch_fb_up vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_latch_fb_na en_store clk_buf en_latch_fb_down vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xen_latch_fb_nb en_latch_fb_down en_hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xen_inv_p en_latched en_hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_inv_n en_latched en_hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgclk_nand_pa gclk_b clk_buf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgclk_nand_pb gclk_b en_latched vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgclk_nand_na gclk_b clk_buf gclk_nand_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgclk_nand_nb gclk_nand_stack en_latched vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgclk_inv_p gclk gclk_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgclk_inv_n gclk gclk_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_gclk gclk vss 10f
cw_gclk_b gclk_b vss 10f

* comparator clock
* Four inverters and a nand after gclk, so that the retiming latches close before the comparator
* starts. The longer second and the long third add delay, in which the kick of the closing latches
* decays on result and result_b, whose wiring couples to the strongarm's halves unequally, and the
* short fourth keeps the nand's edge sharp. The drawn core's hysteresis depends on this delay and not
* monotonically: with the second at L = 0.15 um it kept 6 uV at fast, and at L = 1 um 17 uV at slow.
xcomp_delay_inv1_p comp_delay1 gclk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcomp_delay_inv1_n comp_delay1 gclk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcomp_delay_inv2_p comp_delay2 comp_delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcomp_delay_inv2_n comp_delay2 comp_delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcomp_delay_inv3_p comp_delay3 comp_delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcomp_delay_inv3_n comp_delay3 comp_delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcomp_delay_inv4_p comp_delay4 comp_delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcomp_delay_inv4_n comp_delay4 comp_delay3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcomp_clk_nand_pa comp_clk_b comp_delay4 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcomp_clk_nand_pb comp_clk_b window_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcomp_clk_nand_na comp_clk_b comp_delay4 comp_clk_nand_stack vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcomp_clk_nand_nb comp_clk_nand_stack window_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* evaluation window
* the strongarm resets soon after its decision instead of at the falling edge, so its reset kick
* decays through the 100 kohm input source for 100 ns before the next decision
xwindow_drive_p window_start gclk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwindow_drive_n window_start gclk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 200 kohm and 100 fF end the evaluation 15 to 25 ns after the edge
xwindow_res window_start window_rc vss sky130_fd_pr__res_high_po w=0.35 l=215
xwindow_cap window_rc vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xwindow_inv1_p window_late window_rc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwindow_inv1_n window_late window_rc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xwindow_inv2_p window_b window_late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwindow_inv2_n window_b window_late vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
