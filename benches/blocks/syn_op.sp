Synapse operating point at full input and weight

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

* units at the bias diodes' own drain voltages
XUND dnd vbn 0 0 sg13_lv_nmos w=1u l=1u
XUPD dpd vbp vdd vdd sg13_lv_pmos w=2u l=1u
Ednd dnd 0 vbn 0 1
Edpd dpd 0 vbp 0 1

* input pins at x = +1 through the bench source impedance
Iinp 0 inp1 16u
Rinp inp1 0 10meg
Cinp inp1 0 50f
Iinn 0 inn1 4u
Rinn inn1 0 10meg
Cinn inn1 0 50f

* weights at w = +1 through 10 kohm
Vwp wps 0 0.4
Vwn wns 0 0.2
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
op
let unit_n_ua = -1e6 * i(vdn)
let unit_p_ua = 1e6 * i(vdp)
echo "unit_n_ua = $&unit_n_ua"
echo "unit_p_ua = $&unit_p_ua"
if unit_n_ua < 0.3
  echo "syn_op: the bias generator did not start"
  quit
end

* The cell is symmetric, so w = -1 and x = -1 only swap the roles of matched
* devices and this one point covers every device at full scale.
let pin_max_v = max(v(inp1), v(inn1))
let pin_min_v = min(v(inp1), v(inn1))
echo "pin_max_v = $&pin_max_v"
echo "pin_min_v = $&pin_min_v"
let ta = v(xsyn.ta)
let tb = v(xsyn.tb)
let ba = v(xsyn.ra)
let bb = v(xsyn.rb)
let sa = v(xsyn.sa)
let sb = v(xsyn.sb)
echo "nodes: ta $&ta tb $&tb ba $&ba bb $&bb sa $&sa sb $&sb"

* tail clamps, which must be off when awake
let clamp_na = 1e9 * max(abs(@n.xsyn.xm20.nsg13_lv_pmos[ids]), abs(@n.xsyn.xm21.nsg13_lv_pmos[ids]))
echo "clamp_na = $&clamp_na"

* output and quad tail currents
let iout_full_ua = 1e6 * (i(vsump) - i(vsumn))
let tail_a = 1e6 * (@n.xsyn.xm1.nsg13_lv_nmos[ids] + @n.xsyn.xm2.nsg13_lv_nmos[ids])
let tail_b = 1e6 * (@n.xsyn.xm3.nsg13_lv_nmos[ids] + @n.xsyn.xm4.nsg13_lv_nmos[ids])
let tail_min_ua = min(tail_a, tail_b)
let sink_ua = 1e6 * @n.xsyn.xm5.nsg13_lv_nmos[ids]
let weight_tail_ua = 1e6 * @n.xsyn.xm7.nsg13_lv_pmos[ids]
let draw_ua = 1e6 * (i(vsump) + i(vsumn))
echo "iout_full_ua = $&iout_full_ua"
echo "tail_a_ua = $&tail_a"
echo "tail_b_ua = $&tail_b"
echo "tail_min_ua = $&tail_min_ua"
echo "sink_ua = $&sink_ua"
echo "weight_tail_ua = $&weight_tail_ua"
echo "draw_ua = $&draw_ua"
let unit_n_diode_ua = -1e6 * i(ednd)
let unit_p_diode_ua = 1e6 * i(edpd)
let sink_units = sink_ua / unit_n_diode_ua
let weight_tail_units = weight_tail_ua / unit_p_diode_ua
echo "unit_n_diode_ua = $&unit_n_diode_ua"
echo "unit_p_diode_ua = $&unit_p_diode_ua"
echo "sink_units = $&sink_units"
echo "weight_tail_units = $&weight_tail_units"

* saturation margins, vds - vdsat
let margin = vector(10)
let margin[0] = @n.xsyn.xm1.nsg13_lv_nmos[vds] - @n.xsyn.xm1.nsg13_lv_nmos[vdss]
let margin[1] = @n.xsyn.xm2.nsg13_lv_nmos[vds] - @n.xsyn.xm2.nsg13_lv_nmos[vdss]
let margin[2] = @n.xsyn.xm3.nsg13_lv_nmos[vds] - @n.xsyn.xm3.nsg13_lv_nmos[vdss]
let margin[3] = @n.xsyn.xm4.nsg13_lv_nmos[vds] - @n.xsyn.xm4.nsg13_lv_nmos[vdss]
let margin[4] = @n.xsyn.xm5.nsg13_lv_nmos[vds] - @n.xsyn.xm5.nsg13_lv_nmos[vdss]
let margin[5] = @n.xsyn.xm6.nsg13_lv_nmos[vds] - @n.xsyn.xm6.nsg13_lv_nmos[vdss]
let margin[6] = @n.xsyn.xm7.nsg13_lv_pmos[vds] - @n.xsyn.xm7.nsg13_lv_pmos[vdss]
let margin[7] = @n.xsyn.xm8.nsg13_lv_pmos[vds] - @n.xsyn.xm8.nsg13_lv_pmos[vdss]
let margin[8] = @n.xsyn.xm9.nsg13_lv_pmos[vds] - @n.xsyn.xm9.nsg13_lv_pmos[vdss]
let margin[9] = @n.xsyn.xm10.nsg13_lv_pmos[vds] - @n.xsyn.xm10.nsg13_lv_pmos[vdss]
let quad_margin_v = vecmin(margin[0,3])
let sink_margin_v = vecmin(margin[4,5])
let tail_margin_v = vecmin(margin[6,7])
let pair_margin_v = vecmin(margin[8,9])
let sat_margin_min_v = vecmin(margin)
echo "quad_margin_v = $&quad_margin_v"
echo "sink_margin_v = $&sink_margin_v"
echo "tail_margin_v = $&tail_margin_v"
echo "pair_margin_v = $&pair_margin_v"
echo "sat_margin_min_v = $&sat_margin_min_v"
.endc
.end
