Lavix bias generator operating point and output compliance
.include spice/bias_gen.spice

Vdd vdd 0 {vdd}
Vpd pd 0 0
Xdut vdd 0 pd vbn vbp vcm ix0p ix0n bias_gen
Vx0p ix0p 0 0.7
Vx0n ix0n 0 0.7

* consumer units, drains at the diode voltages
XUN dn vbn 0 0 sg13_lv_nmos w=1u l=1u
XUP dp vbp vdd vdd sg13_lv_pmos w=2u l=1u
Edn dn 0 vbn 0 1
Edp dp 0 vbp 0 1

* consumer units, drains where the synapse sinks and the readout sources sit
XTN tn vbn 0 0 sg13_lv_nmos w=1u l=1u
XTP tp vbp vdd vdd sg13_lv_pmos w=2u l=1u
Vtn tn 0 0.2
Vtp tp 0 {vdd/2}

.nodeset v(xdut.coren)=0.3 v(xdut.corep)={vdd-0.45} v(vbn)=0.33 v(vbp)={vdd-0.5}
+ v(xdut.kick)=0 v(xdut.pk)=0 v(xdut.src)=0.055 v(xdut.casn)=0.65 v(xdut.casb)=0.72

.control
* solve at the started state, pins at the top of their range
op
let src = v(xdut.src)
if src < 0.03
  echo "bias_op: the core did not start"
  quit
end
let core_ua = @n.xdut.xm2.nsg13_lv_nmos[ids] * 1e6
let unit_n_ua = -i(edn) * 1e6
let unit_p_ua = i(edp) * 1e6
let pn_ratio = unit_p_ua / unit_n_ua
let sink_ua = -i(vtn) * 1e6
let source_ua = i(vtp) * 1e6
let vcm_error_mv = (v(vcm) - v(vdd) / 2) * 1e3
let block_ua = -i(vdd) * 1e6 - unit_p_ua - source_ua - (i(vx0p) + i(vx0n)) * 1e6
echo "core_ua = $&core_ua"
echo "unit_n_ua = $&unit_n_ua"
echo "unit_p_ua = $&unit_p_ua"
echo "pn_ratio = $&pn_ratio"
echo "sink_ua = $&sink_ua"
echo "source_ua = $&source_ua"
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
