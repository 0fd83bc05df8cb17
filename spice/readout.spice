* Transimpedance readout

* Core with the OTA's output stage drains on their own ports, for the
* loop-gain bench. The readout below joins them to the outputs.
.subckt readout_core vdd vss pd sump sumn outp outn drivep driven vbn vbp vcm

* amplifier, inverting input on sumn
XA vdd vss pd sump sumn outp outn drivep driven vbn vbp vcm ota_core

* feedback
XRFP outp sumn vss rppd w=1u l=123u b=0            $ 32 kOhm
XRFN outn sump vss rppd w=1u l=123u b=0            $ 32 kOhm
XCFP outp sumn cap_cmim w=10u l=10u                $ 150 fF, RfCf 4.8 ns
XCFN outn sump cap_cmim w=10u l=10u                $ 150 fF

* reference for the common-mode sources, 12 uA from vbn
XSR sr pd vdd vdd sg13_lv_pmos w=1u l=0.13u        $ switch, 1/2.1 of a source's
XRR sr rr vss rppd w=1u l=45.8u b=0                $ 12.5 kOhm, 2.1 times a source's
XPR pcm pcm rr vdd sg13_lv_pmos w=9u l=1u ng=10    $ 10 of the sources' 21 fingers
XNC pcm vc nrd vss sg13_lv_nmos w=12u l=0.5u      $ cascode, keeps the mirror's drain off vdd
XNR nrd vbn vss vss sg13_lv_nmos w=13u l=1u ng=13  $ unit fingers, 12 uA at 0.2 V drain

* cascode bias, 2 uA from vbp into a narrow diode
XSB sb pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u      $ switch
XPB vc vbp sb vdd sg13_lv_pmos w=4u l=1u ng=2      $ 2 uA, unit fingers
XNB vc vc vss vss sg13_lv_nmos w=0.3u l=2u         $ narrow and long, about 0.3 V above vbn

* common-mode sources, 25.2 uA each, 0.15 V across the degeneration
XSP sp pd vdd vdd sg13_lv_pmos w=2.1u l=0.13u      $ switch
XRP sp rp vss rppd w=2.1u l=45.8u b=0              $ 5.95 kOhm, gmR 1.5
XPP sump pcm rp vdd sg13_lv_pmos w=18.9u l=1u ng=21 $ gm/ID 10, 25.2 uA
XSN sn pd vdd vdd sg13_lv_pmos w=2.1u l=0.13u      $ switch
XRN sn rn vss rppd w=2.1u l=45.8u b=0              $ 5.95 kOhm
XPN sumn pcm rn vdd sg13_lv_pmos w=18.9u l=1u ng=21 $ gm/ID 10, 25.2 uA

* wire loads
XCWP sump vss cparasitic c=10f
XCWN sumn vss cparasitic c=10f
XCWC pcm vss cparasitic c=5f
.ends readout_core

.subckt readout vdd vss pd sump sumn outp outn vbn vbp vcm
XCORE vdd vss pd sump sumn outp outn outp outn vbn vbp vcm readout_core
.ends readout
