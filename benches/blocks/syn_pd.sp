Synapse array and input mirror leakage in power-down

.include spice/bias_gen.spice
.include spice/input_mirror.spice
.include spice/synapse.spice
.include spice/synapse_array.spice

* separate supplies for the two blocks and the bias generator
Vdda vdda 0 {vdd}
Vddm vddm 0 {vdd}
Vddb vddb 0 {vdd}
Vpd pd 0 {vdd}

* bias generator in power-down, on its own supply
Xbias vddb 0 pd vbn vbp vcm ix0p ix0n bias_gen

* input pins off, bench source impedance only
Rinp1 inp1 0 10meg
Cinp1 inp1 0 50f
Rinn1 inn1 0 10meg
Cinn1 inn1 0 50f
Rinp2 inp2 0 10meg
Cinp2 inp2 0 50f
Rinn2 inn2 0 10meg
Cinn2 inn2 0 50f
Rinp3 inp3 0 10meg
Cinp3 inp3 0 50f
Rinn3 inn3 0 10meg
Cinn3 inn3 0 50f
Rinp4 inp4 0 10meg
Cinp4 inp4 0 50f
Rinn4 inn4 0 10meg
Cinn4 inn4 0 50f
Rinp5 inp5 0 10meg
Cinp5 inp5 0 50f
Rinn5 inn5 0 10meg
Cinn5 inn5 0 50f
Rinp6 inp6 0 10meg
Cinp6 inp6 0 50f
Rinn6 inn6 0 10meg
Cinn6 inn6 0 50f
Rinp7 inp7 0 10meg
Cinp7 inp7 0 50f
Rinn7 inn7 0 10meg
Cinn7 inn7 0 50f
Rinp8 inp8 0 10meg
Cinp8 inp8 0 50f
Rinn8 inn8 0 10meg
Cinn8 inn8 0 50f

* weights at full scale
Vwp wp 0 0.4
Vwn wn 0 0.2

* summing nodes left floating
Rsump sump 0 1g
Rsumn sumn 0 1g
Rsumr sumr 0 1g

XIM vddm 0 pd inp1 inp2 inp3 inp4 inp5 inp6 inp7 inp8 inn1 inn2 inn3 inn4 inn5 inn6 inn7 inn8
+ ix0p ix0n xp0 xp1 xp2 xp3 xp4 xp5 xp6 xp7 xp8 xn0 xn1 xn2 xn3 xn4 xn5 xn6 xn7 xn8 0 input_mirror
XSA vdda xp0 xp1 xp2 xp3 xp4 xp5 xp6 xp7 xp8 xn0 xn1 xn2 xn3 xn4 xn5 xn6 xn7 xn8
+ wp wp wp wp wp wp wp wp wp wn wn wn wn wn wn wn wn wn sump sumn vbn vbp 0 sumr synapse_array

.option method=gear reltol=1e-4
.tran 10n 2u
.control
run
meas tran i_array avg i(vdda) from=1u to=2u
meas tran i_mirror avg i(vddm) from=1u to=2u
meas tran v_xp0 find v(xp0) at=2u
meas tran v_sump find v(sump) at=2u
let ia = -1e6 * i_array
let im = -1e6 * i_mirror
let it = ia + im
echo "i_pd_array_ua = $&ia"
echo "i_pd_mirror_ua = $&im"
echo "i_pd_ua = $&it"
.endc
.end
