Readout settling after full-scale steps, with the bias generator
.include spice/bias_gen.spice
.include spice/ota.spice
.include spice/readout.spice
* KLU, because the extracted readout has some 2000 wiring capacitors
.option method=gear reltol=1e-4 klu
.param trelease=10n
.param tup=250n
.param tswing=350n
.param tend=450n

* supplies, and power-down released at trelease
VDD vdd 0 {vdd}
VPD pd 0 PWL(0 {vdd} {trelease} {vdd} {trelease+1n} 0)

* bias generator, with the input mirror's diodes on its current outputs
Xbias vdd 0 pd vbn vbp vcm ix0p ix0n bias_gen
XDP ix0p ix0p 0 0 sg13_lv_nmos w=20u l=1u ng=20
XDN ix0n ix0n 0 0 sg13_lv_nmos w=5u l=1u ng=5

* Stand-in for the synapse array: 0.5 pF and 27 sink units on each summing
* wire, 6 on sumr, each unit a 1u/1u finger over 65 kOhm as in the bias
* generator's diode. The differential current steps from zero to full scale
* (19.6 uA) at tup and swings to minus full scale at tswing.
XCSP sump 0 cap_cmim w=18.2u l=18.2u
XCSN sumn 0 cap_cmim w=18.2u l=18.2u
XKP sump vbn kp 0 sg13_lv_nmos w=27u l=1u ng=27
XRKP kp 0 0 rppd w=1u l=9.27u b=0
XKN sumn vbn kn 0 sg13_lv_nmos w=27u l=1u ng=27
XRKN kn 0 0 rppd w=1u l=9.27u b=0
XKR sumr vbn kr 0 sg13_lv_nmos w=6u l=1u ng=6
XRKR kr 0 0 rppd w=1u l=41.7u b=0
IDP 0 sump PWL(0 0 {tup} 0 {tup+1n} 9.8u {tswing} 9.8u {tswing+1n} -9.8u)
IDN sumn 0 PWL(0 0 {tup} 0 {tup+1n} 9.8u {tswing} 9.8u {tswing+1n} -9.8u)

* device under test and its load
XDUT vdd 0 pd sump sumn outp outn vbn vbp vcm sumr readout
XCLP outp 0 cap_cmim w=18.2u l=18.2u
XCLN outn 0 cap_cmim w=18.2u l=18.2u

.control
save v(outp) v(outn) v(vbn) v(vbp) v(vdd)
echo "readout_alone: released at 10 ns, steps at 250 and 350 ns"
tran 0.5n 450n
let vd = v(outp) - v(outn)
let cm = (v(outp) + v(outn)) / 2
meas tran vd_null find vd at=245n
meas tran vd_up find vd at=345n
meas tran vd_down find vd at=445n
meas tran cm_v find cm at=445n
meas tran vbn_v find v(vbn) at=245n
meas tran vbp_v find v(vbp) at=245n
meas tran vdd_v find v(vdd) at=245n

* The bias must have started and the output must follow the steps.
let fullscale = vd_up - vd_null
echo "readout_alone: output $&vd_null V at zero, $&vd_up V at full scale, $&vd_down V at minus full scale"
echo "readout_alone: output common mode $&cm_v V, vbn $&vbn_v V, vbp $&vbp_v V"
let started = (vbn_v gt 0.15) and (vbp_v lt vdd_v - 0.3) and (fullscale gt 0.3)

* Take each step as settled once the output stays within 0.5% of full
* scale of the value it reaches before the next step.
let up_err = abs(vd - vd_up) / fullscale
let down_err = abs(vd - vd_down) / fullscale
meas tran t_up when up_err=0.005 cross=last from=250n to=345n
meas tran t_down when down_err=0.005 cross=last from=350n to=445n
let up_ns = (t_up - 250n) * 1e9
let down_ns = (t_down - 350n) * 1e9
echo "readout_alone: settled $&up_ns ns after the step up and $&down_ns ns after the swing"
let settle_ns = (up_ns gt down_ns) ? up_ns : down_ns
if started
  echo "settle_ns = $&settle_ns"
else
  echo "readout_alone: bias or readout not at its operating point"
end
.endc
.end
