Lavix dot-product error after the user's offset calibration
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
set started = 1

* Results that must outlive the operating points live in the const plot, so
* each is set there with setplot const after its operating point.
let dw = 0 * vector(9)
let dx = 0 * vector(9)

* nominal gain of one synapse from the all-maximum and null vectors
foreach k 1 2 3 4 5 6 7 8
  alter @Iinp$k[dc] = 16e-6
  alter @Iinn$k[dc] = 4e-6
  alter @Vwp$k[dc] = 0.4
  alter @Vwn$k[dc] = 0.2
end
op
let tmp = v(outp) - v(outn)
set full_v = "$&tmp"
if v(xcolumn.vbn) < 0.1
  set started = 0
end
foreach k 1 2 3 4 5 6 7 8
  alter @Iinp$k[dc] = 10e-6
  alter @Iinn$k[dc] = 10e-6
  alter @Vwp$k[dc] = 0.3
  alter @Vwn$k[dc] = 0.3
end
op
let tmp = v(outp) - v(outn)
set zero_v = "$&tmp"
setplot const
let gain = ($full_v - $zero_v) / 8

* each synapse's weight offset at x = -1 and +1, and its input offset at
* w = -1 and +1, averaged over x = -0.7 and +0.7
* The input offset of a translinear pair shrinks towards full input, so a code
* correction taken at x = 0 over-corrects there. At 0.7 of full input the
* correction is right on average over the input range.
foreach k 1 2 3 4 5 6 7 8
  alter @Iinp$k[dc] = 16e-6
  alter @Iinn$k[dc] = 4e-6
  op
  let tmp = v(outp) - v(outn)
  set high_v = "$&tmp"
  alter @Iinp$k[dc] = 4e-6
  alter @Iinn$k[dc] = 16e-6
  op
  let tmp = v(outp) - v(outn)
  set low_v = "$&tmp"
  setplot const
  let dw[$k] = ($high_v - $low_v) / (2 * gain)
  let sum = 0
  set sum_v = "0"
  foreach x 0.7 -0.7
    let ip = 10e-6 + 6e-6 * $x
    let in = 10e-6 - 6e-6 * $x
    alter @Iinp$k[dc] = $&ip
    alter @Iinn$k[dc] = $&in
    alter @Vwp$k[dc] = 0.4
    alter @Vwn$k[dc] = 0.2
    op
    let tmp = v(outp) - v(outn)
    set high_v = "$&tmp"
    alter @Vwp$k[dc] = 0.2
    alter @Vwn$k[dc] = 0.4
    op
    let tmp = v(outp) - v(outn)
    set low_v = "$&tmp"
    if v(xcolumn.vbn) < 0.1
      set started = 0
    end
    setplot const
    let sum = $sum_v + $high_v - $low_v
    set sum_v = "$&sum"
  end
  let dx[$k] = $sum_v / (4 * gain)
  alter @Iinp$k[dc] = 10e-6
  alter @Iinn$k[dc] = 10e-6
  alter @Vwp$k[dc] = 0.3
  alter @Vwn$k[dc] = 0.3
end

* apply each vector with both offsets taken off its codes
echo "vector vout vbn" > dotcal.dat
let count = length(x1)
let index = 0
while index < count
  foreach k 1 2 3 4 5 6 7 8
    let xk = x$k
    let wk = w$k
    let xc = xk[index] - dx[$k]
    let wc = wk[index] - dw[$k]
    let ip = 10e-6 + 6e-6 * xc
    let in = 10e-6 - 6e-6 * xc
    let wp = 0.3 + 0.1 * wc
    let wn = 0.3 - 0.1 * wc
    alter @Iinp$k[dc] = $&ip
    alter @Iinn$k[dc] = $&in
    alter @Vwp$k[dc] = $&wp
    alter @Vwn$k[dc] = $&wn
  end
  op
  let vout = v(outp) - v(outn)
  let vbn = v(xcolumn.vbn)
  echo "$&index $&vout $&vbn" >> dotcal.dat
  setplot const
  let index = index + 1
end

* largest code correction, in percent of a full code
let corrections = abs(dx[1,8])
let weight_corrections = abs(dw[1,8])
let dx_max = 100 * vecmax(corrections)
let dw_max = 100 * vecmax(weight_corrections)
if $started = 1
  echo "input_correction_max_pct = $&dx_max"
  echo "weight_correction_max_pct = $&dw_max"
else
  echo "error: the bias has not started in an operating point"
end
.endc
.end
