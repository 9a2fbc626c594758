.subckt furca_quantizer vdd vss clk en cal force cmp ref y1 vcal bit dec s1 s1b s2 s2b s3 s3b

xfront vdd vss clk en cal cmp ref y1 vcal inp inn comp_clk_b gclk gclk_b furca_front
xcore vdd vss inp inn comp_clk_b gclk gclk_b cal force bit dec s1 s1b s2 s2b s3 s3b furca_core

.ends
