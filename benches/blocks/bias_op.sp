Lavix bias generator operating point and output compliance
.include spice/bias_gen.spice

Vdd vdd 0 {vdd}
Vpd pd 0 0
Xdut vdd 0 pd vbn vbp vcm ix0p ix0n bias_gen
Vx0p ix0p 0 0.7
Vx0n ix0n 0 0.7

* one consumer unit of each kind, drains at vdd/2
XUN dn vbn 0 0 sg13_lv_nmos w=1u l=1u
XUP dp vbp vdd vdd sg13_lv_pmos w=2u l=1u
Vdn dn 0 {vdd/2}
Vdp dp 0 {vdd/2}

.nodeset v(xdut.coren)=0.3 v(xdut.corep)={vdd-0.45} v(vbn)=0.3 v(vbp)={vdd-0.45}
+ v(xdut.kick)=0 v(xdut.src)=0.065

.control
* solve at the started state, pins at the top of their range
op
let src = v(xdut.src)
if src < 0.03
  echo "bias_op: the core did not start"
  quit
end
let unit_n_ua = -i(vdn) * 1e6
let unit_p_ua = i(vdp) * 1e6
let vcm_error_mv = (v(vcm) - v(vdd) / 2) * 1e3
let block_ua = -i(vdd) * 1e6 - unit_p_ua
echo "unit_n_ua = $&unit_n_ua"
echo "unit_p_ua = $&unit_p_ua"
echo "vcm_error_mv = $&vcm_error_mv"
echo "block_ua = $&block_ua"
set x0p_high = $&i(vx0p)
set x0n_high = $&i(vx0n)

* move the pins to the bottom of their range
alter vx0p dc=0.3
alter vx0n dc=0.3
op
let ix0p_ua = i(vx0p) * 1e6
let ix0n_ua = i(vx0n) * 1e6
let shift = vector(2)
let shift[0] = abs($x0p_high / i(vx0p) - 1)
let shift[1] = abs($x0n_high / i(vx0n) - 1)
let ix0_compliance_pct = 100 * maximum(shift)
let x0_ratio = i(vx0p) / i(vx0n)
echo "ix0p_ua = $&ix0p_ua"
echo "ix0n_ua = $&ix0n_ua"
echo "x0_ratio = $&x0_ratio"
echo "ix0_compliance_pct = $&ix0_compliance_pct"
.endc
.end
