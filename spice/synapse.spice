* Lavix synapse

.subckt synapse vdd xp xn wp wn sump sumn vbn vbp vss

* input quad, tails ta and tb
XM1 sump xp ta vss sg13_lv_nmos w=40u l=0.5u ng=4   ; IC 0.05 at 3.7 uA
XM2 sumn xn ta vss sg13_lv_nmos w=40u l=0.5u ng=4   ; IC 0.05 at 3.7 uA
XM3 sump xn tb vss sg13_lv_nmos w=40u l=0.5u ng=4   ; IC 0.05 at 3.7 uA
XM4 sumn xp tb vss sg13_lv_nmos w=40u l=0.5u ng=4   ; IC 0.05 at 3.7 uA

* tail sinks
XM5 ta vbn vss vss sg13_lv_nmos w=5.8u l=1u ng=6    ; unit-width fingers, 5.8 uA
XM6 tb vbn vss vss sg13_lv_nmos w=5.8u l=1u ng=6    ; unit-width fingers, 5.8 uA

* weight tails
XM7 sa vbp vdd vdd sg13_lv_pmos w=6u l=1u ng=3      ; unit-width fingers, 3 uA
XM8 sb vbp vdd vdd sg13_lv_pmos w=6u l=1u ng=3      ; unit-width fingers, 3 uA

* weight pair, n-well at the middle of Rs
XM9 ta wn sa sc sg13_lv_pmos w=16u l=1u ng=2        ; gm/ID 20 at 3 uA
XM10 tb wp sb sc sg13_lv_pmos w=16u l=1u ng=2       ; gm/ID 20 at 3 uA

* degeneration in two matched halves
XR1 sa sc vss rppd w=0.5u l=56u b=0                 ; Rs/2 for 2.15 uA out
XR2 sc sb vss rppd w=0.5u l=56u b=0                 ; Rs/2 for 2.15 uA out

.ends synapse
