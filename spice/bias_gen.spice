* Lavix bias generator

.subckt bias_gen vdd vss pd vbn vbp vcm ix0p ix0n

* power-down complement
XMinvp pdb pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ drives switch gates only
XMinvn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u $ drives switch gates only

* constant-gm core
* The core runs at L = 0.5 um so that its nodes, which also carry the gates of
* the output mirrors, settle in a few ns. The outputs are copied from it at the
* consumers' unit density, so their value does not depend on the core's length.
XM1 coren coren vss vss sg13_lv_nmos w=2u l=0.5u ng=2 $ 1.6 uA, unit-width fingers
XM2 cored coren src vss sg13_lv_nmos w=8u l=0.5u ng=8 $ K = 4
XR1 src vss vss rppd w=0.5u l=8u b=8 $ 40 kOhm, sets 1.55 uA
XM3 corep corep vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 $ 1.55 uA, 2 um fingers
XM4 coremir corep vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 $ 1:1 with XM3
XS1 coremir pdb coren vss sg13_lv_nmos w=1u l=0.13u $ switch
XS2 corep pdb cored vss sg13_lv_nmos w=1u l=0.13u $ switch

* start-up
* In power-down kick is held at vdd, so the core is kicked as soon as pd falls.
* After a supply ramp with pd low, the weak pull-up raises kick instead.
XMS corep kick kicks vss sg13_lv_nmos w=0.3u l=0.5u $ a few uA of kick
XSK kicks pdb coren vss sg13_lv_nmos w=1u l=0.13u $ switch
XMKL kick vss vdd vdd sg13_lv_pmos w=0.15u l=150u $ weak pull-up, 37 nA
XMKN kick coren kickn vss sg13_lv_nmos w=2u l=0.5u ng=2 $ 1:1 with XM1, beats XMKL
XSKN kickn pdb vss vss sg13_lv_nmos w=0.5u l=0.13u $ switch
XMKP kick pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ presets kick in power-down

* vbn output diode
XM6 nfeed corep vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8 $ 4 x XM3, 6.6 uA
XS3 nfeed pdb vbn vss sg13_lv_nmos w=2u l=0.13u $ switch
XMN vbn vbn vss vss sg13_lv_nmos w=8u l=1u ng=8 $ consumer unit, 1u/1u fingers

* vbn slew boost
* nb is high while vbn is more than about 40 mV below its final value, and
* XMNB then charges the consumers' gates from vdd.
XSNB nbt pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ switch
XMNS nb corep nbt vdd sg13_lv_pmos w=2u l=1u $ 0.5 uA reference
XMNR nb vbn vss vss sg13_lv_nmos w=2u l=1u ng=2 $ two consumer units, 3 x XMNS when settled
XCNB nb pd vss vss sg13_lv_nmos w=0.3u l=0.13u $ clamp
XMNB vdd nb vbn vss sg13_lv_nmos w=0.15u l=0.13u $ follower, off when nb is low

* vbp output diode
XMP vbp vbp vdd vdd sg13_lv_pmos w=24u l=1u ng=12 $ consumer unit, 2u/1u fingers
XS4 vbp pdb pfeed vss sg13_lv_nmos w=2u l=0.13u $ switch
XM5 pfeed coren vss vss sg13_lv_nmos w=11u l=0.5u ng=11 $ 5.5 x XM1, 12 uA

* vbp slew boost
* pb is low while vbp is more than about 30 mV above its final value, and
* XMPB then discharges the consumers' gates to vss.
XSPB pbt pdb vss vss sg13_lv_nmos w=0.5u l=0.13u $ switch
XMPS pb coren pbt vss sg13_lv_nmos w=1u l=1u $ 1 uA reference
XMPR pb vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=2 $ two consumer units, 2 x XMPS when settled
XCPB pb pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ clamp
XMPB vss pb vbp vdd sg13_lv_pmos w=1u l=0.13u $ follower, off when pb is high

* power-down clamps
XC1 coren pd vss vss sg13_lv_nmos w=0.3u l=0.13u $ clamp
XC2 vbn pd vss vss sg13_lv_nmos w=1u l=0.13u $ clamp, holds the consumers off
XC3 corep pdb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ clamp
XC4 vbp pdb vdd vdd sg13_lv_pmos w=2u l=0.13u $ clamp, holds the consumers off
XC5 vcm pd vss vss sg13_lv_nmos w=0.3u l=0.13u $ clamp

* bias synapse currents
XMX0P x0pd vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=8 $ 8 consumer units, 8 uA
XSX0P ix0p pd x0pd vdd sg13_lv_pmos w=2u l=0.13u $ switch, 10 mV at 8 uA
XMX0N x0nd vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=2 $ 2 consumer units, 2 uA
XSX0N ix0n pd x0nd vdd sg13_lv_pmos w=1u l=0.13u $ switch

* common-mode reference
XSV1 vcmt pd vdd vdd sg13_lv_pmos w=1u l=0.13u $ switch
XRV1 vcmt vcm vss rppd w=0.5u l=32u b=9 $ 168 kOhm, 3.5 uA
XRV2 vcm vcmb vss rppd w=0.5u l=32u b=9 $ 168 kOhm, 3.5 uA
XSV2 vcmb pdb vss vss sg13_lv_nmos w=0.5u l=0.13u $ switch, matches XSV1

.ends bias_gen
