Readout at its operating point and a full-scale step
.include spice/ota.spice
.include spice/readout.spice
.option method=gear reltol=1e-4

* supplies
VDD vdd 0 {vdd}
VDDR vddr 0 {vdd}
VPD pd 0 0
VCM vcm 0 {vdd/2}

* unit bias diodes from 1 uA bench sources
XDN vbn vbn 0 0 sg13_lv_nmos w=1u l=1u
IBN vdd vbn 1u
XDP vbp vbp vdd vdd sg13_lv_pmos w=2u l=1u
IBP vbp 0 1u

* Stand-in for the synapse array: 0.5 pF and 27 uA on each summing node, what
* nine synapses take with 1 uA units and their sinks' drains near 0.25 V, and a
* full-scale differential step of 19.6 uA at 400 ns.
XCSP sump 0 cap_cmim w=18.2u l=18.2u
XCSN sumn 0 cap_cmim w=18.2u l=18.2u
ISP sump 0 PWL(0 27u 400n 27u 401n 17.2u)
ISN sumn 0 PWL(0 27u 400n 27u 401n 36.8u)

* device under test and its load
* stand-in for the array's replica synapse
XKR sumr vbn 0 0 sg13_lv_nmos w=6u l=1u ng=6
XDUT vddr 0 pd sump sumn outp outn vbn vbp vcm sumr readout
XCLP outp 0 cap_cmim w=18.2u l=18.2u
XCLN outn 0 cap_cmim w=18.2u l=18.2u

.control
save v(outp) v(outn) v(sump) v(sumn) v(vcm) i(VDDR) v(xdut.xcore.xa_nb) v(xdut.xcore.xa_tail) v(xdut.xcore.xa_gp) v(sumr)
tran 0.05n 700n
let vd = v(outp) - v(outn)
meas tran nb_v find v(xdut.xcore.xa_nb) at=390n
meas tran tail_v find v(xdut.xcore.xa_tail) at=390n
meas tran gp_v find v(xdut.xcore.xa_gp) at=390n
meas tran pcm_v find v(sumr) at=390n
meas tran sum_v find v(sump) at=390n
meas tran sumn_v find v(sumn) at=390n
meas tran vd0 find vd at=395n
meas tran vd1 find vd at=695n
meas tran cm_v avg v(outp) from=300n to=390n
meas tran cmn_v avg v(outn) from=300n to=390n
meas tran i_q avg i(VDDR) from=300n to=390n
let rt = (vd1 - vd0) / 19.6e-6
let iq_ua = -i_q * 1e6
let iota_ua = iq_ua - 46.4
let vcm_out = (cm_v + cmn_v) / 2
let err = abs(vd - vd1) / abs(vd1 - vd0)
meas tran ts when err=0.005 cross=last from=400n
let ts_ns = (ts - 400n) * 1e9
let rt_kohm = rt / 1e3
echo "transimpedance_kohm = $&rt_kohm"
let out_cm_offset_mv = 1000 * (vcm_out - v(vcm)[0])
let sum_cm_offset_mv = 1000 * ((sum_v + sumn_v) / 2 - v(vcm)[0])
echo "out_cm_v = $&vcm_out"
echo "out_cm_offset_mv = $&out_cm_offset_mv"
echo "sum_cm_offset_mv = $&sum_cm_offset_mv"
echo "vd_initial_v = $&vd0"
echo "settle_ns = $&ts_ns"
echo "supply_ua = $&iq_ua"
echo "ota_and_bias_ua = $&iota_ua"
.endc
.end
