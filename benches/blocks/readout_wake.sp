Readout wake-up from outputs at 0 V and at vdd
.include spice/ota.spice
.include spice/readout.spice
* KLU, because the extracted blocks hold thousands of wiring capacitors
.option method=gear reltol=1e-4 klu
.param vinit=0
.param trelease=100n

* supplies and power-down, released at trelease
VDD vdd 0 {vdd}
VPD pd 0 PWL(0 {vdd} {trelease} {vdd} {trelease+1n} 0)
VCM vcm 0 {vdd/2}
VHOLD hold 0 PWL(0 1 {trelease} 1 {trelease+1n} 0)
.model clamp sw vt=0.5 vh=0.1 ron=100 roff=1e12

* Bias diodes of ten unit fingers at 10 uA give the same gate voltages as
* the unit diode at 1 uA and come up ten times faster, so the readout's own
* wake-up is not hidden behind the bench's bias.
XDN vbn vbn 0 0 sg13_lv_nmos w=10u l=1u ng=10
IBN vdd vbn PWL(0 0 {trelease} 0 {trelease+1n} 10u)
XDP vbp vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=10
IBP vbp 0 PWL(0 0 {trelease} 0 {trelease+1n} 10u)
SBN vbn 0 hold 0 clamp
SBP vbp vdd hold 0 clamp

* Stand-in for the synapse array: 0.5 pF and NMOS sinks of 27 uA from vbn,
* which collapse at low drain voltage as the synapses do, and a steady
* differential current of 9.8 uA (half of full scale) after release.
XCSP sump 0 cap_cmim w=18.2u l=18.2u
XCSN sumn 0 cap_cmim w=18.2u l=18.2u
XKP sump vbn 0 0 sg13_lv_nmos w=27u l=1u ng=27
XKN sumn vbn 0 0 sg13_lv_nmos w=27u l=1u ng=27
IDP 0 sump PWL(0 0 {trelease} 0 {trelease+1n} 4.9u)
IDN sumn 0 PWL(0 0 {trelease} 0 {trelease+1n} 4.9u)

* device under test and its load, outputs held at vinit in power-down
* stand-in for the array's replica synapse
XKR sumr vbn 0 0 sg13_lv_nmos w=6u l=1u ng=6
XDUT vdd 0 pd sump sumn outp outn vbn vbp vcm sumr readout
XCLP outp 0 cap_cmim w=18.2u l=18.2u
XCLN outn 0 cap_cmim w=18.2u l=18.2u
VINIT init 0 {vinit*vdd}
SOP outp init hold 0 clamp
SON outn init hold 0 clamp

.control
save v(outp) v(outn) v(sump) v(sumn) v(vbn) v(vbp)
let cases = vector(2)
let worst_ns = 0
foreach level 0 1
  if $level eq 1
    alterparam vinit=1
    reset
  end
  tran 0.1n 600n
  let vd = v(outp) - v(outn)
  let cm = (v(outp) + v(outn)) / 2
  meas tran vbn_end find v(vbn) at=600n
  meas tran vbp_end find v(vbp) at=600n
  meas tran vd_end find vd at=600n
  meas tran cm_end find cm at=600n
  meas tran sum_low min v(sump) from=100n to=600n
  * Take the bias as up when its mirrors carry their final current within
  * 1%, which in weak inversion is about 0.3 mV of gate voltage.
  let vbn_err = abs(v(vbn) - vbn_end) / 0.3m * 0.01
  let vbp_err = abs(v(vbp) - vbp_end) / 0.3m * 0.01
  let vd_err = abs(vd - vd_end) / abs(vd_end)
  let cm_err = abs(cm - cm_end) / cm_end
  meas tran t_vbn when vbn_err=0.01 cross=last from=100n
  meas tran t_vbp when vbp_err=0.01 cross=last from=100n
  meas tran t_vd when vd_err=0.01 cross=last from=100n
  meas tran t_cm when cm_err=0.01 cross=last from=100n
  let t_bias = (t_vbn gt t_vbp) ? t_vbn : t_vbp
  let t_out = (t_vd gt t_cm) ? t_vd : t_cm
  let after_bias_ns = (t_out - t_bias) * 1e9
  let after_release_ns = (t_out - 100n) * 1e9
  let bias_ns = (t_bias - 100n) * 1e9
  echo "from vinit*vdd = $level: bias_up_ns = $&bias_ns"
  echo "from vinit*vdd = $level: out_after_release_ns = $&after_release_ns"
  echo "from vinit*vdd = $level: out_after_bias_ns = $&after_bias_ns"
  echo "from vinit*vdd = $level: out_diff_v = $&vd_end, out_cm_v = $&cm_end, sump_min_v = $&sum_low"
  if after_bias_ns gt worst_ns
    let worst_ns = after_bias_ns
  end
end
echo "wake_after_bias_ns = $&worst_ns"
.endc
.end
