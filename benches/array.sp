Lavix synapse array alone, dot-product error over the dot vectors
.include spice/bias_gen.spice
.include spice/input_mirror.spice
.include tests/cases/dot_vectors.inc

Vdd vdd 0 {vdd}
Vpd pd 0 0

* bias generator and input diodes on the schematic
Xbias vdd 0 pd vbn vbp vcm ix0p ix0n bias_gen
Xmirror vdd 0 pd inp1 inp2 inp3 inp4 inp5 inp6 inp7 inp8
+ inn1 inn2 inn3 inn4 inn5 inn6 inn7 inn8 ix0p ix0n
+ xp0 xp1 xp2 xp3 xp4 xp5 xp6 xp7 xp8
+ xn0 xn1 xn2 xn3 xn4 xn5 xn6 xn7 xn8 input_mirror

* drawn array
Xarray vdd xp0 xp1 xp2 xp3 xp4 xp5 xp6 xp7 xp8
+ xn0 xn1 xn2 xn3 xn4 xn5 xn6 xn7 xn8
+ wp0 wp1 wp2 wp3 wp4 wp5 wp6 wp7 wp8
+ wn0 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8 sump sumn vbn vbp 0 sumr synapse_array

* summing nodes held at vdd/2
Vsump sump 0 {vdd/2}
Vsumn sumn 0 {vdd/2}
Vsumr sumr 0 {vdd/2}

* input currents through the DAC's source impedance
Iinp1 0 inp1 dc 10u
Rsrcp1 inp1 0 10meg
Csrcp1 inp1 0 50f
Iinn1 0 inn1 dc 10u
Rsrcn1 inn1 0 10meg
Csrcn1 inn1 0 50f
Iinp2 0 inp2 dc 10u
Rsrcp2 inp2 0 10meg
Csrcp2 inp2 0 50f
Iinn2 0 inn2 dc 10u
Rsrcn2 inn2 0 10meg
Csrcn2 inn2 0 50f
Iinp3 0 inp3 dc 10u
Rsrcp3 inp3 0 10meg
Csrcp3 inp3 0 50f
Iinn3 0 inn3 dc 10u
Rsrcn3 inn3 0 10meg
Csrcn3 inn3 0 50f
Iinp4 0 inp4 dc 10u
Rsrcp4 inp4 0 10meg
Csrcp4 inp4 0 50f
Iinn4 0 inn4 dc 10u
Rsrcn4 inn4 0 10meg
Csrcn4 inn4 0 50f
Iinp5 0 inp5 dc 10u
Rsrcp5 inp5 0 10meg
Csrcp5 inp5 0 50f
Iinn5 0 inn5 dc 10u
Rsrcn5 inn5 0 10meg
Csrcn5 inn5 0 50f
Iinp6 0 inp6 dc 10u
Rsrcp6 inp6 0 10meg
Csrcp6 inp6 0 50f
Iinn6 0 inn6 dc 10u
Rsrcn6 inn6 0 10meg
Csrcn6 inn6 0 50f
Iinp7 0 inp7 dc 10u
Rsrcp7 inp7 0 10meg
Csrcp7 inp7 0 50f
Iinn7 0 inn7 dc 10u
Rsrcn7 inn7 0 10meg
Csrcn7 inn7 0 50f
Iinp8 0 inp8 dc 10u
Rsrcp8 inp8 0 10meg
Csrcp8 inp8 0 50f
Iinn8 0 inn8 dc 10u
Rsrcn8 inn8 0 10meg
Csrcn8 inn8 0 50f

* weight voltages through 10 kohm, trim at zero
Vwp0 wp0s 0 dc 0.3
Rwp0 wp0s wp0 10k
Vwn0 wn0s 0 dc 0.3
Rwn0 wn0s wn0 10k
Vwp1 wp1s 0 dc 0.3
Rwp1 wp1s wp1 10k
Vwn1 wn1s 0 dc 0.3
Rwn1 wn1s wn1 10k
Vwp2 wp2s 0 dc 0.3
Rwp2 wp2s wp2 10k
Vwn2 wn2s 0 dc 0.3
Rwn2 wn2s wn2 10k
Vwp3 wp3s 0 dc 0.3
Rwp3 wp3s wp3 10k
Vwn3 wn3s 0 dc 0.3
Rwn3 wn3s wn3 10k
Vwp4 wp4s 0 dc 0.3
Rwp4 wp4s wp4 10k
Vwn4 wn4s 0 dc 0.3
Rwn4 wn4s wn4 10k
Vwp5 wp5s 0 dc 0.3
Rwp5 wp5s wp5 10k
Vwn5 wn5s 0 dc 0.3
Rwn5 wn5s wn5 10k
Vwp6 wp6s 0 dc 0.3
Rwp6 wp6s wp6 10k
Vwn6 wn6s 0 dc 0.3
Rwn6 wn6s wn6 10k
Vwp7 wp7s 0 dc 0.3
Rwp7 wp7s wp7 10k
Vwn7 wn7s 0 dc 0.3
Rwn7 wn7s wn7 10k
Vwp8 wp8s 0 dc 0.3
Rwp8 wp8s wp8 10k
Vwn8 wn8s 0 dc 0.3
Rwn8 wn8s wn8 10k

.nodeset v(vbn)=0.3 v(vbp)={vdd-0.45} v(xbias.kick)=0
.option method=gear reltol=1e-4

.control
let count = length(x1)
let y = vector(count)
let p = vector(count)
let started = 1

* apply each vector and solve
let index = 0
while index < count
  let dot = 0
  foreach k 1 2 3 4 5 6 7 8
    let xk = x$k
    let wk = w$k
    let ip = 10e-6 + 6e-6 * xk[index]
    let in = 10e-6 - 6e-6 * xk[index]
    let wp = 0.3 + 0.1 * wk[index]
    let wn = 0.3 - 0.1 * wk[index]
    let dot = dot + xk[index] * wk[index]
    alter @Iinp$k[dc] = $&ip
    alter @Iinn$k[dc] = $&in
    alter @Vwp$k[dc] = $&wp
    alter @Vwn$k[dc] = $&wn
  end
  op
  let bias = v(vbn)
  if bias < 0.1
    echo "array: the bias generator did not start at vector $&index (vbn = $&bias V)"
    let started = 0
  end
  let y[index] = i(vsump) - i(vsumn)
  let p[index] = dot
  let index = index + 1
end

* full scale needs the all-maximum vector first and the null vector second
let ends = abs(p[0] - 8) + abs(p[1])
if ends > 1e-6
  echo "array: the first two vectors are not all +1 and all 0"
  let started = 0
end

* fit gain and offset, error against the full scale
if started = 1
  let pm = mean(p)
  let ym = mean(y)
  let g = mean((p - pm) * (y - ym)) / mean((p - pm) * (p - pm))
  let c = ym - g * pm
  let r = y - g * p - c
  let fullscale = abs(y[0] - y[1])
  let fullscale_ua = 1e6 * fullscale
  let gain_ua = 1e6 * g
  let offset_ua = 1e6 * c
  let error_pct = 100 * vecmax(abs(r)) / fullscale
  echo "fullscale_ua = $&fullscale_ua"
  echo "gain_ua = $&gain_ua"
  echo "offset_ua = $&offset_ua"
  echo "error_pct = $&error_pct"
end
.endc
.end
