* Lavix input mirror

.subckt input_mirror vdd vss pd inp1 inp2 inp3 inp4 inp5 inp6 inp7 inp8
+ inn1 inn2 inn3 inn4 inn5 inn6 inn7 inn8 ix0p ix0n
+ xp0 xp1 xp2 xp3 xp4 xp5 xp6 xp7 xp8
+ xn0 xn1 xn2 xn3 xn4 xn5 xn6 xn7 xn8

* power-down complement
XMI1 pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u           ; logic
XMI2 pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u           ; logic

* bias pair, 9.6 and 2.4 uA
XD0P ix0p ix0p s0 vss sg13_lv_nmos w=80u l=0.5u ng=8      ; 2x quad width, best fit
XD0N ix0n ix0n s0 vss sg13_lv_nmos w=80u l=0.5u ng=8      ; 2x quad width, best fit
XMS0 s0 pdb r0 vss sg13_lv_nmos w=0.6u l=0.2u             ; 30 mV drop at 12 uA
XR0 r0 vss vss rppd w=1u l=70.6u b=0                      ; 0.22 V at 12 uA
XJ0P ix0p xp0 vss rppd w=1u l=1u b=0                      ; pin to quad gates
XJ0N ix0n xn0 vss rppd w=1u l=1u b=0                      ; pin to quad gates

* Precharge the bias pair's gates in power-down, with the source path cut, so
* the 2 uA side never has to charge its node from 0 V once the bias generator
* runs. An NMOS follower stops a threshold below vdd, because the quad gates
* leak about 0.2 uA by tunnelling when held at vdd at fast_hot.
XMP0P vdd pd ix0p vss sg13_lv_nmos w=0.5u l=0.13u         ; precharge
XMP0N vdd pd ix0n vss sg13_lv_nmos w=0.5u l=0.13u         ; precharge

* input pair 1
XD1P inp1 inp1 s1 vss sg13_lv_nmos w=80u l=1u ng=8        ; 2x quad width, best fit
XD1N inn1 inn1 s1 vss sg13_lv_nmos w=80u l=1u ng=8        ; 2x quad width, best fit
XR1 s1 vss vss rppd w=1u l=52u b=0                        ; 0.27 V at 20 uA
XJ1P inp1 xp1 vss rppd w=1u l=1u b=0                      ; pin to quad gates
XJ1N inn1 xn1 vss rppd w=1u l=1u b=0                      ; pin to quad gates

* input pair 2
XD2P inp2 inp2 s2 vss sg13_lv_nmos w=80u l=1u ng=8        ; 2x quad width, best fit
XD2N inn2 inn2 s2 vss sg13_lv_nmos w=80u l=1u ng=8        ; 2x quad width, best fit
XR2 s2 vss vss rppd w=1u l=52u b=0                        ; 0.27 V at 20 uA
XJ2P inp2 xp2 vss rppd w=1u l=1u b=0                      ; pin to quad gates
XJ2N inn2 xn2 vss rppd w=1u l=1u b=0                      ; pin to quad gates

* input pair 3
XD3P inp3 inp3 s3 vss sg13_lv_nmos w=80u l=1u ng=8        ; 2x quad width, best fit
XD3N inn3 inn3 s3 vss sg13_lv_nmos w=80u l=1u ng=8        ; 2x quad width, best fit
XR3 s3 vss vss rppd w=1u l=52u b=0                        ; 0.27 V at 20 uA
XJ3P inp3 xp3 vss rppd w=1u l=1u b=0                      ; pin to quad gates
XJ3N inn3 xn3 vss rppd w=1u l=1u b=0                      ; pin to quad gates

* input pair 4
XD4P inp4 inp4 s4 vss sg13_lv_nmos w=80u l=1u ng=8        ; 2x quad width, best fit
XD4N inn4 inn4 s4 vss sg13_lv_nmos w=80u l=1u ng=8        ; 2x quad width, best fit
XR4 s4 vss vss rppd w=1u l=52u b=0                        ; 0.27 V at 20 uA
XJ4P inp4 xp4 vss rppd w=1u l=1u b=0                      ; pin to quad gates
XJ4N inn4 xn4 vss rppd w=1u l=1u b=0                      ; pin to quad gates

* input pair 5
XD5P inp5 inp5 s5 vss sg13_lv_nmos w=80u l=1u ng=8        ; 2x quad width, best fit
XD5N inn5 inn5 s5 vss sg13_lv_nmos w=80u l=1u ng=8        ; 2x quad width, best fit
XR5 s5 vss vss rppd w=1u l=52u b=0                        ; 0.27 V at 20 uA
XJ5P inp5 xp5 vss rppd w=1u l=1u b=0                      ; pin to quad gates
XJ5N inn5 xn5 vss rppd w=1u l=1u b=0                      ; pin to quad gates

* input pair 6
XD6P inp6 inp6 s6 vss sg13_lv_nmos w=80u l=1u ng=8        ; 2x quad width, best fit
XD6N inn6 inn6 s6 vss sg13_lv_nmos w=80u l=1u ng=8        ; 2x quad width, best fit
XR6 s6 vss vss rppd w=1u l=52u b=0                        ; 0.27 V at 20 uA
XJ6P inp6 xp6 vss rppd w=1u l=1u b=0                      ; pin to quad gates
XJ6N inn6 xn6 vss rppd w=1u l=1u b=0                      ; pin to quad gates

* input pair 7
XD7P inp7 inp7 s7 vss sg13_lv_nmos w=80u l=1u ng=8        ; 2x quad width, best fit
XD7N inn7 inn7 s7 vss sg13_lv_nmos w=80u l=1u ng=8        ; 2x quad width, best fit
XR7 s7 vss vss rppd w=1u l=52u b=0                        ; 0.27 V at 20 uA
XJ7P inp7 xp7 vss rppd w=1u l=1u b=0                      ; pin to quad gates
XJ7N inn7 xn7 vss rppd w=1u l=1u b=0                      ; pin to quad gates

* input pair 8
XD8P inp8 inp8 s8 vss sg13_lv_nmos w=80u l=1u ng=8        ; 2x quad width, best fit
XD8N inn8 inn8 s8 vss sg13_lv_nmos w=80u l=1u ng=8        ; 2x quad width, best fit
XR8 s8 vss vss rppd w=1u l=52u b=0                        ; 0.27 V at 20 uA
XJ8P inp8 xp8 vss rppd w=1u l=1u b=0                      ; pin to quad gates
XJ8N inn8 xn8 vss rppd w=1u l=1u b=0                      ; pin to quad gates

* wire loads, pin to diode
XCWP1 inp1 vss cparasitic c=15f
XCWN1 inn1 vss cparasitic c=15f
XCWP2 inp2 vss cparasitic c=15f
XCWN2 inn2 vss cparasitic c=15f
XCWP3 inp3 vss cparasitic c=15f
XCWN3 inn3 vss cparasitic c=15f
XCWP4 inp4 vss cparasitic c=15f
XCWN4 inn4 vss cparasitic c=15f
XCWP5 inp5 vss cparasitic c=15f
XCWN5 inn5 vss cparasitic c=15f
XCWP6 inp6 vss cparasitic c=15f
XCWN6 inn6 vss cparasitic c=15f
XCWP7 inp7 vss cparasitic c=15f
XCWN7 inn7 vss cparasitic c=15f
XCWP8 inp8 vss cparasitic c=15f
XCWN8 inn8 vss cparasitic c=15f

.ends input_mirror
