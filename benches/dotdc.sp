Lavix dot-product error over 16 vectors, straight and swapped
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

* swap from the table, over the second pass of the vectors
Eswapin swapin 0 swapv 0 {vdd}

* KLU, because the extracted blocks hold some 5500 wiring capacitors, and a
* 1 TOhm shunt on every node, because the PSP noise nodes can leave KLU with a
* singular matrix in a mismatch sample
.option method=gear reltol=1e-4 klu rshunt=1e12

.control
* sweep the table through the dot vectors, straight and then swapped
* Eight steps a vector keep each solve close to the last one, which spares
* the operating point's gmin stepping at every vector. Four steps took half as
* many points but twice the Newton iterations.
let per_vector = 8
let step = 1 / per_vector
let last = chop_first + chop_count - 1
dc vidx $&dot_first $&last $&step
let vout = v(outp) - v(outn)
let vbn = v(xcolumn.vbn)

* write both reads of each vector
echo "vector vout vswap vbn" > dotdc.dat
let index = 0
while index < dot_count
  let point = per_vector * index
  let swapped = per_vector * (chop_first - dot_first + index)
  let out = vout[point]
  let outswap = vout[swapped]
  let bias = vbn[point]
  if vbn[swapped] < bias
    let bias = vbn[swapped]
  end
  echo "$&index $&out $&outswap $&bias" >> dotdc.dat
  let index = index + 1
end

* highest input pin over both reads
let pin_max_v = 0
foreach k 1 2 3 4 5 6 7 8
  let pinp = vecmax(v(inp$k))
  let pinn = vecmax(v(inn$k))
  if pinp > pin_max_v
    let pin_max_v = pinp
  end
  if pinn > pin_max_v
    let pin_max_v = pinn
  end
end
echo "pin_max_v = $&pin_max_v"

* write each pair's input and weight at the array, both reads of the first vector
let swapped = per_vector * (chop_first - dot_first)
echo "synapse x_straight x_swapped w_straight w_swapped" > dotdc_swap.dat
let xd = v(xcolumn.xp0) - v(xcolumn.xn0)
let wd = v(wp0) - v(wn0)
let x1 = xd[0]
let x2 = xd[swapped]
let w1 = wd[0]
let w2 = wd[swapped]
echo "0 $&x1 $&x2 $&w1 $&w2" >> dotdc_swap.dat
foreach k 1 2 3 4 5 6 7 8
  let xd = v(xcolumn.xp$k) - v(xcolumn.xn$k)
  let wd = v(xcolumn.wsp$k) - v(xcolumn.wsn$k)
  let x1 = xd[0]
  let x2 = xd[swapped]
  let w1 = wd[0]
  let w2 = wd[swapped]
  echo "$k $&x1 $&x2 $&w1 $&w2" >> dotdc_swap.dat
end
.endc
.end
