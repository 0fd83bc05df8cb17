Lavix sixteen bursts through power-down with the sequencer
.include spice/bias_gen.spice
.include spice/input_mirror.spice
.include spice/weight_swap.spice
.include spice/synapse.spice
.include spice/synapse_array.spice
.include spice/ota.spice
.include spice/readout.spice
.include spice/column.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/fixture.inc
.include tests/cases/burst_stimulus.inc

.include benches/sequencer.inc

* single reads
Vmode mode 0 0

* KLU, because the extracted blocks hold some 5500 wiring capacitors, and a
* 1 TOhm shunt on every node, because the PSP noise nodes can leave KLU with a
* singular matrix in the power-down operating point
* The outputs are read once settled, so a maximum step of 5 ns serves.
.option method=gear klu rshunt=1e12
.tran 1n {burst_stop} 0 5n

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(readyr)
run
wrdata burst.dat v(outp) v(outn) v(readyr)
.endc
.end
