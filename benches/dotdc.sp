Lavix dot-product error over 16 vectors, one operating point each
.include spice/bias_gen.spice
.include spice/input_mirror.spice
.include spice/synapse.spice
.include spice/synapse_array.spice
.include spice/ota.spice
.include spice/readout.spice
.include spice/column.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/fixture.inc
.include benches/dc_sources.inc
.include tests/cases/dot_vectors.inc

* awake
Vpdin pdin 0 0
Xpdbuf pd pdin vddd 0 sg13g2_buf_1

* KLU, because the extracted array has some 3000 wiring capacitors, and a
* 1 TOhm shunt on every node, because the PSP noise nodes can leave KLU with a
* singular matrix in a mismatch sample
.option method=gear reltol=1e-4 klu rshunt=1e12

.control
echo "vector vout vbn" > dotdc.dat

* apply each vector and solve
let count = length(x1)
let index = 0
while index < count
  foreach k 1 2 3 4 5 6 7 8
    let xk = x$k
    let wk = w$k
    let ip = 10e-6 + 6e-6 * xk[index]
    let in = 10e-6 - 6e-6 * xk[index]
    let wp = 0.3 + 0.1 * wk[index]
    let wn = 0.3 - 0.1 * wk[index]
    alter @Iinp$k[dc] = $&ip
    alter @Iinn$k[dc] = $&in
    alter @Vwp$k[dc] = $&wp
    alter @Vwn$k[dc] = $&wn
  end
  op
  let vout = v(outp) - v(outn)
  let vbn = v(xcolumn.vbn)
  echo "$&index $&vout $&vbn" >> dotdc.dat
  let index = index + 1
end
.endc
.end
