* The cells of bench wake
* furca_core, extracted by Magic
.subckt furca_core vdd vss
.ends
