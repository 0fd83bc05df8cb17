Synapse operating points at full weight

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
* full input, weight at +1 then -1
alter vxk dc=1
let worst = 1
foreach wv 1 -1
  alter vwc dc=$wv
  op
  let vbn_v = v(vbn)
  echo "w $wv: vbn $&vbn_v"
  let tail_a = v(xsyn.ta)
  let tail_b = v(xsyn.tb)
  let src_a = v(xsyn.sa)
  let src_b = v(xsyn.sb)
  let xp = v(xp1)
  let xn = v(xn1)
  let tail_vsd = v(vdd) - max(src_a, src_b)
  echo "w $wv: ta $&tail_a tb $&tail_b sa $&src_a sb $&src_b xp $&xp xn $&xn"
  * margins of every device
  let margin = @n.xsyn.xm1.nsg13_lv_nmos[vds] - @n.xsyn.xm1.nsg13_lv_nmos[vdss]
  let id = 1e6 * @n.xsyn.xm1.nsg13_lv_nmos[ids]
  echo "w $wv: xm1 id_ua $&id margin_v $&margin"
  let worst = min(worst, margin)
  let margin = @n.xsyn.xm2.nsg13_lv_nmos[vds] - @n.xsyn.xm2.nsg13_lv_nmos[vdss]
  let id = 1e6 * @n.xsyn.xm2.nsg13_lv_nmos[ids]
  echo "w $wv: xm2 id_ua $&id margin_v $&margin"
  let worst = min(worst, margin)
  let margin = @n.xsyn.xm3.nsg13_lv_nmos[vds] - @n.xsyn.xm3.nsg13_lv_nmos[vdss]
  let id = 1e6 * @n.xsyn.xm3.nsg13_lv_nmos[ids]
  echo "w $wv: xm3 id_ua $&id margin_v $&margin"
  let worst = min(worst, margin)
  let margin = @n.xsyn.xm4.nsg13_lv_nmos[vds] - @n.xsyn.xm4.nsg13_lv_nmos[vdss]
  let id = 1e6 * @n.xsyn.xm4.nsg13_lv_nmos[ids]
  echo "w $wv: xm4 id_ua $&id margin_v $&margin"
  let worst = min(worst, margin)
  let margin = @n.xsyn.xm5.nsg13_lv_nmos[vds] - @n.xsyn.xm5.nsg13_lv_nmos[vdss]
  let id = 1e6 * @n.xsyn.xm5.nsg13_lv_nmos[ids]
  echo "w $wv: xm5 id_ua $&id margin_v $&margin"
  let worst = min(worst, margin)
  let margin = @n.xsyn.xm6.nsg13_lv_nmos[vds] - @n.xsyn.xm6.nsg13_lv_nmos[vdss]
  let id = 1e6 * @n.xsyn.xm6.nsg13_lv_nmos[ids]
  echo "w $wv: xm6 id_ua $&id margin_v $&margin"
  let worst = min(worst, margin)
  let margin = @n.xsyn.xm7.nsg13_lv_pmos[vds] - @n.xsyn.xm7.nsg13_lv_pmos[vdss]
  let id = 1e6 * @n.xsyn.xm7.nsg13_lv_pmos[ids]
  echo "w $wv: xm7 id_ua $&id margin_v $&margin"
  let worst = min(worst, margin)
  let margin = @n.xsyn.xm8.nsg13_lv_pmos[vds] - @n.xsyn.xm8.nsg13_lv_pmos[vdss]
  let id = 1e6 * @n.xsyn.xm8.nsg13_lv_pmos[ids]
  echo "w $wv: xm8 id_ua $&id margin_v $&margin"
  let worst = min(worst, margin)
  let margin = @n.xsyn.xm9.nsg13_lv_pmos[vds] - @n.xsyn.xm9.nsg13_lv_pmos[vdss]
  let id = 1e6 * @n.xsyn.xm9.nsg13_lv_pmos[ids]
  echo "w $wv: xm9 id_ua $&id margin_v $&margin"
  let worst = min(worst, margin)
  let margin = @n.xsyn.xm10.nsg13_lv_pmos[vds] - @n.xsyn.xm10.nsg13_lv_pmos[vdss]
  let id = 1e6 * @n.xsyn.xm10.nsg13_lv_pmos[ids]
  echo "w $wv: xm10 id_ua $&id margin_v $&margin"
  let worst = min(worst, margin)
end
echo "sat_margin_min_v = $&worst"
.endc
.end
