Lavix dot-product error over 16 vectors, one operating point each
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
.include benches/table_sources.inc
.include tests/cases/dc_table.inc

* awake
Vpdin pdin 0 0
Xpdbuf pd pdin vddd 0 sg13g2_buf_1

* straight read
Vswapin swapin 0 0

* KLU, because the extracted blocks hold some 5500 wiring capacitors, and a
* 1 TOhm shunt on every node, because the PSP noise nodes can leave KLU with a
* singular matrix
.option method=gear reltol=1e-4 klu rshunt=1e12

.control
set wr_singlescale
set wr_vecnames

* sweep the table through the dot vectors
* Eight steps a vector keep each solve close to the last one, which spares
* the operating point's gmin stepping at every vector. Four steps took half as
* many points but twice the Newton iterations.
let last = dot_first + dot_count - 1
dc vidx $&dot_first $&last 0.125
let idd = -i(Vdd)
wrdata dot.dat v(outp) v(outn) v(xcolumn.sump) v(xcolumn.sumn) v(xcolumn.vbn) idd
.endc
.end
