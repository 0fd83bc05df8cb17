* The cells of bench stab
* bias_gen
.subckt bias_gen vdd vss
R0 vdd vss 1k
.ends
