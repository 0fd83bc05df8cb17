Lavix wake-up from power-down with the sequencer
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
.include tests/cases/wakeup_stimulus.inc

.include benches/sequencer.inc

* next stage holding the outputs low, then high, in power-down
Xholdp outp holdlow 0 0 sg13_lv_nmos w=2u l=0.13u
Xholdn outn holdlow 0 0 sg13_lv_nmos w=2u l=0.13u
Xhighp outp holdhighb vddd vddd sg13_lv_pmos w=4u l=0.13u
Xhighn outn holdhighb vddd vddd sg13_lv_pmos w=4u l=0.13u

* KLU, because the extracted blocks hold some 5500 wiring capacitors, and a
* 1 TOhm shunt on every node, because the PSP noise nodes can leave KLU with a
* singular matrix in the power-down operating point
* Settling times are read between time points, so the step is held to 1.5 ns,
* which keeps them within 0.9 ns of a run with steps of a few tenths of a
* nanosecond. Steps of 5 ns moved them by up to 5 ns.
.option method=gear klu rshunt=1e12
.tran 1n {wakeup_stop} 0 1.5n

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(pd) v(readyr) v(swap) v(xcolumn.sump) v(xcolumn.sumn) v(xcolumn.vcm)
run
wrdata wakeup.dat v(outp) v(outn) v(pd) v(readyr) v(swap) v(xcolumn.sump) v(xcolumn.sumn) v(xcolumn.vcm)
.endc
.end
