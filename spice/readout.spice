* Transimpedance readout

* Core with the OTA's output stage drains on their own ports, for the
* loop-gain bench. The readout below joins them to the outputs.
.subckt readout_core vdd vss pd sump sumn outp outn drivep driven vbn vbp vcm sumr

* amplifier, inverting input on sumn
XA vdd vss pd sump sumn outp outn drivep driven vbn vbp vcm ota_core

* feedback
XRFP outp sumn vss rppd w=1u l=123u b=0            $ 32 kOhm
XRFN outn sump vss rppd w=1u l=123u b=0            $ 32 kOhm
XCFP outp sumn cap_cmim w=10u l=10u                $ 150 fF, RfCf 4.8 ns
XCFN outn sump cap_cmim w=10u l=10u                $ 150 fF

* diode for the common-mode sources
* It carries what the array's replica synapse draws, both quad halves of it,
* so each source at 4.5 times its size supplies what nine synapses take from
* one summing wire. Fingers and drop match the sources'.
XSR sr pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u       $ switch, 6/27 of a source's
XRR sr rr vss rppd w=1u l=91.4u b=0                 $ 25 kOhm, 4.5 times a source's
XPR sumr sumr rr vdd sg13_lv_pmos w=3u l=1u ng=6    $ 6 fingers of the sources' 27, 6 uA

* common-mode sources, 27 uA each, 0.15 V across the degeneration
XSP sp pd vdd vdd sg13_lv_pmos w=2.7u l=0.13u       $ switch
XRP sp rp vss rppd w=1u l=20.3u b=0                 $ 5.56 kOhm, gmR 1.25
XPP sump sumr rp vdd sg13_lv_pmos w=13.5u l=1u ng=27 $ gm/ID 8.3, 27 uA
XSN sn pd vdd vdd sg13_lv_pmos w=2.7u l=0.13u       $ switch
XRN sn rn vss rppd w=1u l=20.3u b=0                 $ 5.56 kOhm
XPN sumn sumr rn vdd sg13_lv_pmos w=13.5u l=1u ng=27 $ gm/ID 8.3, 27 uA

* summing node catch
* At release the sinks come up before the weight tails and the common-mode
* sources, and pull both summing wires towards vss. These followers hold
* them near vcm less a threshold, where the OTA can still act. They are off
* at vcm, and their leakage is common to both wires.
XSK sk pd vdd vdd sg13_lv_pmos w=2u l=0.13u         $ switch
XKP sk vcm sump vss sg13_lv_nmos w=10u l=1u ng=2    $ 20 uA at 0.3 V below vcm
XKN sk vcm sumn vss sg13_lv_nmos w=10u l=1u ng=2    $ matches XKP

* wire loads
XCWP sump vss cparasitic c=10f
XCWN sumn vss cparasitic c=10f
XCWC sumr vss cparasitic c=5f
.ends readout_core

.subckt readout vdd vss pd sump sumn outp outn vbn vbp vcm sumr
XCORE vdd vss pd sump sumn outp outn outp outn vbn vbp vcm sumr readout_core
.ends readout
