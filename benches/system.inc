.include $ROOT/benches/modulator.inc
.include $ROOT/benches/furca_logic.inc

renable enable_source enable 50

xlogic vdd 0 clk enable dec en rst1 rst2 cal force t0 t1 t2 t3 valid strobe
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 furca_logic_cosim
