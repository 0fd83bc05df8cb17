* The cells of bench stab
* synapse_array, extracted by Magic
.subckt synapse_array vdd vss
R0 vdd vss 1k
.ends
* bias_gen
.subckt bias_gen vdd vss
R0 vdd vss 1k
.ends
