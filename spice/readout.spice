* Transimpedance readout

* Core with the OTA's output stage drains on their own ports, for the
* loop-gain bench. The readout below joins them to the outputs.
.subckt readout_core vdd vss pd sump sumn outp outn drivep driven vbn vbp vcm sumr trim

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
XPR sumr sumr rr vdd sg13_lv_pmos w=6u l=1u ng=6    $ 6 fingers of the sources' 27, 6 uA

* common-mode sources, 27 uA each, 0.15 V across the degeneration
* The 1 um fingers keep the diode's gate above the replica's quad tails with
* slow transistors, where 0.5 um fingers put it 0.24 V from vss at 85 C.
XSP sp pd vdd vdd sg13_lv_pmos w=2.7u l=0.13u       $ switch
XRP sp rp vss rppd w=1u l=20.3u b=0                 $ 5.56 kOhm, gmR 1.7
XPP sump sumr rp vdd sg13_lv_pmos w=27u l=1u ng=27  $ gm/ID 11, 27 uA
XSN sn pd vdd vdd sg13_lv_pmos w=2.7u l=0.13u       $ switch
XRN sn rn vss rppd w=1u l=20.3u b=0                 $ 5.56 kOhm
XPN sumn sumr rn vdd sg13_lv_pmos w=27u l=1u ng=27  $ gm/ID 11, 27 uA

* summing wire common-mode trim
* The replica's quads still run near triode with slow transistors, so the
* sources alone miss the array's draw by several percent. This pair compares
* the wires' mean with vcm, and the copy of its wire side injects 0 to 4 uA
* into the diode against a fixed 2 uA sink, which moves the sources by up to
* 9 uA a wire. With the wires pulled low at release the wire side is off and
* the sink turns the sources on. The vcm side has its own load, so both sides
* see the same drain voltage.
XTS tsv pd vdd vdd sg13_lv_pmos w=1u l=0.13u        $ switch, shared by the three loads
XTDS trs trs tsv vdd sg13_lv_pmos w=4u l=1u ng=2    $ wire side diode, 2 uA
XTDR trr trr tsv vdd sg13_lv_pmos w=4u l=1u ng=2    $ vcm side diode, matches XTDS
XTM trim trs tsv vdd sg13_lv_pmos w=4u l=1u ng=2    $ copy into the diode node
XTA trs sump twa vss sg13_lv_nmos w=4u l=1u ng=2     $ 1 uA, weak inversion
XTB trs sumn twa vss sg13_lv_nmos w=4u l=1u ng=2     $ matches XTA
XTR trr vcm tvc vss sg13_lv_nmos w=8u l=1u ng=4      $ XTA and XTB together
XRTD twa tvc vss rppd w=0.5u l=29u b=0               $ 15 kOhm, loop gain 9 dB for 68 degrees
XTTA twa vbn rta vss sg13_lv_nmos w=2u l=1u ng=2     $ 2 units
XRTA rta vss vss rppd w=1u l=125u b=0                $ 32.5 kOhm, a unit's 65 kOhm over 2
XTTB tvc vbn rtb vss sg13_lv_nmos w=2u l=1u ng=2     $ 2 units
XRTB rtb vss vss rppd w=1u l=125u b=0                $ 32.5 kOhm
XTK sumr vbn rk vss sg13_lv_nmos w=2u l=1u ng=2     $ 2 units, half the tail
XRK rk vss vss rppd w=1u l=125u b=0                 $ 32.5 kOhm

* summing node catch
* At release the sinks come up before the weight tails and the common-mode
* sources, and pull both summing wires towards vss. These followers hold
* them near vcm less a threshold, where the OTA can still act. They are off
* at vcm, and their leakage is common to both wires.
XSK sk pd vdd vdd sg13_lv_pmos w=2u l=0.13u         $ switch
XKP sk vcm sump vss sg13_lv_nmos w=10u l=1u ng=2    $ 20 uA at 0.3 V below vcm
XKN sk vcm sumn vss sg13_lv_nmos w=10u l=1u ng=2    $ matches XKP
.ends readout_core

.subckt readout vdd vss pd sump sumn outp outn vbn vbp vcm sumr
XCORE vdd vss pd sump sumn outp outn outp outn vbn vbp vcm sumr sumr readout_core
.ends readout
