Readout loop gain by Tian's method
.include spice/ota.spice
.include spice/readout.spice
.option method=gear reltol=1e-4

* supplies
VDD vdd 0 {vdd}
VPD pd 0 0
VCM vcm 0 {vdd/2}

* unit bias diodes from 1 uA bench sources
XDN vbn vbn 0 0 sg13_lv_nmos w=1u l=1u
IBN vdd vbn 1u
XDP vbp vbp vdd vdd sg13_lv_pmos w=2u l=1u
IBP vbp 0 1u

* Temporary stand-in for the synapse array until it exists: 0.5 pF of
* cap_cmim and a 25.2 uA bench sink on each summing node.
XCSP sump 0 cap_cmim w=18.2u l=18.2u
XCSN sumn 0 cap_cmim w=18.2u l=18.2u
ISP sump 0 25.2u
ISN sumn 0 25.2u

* readout with its output stage drains brought out, and the output load
XDUT vdd 0 pd sump sumn outp outn drivep driven vbn vbp vcm readout_core
XCLP outp 0 cap_cmim w=18.2u l=18.2u
XCLN outn 0 cap_cmim w=18.2u l=18.2u

* Probes between the drains and the outputs. Both the differential loop
* (through Rf) and the CMFB loop (through the sense resistors) pass here,
* while the Miller branches stay closed on the drain side.
* The n side has one probe of each kind in antiphase and one in phase,
* because alter sets the magnitude only.
VPP drivep outp dc 0 ac 0
VPN driven midn dc 0 ac 0 180
VPNC midn outn dc 0 ac 0
IPP 0 drivep dc 0 ac 0
IPN 0 driven dc 0 ac 0 180
IPNC 0 driven dc 0 ac 0

.control
save v(drivep) v(driven) i(vpp) i(vpn) v(outp) v(outn) v(sump) v(xdut.xa.tail) v(vcm)

* check that the bias has started
let bias_ok = 0
op
let bias_ok = (v(xdut.xa.tail) gt 0.05) and (abs(v(outp) - v(vcm)) lt 0.1) and (abs(v(sump) - v(vcm)) lt 0.2)
if bias_ok eq 0
  echo "stab: readout not at its operating point"
  quit 1
end

* differential injection, voltage then current
alter vpp acmag=1
alter vpn acmag=1
ac dec 40 1e4 1e10
let vdv = (v(drivep) - v(driven)) / 2
let vdi = (i(vpp) - i(vpn)) / 2
alter vpp acmag=0
alter vpn acmag=0
alter ipp acmag=1
alter ipn acmag=1
ac dec 40 1e4 1e10
let idv = (v(drivep) - v(driven)) / 2
let idi = (i(vpp) - i(vpn)) / 2

* common-mode injection, voltage then current
alter ipp acmag=0
alter ipn acmag=0
alter vpp acmag=1
alter vpnc acmag=1
ac dec 40 1e4 1e10
let cvv = (v(drivep) + v(driven)) / 2
let cvi = (i(vpp) + i(vpn)) / 2
alter vpp acmag=0
alter vpnc acmag=0
alter ipp acmag=1
alter ipnc acmag=1
ac dec 40 1e4 1e10
let civ = (v(drivep) + v(driven)) / 2
let cii = (i(vpp) + i(vpn)) / 2

* loop gains, positive at low frequency for negative feedback
let tdiff = -1 / (1 - 1 / (2 * (ac1.vdi * ac2.idv - ac1.vdv * ac2.idi) + ac1.vdv + ac2.idi))
let tcm = -1 / (1 - 1 / (2 * (ac3.cvi * civ - ac3.cvv * cii) + ac3.cvv + cii))
let mag_diff = abs(tdiff)
let mag_cm = abs(tcm)
let ph_diff = 180 / pi * cph(tdiff)
let ph_cm = 180 / pi * cph(tcm)
let dc_diff = mag_diff[0]
let dc_cm = mag_cm[0]

* Unity crossings. A loop that never crosses, or starts below unity,
* fails the run rather than leaving an old value.
let ugf_diff = -1
let ugf_cm = -1
meas ac ugf_diff when mag_diff=1 fall=1
meas ac ugf_cm when mag_cm=1 fall=1
if (ugf_diff lt 0) or (ugf_cm lt 0) or (dc_diff lt 10) or (dc_cm lt 10)
  echo "stab: a loop gain has no unity crossing"
  quit 1
end
meas ac phase_diff find ph_diff at=ugf_diff
meas ac phase_cm find ph_cm at=ugf_cm
let pm_diff = 180 + phase_diff
let pm_cm = 180 + phase_cm
let ugf_diff_mhz = ugf_diff / 1e6
let ugf_cm_mhz = ugf_cm / 1e6
let dc_diff_db = 20 * log10(dc_diff)
let dc_cm_db = 20 * log10(dc_cm)
echo "pm_diff_deg = $&pm_diff"
echo "pm_cm_deg = $&pm_cm"
echo "ugf_diff_mhz = $&ugf_diff_mhz"
echo "ugf_cm_mhz = $&ugf_cm_mhz"
echo "loop_gain_diff_db = $&dc_diff_db"
echo "loop_gain_cm_db = $&dc_cm_db"
.endc
.end
