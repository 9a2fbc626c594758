.subckt furca_modulator vdd vss clk iin iref vref en rst1 rst2 cal force t0 t1 t2 t3 bit dec

* logic interface
* Every control line from the logic enters through a kit buffer, so the analog sees real edges and
* the logic sees a real load.
xbuf_en en vss vss vdd vdd en_a sky130_fd_sc_hd__buf_2
xbuf_rst1 rst1 vss vss vdd vdd rst1_a sky130_fd_sc_hd__buf_2
xbuf_rst2 rst2 vss vss vdd vdd rst2_a sky130_fd_sc_hd__buf_2
xbuf_cal cal vss vss vdd vdd cal_a sky130_fd_sc_hd__buf_2
xbuf_force force vss vss vdd vdd force_a sky130_fd_sc_hd__buf_2
xbuf_t0 t0 vss vss vdd vdd t0_a sky130_fd_sc_hd__buf_2
xbuf_t1 t1 vss vss vdd vdd t1_a sky130_fd_sc_hd__buf_2
xbuf_t2 t2 vss vss vdd vdd t2_a sky130_fd_sc_hd__buf_2
xbuf_t3 t3 vss vss vdd vdd t3_a sky130_fd_sc_hd__buf_2

* clock gate
* The clock stops low at the input while en is low, so the clock path and the core draw no switching
* current in power-down. en rises just after a rising edge, so the first gated pulse is only a few
* nanoseconds short, inside the bias phase.
xgate_clk clk en vss vss vdd vdd clk_a sky130_fd_sc_hd__and2_4

* bias and references
xbias vdd vss en_a ib1 ib2 ib3 ib4 furca_bias
xdivider vdd vss vref vcm vcal en_a furca_refdiv

* The DAC dumps, the resonator's shunt and the comparator's reference return to a buffered copy of
* vcm, so that no signal current reaches the divider tap.
xfollower vdd vss vcm vcmb vcmb ib4 en_a furca_ota

* loop filter
xint1 vdd vss vcm iin sum1 y1 y1 sum2 ib1 en_a rst1_a cal_a t0_a t1_a t2_a t3_a furca_int1
xint2 vdd vss vcm y1 sum2 y2 y2 cmp ib2 en_a rst2_a t0_a t1_a t2_a t3_a furca_int2
xresonator vdd vss vcm vcmb y2 sum1 inverted inverted ib3 en_a furca_resonator

* quantizer and feedback
xquantizer vdd vss clk_a en_a cal_a force_a cmp vcmb y1 vcal bit dec s1 s1b s2 s2b s3 s3b furca_quantizer
xdac vdd vss iref en_a s1 s1b s2 s2b s3 s3b sum1 sum2 cmp vcmb furca_dac

* wire loads
cw_sum1 sum1 vss 30f
cw_y1 y1 vss 40f
cw_sum2 sum2 vss 25f
cw_y2 y2 vss 40f
cw_cmp cmp vss 15f
cw_vcm vcm vss 40f
cw_vcmb vcmb vss 60f
cw_vcal vcal vss 20f
cw_clk clk_a vss 50f
cw_s1 s1 vss 10f
cw_s1b s1b vss 10f
cw_s2 s2 vss 10f
cw_s2b s2b vss 10f
cw_s3 s3 vss 10f
cw_s3b s3b vss 10f

.ends furca_modulator
