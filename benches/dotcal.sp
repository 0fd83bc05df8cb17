Lavix dot-product error after the user's offset calibration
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
* singular matrix in a mismatch sample
.option method=gear reltol=1e-4 klu rshunt=1e12

.control
set started = 1

* sweep the calibration points with no correction
* A calibration point moves one synapse, so four steps a point keep each solve
* close to the last one. The dot vectors move every synapse and take eight.
let per_vector = 4
let step = 1 / per_vector
let last = cal_first + cal_count - 1
dc vidx $&cal_first $&last $&step
let cal = v(outp) - v(outn)
if vecmin(v(xcolumn.vbn)) < 0.1
  set started = 0
end

* gain of one synapse from the all-maximum and null points
let gain = (cal[0] - cal[per_vector]) / 8

* each synapse's weight offset at x = -1 and +1, and its input offset at
* w = -1 and +1, averaged over x = +0.7 and -0.7
* The input offset of a translinear pair shrinks towards full input, so a code
* correction taken at x = 0 over-corrects there. At 0.7 of full input the
* correction is right on average over the input range.
let dx_max = 0
let dw_max = 0
foreach k 1 2 3 4 5 6 7 8
  let point = per_vector * (2 + 6 * ($k - 1))
  let dw = (cal[point] - cal[point + per_vector]) / (2 * gain)
  let low = point + 2 * per_vector
  let dx = (cal[low] - cal[low + per_vector] + cal[low + 2 * per_vector] - cal[low + 3 * per_vector]) / (4 * gain)
  alter vdw$k dc = $&dw
  alter vdx$k dc = $&dx
  if abs(dx) > dx_max
    let dx_max = abs(dx)
  end
  if abs(dw) > dw_max
    let dw_max = abs(dw)
  end
end
let dx_max_pct = 100 * dx_max
let dw_max_pct = 100 * dw_max
set input_correction = "$&dx_max_pct"
set weight_correction = "$&dw_max_pct"

* sweep the dot vectors with both offsets taken off their codes
* Four steps a vector took half as many points but twice the Newton iterations.
let per_vector = 8
let step = 1 / per_vector
let last = dot_first + dot_count - 1
dc vidx $&dot_first $&last $&step
let vout = v(outp) - v(outn)
let vbn = v(xcolumn.vbn)
echo "vector vout vbn" > dotcal.dat
let index = 0
while index < dot_count
  let point = per_vector * index
  let out = vout[point]
  let bias = vbn[point]
  echo "$&index $&out $&bias" >> dotcal.dat
  let index = index + 1
end

* sweep them again at both ends of the temperature range with the same codes
* The user calibrates once, so the codes taken at this corner's temperature
* must hold over the whole range. The end at this corner's own temperature is
* the sweep above.
set corner_temp = $temp
if abs($corner_temp) < 0.5
  shell cp dotcal.dat dotcal_cold.dat
else
  option temp=0
  dc vidx $&dot_first $&last $&step
  let vout = v(outp) - v(outn)
  let vbn = v(xcolumn.vbn)
  echo "vector vout vbn" > dotcal_cold.dat
  let index = 0
  while index < dot_count
    let point = per_vector * index
    let out = vout[point]
    let bias = vbn[point]
    echo "$&index $&out $&bias" >> dotcal_cold.dat
    let index = index + 1
  end
end
if abs($corner_temp - 85) < 0.5
  shell cp dotcal.dat dotcal_hot.dat
else
  option temp=85
  dc vidx $&dot_first $&last $&step
  let vout = v(outp) - v(outn)
  let vbn = v(xcolumn.vbn)
  echo "vector vout vbn" > dotcal_hot.dat
  let index = 0
  while index < dot_count
    let point = per_vector * index
    let out = vout[point]
    let bias = vbn[point]
    echo "$&index $&out $&bias" >> dotcal_hot.dat
    let index = index + 1
  end
end

* largest code correction, in percent of a full code
if $started = 1
  echo "input_correction_max_pct = $input_correction"
  echo "weight_correction_max_pct = $weight_correction"
else
  echo "error: the bias has not started in a calibration point"
end
.endc
.end
