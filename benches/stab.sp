Readout loop gain by Tian's method
.include spice/bias_gen.spice
.include spice/input_mirror.spice
.include spice/synapse.spice
.include spice/synapse_array.spice
.include spice/ota.spice
.include spice/readout.spice
* KLU, because the extracted blocks hold some 5500 wiring capacitors
.option method=gear reltol=1e-4 klu

* supplies
VDD vdd 0 {vdd}
VPD pd 0 0

* the column's own blocks, wired as in the column
Xbias vdd 0 pd vbn vbp vcm ix0p ix0n bias_gen
Xmirror vdd 0 pd inp1 inp2 inp3 inp4 inp5 inp6 inp7 inp8
+ inn1 inn2 inn3 inn4 inn5 inn6 inn7 inn8 ix0p ix0n
+ xp0 xp1 xp2 xp3 xp4 xp5 xp6 xp7 xp8
+ xn0 xn1 xn2 xn3 xn4 xn5 xn6 xn7 xn8 0 input_mirror
Xarray vdd xp0 xp1 xp2 xp3 xp4 xp5 xp6 xp7 xp8
+ xn0 xn1 xn2 xn3 xn4 xn5 xn6 xn7 xn8
+ wp0 wp1 wp2 wp3 wp4 wp5 wp6 wp7 wp8
+ wn0 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8 sump sumn vbn vbp 0 sumr synapse_array

* readout with its output stage drains brought out, and the output load
XDUT vdd 0 pd sump sumn outp outn drivep driven vbn vbp vcm sumr trim readout_core
XCLP outp 0 cap_cmim w=18.2u l=18.2u
XCLN outn 0 cap_cmim w=18.2u l=18.2u

* inputs at x = 0 from the bench's source impedance
.subckt pin node
I0 0 node 10u
R0 node 0 10meg
C0 node 0 50f
.ends pin
XIP1 inp1 pin
XIN1 inn1 pin
XIP2 inp2 pin
XIN2 inn2 pin
XIP3 inp3 pin
XIN3 inn3 pin
XIP4 inp4 pin
XIN4 inn4 pin
XIP5 inp5 pin
XIN5 inn5 pin
XIP6 inp6 pin
XIN6 inn6 pin
XIP7 inp7 pin
XIN7 inn7 pin
XIP8 inp8 pin
XIN8 inn8 pin

* every weight at full scale through 10 kOhm
.subckt weight wp wn
VP wps 0 0.4
RP wps wp 10k
VN wns 0 0.2
RN wns wn 10k
.ends weight
XW0 wp0 wn0 weight
XW1 wp1 wn1 weight
XW2 wp2 wn2 weight
XW3 wp3 wn3 weight
XW4 wp4 wn4 weight
XW5 wp5 wn5 weight
XW6 wp6 wn6 weight
XW7 wp7 wn7 weight
XW8 wp8 wn8 weight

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

* Probes between the wire trim's output and the diode node, the only path of
* the summing wires' common-mode loop
VTR trim sumr dc 0 ac 0
ITR 0 trim dc 0 ac 0

.control
save v(drivep) v(driven) i(vpp) i(vpn) v(trim) i(vtr) v(outp) v(outn) v(sump) v(sumn) v(vcm) v(vdd) v(vbn) v(vbp) v(xdut.xa_tail)

* check that the bias has started and the readout sits at its operating point
op
let bias_ok = (v(vbn) gt 0.15) and (v(vbp) lt v(vdd) - 0.3) and (v(xdut.xa_tail) gt 0.05)
let out_cm_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
let sum_cm_mv = 1000 * ((v(sump) + v(sumn)) / 2 - v(vcm))
let out_diff_mv = 1000 * (v(outp) - v(outn))
echo "out_cm_offset_mv = $&out_cm_mv"
echo "sum_cm_offset_mv = $&sum_cm_mv"
echo "out_diff_mv = $&out_diff_mv"
if bias_ok eq 0
  echo "stab: the bias has not started"
  quit 1
end
if (abs(out_cm_mv) gt 100) or (abs(sum_cm_mv) gt 200)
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

* wire trim injection, voltage then current
alter ipp acmag=0
alter ipnc acmag=0
alter vtr acmag=1
ac dec 40 1e4 1e10
let wvv = v(trim)
let wvi = i(vtr)
alter vtr acmag=0
alter itr acmag=1
ac dec 40 1e4 1e10
let wiv = v(trim)
let wii = i(vtr)

* loop gains, positive at low frequency for negative feedback
let tdiff = -1 / (1 - 1 / (2 * (ac1.vdi * ac2.idv - ac1.vdv * ac2.idi) + ac1.vdv + ac2.idi))
let tcm = -1 / (1 - 1 / (2 * (ac3.cvi * ac4.civ - ac3.cvv * ac4.cii) + ac3.cvv + ac4.cii))
let twire = -1 / (1 - 1 / (2 * (ac5.wvi * wiv - ac5.wvv * wii) + ac5.wvv + wii))
let mag_diff = abs(tdiff)
let mag_cm = abs(tcm)
let ph_diff = 180 / pi * cph(tdiff)
let ph_cm = 180 / pi * cph(tcm)
let dc_diff = mag_diff[0]
let dc_cm = mag_cm[0]
let mag_wire = abs(twire)
let ph_wire = 180 / pi * cph(twire)
let dc_wire = mag_wire[0]

* Unity crossings. A loop that never crosses, or starts below unity,
* fails the run rather than leaving an old value.
let ugf_diff = -1
let ugf_cm = -1
let ugf_wire = -1
meas ac ugf_diff when mag_diff=1 fall=1
meas ac ugf_cm when mag_cm=1 fall=1
meas ac ugf_wire when mag_wire=1 fall=1
if (ugf_diff lt 0) or (ugf_cm lt 0) or (ugf_wire lt 0) or (dc_diff lt 10) or (dc_cm lt 10) or (dc_wire lt 1)
  echo "stab: a loop gain has no unity crossing"
  quit 1
end
meas ac phase_diff find ph_diff at=ugf_diff
meas ac phase_cm find ph_cm at=ugf_cm
meas ac phase_wire find ph_wire at=ugf_wire
let pm_diff = 180 + phase_diff
let pm_cm = 180 + phase_cm
let pm_wire = 180 + phase_wire
let ugf_wire_mhz = ugf_wire / 1e6
let dc_wire_db = 20 * log10(dc_wire)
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
echo "pm_wire_deg = $&pm_wire"
echo "ugf_wire_mhz = $&ugf_wire_mhz"
echo "loop_gain_wire_db = $&dc_wire_db"

* loop gains for the datasheet plots
set wr_singlescale
set wr_vecnames
wrdata stab.dat mag_diff ph_diff mag_cm ph_cm mag_wire ph_wire
.endc
.end
