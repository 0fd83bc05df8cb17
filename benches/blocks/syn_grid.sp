Synapse transfer over input and weight

.include spice/input_mirror.spice
.include spice/synapse.spice

Vdd vdd 0 {vdd}
Vpd pd 0 0

* bias from unit diodes
Ibn vdd vbn 1u
XMbn vbn vbn 0 0 sg13_lv_nmos w=1u l=1u
Ibp vbp 0 1u
XMbp vbp vbp vdd vdd sg13_lv_pmos w=2u l=1u

* bias pair currents
Ix0p vdd ix0p 8u
Ix0n vdd ix0n 2u

* input pins through the bench source impedance
Vxk xk 0 0
Iinp 0 inp1 10u
Ginp 0 inp1 xk 0 6u
Rinp inp1 0 10meg
Cinp inp1 0 50f
Iinn 0 inn1 10u
Ginn 0 inn1 xk 0 -6u
Rinn inn1 0 10meg
Cinn inn1 0 50f

* weights through 10 kohm
Vwc wc 0 0
Vwcm wcm 0 0.3
Ewp wps wcm wc 0 0.1
Ewn wns wcm wc 0 -0.1
Rwp wps wp 10k
Rwn wns wn 10k

* summing nodes held at vdd/2
Vsump sump 0 {vdd/2}
Vsumn sumn 0 {vdd/2}

XIM vdd 0 pd inp1 0 0 0 0 0 0 0 inn1 0 0 0 0 0 0 0 ix0p ix0n
+ xp0 xp1 xp2 xp3 xp4 xp5 xp6 xp7 xp8 xn0 xn1 xn2 xn3 xn4 xn5 xn6 xn7 xn8 input_mirror
XSYN vdd xp1 xn1 wp wn sump sumn vbn vbp 0 synapse

.control
op
let vbn_v = v(vbn)
let vbp_sg = v(vdd) - v(vbp)
echo "vbn_v = $&vbn_v"
echo "vbp_vsg = $&vbp_sg"

* sweep input (inner) and weight (outer)
dc vxk -1 1 0.5 vwc -1 1 0.5
let y = i(vsump) - i(vsumn)
let p = v(xk) * v(wc)
let pm = mean(p)
let ym = mean(y)
let g = mean((p - pm) * (y - ym)) / mean((p - pm) * (p - pm))
let c = ym - g * pm
let r = y - g * p - c
let err = 100 * vecmax(abs(r)) / abs(g)
let full = 1e6 * y[24]
let gain = 1e6 * g
let off = 1e6 * c
echo "iout_full_ua = $&full"
echo "gain_ua = $&gain"
echo "offset_ua = $&off"
echo "lin_err_pct = $&err"

* print the grid
let iout_ua = 1e6 * y
print p iout_ua

* weight stage alone at full input
alter vxk dc=1
dc vwc -1 1 0.25
let yw = i(vsump) - i(vsumn)
let ww = v(wc)
let gw = mean(yw * ww) / mean(ww * ww)
let cw = mean(yw)
let ew = 100 * vecmax(abs(yw - gw * ww - cw)) / abs(gw)
echo "weight_err_pct = $&ew"

* translinear input alone at full weight
alter vwc dc=1
dc vxk -1 1 0.25
let yx = i(vsump) - i(vsumn)
let xx = v(xk)
let gx = mean(yx * xx) / mean(xx * xx)
let cx = mean(yx)
let ex = 100 * vecmax(abs(yx - gx * xx - cx)) / abs(gx)
echo "input_err_pct = $&ex"
.endc
.end
