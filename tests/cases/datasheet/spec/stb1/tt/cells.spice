* The cells of bench stb1
* furca_ota
.subckt furca_ota vdd vss
.ends
