Bias pair wake-up after power-down

.include spice/bias_gen.spice
.include spice/input_mirror.spice
.include spice/synapse.spice
.include spice/synapse_array.spice

.param trel=20n

Vdd vdd 0 {vdd}
Vpd pd 0 pwl(0 {vdd} {trel} {vdd} {trel+0.1n} 0)

* bias generator released with the column
Xbias vdd 0 pd vbn vbp vcm ix0p ix0n bias_gen

* input pins switch on at release, 10 uA each
Iinp1 0 inp1 pwl(0 0 {trel} 0 {trel+1n} 10u)
Rinp1 inp1 0 10meg
Cinp1 inp1 0 50f
Iinn1 0 inn1 pwl(0 0 {trel} 0 {trel+1n} 10u)
Rinn1 inn1 0 10meg
Cinn1 inn1 0 50f
Iinp2 0 inp2 pwl(0 0 {trel} 0 {trel+1n} 10u)
Rinp2 inp2 0 10meg
Cinp2 inp2 0 50f
Iinn2 0 inn2 pwl(0 0 {trel} 0 {trel+1n} 10u)
Rinn2 inn2 0 10meg
Cinn2 inn2 0 50f
Iinp3 0 inp3 pwl(0 0 {trel} 0 {trel+1n} 10u)
Rinp3 inp3 0 10meg
Cinp3 inp3 0 50f
Iinn3 0 inn3 pwl(0 0 {trel} 0 {trel+1n} 10u)
Rinn3 inn3 0 10meg
Cinn3 inn3 0 50f
Iinp4 0 inp4 pwl(0 0 {trel} 0 {trel+1n} 10u)
Rinp4 inp4 0 10meg
Cinp4 inp4 0 50f
Iinn4 0 inn4 pwl(0 0 {trel} 0 {trel+1n} 10u)
Rinn4 inn4 0 10meg
Cinn4 inn4 0 50f
Iinp5 0 inp5 pwl(0 0 {trel} 0 {trel+1n} 10u)
Rinp5 inp5 0 10meg
Cinp5 inp5 0 50f
Iinn5 0 inn5 pwl(0 0 {trel} 0 {trel+1n} 10u)
Rinn5 inn5 0 10meg
Cinn5 inn5 0 50f
Iinp6 0 inp6 pwl(0 0 {trel} 0 {trel+1n} 10u)
Rinp6 inp6 0 10meg
Cinp6 inp6 0 50f
Iinn6 0 inn6 pwl(0 0 {trel} 0 {trel+1n} 10u)
Rinn6 inn6 0 10meg
Cinn6 inn6 0 50f
Iinp7 0 inp7 pwl(0 0 {trel} 0 {trel+1n} 10u)
Rinp7 inp7 0 10meg
Cinp7 inp7 0 50f
Iinn7 0 inn7 pwl(0 0 {trel} 0 {trel+1n} 10u)
Rinn7 inn7 0 10meg
Cinn7 inn7 0 50f
Iinp8 0 inp8 pwl(0 0 {trel} 0 {trel+1n} 10u)
Rinp8 inp8 0 10meg
Cinp8 inp8 0 50f
Iinn8 0 inn8 pwl(0 0 {trel} 0 {trel+1n} 10u)
Rinn8 inn8 0 10meg
Cinn8 inn8 0 50f

* weights at zero, trim at full scale
Vwc wc 0 0.3
Vwp0 wp0 0 0.4
Vwn0 wn0 0 0.2

* summing nodes held at vdd/2
Vsump sump 0 {vdd/2}
Vsumn sumn 0 {vdd/2}
Vsumr sumr 0 {vdd/2}

XIM vdd 0 pd inp1 inp2 inp3 inp4 inp5 inp6 inp7 inp8 inn1 inn2 inn3 inn4 inn5 inn6 inn7 inn8
+ ix0p ix0n xp0 xp1 xp2 xp3 xp4 xp5 xp6 xp7 xp8 xn0 xn1 xn2 xn3 xn4 xn5 xn6 xn7 xn8 0 input_mirror
XSA vdd xp0 xp1 xp2 xp3 xp4 xp5 xp6 xp7 xp8 xn0 xn1 xn2 xn3 xn4 xn5 xn6 xn7 xn8
+ wp0 wc wc wc wc wc wc wc wc wn0 wc wc wc wc wc wc wc wc sump sumn vbn vbp 0 sumr synapse_array

.option method=gear reltol=1e-4
.tran 0.2n 700n

.control
save xp0 xn0 ix0p ix0n
run
let diff = v(xp0) - v(xn0)
meas tran diff_final avg diff from=600n to=700n
meas tran xn0_release find v(xn0) at=20n
let err = abs(diff - diff_final) / abs(diff_final)
let late = (err gt 0.01) * time
let settle = 1e9 * (vecmax(late) - 20e-9)
let dmv = 1e3 * diff_final
echo "x0_diff_mv = $&dmv"
echo "x0_settle_ns = $&settle"
.endc
.end
