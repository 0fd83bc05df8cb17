Lavix input mirror alone, highest input pin at full scale
.include spice/bias_gen.spice
.include spice/input_mirror.spice

Vdd vdd 0 {vdd}
Vpd pd 0 0
Vswap swap 0 0

* bias generator, awake
Xbias vdd 0 pd vbn vbp vcm ix0p ix0n bias_gen
.nodeset v(xbias.coren)=0.3 v(xbias.corep)={vdd-0.45} v(vbn)=0.33 v(vbp)={vdd-0.5}
+ v(xbias.kick)=0 v(xbias.pk)=0 v(xbias.src)=0.055 v(xbias.casn)=0.65 v(xbias.casb)=0.72

* full scale: 16 uA into one pin of each pair and 4 uA into the other
Iinp1 0 inp1 16u
Iinn1 0 inn1 4u
Iinp2 0 inp2 4u
Iinn2 0 inn2 16u
Iinp3 0 inp3 16u
Iinn3 0 inn3 4u
Iinp4 0 inp4 4u
Iinn4 0 inn4 16u
Iinp5 0 inp5 16u
Iinn5 0 inn5 4u
Iinp6 0 inp6 4u
Iinn6 0 inn6 16u
Iinp7 0 inp7 16u
Iinn7 0 inn7 4u
Iinp8 0 inp8 4u
Iinn8 0 inn8 16u

* quad gates of the synapse above each input, two synapses on pair 1
* Their channels are shorted to a mid-supply node, so they load the inputs
* with their gate capacitance and tunnelling current only.
Vsum sum 0 {vdd/2}
XQP0 sum xp0 sum 0 sg13_lv_nmos w=80u l=1u ng=8
XQN0 sum xn0 sum 0 sg13_lv_nmos w=80u l=1u ng=8
XQP1 sum xp1 sum 0 sg13_lv_nmos w=160u l=1u ng=16
XQN1 sum xn1 sum 0 sg13_lv_nmos w=160u l=1u ng=16
XQP2 sum xp2 sum 0 sg13_lv_nmos w=80u l=1u ng=8
XQN2 sum xn2 sum 0 sg13_lv_nmos w=80u l=1u ng=8
XQP3 sum xp3 sum 0 sg13_lv_nmos w=80u l=1u ng=8
XQN3 sum xn3 sum 0 sg13_lv_nmos w=80u l=1u ng=8
XQP4 sum xp4 sum 0 sg13_lv_nmos w=80u l=1u ng=8
XQN4 sum xn4 sum 0 sg13_lv_nmos w=80u l=1u ng=8
XQP5 sum xp5 sum 0 sg13_lv_nmos w=80u l=1u ng=8
XQN5 sum xn5 sum 0 sg13_lv_nmos w=80u l=1u ng=8
XQP6 sum xp6 sum 0 sg13_lv_nmos w=80u l=1u ng=8
XQN6 sum xn6 sum 0 sg13_lv_nmos w=80u l=1u ng=8
XQP7 sum xp7 sum 0 sg13_lv_nmos w=80u l=1u ng=8
XQN7 sum xn7 sum 0 sg13_lv_nmos w=80u l=1u ng=8
XQP8 sum xp8 sum 0 sg13_lv_nmos w=80u l=1u ng=8
XQN8 sum xn8 sum 0 sg13_lv_nmos w=80u l=1u ng=8

XIM vdd 0 pd inp1 inp2 inp3 inp4 inp5 inp6 inp7 inp8 inn1 inn2 inn3 inn4 inn5 inn6 inn7 inn8
+ ix0p ix0n xp0 xp1 xp2 xp3 xp4 xp5 xp6 xp7 xp8 xn0 xn1 xn2 xn3 xn4 xn5 xn6 xn7 xn8 swap input_mirror

.option method=gear reltol=1e-4

.control
* solve straight, and stop if the bias generator has not started
op
if v(xbias.src) < 0.03
  echo "mirror_alone: the bias generator did not start"
  quit
end
echo "mirror_alone: straight, ix0p at $&v(ix0p) V, xp1 at $&v(xp1) V"
let pin_max_v = 0
foreach k 1 2 3 4 5 6 7 8
  if v(inp$k) > pin_max_v
    let pin_max_v = v(inp$k)
  end
  if v(inn$k) > pin_max_v
    let pin_max_v = v(inn$k)
  end
end

* solve swapped
set straight_max = $&pin_max_v
let high = v(vdd)
alter vswap dc = $&high
op
if v(xbias.src) < 0.03
  echo "mirror_alone: the bias generator did not start after the swap"
  quit
end
echo "mirror_alone: swapped, ix0p at $&v(ix0p) V"
let pin_max_v = $straight_max
foreach k 1 2 3 4 5 6 7 8
  if v(inp$k) > pin_max_v
    let pin_max_v = v(inp$k)
  end
  if v(inn$k) > pin_max_v
    let pin_max_v = v(inn$k)
  end
end
echo "pin_max_v = $&pin_max_v"
.endc
.end
