Lavix offset before trim and its drift after a trim at 27 C
.include spice/bias_gen.spice
.include spice/input_mirror.spice
.include spice/synapse.spice
.include spice/synapse_array.spice
.include spice/ota.spice
.include spice/readout.spice
.include spice/column.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/fixture.inc

* inputs at x = 0, weights at zero; the control section moves them
Iinp1 0 inp1 dc 10u
Iinn1 0 inn1 dc 10u
Iinp2 0 inp2 dc 10u
Iinn2 0 inn2 dc 10u
Iinp3 0 inp3 dc 10u
Iinn3 0 inn3 dc 10u
Iinp4 0 inp4 dc 10u
Iinn4 0 inn4 dc 10u
Iinp5 0 inp5 dc 10u
Iinn5 0 inn5 dc 10u
Iinp6 0 inp6 dc 10u
Iinn6 0 inn6 dc 10u
Iinp7 0 inp7 dc 10u
Iinn7 0 inn7 dc 10u
Iinp8 0 inp8 dc 10u
Iinn8 0 inn8 dc 10u
Vwp0 wp0s 0 dc 0.3
Vwn0 wn0s 0 dc 0.3
Vwp1 wp1s 0 dc 0.3
Vwn1 wn1s 0 dc 0.3
Vwp2 wp2s 0 dc 0.3
Vwn2 wn2s 0 dc 0.3
Vwp3 wp3s 0 dc 0.3
Vwn3 wn3s 0 dc 0.3
Vwp4 wp4s 0 dc 0.3
Vwn4 wn4s 0 dc 0.3
Vwp5 wp5s 0 dc 0.3
Vwn5 wn5s 0 dc 0.3
Vwp6 wp6s 0 dc 0.3
Vwn6 wn6s 0 dc 0.3
Vwp7 wp7s 0 dc 0.3
Vwn7 wn7s 0 dc 0.3
Vwp8 wp8s 0 dc 0.3
Vwn8 wn8s 0 dc 0.3

* awake
Vpdin pdin 0 0
Xpdbuf pd pdin vddd 0 sg13g2_buf_1

* KLU, because the extracted array has some 3000 wiring capacitors, and a
* 1 TOhm shunt on every node, because the PSP noise nodes can leave KLU with a
* singular matrix in a mismatch sample
.option method=gear reltol=1e-4 klu rshunt=1e12

.control
set started = 1

* offset and trim slope at 27 C
option temp=27
op
let tmp = v(outp) - v(outn)
set off_untrimmed = "$&tmp"
if v(xcolumn.vbn) < 0.1
  set started = 0
end
alter @Vwp0[dc] = 0.35
alter @Vwn0[dc] = 0.25
op
let tmp = v(outp) - v(outn)
set off_half = "$&tmp"
if v(xcolumn.vbn) < 0.1
  set started = 0
end

* trim to null, limited to the trim's range
let slope = (($off_half) - ($off_untrimmed)) / 0.5
let trim = -($off_untrimmed) / slope
if trim > 1
  let trim = 1
end
if trim < -1
  let trim = -1
end
set trim_w0 = "$&trim"
let wp = 0.3 + 0.1 * trim
let wn = 0.3 - 0.1 * trim
alter @Vwp0[dc] = $&wp
alter @Vwn0[dc] = $&wn
op
let tmp = v(outp) - v(outn)
set off_27 = "$&tmp"
if v(xcolumn.vbn) < 0.1
  set started = 0
end

* full scale with the trim at its nulling value
foreach k 1 2 3 4 5 6 7 8
  alter @Iinp$k[dc] = 16e-6
  alter @Iinn$k[dc] = 4e-6
  alter @Vwp$k[dc] = 0.4
  alter @Vwn$k[dc] = 0.2
end
op
let tmp = v(outp) - v(outn)
set full = "$&tmp"
if v(xcolumn.vbn) < 0.1
  set started = 0
end
foreach k 1 2 3 4 5 6 7 8
  alter @Iinp$k[dc] = 10e-6
  alter @Iinn$k[dc] = 10e-6
  alter @Vwp$k[dc] = 0.3
  alter @Vwn$k[dc] = 0.3
end

* trimmed offset at both ends of the temperature range
option temp=0
op
let tmp = v(outp) - v(outn)
set off_0 = "$&tmp"
if v(xcolumn.vbn) < 0.1
  set started = 0
end
option temp=85
op
let tmp = v(outp) - v(outn)
set off_85 = "$&tmp"
if v(xcolumn.vbn) < 0.1
  set started = 0
end

let fs = ($full) - ($off_27)
let drift_cold = abs(($off_0) - ($off_27)) / fs * 100
let drift_hot = abs(($off_85) - ($off_27)) / fs * 100
let drift = drift_cold
if drift_hot > drift_cold
  let drift = drift_hot
end
let offset = ($off_untrimmed) / fs * 100
if $started = 1
  echo "fullscale_v = $&fs"
  echo "trim_w0 = $trim_w0"
  echo "offset_pct = $&offset"
  echo "drift_cold_pct = $&drift_cold"
  echo "drift_hot_pct = $&drift_hot"
  echo "drift_pct = $&drift"
else
  echo "error: the bias has not started in an operating point"
end
.endc
.end
