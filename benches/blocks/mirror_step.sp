Input node step at the smallest current

.include spice/bias_gen.spice
.include spice/input_mirror.spice
.include spice/synapse.spice
.include spice/synapse_array.spice

Vdd vdd 0 {vdd}
Vpd pd 0 0

* bias generator, awake
Xbias vdd 0 pd vbn vbp vcm ix0p ix0n bias_gen
.nodeset v(vbn)=0.3 v(vbp)={vdd-0.45} v(xbias.kick)=0

* Step input 1 from x = +1 to -1 with a 1 ns edge, so xp1 ends at 4 uA.
Iinp1 0 inp1 pwl(0 16u 200n 16u 201n 4u)
Iinn1 0 inn1 pwl(0 4u 200n 4u 201n 16u)
Iinp2 0 inp2 10u
Iinn2 0 inn2 10u
Iinp3 0 inp3 10u
Iinn3 0 inn3 10u
Iinp4 0 inp4 10u
Iinn4 0 inn4 10u
Iinp5 0 inp5 10u
Iinn5 0 inn5 10u
Iinp6 0 inp6 10u
Iinn6 0 inn6 10u
Iinp7 0 inp7 10u
Iinn7 0 inn7 10u
Iinp8 0 inp8 10u
Iinn8 0 inn8 10u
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

* weights at zero, summing nodes at vdd/2
Vwc wc 0 0.3
Vsump sump 0 {vdd/2}
Vsumn sumn 0 {vdd/2}
Vsumr sumr 0 {vdd/2}

XIM vdd 0 pd inp1 inp2 inp3 inp4 inp5 inp6 inp7 inp8 inn1 inn2 inn3 inn4 inn5 inn6 inn7 inn8
+ ix0p ix0n xp0 xp1 xp2 xp3 xp4 xp5 xp6 xp7 xp8 xn0 xn1 xn2 xn3 xn4 xn5 xn6 xn7 xn8 0 input_mirror
XSA vdd xp0 xp1 xp2 xp3 xp4 xp5 xp6 xp7 xp8 xn0 xn1 xn2 xn3 xn4 xn5 xn6 xn7 xn8
+ wc wc wc wc wc wc wc wc wc wc wc wc wc wc wc wc wc wc sump sumn vbn vbp 0 sumr synapse_array

* KLU, because the extracted blocks hold thousands of wiring capacitors
.option method=gear reltol=1e-4 klu
.tran 0.05n 300n

.control
save xp1 xn1 inp1
run
let diff = v(xp1) - v(xn1)
meas tran diff_start avg diff from=150n to=199n
meas tran diff_final avg diff from=280n to=300n
let err = abs(diff - diff_final) / abs(diff_final - diff_start)
let late1 = (err gt 0.01) * time
let late05 = (err gt 0.005) * time
let t1 = 1e9 * (vecmax(late1) - 200e-9)
let t05 = 1e9 * (vecmax(late05) - 200e-9)
let tau = t1 / 4.6
echo "step_settle_1pct_ns = $&t1"
echo "step_settle_05pct_ns = $&t05"
echo "input_tau_bound_ns = $&tau"
.endc
.end
