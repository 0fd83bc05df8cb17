Lavix settling after input steps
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
.include tests/cases/settle_stimulus.inc

* awake throughout
Vpdin pdin 0 0
Xpdbuf pd pdin vddd 0 sg13g2_buf_1

* straight read
Vswapin swapin 0 0

* KLU, because the extracted blocks hold some 5500 wiring capacitors
* Steps of at most 1 ns put the settling time within 0.03 ns of steps of 0.2 ns,
* in under a third of the time.
.option method=gear reltol=1e-4 klu
.tran 0.1n {settle_stop} 0 1n

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) i(Vdd)
run
let idd = -i(Vdd)
wrdata settle.dat v(outp) v(outn) idd
.endc
.end
