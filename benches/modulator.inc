.include $ROOT/spice/furca_int1.spice
.include $ROOT/spice/furca_int2.spice
.include $ROOT/spice/furca_resonator.spice
.include $ROOT/spice/furca_quantizer.spice
.include $ROOT/spice/furca_modulator.spice

* supply and references
vsupply vdd 0 {vdd}
vreference vref_source 0 1.2
rreference vref_source vref 100
ireference 0 iref 1u
rreference_shunt iref 0 1g
creference iref 0 1p

* photodiode
cphoto iin 0 2p
rphoto iin 0 1g

* clock through its source impedance
rclock clock_source clk 50

xfurca vdd 0 clk iin iref vref en rst1 rst2 cal force t0 t1 t2 t3 bit dec furca_modulator
cbit bit 0 20f
