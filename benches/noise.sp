Lavix output noise from .noise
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

* inputs moved from x = 0 to full scale by v(scale), weights at zero; the
* control section moves them
Vscale scale 0 dc 0
Iinp1 0 inp1 dc 10u ac 1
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

* straight read
Vswapin swapin 0 0

* A 1 TOhm shunt on every node, because the noise analysis solves its own
* operating point from zero, and at slow_hot that solve met a singular matrix
* at a degeneration node of the extracted array and never left gmin stepping.
.option method=gear reltol=1e-4 rshunt=1e12

.control
set started = 1

* full scale from one sweep of the inputs, weights at full scale
foreach k 1 2 3 4 5 6 7 8
  alter @Vwp$k[dc] = 0.4
  alter @Vwn$k[dc] = 0.2
end
dc vscale 0 1 1
let vout = v(outp) - v(outn)
let tmp = vout[0]
set null = "$&tmp"
let tmp = vout[1]
set full = "$&tmp"
if vecmin(v(xcolumn.vbn)) < 0.1
  set started = 0
end
alter vscale dc = 1

* output noise at full scale, integrated to 10 GHz
noise v(outp,outn) Iinp1 dec 20 1k 10g
* the integrated noise is the current plot now
let fs = ($full) - ($null)
let rms = onoise_total
let pct = rms / fs * 100
let rms_uv = rms * 1e6
if $started = 1
  echo "fullscale_v = $&fs"
  echo "out_noise_uv = $&rms_uv"
  echo "out_noise_pct = $&pct"
else
  echo "error: the bias has not started in an operating point"
end

* output noise density for the datasheet plots, from the spectrum plot before the integrated one
set wr_singlescale
set wr_vecnames
setplot previous
wrdata noise.dat onoise_spectrum
.endc
.end
