* The cells of bench coefficient
* furca_core, extracted by Magic
.subckt furca_core vdd vss
.ends
