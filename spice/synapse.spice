* Lavix synapse

.subckt synapse vdd xp xn wp wn sump sumn vbn vbp vss

* input quad, tails ta and tb
XM1 sump xp ta vss sg13_lv_nmos w=40u l=0.5u ng=4    ; IC 0.044 at 4 uA
XM2 sumn xn ta vss sg13_lv_nmos w=40u l=0.5u ng=4    ; IC 0.044 at 4 uA
XM3 sump xn tb vss sg13_lv_nmos w=40u l=0.5u ng=4    ; IC 0.044 at 4 uA
XM4 sumn xp tb vss sg13_lv_nmos w=40u l=0.5u ng=4    ; IC 0.044 at 4 uA

* tail sinks
XM5 ba vbn vss vss sg13_lv_nmos w=9u l=1u ng=9       ; unit-width fingers, 9 uA
XM6 bb vbn vss vss sg13_lv_nmos w=9u l=1u ng=9       ; unit-width fingers, 9 uA

* sink cascodes
* Each cascode is split between the two input gates, like a quad pair, so the
* sink drains follow the tail nodes' common level and not the input ratio.
* Without them the unit sinks' low output resistance bends the weight transfer.
XM11 ta xp ba vss sg13_lv_nmos w=8u l=1u ng=2        ; gm/ID 21, 4.5 uA
XM12 ta xn ba vss sg13_lv_nmos w=8u l=1u ng=2        ; gm/ID 21, 4.5 uA
XM13 tb xp bb vss sg13_lv_nmos w=8u l=1u ng=2        ; gm/ID 21, 4.5 uA
XM14 tb xn bb vss sg13_lv_nmos w=8u l=1u ng=2        ; gm/ID 21, 4.5 uA

* cascode bypass while the input pins charge
* The cascodes are off until the pins come up after a power-down, and the
* weight tails would then lift the tail nodes and fill the weight pair's
* channel, which takes the sinks over 100 ns to drain. byp is high while both
* pins are below a short-channel threshold, and the sinks then take the tail
* nodes directly.
XM15 byp vbp vdd vdd sg13_lv_pmos w=2u l=1u          ; one unit, 1 uA
XM16 byp xp vss vss sg13_lv_nmos w=1u l=0.13u        ; trips near 0.37 V
XM17 byp xn vss vss sg13_lv_nmos w=1u l=0.13u        ; trips near 0.37 V
XM18 ta byp ba vss sg13_lv_nmos w=0.5u l=0.13u       ; switch
XM19 tb byp bb vss sg13_lv_nmos w=0.5u l=0.13u       ; switch

* tail node clamps
* vbn is at vss in power-down, so these hold the tail nodes low instead of
* letting the weight tails' leakage pull them to vdd. Their n-well sits on vdd,
* because with the well on the tail node they leak about 7 nA at fast_hot when
* awake.
XM20 vss vbn ta vdd sg13_lv_pmos w=0.3u l=0.13u      ; off once vbn is up
XM21 vss vbn tb vdd sg13_lv_pmos w=0.3u l=0.13u      ; off once vbn is up

* weight tails
XM7 sa vbp vdd vdd sg13_lv_pmos w=12u l=1u ng=6      ; unit-width fingers, 6 uA
XM8 sb vbp vdd vdd sg13_lv_pmos w=12u l=1u ng=6      ; unit-width fingers, 6 uA

* weight pair
* The n-well sits on vdd. Its body effect raises the threshold by about 75 mV,
* which keeps the pair saturated when its drain rises on the starved tail.
XM9 ta wn sa vdd sg13_lv_pmos w=64u l=1u ng=4        ; gm/ID 24 at 6 uA
XM10 tb wp sb vdd sg13_lv_pmos w=64u l=1u ng=4       ; gm/ID 24 at 6 uA

* degeneration in two matched halves
XR1 sa sc vss rppd w=0.5u l=71u b=0                  ; Rs/2 for 2.45 uA out
XR2 sc sb vss rppd w=0.5u l=71u b=0                  ; Rs/2 for 2.45 uA out

.ends synapse
