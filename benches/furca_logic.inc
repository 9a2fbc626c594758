.subckt furca_logic_cosim vdd vss clk enable dec en rst1 rst2 cal force t0 t1 t2 t3 valid strobe
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12

* threshold at half supply
ain [%vd(clk vss) %vd(enable vss) %vd(dec vss)] [clk_d enable_d dec_d] threshold
.model threshold adc_bridge in_low={vdd/2} in_high={vdd/2}

* The input vector is {clk, enable, dec} and the output vector is
* {en, rst1, rst2, cal, force, trim[3:0], valid, data_strobe, data[12:0]}.
* d_cosim takes both vectors from the top bit down.
alogic [clk_d enable_d dec_d]
+ [en_d rst1_d rst2_d cal_d force_d t3_d t2_d t1_d t0_d valid_d strobe_d
+ d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] furca_logic_image
.model furca_logic_image d_cosim simulation="ivlng" sim_args=["$ROOT/build/furca_logic"]

* rail levels
aout [en_d rst1_d rst2_d cal_d force_d t0_d t1_d t2_d t3_d valid_d strobe_d
+ d0_d d1_d d2_d d3_d d4_d d5_d d6_d d7_d d8_d d9_d d10_d d11_d d12_d]
+ [en rst1 rst2 cal force t0 t1 t2 t3 valid strobe
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12] rail
.model rail dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p
.ends
