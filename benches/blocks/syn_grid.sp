Synapse transfer over input and weight

.include spice/bias_gen.spice
.include spice/input_mirror.spice
.include spice/synapse.spice

Vdd vdd 0 {vdd}
Vpd pd 0 0

* bias generator with one unit of each kind as a start-up check
Xbias vdd 0 pd vbn vbp vcm ix0p ix0n bias_gen
XUN dn vbn 0 0 sg13_lv_nmos w=1u l=1u
XUP dp vbp vdd vdd sg13_lv_pmos w=2u l=1u
Vdn dn 0 {vdd/2}
Vdp dp 0 {vdd/2}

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
+ xp0 xp1 xp2 xp3 xp4 xp5 xp6 xp7 xp8 xn0 xn1 xn2 xn3 xn4 xn5 xn6 xn7 xn8 0 input_mirror
XSYN vdd xp1 xn1 wp wn sump sumn vbn vbp 0 synapse

.nodeset v(vbn)=0.3 v(vbp)={vdd-0.45} v(xbias.kick)=0

.control
* check that the bias has started
op
let unit_n_ua = -1e6 * i(vdn)
let unit_p_ua = 1e6 * i(vdp)
echo "unit_n_ua = $&unit_n_ua"
echo "unit_p_ua = $&unit_p_ua"
if unit_n_ua < 0.3
  echo "syn_grid: the bias generator did not start"
  quit
end

* sweep input (inner) and weight (outer)
dc vxk -1 1 0.25 vwc -1 1 0.25
let y = i(vsump) - i(vsumn)
let p = v(xk) * v(wc)
let pm = mean(p)
let ym = mean(y)
let g = mean((p - pm) * (y - ym)) / mean((p - pm) * (p - pm))
let c = ym - g * pm
let r = y - g * p - c
let lin_err_pct = 100 * vecmax(abs(r)) / abs(g)
let iout_full_ua = 1e6 * y[80]
let gain_ua = 1e6 * g
let offset_ua = 1e6 * c
echo "iout_full_ua = $&iout_full_ua"
echo "gain_ua = $&gain_ua"
echo "offset_ua = $&offset_ua"
echo "lin_err_pct = $&lin_err_pct"

* weight stage alone at full input
alter vxk dc=1
dc vwc -1 1 0.1
let yw = i(vsump) - i(vsumn)
let ww = v(wc)
let gw = mean(yw * ww) / mean(ww * ww)
let cw = mean(yw)
let weight_err_pct = 100 * vecmax(abs(yw - gw * ww - cw)) / abs(gw)
echo "weight_err_pct = $&weight_err_pct"

* translinear input alone at full weight
alter vwc dc=1
dc vxk -1 1 0.1
let yx = i(vsump) - i(vsumn)
let xx = v(xk)
let gx = mean(yx * xx) / mean(xx * xx)
let cx = mean(yx)
let input_err_pct = 100 * vecmax(abs(yx - gx * xx - cx)) / abs(gx)
echo "input_err_pct = $&input_err_pct"
.endc
.end
