* The cells of bench wake
* furca_core
.subckt furca_core vdd vss
.ends
