Lavix offset before trim and its drift after a trim at 27 C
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

* inputs and weights at zero, moved to full scale together by v(scale)
Vscale scale 0 dc 0
Iinp1 0 inp1 dc 10u
Ginp1 0 inp1 scale 0 6u
Iinn1 0 inn1 dc 10u
Ginn1 0 inn1 scale 0 -6u
Iinp2 0 inp2 dc 10u
Ginp2 0 inp2 scale 0 6u
Iinn2 0 inn2 dc 10u
Ginn2 0 inn2 scale 0 -6u
Iinp3 0 inp3 dc 10u
Ginp3 0 inp3 scale 0 6u
Iinn3 0 inn3 dc 10u
Ginn3 0 inn3 scale 0 -6u
Iinp4 0 inp4 dc 10u
Ginp4 0 inp4 scale 0 6u
Iinn4 0 inn4 dc 10u
Ginn4 0 inn4 scale 0 -6u
Iinp5 0 inp5 dc 10u
Ginp5 0 inp5 scale 0 6u
Iinn5 0 inn5 dc 10u
Ginn5 0 inn5 scale 0 -6u
Iinp6 0 inp6 dc 10u
Ginp6 0 inp6 scale 0 6u
Iinn6 0 inn6 dc 10u
Ginn6 0 inn6 scale 0 -6u
Iinp7 0 inp7 dc 10u
Ginp7 0 inp7 scale 0 6u
Iinn7 0 inn7 dc 10u
Ginn7 0 inn7 scale 0 -6u
Iinp8 0 inp8 dc 10u
Ginp8 0 inp8 scale 0 6u
Iinn8 0 inn8 dc 10u
Ginn8 0 inn8 scale 0 -6u

* trim swept on wp0, with wn0 opposite
Vwp0 wp0s 0 dc 0.3
Bwn0 wn0s 0 v=0.6-v(wp0s)
Bwp1 wp1s 0 v=0.3+0.1*v(scale)
Bwn1 wn1s 0 v=0.3-0.1*v(scale)
Bwp2 wp2s 0 v=0.3+0.1*v(scale)
Bwn2 wn2s 0 v=0.3-0.1*v(scale)
Bwp3 wp3s 0 v=0.3+0.1*v(scale)
Bwn3 wn3s 0 v=0.3-0.1*v(scale)
Bwp4 wp4s 0 v=0.3+0.1*v(scale)
Bwn4 wn4s 0 v=0.3-0.1*v(scale)
Bwp5 wp5s 0 v=0.3+0.1*v(scale)
Bwn5 wn5s 0 v=0.3-0.1*v(scale)
Bwp6 wp6s 0 v=0.3+0.1*v(scale)
Bwn6 wn6s 0 v=0.3-0.1*v(scale)
Bwp7 wp7s 0 v=0.3+0.1*v(scale)
Bwn7 wn7s 0 v=0.3-0.1*v(scale)
Bwp8 wp8s 0 v=0.3+0.1*v(scale)
Bwn8 wn8s 0 v=0.3-0.1*v(scale)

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

* offset and trim slope at 27 C, in one sweep of the trim
* Each sweep below solves its first point from zero and the rest from the
* point before, which spares the operating point's gmin stepping.
option temp=27
dc vwp0 0.3 0.35 0.05
let vout = v(outp) - v(outn)
if vecmin(v(xcolumn.vbn)) < 0.1
  set started = 0
end
let tmp = vout[0]
set off_untrimmed = "$&tmp"
let slope = (vout[1] - vout[0]) / 0.5

* trim to null, limited to the trim's range
let trim = -vout[0] / slope
if trim > 1
  let trim = 1
end
if trim < -1
  let trim = -1
end
set trim_w0 = "$&trim"
let wp = 0.3 + 0.1 * trim
alter vwp0 dc = $&wp

* trimmed null and full scale at 27 C
dc vscale 0 1 0.25
let vout = v(outp) - v(outn)
if vecmin(v(xcolumn.vbn)) < 0.1
  set started = 0
end
let tmp = vout[0]
set off_27 = "$&tmp"
let tmp = vout[4]
set full = "$&tmp"

* trimmed offset at both ends of the temperature range
dc temp 0 85 85
let vout = v(outp) - v(outn)
if vecmin(v(xcolumn.vbn)) < 0.1
  set started = 0
end
let tmp = vout[0]
set off_0 = "$&tmp"
let tmp = vout[1]
set off_85 = "$&tmp"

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
