* Two-stage fully differential Miller OTA

* Core with the output stage drains on their own ports. The loop-gain
* bench breaks both global loops there, between the drains (with the Miller
* branches) and the outputs (with the load, the CMFB sense and Rf).
.subckt ota_core vdd vss pd inp inn outp outn drivep driven vbn vbp vcm

* power-down complement
XMIP pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u
XMIN pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* local NMOS bias, 10 uA from vbp
XMF nb vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=10 $ 10 uA, unit fingers of 2 um
XMD nb nb sd vss sg13_lv_nmos w=2.4u l=0.5u $ gm/ID 14, 10 uA
XSD sd pdb vss vss sg13_lv_nmos w=0.27u l=0.13u $ switch, same drop as the sinks'

* input pair
XM1 gp inp tail vss sg13_lv_nmos w=26.6u l=0.5u ng=8 $ gm/ID 20, 35.6 uA
XM2 gn inn tail vss sg13_lv_nmos w=26.6u l=0.5u ng=8 $ gm/ID 20, 35.6 uA

* The helper pair takes the tail current whenever both inputs fall well
* below vcm, so the first stage can pull its outputs down and restart the
* loop. At vcm it carries a ninth of the tail, equally on both sides.
XMHP gp vcm tail vss sg13_lv_nmos w=3.33u l=0.5u ng=2 $ an eighth of the pair
XMHN gn vcm tail vss sg13_lv_nmos w=3.33u l=0.5u ng=2 $ an eighth of the pair

* tail
XMT tail nb st vss sg13_lv_nmos w=19.2u l=0.5u ng=8 $ gm/ID 14, 80 uA
XST st pdb vss vss sg13_lv_nmos w=2.2u l=0.13u $ switch

* first-stage loads, twice the CMFB diode
XM3 gp ca vdd vdd sg13_lv_pmos w=23.5u l=0.5u ng=10 $ gm/ID 12, 40 uA at 0.16 V more drop than the diode
XM4 gn ca vdd vdd sg13_lv_pmos w=23.5u l=0.5u ng=10 $ gm/ID 12, 40 uA at 0.16 V more drop than the diode

* hold the second stage off in power-down
XMUP gp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMUN gn pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* second stage
XM9P drivep gp vdd vdd sg13_lv_pmos w=23.2u l=0.25u ng=8 $ gm/ID 10, 105 uA
XM9N driven gn vdd vdd sg13_lv_pmos w=23.2u l=0.25u ng=8 $ gm/ID 10, 105 uA
XM11P drivep nb s11p vss sg13_lv_nmos w=21.6u l=0.5u ng=9 $ gm/ID 14, 9 fingers, 105 uA at vcm
XM11N driven nb s11n vss sg13_lv_nmos w=21.6u l=0.5u ng=9 $ gm/ID 14, 9 fingers, 105 uA at vcm
XS11P s11p pdb vss vss sg13_lv_nmos w=3u l=0.13u $ switch
XS11N s11n pdb vss vss sg13_lv_nmos w=3u l=0.13u $ switch

* Miller branches with nulling resistors
XRZP gp zp vss rppd w=0.5u l=8.7u b=0 $ 4.5 kOhm, zero in the left half-plane
XRZN gn zn vss rppd w=0.5u l=8.7u b=0 $ 4.5 kOhm
XCCP drivep zp cap_cmim w=13.7u l=13.7u $ 283 fF
XCCN driven zn cap_cmim w=13.7u l=13.7u $ 283 fF

* common-mode sense
XRSP outp cms vss rppd w=0.5u l=192u b=0 $ 100 kOhm
XRSN outn cms vss rppd w=0.5u l=192u b=0 $ 100 kOhm
XCSP outp cms cap_cmim w=6.4u l=6.4u $ 61 fF, feedforward over the wiring on cms
XCSN outn cms cap_cmim w=6.4u l=6.4u $ 61 fF

* CMFB amplifier
* The pair is degenerated, so it can turn the loads fully off at low
* outputs without raising the common-mode loop gain.
XMCA ca cms sa vss sg13_lv_nmos w=15u l=0.5u ng=4   $ gm/ID 20, the input pair's density
XMCB cb vcm sb vss sg13_lv_nmos w=15u l=0.5u ng=4   $ gm/ID 20, the input pair's density
XRCD sa sb vss rppd w=0.5u l=58u b=0                $ 30 kOhm, gm R/2 near 5
XMPA ca ca vdd vdd sg13_lv_pmos w=12u l=0.5u ng=4   $ gm/ID 12, 20 uA
XMPB cb cb vdd vdd sg13_lv_pmos w=12u l=0.5u ng=4   $ gm/ID 12, 20 uA
XMCTA sa nb scta vss sg13_lv_nmos w=4.8u l=0.5u ng=2 $ gm/ID 14, 20 uA
XMCTB sb nb sctb vss sg13_lv_nmos w=4.8u l=0.5u ng=2 $ gm/ID 14, 20 uA
XSCTA scta pdb vss vss sg13_lv_nmos w=0.55u l=0.13u $ switch
XSCTB sctb pdb vss vss sg13_lv_nmos w=0.55u l=0.13u $ switch
.ends ota_core

.subckt ota vdd vss pd inp inn outp outn vbn vbp vcm
XCORE vdd vss pd inp inn outp outn outp outn vbn vbp vcm ota_core
.ends ota
