* Lavix weight swap

.subckt weight_swap vdd vss swap wp1 wp2 wp3 wp4 wp5 wp6 wp7 wp8
+ wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8
+ wsp1 wsp2 wsp3 wsp4 wsp5 wsp6 wsp7 wsp8
+ wsn1 wsn2 wsn3 wsn4 wsn5 wsn6 wsn7 wsn8

* swap complement
XMI1 swapb swap vdd vdd sg13_lv_pmos w=1u l=0.13u         ; 16 switch gates, 0.1 pF
XMI2 swapb swap vss vss sg13_lv_nmos w=0.5u l=0.13u       ; 16 switch gates, 0.1 pF

* The weight pins drive only the weight pairs' gates, so the switches carry
* no current once settled. Their resistance adds to the weight source's and
* slows the swap, so it is kept a fifth of the 10 kOhm that a weight DAC
* presents.

* weight pair 1
XS1A wp1 swapb wsp1 vss sg13_lv_nmos w=4u l=0.13u         ; 1.3 kOhm at 0.4 V, ss 0 C
XS1B wn1 swapb wsn1 vss sg13_lv_nmos w=4u l=0.13u         ; straight
XS1C wp1 swap wsn1 vss sg13_lv_nmos w=4u l=0.13u          ; crossed
XS1D wn1 swap wsp1 vss sg13_lv_nmos w=4u l=0.13u          ; crossed

* weight pair 2
XS2A wp2 swapb wsp2 vss sg13_lv_nmos w=4u l=0.13u         ; straight
XS2B wn2 swapb wsn2 vss sg13_lv_nmos w=4u l=0.13u         ; straight
XS2C wp2 swap wsn2 vss sg13_lv_nmos w=4u l=0.13u          ; crossed
XS2D wn2 swap wsp2 vss sg13_lv_nmos w=4u l=0.13u          ; crossed

* weight pair 3
XS3A wp3 swapb wsp3 vss sg13_lv_nmos w=4u l=0.13u         ; straight
XS3B wn3 swapb wsn3 vss sg13_lv_nmos w=4u l=0.13u         ; straight
XS3C wp3 swap wsn3 vss sg13_lv_nmos w=4u l=0.13u          ; crossed
XS3D wn3 swap wsp3 vss sg13_lv_nmos w=4u l=0.13u          ; crossed

* weight pair 4
XS4A wp4 swapb wsp4 vss sg13_lv_nmos w=4u l=0.13u         ; straight
XS4B wn4 swapb wsn4 vss sg13_lv_nmos w=4u l=0.13u         ; straight
XS4C wp4 swap wsn4 vss sg13_lv_nmos w=4u l=0.13u          ; crossed
XS4D wn4 swap wsp4 vss sg13_lv_nmos w=4u l=0.13u          ; crossed

* weight pair 5
XS5A wp5 swapb wsp5 vss sg13_lv_nmos w=4u l=0.13u         ; straight
XS5B wn5 swapb wsn5 vss sg13_lv_nmos w=4u l=0.13u         ; straight
XS5C wp5 swap wsn5 vss sg13_lv_nmos w=4u l=0.13u          ; crossed
XS5D wn5 swap wsp5 vss sg13_lv_nmos w=4u l=0.13u          ; crossed

* weight pair 6
XS6A wp6 swapb wsp6 vss sg13_lv_nmos w=4u l=0.13u         ; straight
XS6B wn6 swapb wsn6 vss sg13_lv_nmos w=4u l=0.13u         ; straight
XS6C wp6 swap wsn6 vss sg13_lv_nmos w=4u l=0.13u          ; crossed
XS6D wn6 swap wsp6 vss sg13_lv_nmos w=4u l=0.13u          ; crossed

* weight pair 7
XS7A wp7 swapb wsp7 vss sg13_lv_nmos w=4u l=0.13u         ; straight
XS7B wn7 swapb wsn7 vss sg13_lv_nmos w=4u l=0.13u         ; straight
XS7C wp7 swap wsn7 vss sg13_lv_nmos w=4u l=0.13u          ; crossed
XS7D wn7 swap wsp7 vss sg13_lv_nmos w=4u l=0.13u          ; crossed

* weight pair 8
XS8A wp8 swapb wsp8 vss sg13_lv_nmos w=4u l=0.13u         ; straight
XS8B wn8 swapb wsn8 vss sg13_lv_nmos w=4u l=0.13u         ; straight
XS8C wp8 swap wsn8 vss sg13_lv_nmos w=4u l=0.13u          ; crossed
XS8D wn8 swap wsp8 vss sg13_lv_nmos w=4u l=0.13u          ; crossed

.ends weight_swap
