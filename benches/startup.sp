Lavix bias generator start-up
.include spice/bias_gen.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* column load on one bias generator
* 200 NMOS and 150 PMOS consumer units with their drains at idn and idp, wires,
* the CMFB gates on vcm and the bias synapse's input diodes. The PMOS units
* draw from a copy of the supply, so the source on vdd carries the block alone.
.subckt bias_loads vdd vbn vbp vcm ix0p ix0n idn idp
XLN idn vbn 0 0 sg13_lv_nmos w=1u l=1u m=200
Eload vddl 0 vdd 0 1
XLP idp vbp vddl vddl sg13_lv_pmos w=2u l=1u m=150
XWN vbn 0 cparasitic c=200f
XWP vbp 0 cparasitic c=200f
XWC vcm 0 cparasitic c=100f
XDP ix0p ix0p 0 0 sg13_lv_nmos w=20u l=1u ng=20
XDN ix0n ix0n 0 0 sg13_lv_nmos w=5u l=1u ng=5
.ends bias_loads

* reference copy, solved at its intended state
Vdr vddr 0 {vdd}
Xref vddr 0 0 vbnr vbpr vcmr x0pr x0nr bias_gen
Xlr vddr vbnr vbpr vcmr x0pr x0nr idnr idpr bias_loads
Enr idnr 0 vddr 0 0.5
Epr idpr 0 vddr 0 0.5
.nodeset v(xref.coren)=0.23 v(xref.corep)={vdd-0.43} v(vbnr)=0.3 v(vbpr)={vdd-0.45}
+ v(xref.kick)=0 v(xref.pk)=0 v(xref.src)=0.06 v(vcmr)={vdd/2} v(xref.casn)=0.6 v(xref.casb)=0.7

* case a: supply ramp of 10 ns from 1 us, pd low
Vda vdda 0 pwl(0 0 1u 0 1.01u {vdd})
Xa vdda 0 0 vbna vbpa vcma x0pa x0na bias_gen
Xla vdda vbna vbpa vcma x0pa x0na idna idpa bias_loads
Ena idna 0 vdda 0 0.5
Epa idpa 0 vdda 0 0.5

* case b: supply ramp of 100 us from 1 us, pd low
Vdb vddb 0 pwl(0 0 1u 0 101u {vdd})
Xb vddb 0 0 vbnb vbpb vcmb x0pb x0nb bias_gen
Xlb vddb vbnb vbpb vcmb x0pb x0nb idnb idpb bias_loads
Enb idnb 0 vddb 0 0.5
Epb idpb 0 vddb 0 0.5

* case c: pd released at 3 us through a kit buffer, supply up
Vdc vddc 0 {vdd}
Vpdc pdin 0 pwl(0 {vdd} 3u {vdd} 3.0001u 0)
Xbuf pdc pdin vddc 0 sg13g2_buf_1
Xc vddc 0 pdc vbnc vbpc vcmc x0pc x0nc bias_gen
Xlc vddc vbnc vbpc vcmc x0pc x0nc idnc idpc bias_loads
Enc idnc 0 vddc 0 0.5
Epc idpc 0 vddc 0 0.5

.option method=gear reltol=1e-4

.control
let ok = 1

* solve the reference at its intended state
op
let core_ref = v(xref.src)
let icore_ref = @n.xref.xm2.nsg13_lv_nmos[ids]
let n_ref = -i(enr)
let p_ref = i(epr)
let kick_ref = v(xref.kick)
let kick_limit = 0.1 * v(vddr)
let unit_n = n_ref / 200
let unit_p = p_ref / 150
let x0p = @n.xlr.xdp.nsg13_lv_nmos[ids]
let x0n = @n.xlr.xdn.nsg13_lv_nmos[ids]
let i_block = -i(vdr)
let vbn_ref = v(vbnr)
let vbp_ref = v(vbpr)
let vcm_ref = v(vcmr)
echo "startup: reference core current $&icore_ref A, kick node $&kick_ref V"
echo "startup: reference vbn $&vbn_ref V, vbp $&vbp_ref V, vcm $&vcm_ref V"
echo "startup: reference units NMOS $&unit_n A, PMOS $&unit_p A, ix0p $&x0p A, ix0n $&x0n A, supply $&i_block A"

* The operating point must be the started state, not the zero-current one
* or a transient fallback that settled elsewhere.
if core_ref < 0.03 | unit_n < 0.2u | unit_p < 0.2u
  echo "startup: reference is not at its intended state"
  let ok = 0
end
if kick_ref > kick_limit | v(xref.pk) > kick_limit
  echo "startup: start-up device still driven in the reference"
  let ok = 0
end
set core_ref = $&core_ref
set icore_ref = $&icore_ref
set n_ref = $&n_ref
set p_ref = $&p_ref
set ok_ref = $&ok

* run the three cases
save v(xa.src) i(ena) i(epa) @n.xa.xsk.nsg13_lv_nmos[ids] @n.xa.xskl.nsg13_lv_pmos[ids]
save v(xb.src) i(enb) i(epb) @n.xb.xsk.nsg13_lv_nmos[ids] @n.xb.xskl.nsg13_lv_pmos[ids]
save v(xc.src) i(enc) i(epc) @n.xc.xsk.nsg13_lv_nmos[ids] @n.xc.xskl.nsg13_lv_pmos[ids]
save v(vbnc) v(vbpc) v(vcmc) i(vdc)
tran 0.1n 102u 0 20n
let core_ref = $core_ref
let icore_ref = $icore_ref
let n_ref = $n_ref
let p_ref = $p_ref
let ok = $ok_ref

* Each case ends 1 us after its ramp, or 150 ns after pd falls, half the
* column's wake-up limit. Every measure starts from a value that fails.
let t_release = 3u
let t_end_a = 2.01u
let t_end_b = 102u - 1n
let t_end_c = t_release + 150n
let ca = 1e30
let na = 1e30
let pa = 1e30
let ka = 1e30
let sa = 1e30
meas tran ca find v(xa.src) at=$&t_end_a
meas tran na find i(ena) at=$&t_end_a
meas tran pa find i(epa) at=$&t_end_a
meas tran ka find @n.xa.xsk.nsg13_lv_nmos[ids] at=$&t_end_a
meas tran sa find @n.xa.xskl.nsg13_lv_pmos[ids] at=$&t_end_a
let cb = 1e30
let nb = 1e30
let pb = 1e30
let kb = 1e30
let sb = 1e30
meas tran cb find v(xb.src) at=$&t_end_b
meas tran nb find i(enb) at=$&t_end_b
meas tran pb find i(epb) at=$&t_end_b
meas tran kb find @n.xb.xsk.nsg13_lv_nmos[ids] at=$&t_end_b
meas tran sb find @n.xb.xskl.nsg13_lv_pmos[ids] at=$&t_end_b
let cc = 1e30
let nc = 1e30
let pc = 1e30
let kc = 1e30
let sc = 1e30
meas tran cc find v(xc.src) at=$&t_end_c
meas tran nc find i(enc) at=$&t_end_c
meas tran pc find i(epc) at=$&t_end_c
meas tran kc find @n.xc.xsk.nsg13_lv_nmos[ids] at=$&t_end_c
meas tran sc find @n.xc.xskl.nsg13_lv_pmos[ids] at=$&t_end_c

* check that every case was measured
if ca > 1e29 | na > 1e29 | pa > 1e29 | ka > 1e29 | sa > 1e29
  echo "startup: case a was not measured"
  let ok = 0
end
if cb > 1e29 | nb > 1e29 | pb > 1e29 | kb > 1e29 | sb > 1e29
  echo "startup: case b was not measured"
  let ok = 0
end
if cc > 1e29 | nc > 1e29 | pc > 1e29 | kc > 1e29 | sc > 1e29
  echo "startup: case c was not measured"
  let ok = 0
end

* take the least current ratio over cases, core and both mirrors
let ratios = vector(9)
let ratios[0] = ca / core_ref
let ratios[1] = -na / n_ref
let ratios[2] = pa / p_ref
let ratios[3] = cb / core_ref
let ratios[4] = -nb / n_ref
let ratios[5] = pb / p_ref
let ratios[6] = cc / core_ref
let ratios[7] = -nc / n_ref
let ratios[8] = pc / p_ref
let ratio = minimum(ratios)
let ratio_a = minimum(ratios[0,2])
let ratio_b = minimum(ratios[3,5])
let ratio_c = minimum(ratios[6,8])
echo "startup: least ratio, case a $&ratio_a, case b $&ratio_b, case c $&ratio_c"

* take the largest start-up current, as a share of the core current
* XSK carries both kick devices, and XSKL feeds the weak pull-up XMKL, whose
* current leaves through XMKN and through the gate of its long channel. Both
* count.
let kicks = vector(3)
let kicks[0] = 100 * (abs(ka) + abs(sa)) / abs(icore_ref * ca / core_ref)
let kicks[1] = 100 * (abs(kb) + abs(sb)) / abs(icore_ref * cb / core_ref)
let kicks[2] = 100 * (abs(kc) + abs(sc)) / abs(icore_ref * cc / core_ref)
let kick = maximum(kicks)
let senses = vector(3)
let senses[0] = 100 * abs(sa) / abs(icore_ref * ca / core_ref)
let senses[1] = 100 * abs(sb) / abs(icore_ref * cb / core_ref)
let senses[2] = 100 * abs(sc) / abs(icore_ref * cc / core_ref)
let sense = maximum(senses)

* time the wake-up of case c against the values at the end of the run
let last = length(v(vbnc)) - 1
let n_final = v(vbnc)[last]
let p_final = v(vbpc)[last]
let m_final = v(vcmc)[last]
let n_error = abs(v(vbnc) - n_final) - 0.01 * n_final
let p_error = abs(v(vbpc) - p_final) - 0.01 * p_final
let m_error = abs(v(vcmc) - m_final) - 0.01 * m_final
let tn = 1e30
let tp = 1e30
let tm = 1e30
meas tran tn when n_error=0 cross=last
meas tran tp when p_error=0 cross=last
meas tran tm when m_error=0 cross=last
if tn > 1e29 | tp > 1e29 | tm > 1e29 | tn < t_release | tp < t_release | tm < t_release
  echo "startup: wake-up of case c was not timed"
  let ok = 0
end
if n_error[last] > 0 | p_error[last] > 0 | m_error[last] > 0
  echo "startup: case c did not settle"
  let ok = 0
end
let settled = vector(3)
let settled[0] = tn
let settled[1] = tp
let settled[2] = tm
let t_bias = (maximum(settled) - t_release) * 1e9
let tn_ns = (tn - t_release) * 1e9
let tp_ns = (tp - t_release) * 1e9
let tm_ns = (tm - t_release) * 1e9
echo "startup: wake-up vbn $&tn_ns ns, vbp $&tp_ns ns, vcm $&tm_ns ns"

* take the block's supply current in power-down and awake
let ipd = 1e30
let iact = 1e30
meas tran ipd avg i(vdc) from=2.5u to=2.9u
meas tran iact avg i(vdc) from=90u to=100u
if ipd > 1e29 | iact > 1e29
  echo "startup: supply current was not measured"
  let ok = 0
end
let i_pd_na = -ipd * 1e9
let i_active_ua = -iact * 1e6

if ok = 1
  echo "i_ratio = $&ratio"
  echo "i_kick_pct = $&kick"
  echo "t_bias_ns = $&t_bias"
  echo "i_sense_pct = $&sense"
  echo "i_pd_na = $&i_pd_na"
  echo "i_active_ua = $&i_active_ua"
else
  echo "startup: FAILED, no figures printed"
end
.endc
.end
