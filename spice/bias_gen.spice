* Lavix bias generator

.subckt bias_gen vdd vss pd vbn vbp vcm ix0p ix0n

* power-down complement
XMinvp pdb pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ drives switch gates only
XMinvn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u $ drives switch gates only

* weak-inversion core
* M1 and M2 stay in weak inversion with their bulks on vss, so the resistor
* carries UT ln(K) and the current follows UT / R. The cascodes hold both
* drains at the diode voltage, because DIBL at L = 0.25 um would otherwise
* add several mV to the 61 mV across the resistor.
XM1 coren coren vss vss sg13_lv_nmos w=8u l=0.25u ng=8 $ gm/ID 29, 0.2 uA a finger
XM2 d2 coren src vss sg13_lv_nmos w=64u l=0.25u ng=64 $ K = 8
XR1 src vss vss rppd w=0.5u l=7.8u b=8 $ 39 kOhm, 61 mV at 1.56 uA
XS1 a1 pdb coren vss sg13_lv_nmos w=1u l=0.13u $ switch
XS2 a2 pdb d2 vss sg13_lv_nmos w=1u l=0.13u $ switch, matches XS1
XMC1 casn casn a1 vss sg13_lv_nmos w=4u l=0.5u ng=4 $ cascode bias
XMC2 corep casn a2 vss sg13_lv_nmos w=4u l=0.5u ng=4 $ same density as XMC1
XM3 corep corep vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 $ 0.8 uA a finger
XM4 casn corep vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 $ 1:1 with XM3

* start-up
* pk is preset to vdd in power-down, so XMSP kicks the core as soon as pd
* falls. After a supply ramp with pd low, the weak pull-up raises kick and
* XMS kicks instead. Both gates are pulled low by copies of M1 once the core
* runs. kick is held low in power-down, because the pull-up's long channel
* loads it and it would keep kicking long after pd falls. The pull-up's gate
* sits on vcm to keep its current, and its gate leakage, near 0.5% of the
* core current.
XMSP corep pk kicks vss sg13_lv_nmos w=0.15u l=0.2u $ short, so it leaks little when off
XMS corep kick kicks vss sg13_lv_nmos w=0.15u l=0.2u $ short, so it leaks little when off
XSK kicks pdb vss vss sg13_lv_nmos w=1u l=0.13u $ switch
XMKP pk pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ presets pk in power-down
XMKNP pk coren kickn vss sg13_lv_nmos w=4u l=0.25u ng=4 $ 0.8 uA
XSKL klt pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ switch
XMKL kick vcm klt vdd sg13_lv_pmos w=0.15u l=100u $ weak pull-up, 4 nA
XMKN kick coren kickn vss sg13_lv_nmos w=4u l=0.25u ng=4 $ 0.8 uA, beats XMKL
XSKN kickn pdb vss vss sg13_lv_nmos w=1u l=0.13u $ switch
XCK kick pd vss vss sg13_lv_nmos w=0.3u l=0.13u $ clamp

* vbn output diode
* The diode is stacked under a second one, whose voltage biases the cascode
* of the vbp feed. An NMOS unit on vbn is a 1u/1u finger over 65 kOhm of
* rppd, as in the synapse sinks, so every copy has its share of the
* degeneration.
XM6 casb corep vdd vdd sg13_lv_pmos w=20u l=0.5u ng=10 $ 10 x 0.8 uA
XMNT casb casb tn vss sg13_lv_nmos w=8u l=0.5u ng=8 $ 1 uA a finger
XS3 tn pdb vbn vss sg13_lv_nmos w=2u l=0.13u $ switch
XMN vbn vbn rn vss sg13_lv_nmos w=8u l=1u ng=8 $ consumer unit, 1u/1u fingers
XRN rn vss vss rppd w=1u l=31.3u b=0 $ 8.1 kOhm, a unit's 65 kOhm over 8

* vbp output diode
* XM5 copies the vbn diode unit for unit, and XMCP holds its drain at vbn, so
* a PMOS unit carries the current of an NMOS unit.
XMP vbp vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=16 $ consumer unit, 2u/1u fingers
XMCP vbp casb tp vss sg13_lv_nmos w=16u l=0.5u ng=16 $ same density as XMNT
XS4 tp pdb fp vss sg13_lv_nmos w=4u l=0.13u $ switch, same drop as XS3
XM5 fp vbn r5 vss sg13_lv_nmos w=16u l=1u ng=16 $ 16 consumer units
XR5 r5 vss vss rppd w=2u l=31.4u b=0 $ 4.06 kOhm

* vbn slew boost
* nb is high while vbn is more than about 15 mV below its final value, and
* XMNB then charges the consumers' gates from vdd. The reference is 0.8 of
* the two units at every corner, so the follower is off once vbn settles.
* XMNC keeps the swing of nb off the drain of XMNS, whose gate charge would
* otherwise kick the core.
XSNB nbt pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ switch
XMNS nbs corep nbt vdd sg13_lv_pmos w=4u l=0.5u ng=2 $ 1.6 uA reference
XMNC nb vbn nbs vdd sg13_lv_pmos w=4u l=0.5u ng=2 $ cascode
XMNR nb vbn rnr vss sg13_lv_nmos w=2u l=1u ng=2 $ two consumer units
XRNR rnr vss vss rppd w=0.5u l=62.5u b=0 $ 32.5 kOhm
XCNB nb pd vss vss sg13_lv_nmos w=0.3u l=0.13u $ clamp
XSNF nbd pd vdd vdd sg13_lv_pmos w=1u l=0.13u $ switch
XMNB nbd nb vbn vss sg13_lv_nmos w=0.3u l=1u $ follower, off when nb is low

* vbp slew boost
* pb is low while vbp is more than about 20 mV above its final value, and
* XMPB then discharges the consumers' gates to vss. Its channel is long and
* its well sits on vbp, so it still conducts at slow_cold with vbp at 0.6 V.
* The reference is three NMOS units under a cascode like XMCP, against four
* PMOS units. It hangs on vbn rather than on the core, because the swing of
* pb would kick the core.
XSPB pbt pdb vss vss sg13_lv_nmos w=0.5u l=0.13u $ switch
XMPS pbs vbn rps vss sg13_lv_nmos w=3u l=1u ng=3 $ three consumer units
XRPS rps pbt vss rppd w=0.5u l=41.7u b=0 $ 21.7 kOhm
XMPC pb casb pbs vss sg13_lv_nmos w=3u l=0.5u ng=3 $ same density as XMNT
XMPR pb vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=4 $ four consumer units
XCPB pb pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ clamp
XMPB pbd pb vbp vbp sg13_lv_pmos w=4u l=0.5u $ follower, off when pb is high
XSPD pbd pdb vss vss sg13_lv_nmos w=2u l=0.13u $ switch

* power-down clamps
XC1 coren pd vss vss sg13_lv_nmos w=0.3u l=0.13u $ clamp
XC2 vbn pd vss vss sg13_lv_nmos w=1u l=0.13u $ clamp, holds the consumers off
XC3 corep pdb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ clamp
XC4 vbp pdb vdd vdd sg13_lv_pmos w=2u l=0.13u $ clamp, holds the consumers off
XC5 vcm pd vss vss sg13_lv_nmos w=0.3u l=0.13u $ clamp

* bias synapse currents
* They are copied from the core rather than from vbp, because vbp dips below
* its final value for tens of nanoseconds after release and the extra
* current would lift the bias synapse's inputs far above their level.
XMX0P x0pd corep vdd vdd sg13_lv_pmos w=24u l=0.5u ng=12 $ 12 core fingers, 9.6 uA
XSX0P ix0p pd x0pd vdd sg13_lv_pmos w=2u l=0.13u $ switch, 12 mV at 9.6 uA
XMX0N x0nd corep vdd vdd sg13_lv_pmos w=6u l=0.5u ng=3 $ 3 core fingers, 2.4 uA
XSX0N ix0n pd x0nd vdd sg13_lv_pmos w=1u l=0.13u $ switch

* common-mode reference
XSV1 vcmt pd vdd vdd sg13_lv_pmos w=2u l=0.13u $ switch
XRV1 vcmt vcm vss rppd w=0.5u l=16u b=9 $ 86 kOhm, 7 uA
XRV2 vcm vcmb vss rppd w=0.5u l=16u b=9 $ 86 kOhm, 7 uA
XSV2 vcmb pdb vss vss sg13_lv_nmos w=1u l=0.13u $ switch, matches XSV1

* wire loads
XCWN vbn vss cparasitic c=30f
XCWP vbp vss cparasitic c=30f
XCWV vcm vss cparasitic c=20f
XCWXP ix0p vss cparasitic c=15f
XCWXN ix0n vss cparasitic c=15f
XCWCN coren vss cparasitic c=5f
XCWCP corep vss cparasitic c=5f

.ends bias_gen
