Lavix model block: readout transimpedance, limits and noise
.include model_params.inc
.include spice/readout.spice

Vdd vdd 0 {vdd}
Vpd pd 0 0

* bias, its bias-synapse currents into a pin-level source
Xbias vdd 0 pd vbn vbp vcm ix0p ix0n bias_gen
Vx0p ix0p 0 0.45
Vx0n ix0n 0 0.45

* array stand-in: its common-mode and replica currents from the synapse
* block, a differential current of v(id) microamperes, a differential ac
* current of 1 A (half from each wire), and 0.5 pF a wire
Vid id 0 0
Isp sump 0 {isump}
Isn sumn 0 {isumn}
Isr sumr 0 {isumr}
Gdp sump 0 id 0 0.5u
Gdn sumn 0 id 0 -0.5u
Iacp sump 0 dc 0 ac 0.5
Iacn 0 sumn dc 0 ac 0.5
XCSP sump 0 cap_cmim w=18.2u l=18.2u
XCSN sumn 0 cap_cmim w=18.2u l=18.2u

* readout and the next stage's sampling capacitors
Xreadout vdd 0 pd sump sumn outp outn vbn vbp vcm sumr readout
XCLP outp 0 cap_cmim w=18.2u l=18.2u
XCLN outn 0 cap_cmim w=18.2u l=18.2u

* a copy of one feedback resistor at 0.1 V, drawn in six segments
* Each segment's contact heads add to its body, so the drawn resistor is about
* 1% above a single device of the same length.
XRF1 rf rf1 0 rppd w=1u l=20.5u b=0
XRF2 rf1 rf2 0 rppd w=1u l=20.5u b=0
XRF3 rf2 rf3 0 rppd w=1u l=20.5u b=0
XRF4 rf3 rf4 0 rppd w=1u l=20.5u b=0
XRF5 rf4 rf5 0 rppd w=1u l=20.5u b=0
XRF6 rf5 0 0 rppd w=1u l=20.5u b=0
Vrf rf 0 0.1

.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames

* check that the bias has started
op
let vbn_v = v(vbn)
echo "bias vbn $&vbn_v V"
if vbn_v < 0.1
  echo "error: the bias generator did not start"
  quit 1
end
let rf_ohm = -0.1 / i(vrf)
wrdata readout_op.dat v(vbn) v(sump) v(sumn) v(sumr) v(outp) v(outn) rf_ohm

* transfer over the differential current
dc vid -60 60 1
wrdata readout_dc.dat v(id) v(outp) v(outn) v(sump) v(sumn) v(sumr)
echo "readout swept"

if full_record > 0
  * transimpedance and own output noise
  ac dec 20 1k 10g
  let zt = mag(v(outp) - v(outn))
  wrdata readout_ac.dat zt
  noise v(outp,outn) Iacp dec 20 1k 10g
  setplot previous
  wrdata readout_noise.dat onoise_spectrum
  echo "noise done"
end
quit 0
.endc
.end
