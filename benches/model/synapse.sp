Lavix model block: synapse array over input and weight
.include model_params.inc

Vdd vdd 0 {vdd}
Vpd pd 0 0

* bias, input diodes and the drawn array
Xbias vdd 0 pd vbn vbp vcm ix0p ix0n bias_gen
Xmirror vdd 0 pd inp1 inp2 inp3 inp4 inp5 inp6 inp7 inp8
+ inn1 inn2 inn3 inn4 inn5 inn6 inn7 inn8 ix0p ix0n
+ xp0 xp1 xp2 xp3 xp4 xp5 xp6 xp7 xp8
+ xn0 xn1 xn2 xn3 xn4 xn5 xn6 xn7 xn8 0 input_mirror
Xarray vdd xp0 xp1 xp2 xp3 xp4 xp5 xp6 xp7 xp8
+ xn0 xn1 xn2 xn3 xn4 xn5 xn6 xn7 xn8
+ wp0 wp1 wp2 wp3 wp4 wp5 wp6 wp7 wp8
+ wn0 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8 sump sumn vbn vbp 0 sumr synapse_array

* summing wires and replica held at the readout's levels
* The current-controlled sources turn the wire currents into voltages for
* .noise, which only takes a node voltage as its output.
Vsump sump dp {vsum}
Vsumn sumn dn {vsum}
Vsumr sumr 0 {vsumr}

* differential voltage between the wires, v(dwire), for their conductance
Vdwire dwire 0 0
Edp dp 0 dwire 0 0.5
Edn dn 0 dwire 0 -0.5
Hsump isump 0 Vsump 1
Hsumn isumn 0 Vsumn 1

* inputs 10 uA + 6 uA x through the bench source impedance
Vx1 x1 0 dc 0 ac 1
Iinp1 0 inp1 10u
Ginp1 0 inp1 x1 0 6u
Rsrcp1 inp1 0 10meg
Csrcp1 inp1 0 50f
Iinn1 0 inn1 10u
Ginn1 0 inn1 x1 0 -6u
Rsrcn1 inn1 0 10meg
Csrcn1 inn1 0 50f
Vx2 x2 0 0
Iinp2 0 inp2 10u
Ginp2 0 inp2 x2 0 6u
Rsrcp2 inp2 0 10meg
Csrcp2 inp2 0 50f
Iinn2 0 inn2 10u
Ginn2 0 inn2 x2 0 -6u
Rsrcn2 inn2 0 10meg
Csrcn2 inn2 0 50f
Vx3 x3 0 0
Iinp3 0 inp3 10u
Ginp3 0 inp3 x3 0 6u
Rsrcp3 inp3 0 10meg
Csrcp3 inp3 0 50f
Iinn3 0 inn3 10u
Ginn3 0 inn3 x3 0 -6u
Rsrcn3 inn3 0 10meg
Csrcn3 inn3 0 50f
Vx4 x4 0 0
Iinp4 0 inp4 10u
Ginp4 0 inp4 x4 0 6u
Rsrcp4 inp4 0 10meg
Csrcp4 inp4 0 50f
Iinn4 0 inn4 10u
Ginn4 0 inn4 x4 0 -6u
Rsrcn4 inn4 0 10meg
Csrcn4 inn4 0 50f
Vx5 x5 0 0
Iinp5 0 inp5 10u
Ginp5 0 inp5 x5 0 6u
Rsrcp5 inp5 0 10meg
Csrcp5 inp5 0 50f
Iinn5 0 inn5 10u
Ginn5 0 inn5 x5 0 -6u
Rsrcn5 inn5 0 10meg
Csrcn5 inn5 0 50f
Vx6 x6 0 0
Iinp6 0 inp6 10u
Ginp6 0 inp6 x6 0 6u
Rsrcp6 inp6 0 10meg
Csrcp6 inp6 0 50f
Iinn6 0 inn6 10u
Ginn6 0 inn6 x6 0 -6u
Rsrcn6 inn6 0 10meg
Csrcn6 inn6 0 50f
Vx7 x7 0 0
Iinp7 0 inp7 10u
Ginp7 0 inp7 x7 0 6u
Rsrcp7 inp7 0 10meg
Csrcp7 inp7 0 50f
Iinn7 0 inn7 10u
Ginn7 0 inn7 x7 0 -6u
Rsrcn7 inn7 0 10meg
Csrcn7 inn7 0 50f
Vx8 x8 0 0
Iinp8 0 inp8 10u
Ginp8 0 inp8 x8 0 6u
Rsrcp8 inp8 0 10meg
Csrcp8 inp8 0 50f
Iinn8 0 inn8 10u
Ginn8 0 inn8 x8 0 -6u
Rsrcn8 inn8 0 10meg
Csrcn8 inn8 0 50f

* weights 0.3 V +- 0.1 V w through 10 kOhm
Vwcm wcm 0 0.3
Vw0 w0 0 0
Ewp0 wp0s wcm w0 0 0.1
Ewn0 wn0s wcm w0 0 -0.1
Rwp0 wp0s wp0 10k
Rwn0 wn0s wn0 10k
Vw1 w1 0 0
Ewp1 wp1s wcm w1 0 0.1
Ewn1 wn1s wcm w1 0 -0.1
Rwp1 wp1s wp1 10k
Rwn1 wn1s wn1 10k
Vw2 w2 0 0
Ewp2 wp2s wcm w2 0 0.1
Ewn2 wn2s wcm w2 0 -0.1
Rwp2 wp2s wp2 10k
Rwn2 wn2s wn2 10k
Vw3 w3 0 0
Ewp3 wp3s wcm w3 0 0.1
Ewn3 wn3s wcm w3 0 -0.1
Rwp3 wp3s wp3 10k
Rwn3 wn3s wn3 10k
Vw4 w4 0 0
Ewp4 wp4s wcm w4 0 0.1
Ewn4 wn4s wcm w4 0 -0.1
Rwp4 wp4s wp4 10k
Rwn4 wn4s wn4 10k
Vw5 w5 0 0
Ewp5 wp5s wcm w5 0 0.1
Ewn5 wn5s wcm w5 0 -0.1
Rwp5 wp5s wp5 10k
Rwn5 wn5s wn5 10k
Vw6 w6 0 0
Ewp6 wp6s wcm w6 0 0.1
Ewn6 wn6s wcm w6 0 -0.1
Rwp6 wp6s wp6 10k
Rwn6 wn6s wn6 10k
Vw7 w7 0 0
Ewp7 wp7s wcm w7 0 0.1
Ewn7 wn7s wcm w7 0 -0.1
Rwp7 wp7s wp7 10k
Rwn7 wn7s wn7 10k
Vw8 w8 0 0
Ewp8 wp8s wcm w8 0 0.1
Ewn8 wn8s wcm w8 0 -0.1
Rwp8 wp8s wp8 10k
Rwn8 wn8s wn8 10k

.option method=gear reltol=1e-4 rshunt=1e12

.control
set wr_singlescale
set wr_vecnames

* check that the bias has started
op
let vbn_v = v(vbn)
echo "bias vbn $&vbn_v V"
if vbn_v < 0.1
  echo "error: the bias generator did not start"
  quit 1
end
wrdata synapse_op.dat v(vbn) i(vsump) i(vsumn) i(vsumr)

* each synapse over its input (inner) and weight (outer)
if grid_step > 0
  foreach k 1 2 3 4 5 6 7 8
    dc vx$k -1 1 $&grid_step vw$k -1 1 $&grid_step
    wrdata synapse_{$k}.dat v(x$k) v(w$k) i(vsump) i(vsumn) v(vbn)
    echo "synapse $k swept"
  end
end

* the same with the wires apart by wire_offset, as the readout leaves them
* at full scale
if full_record > 0
  alter vdwire dc = $&wire_offset
  foreach k 1 2 3 4 5 6 7 8
    dc vx$k -1 1 $&grid_step vw$k -1 1 $&grid_step
    wrdata synapse_{$k}_apart.dat v(x$k) v(w$k) i(vsump) i(vsumn) v(vbn)
    echo "synapse $k swept with the wires apart"
  end
  alter vdwire dc = 0
end

* bias synapse over its trim
if full_record > 0
  dc vw0 -1 1 0.125
  wrdata trim.dat v(w0) i(vsump) i(vsumn) v(vbn)
  echo "trim swept"

  * wire current noise at x = 0 and w = 0, on the default solver
  * The tails carry the same currents at full scale, and the operating point
  * there does not converge from scratch.
  noise v(isump,isumn) vx1 dec 20 1k 10g
  setplot previous
  wrdata synapse_noise.dat onoise_spectrum
  echo "noise done"
end
quit 0
.endc
.end
