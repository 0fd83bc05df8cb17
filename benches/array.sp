Lavix synapse array alone, dot-product error over the dot vectors
.include spice/bias_gen.spice
.include spice/input_mirror.spice
.include tests/cases/dot_vectors.inc
.include benches/table_sources.inc
.include tests/cases/dc_table.inc

Vdd vdd 0 {vdd}
Vpd pd 0 0

* bias generator and input diodes on the schematic
Xbias vdd 0 pd vbn vbp vcm ix0p ix0n bias_gen
Xmirror vdd 0 pd inp1 inp2 inp3 inp4 inp5 inp6 inp7 inp8
+ inn1 inn2 inn3 inn4 inn5 inn6 inn7 inn8 ix0p ix0n
+ xp0 xp1 xp2 xp3 xp4 xp5 xp6 xp7 xp8
+ xn0 xn1 xn2 xn3 xn4 xn5 xn6 xn7 xn8 0 input_mirror

* drawn array
Xarray vdd xp0 xp1 xp2 xp3 xp4 xp5 xp6 xp7 xp8
+ xn0 xn1 xn2 xn3 xn4 xn5 xn6 xn7 xn8
+ wp0 wp1 wp2 wp3 wp4 wp5 wp6 wp7 wp8
+ wn0 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8 sump sumn vbn vbp 0 sumr synapse_array

* summing nodes held at vdd/2
Vsump sump 0 {vdd/2}
Vsumn sumn 0 {vdd/2}
Vsumr sumr 0 {vdd/2}

* the DAC's source impedance at the inputs
Rsrcp1 inp1 0 10meg
Csrcp1 inp1 0 50f
Rsrcn1 inn1 0 10meg
Csrcn1 inn1 0 50f
Rsrcp2 inp2 0 10meg
Csrcp2 inp2 0 50f
Rsrcn2 inn2 0 10meg
Csrcn2 inn2 0 50f
Rsrcp3 inp3 0 10meg
Csrcp3 inp3 0 50f
Rsrcn3 inn3 0 10meg
Csrcn3 inn3 0 50f
Rsrcp4 inp4 0 10meg
Csrcp4 inp4 0 50f
Rsrcn4 inn4 0 10meg
Csrcn4 inn4 0 50f
Rsrcp5 inp5 0 10meg
Csrcp5 inp5 0 50f
Rsrcn5 inn5 0 10meg
Csrcn5 inn5 0 50f
Rsrcp6 inp6 0 10meg
Csrcp6 inp6 0 50f
Rsrcn6 inn6 0 10meg
Csrcn6 inn6 0 50f
Rsrcp7 inp7 0 10meg
Csrcp7 inp7 0 50f
Rsrcn7 inn7 0 10meg
Csrcn7 inn7 0 50f
Rsrcp8 inp8 0 10meg
Csrcp8 inp8 0 50f
Rsrcn8 inn8 0 10meg
Csrcn8 inn8 0 50f

* weight voltages through 10 kohm, trim at zero
Rwp0 wp0s wp0 10k
Rwn0 wn0s wn0 10k
Rwp1 wp1s wp1 10k
Rwn1 wn1s wn1 10k
Rwp2 wp2s wp2 10k
Rwn2 wn2s wn2 10k
Rwp3 wp3s wp3 10k
Rwn3 wn3s wn3 10k
Rwp4 wp4s wp4 10k
Rwn4 wn4s wn4 10k
Rwp5 wp5s wp5 10k
Rwn5 wn5s wn5 10k
Rwp6 wp6s wp6 10k
Rwn6 wn6s wn6 10k
Rwp7 wp7s wp7 10k
Rwn7 wn7s wn7 10k
Rwp8 wp8s wp8 10k
Rwn8 wn8s wn8 10k

.nodeset v(vbn)=0.3 v(vbp)={vdd-0.45} v(xbias.kick)=0
.option method=gear reltol=1e-4

.control
let count = length(x1)
let p = vector(count)
let started = 1

* sweep the table through the dot vectors
* Eight steps a vector keep each solve close to the last one, which spares
* the operating point's gmin stepping at every vector. Four steps took half as
* many points but twice the Newton iterations.
let last = dot_first + dot_count - 1
dc vidx $&dot_first $&last 0.125
let wire = i(vsump) - i(vsumn)
let bias = v(vbn)
let y = vector(count)
let index = 0
while index < count
  let point = 8 * index
  if bias[point] < 0.1
    let vbn_v = bias[point]
    echo "array: the bias generator did not start at vector $&index (vbn = $&vbn_v V)"
    let started = 0
  end
  let y[index] = wire[point]
  let dot = 0
  foreach k 1 2 3 4 5 6 7 8
    let xk = x$k
    let wk = w$k
    let dot = dot + xk[index] * wk[index]
  end
  let p[index] = dot
  let index = index + 1
end
if count <> dot_count
  echo "array: $&count vectors against $&dot_count in the table"
  let started = 0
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
