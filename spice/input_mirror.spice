* Lavix input mirror

.subckt input_mirror vdd vss pd inp1 inp2 inp3 inp4 inp5 inp6 inp7 inp8
+ inn1 inn2 inn3 inn4 inn5 inn6 inn7 inn8 ix0p ix0n
+ xp0 xp1 xp2 xp3 xp4 xp5 xp6 xp7 xp8
+ xn0 xn1 xn2 xn3 xn4 xn5 xn6 xn7 xn8 swap

* power-down complement
XMI1 pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u           ; logic
XMI2 pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u           ; logic

* swap gates, straight and crossed
* Every switch gate is low in power-down, where the pins are at 0 V, so no
* switch holds its gate oxide across the supply there.
XMI3 swapb swap vdd vdd sg13_lv_pmos w=1u l=0.13u         ; logic
XMI4 swapb swap vss vss sg13_lv_nmos w=0.5u l=0.13u       ; logic
XMI5 straight swapb vdd vdd sg13_lv_pmos w=4u l=0.13u     ; 16 gates, 0.5 pF
XMI6 straight swapb vss vss sg13_lv_nmos w=2u l=0.13u     ; 16 gates, 0.5 pF
XMI7 nor swap vdd vdd sg13_lv_pmos w=4u l=0.13u           ; series pair, 0.5 pF
XMI8 crossed pd nor vdd sg13_lv_pmos w=4u l=0.13u         ; series pair, 0.5 pF
XMI9 crossed swap vss vss sg13_lv_nmos w=2u l=0.13u       ; 16 gates, 0.5 pF
XMI10 crossed pd vss vss sg13_lv_nmos w=2u l=0.13u        ; 16 gates, 0.5 pF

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

* Each pair's swap switches sit between its pins and its diodes. They carry
* the input current, and their resistance only lifts the pin. They are PMOS
* with their n-wells on the pin, because the diodes reach 0.59 V at ss, 0 C
* and 1.08 V, where an NMOS switch is below threshold. A switch is on with its
* gate low.

* input pair 1
XD1P dp1 dp1 s1 vss sg13_lv_nmos w=80u l=1u ng=8          ; 2x quad width, best fit
XD1N dn1 dn1 s1 vss sg13_lv_nmos w=80u l=1u ng=8          ; 2x quad width, best fit
XS1A inp1 straight dp1 inp1 sg13_lv_pmos w=64u l=0.13u ng=8 ; pin 0.599 V at 16 uA, ss 0 C wcs
XS1B inn1 straight dn1 inn1 sg13_lv_pmos w=64u l=0.13u ng=8 ; straight
XS1C inp1 crossed dn1 inp1 sg13_lv_pmos w=64u l=0.13u ng=8 ; crossed
XS1D inn1 crossed dp1 inn1 sg13_lv_pmos w=64u l=0.13u ng=8 ; crossed
XR1 s1 vss vss rppd w=1u l=52u b=0                        ; 0.27 V at 20 uA
XJ1P dp1 xp1 vss rppd w=1u l=1u b=0                       ; diode to quad gates
XJ1N dn1 xn1 vss rppd w=1u l=1u b=0                       ; diode to quad gates

* input pair 2
XD2P dp2 dp2 s2 vss sg13_lv_nmos w=80u l=1u ng=8          ; 2x quad width, best fit
XD2N dn2 dn2 s2 vss sg13_lv_nmos w=80u l=1u ng=8          ; 2x quad width, best fit
XS2A inp2 straight dp2 inp2 sg13_lv_pmos w=64u l=0.13u ng=8 ; straight
XS2B inn2 straight dn2 inn2 sg13_lv_pmos w=64u l=0.13u ng=8 ; straight
XS2C inp2 crossed dn2 inp2 sg13_lv_pmos w=64u l=0.13u ng=8 ; crossed
XS2D inn2 crossed dp2 inn2 sg13_lv_pmos w=64u l=0.13u ng=8 ; crossed
XR2 s2 vss vss rppd w=1u l=52u b=0                        ; 0.27 V at 20 uA
XJ2P dp2 xp2 vss rppd w=1u l=1u b=0                       ; diode to quad gates
XJ2N dn2 xn2 vss rppd w=1u l=1u b=0                       ; diode to quad gates

* input pair 3
XD3P dp3 dp3 s3 vss sg13_lv_nmos w=80u l=1u ng=8          ; 2x quad width, best fit
XD3N dn3 dn3 s3 vss sg13_lv_nmos w=80u l=1u ng=8          ; 2x quad width, best fit
XS3A inp3 straight dp3 inp3 sg13_lv_pmos w=64u l=0.13u ng=8 ; straight
XS3B inn3 straight dn3 inn3 sg13_lv_pmos w=64u l=0.13u ng=8 ; straight
XS3C inp3 crossed dn3 inp3 sg13_lv_pmos w=64u l=0.13u ng=8 ; crossed
XS3D inn3 crossed dp3 inn3 sg13_lv_pmos w=64u l=0.13u ng=8 ; crossed
XR3 s3 vss vss rppd w=1u l=52u b=0                        ; 0.27 V at 20 uA
XJ3P dp3 xp3 vss rppd w=1u l=1u b=0                       ; diode to quad gates
XJ3N dn3 xn3 vss rppd w=1u l=1u b=0                       ; diode to quad gates

* input pair 4
XD4P dp4 dp4 s4 vss sg13_lv_nmos w=80u l=1u ng=8          ; 2x quad width, best fit
XD4N dn4 dn4 s4 vss sg13_lv_nmos w=80u l=1u ng=8          ; 2x quad width, best fit
XS4A inp4 straight dp4 inp4 sg13_lv_pmos w=64u l=0.13u ng=8 ; straight
XS4B inn4 straight dn4 inn4 sg13_lv_pmos w=64u l=0.13u ng=8 ; straight
XS4C inp4 crossed dn4 inp4 sg13_lv_pmos w=64u l=0.13u ng=8 ; crossed
XS4D inn4 crossed dp4 inn4 sg13_lv_pmos w=64u l=0.13u ng=8 ; crossed
XR4 s4 vss vss rppd w=1u l=52u b=0                        ; 0.27 V at 20 uA
XJ4P dp4 xp4 vss rppd w=1u l=1u b=0                       ; diode to quad gates
XJ4N dn4 xn4 vss rppd w=1u l=1u b=0                       ; diode to quad gates

* input pair 5
XD5P dp5 dp5 s5 vss sg13_lv_nmos w=80u l=1u ng=8          ; 2x quad width, best fit
XD5N dn5 dn5 s5 vss sg13_lv_nmos w=80u l=1u ng=8          ; 2x quad width, best fit
XS5A inp5 straight dp5 inp5 sg13_lv_pmos w=64u l=0.13u ng=8 ; straight
XS5B inn5 straight dn5 inn5 sg13_lv_pmos w=64u l=0.13u ng=8 ; straight
XS5C inp5 crossed dn5 inp5 sg13_lv_pmos w=64u l=0.13u ng=8 ; crossed
XS5D inn5 crossed dp5 inn5 sg13_lv_pmos w=64u l=0.13u ng=8 ; crossed
XR5 s5 vss vss rppd w=1u l=52u b=0                        ; 0.27 V at 20 uA
XJ5P dp5 xp5 vss rppd w=1u l=1u b=0                       ; diode to quad gates
XJ5N dn5 xn5 vss rppd w=1u l=1u b=0                       ; diode to quad gates

* input pair 6
XD6P dp6 dp6 s6 vss sg13_lv_nmos w=80u l=1u ng=8          ; 2x quad width, best fit
XD6N dn6 dn6 s6 vss sg13_lv_nmos w=80u l=1u ng=8          ; 2x quad width, best fit
XS6A inp6 straight dp6 inp6 sg13_lv_pmos w=64u l=0.13u ng=8 ; straight
XS6B inn6 straight dn6 inn6 sg13_lv_pmos w=64u l=0.13u ng=8 ; straight
XS6C inp6 crossed dn6 inp6 sg13_lv_pmos w=64u l=0.13u ng=8 ; crossed
XS6D inn6 crossed dp6 inn6 sg13_lv_pmos w=64u l=0.13u ng=8 ; crossed
XR6 s6 vss vss rppd w=1u l=52u b=0                        ; 0.27 V at 20 uA
XJ6P dp6 xp6 vss rppd w=1u l=1u b=0                       ; diode to quad gates
XJ6N dn6 xn6 vss rppd w=1u l=1u b=0                       ; diode to quad gates

* input pair 7
XD7P dp7 dp7 s7 vss sg13_lv_nmos w=80u l=1u ng=8          ; 2x quad width, best fit
XD7N dn7 dn7 s7 vss sg13_lv_nmos w=80u l=1u ng=8          ; 2x quad width, best fit
XS7A inp7 straight dp7 inp7 sg13_lv_pmos w=64u l=0.13u ng=8 ; straight
XS7B inn7 straight dn7 inn7 sg13_lv_pmos w=64u l=0.13u ng=8 ; straight
XS7C inp7 crossed dn7 inp7 sg13_lv_pmos w=64u l=0.13u ng=8 ; crossed
XS7D inn7 crossed dp7 inn7 sg13_lv_pmos w=64u l=0.13u ng=8 ; crossed
XR7 s7 vss vss rppd w=1u l=52u b=0                        ; 0.27 V at 20 uA
XJ7P dp7 xp7 vss rppd w=1u l=1u b=0                       ; diode to quad gates
XJ7N dn7 xn7 vss rppd w=1u l=1u b=0                       ; diode to quad gates

* input pair 8
XD8P dp8 dp8 s8 vss sg13_lv_nmos w=80u l=1u ng=8          ; 2x quad width, best fit
XD8N dn8 dn8 s8 vss sg13_lv_nmos w=80u l=1u ng=8          ; 2x quad width, best fit
XS8A inp8 straight dp8 inp8 sg13_lv_pmos w=64u l=0.13u ng=8 ; straight
XS8B inn8 straight dn8 inn8 sg13_lv_pmos w=64u l=0.13u ng=8 ; straight
XS8C inp8 crossed dn8 inp8 sg13_lv_pmos w=64u l=0.13u ng=8 ; crossed
XS8D inn8 crossed dp8 inn8 sg13_lv_pmos w=64u l=0.13u ng=8 ; crossed
XR8 s8 vss vss rppd w=1u l=52u b=0                        ; 0.27 V at 20 uA
XJ8P dp8 xp8 vss rppd w=1u l=1u b=0                       ; diode to quad gates
XJ8N dn8 xn8 vss rppd w=1u l=1u b=0                       ; diode to quad gates

.ends input_mirror
