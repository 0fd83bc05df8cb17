Lavix weight and input offset of each synapse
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
.include benches/dc_sources.inc

* awake
Vpdin pdin 0 0
Xpdbuf pd pdin vddd 0 sg13g2_buf_1

* straight read
Vswapin swapin 0 0

* KLU, because the extracted blocks hold some 5500 wiring capacitors, and a
* 1 TOhm shunt on every node, because the PSP noise nodes can leave KLU with a
* singular matrix in a mismatch sample
.option method=gear reltol=1e-4 klu rshunt=1e12

.control
echo "synapse x w vout vbn" > offsets.dat

* each synapse over x and w in -1, 0, 1, the others at zero
foreach k 1 2 3 4 5 6 7 8
  foreach x -1 0 1
    foreach w -1 0 1
      let ip = 10e-6 + 6e-6 * $x
      let in = 10e-6 - 6e-6 * $x
      let wp = 0.3 + 0.1 * $w
      let wn = 0.3 - 0.1 * $w
      alter @Iinp$k[dc] = $&ip
      alter @Iinn$k[dc] = $&in
      alter @Vwp$k[dc] = $&wp
      alter @Vwn$k[dc] = $&wn
      op
      let vout = v(outp) - v(outn)
      let vbn = v(xcolumn.vbn)
      echo "$k $x $w $&vout $&vbn" >> offsets.dat
    end
  end
  alter @Iinp$k[dc] = 10e-6
  alter @Iinn$k[dc] = 10e-6
  alter @Vwp$k[dc] = 0.3
  alter @Vwn$k[dc] = 0.3
end
.endc
.end
