Readout supply current in power-down
.include spice/ota.spice
.include spice/readout.spice
.option method=gear reltol=1e-4

* supplies, power-down held
VDD vdd 0 {vdd}
VDDR vddr 0 {vdd}
VPD pd 0 {vdd}
VCM vcm 0 {vdd/2}

* bias lines at their power-down rails, as the bias generator holds them
VBN vbn 0 0
VBP vbp vdd 0

* stand-in for the synapse array, its sinks off with vbn
XCSP sump 0 cap_cmim w=18.2u l=18.2u
XCSN sumn 0 cap_cmim w=18.2u l=18.2u
XKP sump vbn 0 0 sg13_lv_nmos w=27u l=1u ng=27
XKN sumn vbn 0 0 sg13_lv_nmos w=27u l=1u ng=27

* device under test and its load
* stand-in for the array's replica synapse
XKR sumr vbn 0 0 sg13_lv_nmos w=6u l=1u ng=6
XDUT vddr 0 pd sump sumn outp outn vbn vbp vcm sumr readout
XCLP outp 0 cap_cmim w=18.2u l=18.2u
XCLN outn 0 cap_cmim w=18.2u l=18.2u

.control
save i(VDDR) v(outp) v(sump)
tran 1n 3u
meas tran i_avg avg i(VDDR) from=2u to=3u
meas tran out_v find v(outp) at=3u
meas tran sum_v find v(sump) at=3u
let i_pd_ua = -i_avg * 1e6
echo "readout_pd_ua = $&i_pd_ua"
echo "pd_out_v = $&out_v"
echo "pd_sum_v = $&sum_v"
.endc
.end
