Lavix wake-up after a long power-down over mismatch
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
.include tests/cases/wakeup_mismatch_stimulus.inc

.include benches/sequencer.inc

* single read
Vmode mode 0 0

* KLU, because the extracted blocks hold some 5500 wiring capacitors, and a
* 1 TOhm shunt on every node, because the PSP noise nodes can leave KLU with a
* singular matrix in the power-down operating point
* Settling times are read between time points, so the step is held to 1.5 ns
* as in the wake-up bench.
.option method=gear klu rshunt=1e12
.tran 1n {wakeup_stop} 0 1.5n

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(pd) v(readyr) v(xcolumn.sump) v(xcolumn.sumn) v(xcolumn.vcm)
run
wrdata wakeup_mismatch.dat v(outp) v(outn) v(pd) v(readyr) v(xcolumn.sump) v(xcolumn.sumn) v(xcolumn.vcm)
.endc
.end
