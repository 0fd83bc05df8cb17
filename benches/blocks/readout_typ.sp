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

* Temporary synapse array: 0.5 pF and 25.2 uA on each summing node, with a
* full-scale differential step of 17.2 uA at 400 ns.
XCSP sump 0 cap_cmim w=18.2u l=18.2u
XCSN sumn 0 cap_cmim w=18.2u l=18.2u
ISP sump 0 PWL(0 25.2u 400n 25.2u 401n 16.6u)
ISN sumn 0 PWL(0 25.2u 400n 25.2u 401n 33.8u)

* device under test and its load
XDUT vddr 0 pd sump sumn outp outn vbn vbp vcm readout
XCLP outp 0 cap_cmim w=18.2u l=18.2u
XCLN outn 0 cap_cmim w=18.2u l=18.2u

.control
save v(outp) v(outn) v(sump) v(sumn) i(VDDR) v(xdut.xcore.xa.nb) v(xdut.xcore.xa.tail) v(xdut.xcore.xa.gp) v(xdut.xcore.pcm)
tran 0.05n 700n
let vd = v(outp) - v(outn)
meas tran nb_v find v(xdut.xcore.xa.nb) at=390n
meas tran tail_v find v(xdut.xcore.xa.tail) at=390n
meas tran gp_v find v(xdut.xcore.xa.gp) at=390n
meas tran pcm_v find v(xdut.xcore.pcm) at=390n
meas tran sum_v find v(sump) at=390n
meas tran vd0 find vd at=395n
meas tran vd1 find vd at=695n
meas tran cm_v avg v(outp) from=300n to=390n
meas tran cmn_v avg v(outn) from=300n to=390n
meas tran i_q avg i(VDDR) from=300n to=390n
let rt = (vd1 - vd0) / 17.2e-6
let iq_ua = -i_q * 1e6
let iota_ua = iq_ua - 50.4
let vcm_out = (cm_v + cmn_v) / 2
let err = abs(vd - vd1) / abs(vd1 - vd0)
meas tran ts when err=0.005 cross=last from=400n
let ts_ns = (ts - 400n) * 1e9
let rt_kohm = rt / 1e3
echo "transimpedance_kohm = $&rt_kohm"
echo "out_cm_v = $&vcm_out"
echo "vd_initial_v = $&vd0"
echo "settle_ns = $&ts_ns"
echo "supply_ua = $&iq_ua"
echo "ota_and_bias_ua = $&iota_ua"
.endc
.end
