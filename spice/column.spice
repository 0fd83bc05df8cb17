* Lavix column

.subckt column vdd vss pd inp1 inp2 inp3 inp4 inp5 inp6 inp7 inp8
+ inn1 inn2 inn3 inn4 inn5 inn6 inn7 inn8
+ wp0 wp1 wp2 wp3 wp4 wp5 wp6 wp7 wp8
+ wn0 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8
+ outp outn swap

* bias
Xbias vdd vss pd vbn vbp vcm ix0p ix0n bias_gen

* input diodes
Xmirror vdd vss pd inp1 inp2 inp3 inp4 inp5 inp6 inp7 inp8
+ inn1 inn2 inn3 inn4 inn5 inn6 inn7 inn8 ix0p ix0n
+ xp0 xp1 xp2 xp3 xp4 xp5 xp6 xp7 xp8
+ xn0 xn1 xn2 xn3 xn4 xn5 xn6 xn7 xn8 swap input_mirror

* signal weights through their swap, the trim straight
Xswap vdd vss swap wp1 wp2 wp3 wp4 wp5 wp6 wp7 wp8
+ wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8
+ wsp1 wsp2 wsp3 wsp4 wsp5 wsp6 wsp7 wsp8
+ wsn1 wsn2 wsn3 wsn4 wsn5 wsn6 wsn7 wsn8 weight_swap

* synapses on the summing wires
Xarray vdd xp0 xp1 xp2 xp3 xp4 xp5 xp6 xp7 xp8
+ xn0 xn1 xn2 xn3 xn4 xn5 xn6 xn7 xn8
+ wp0 wsp1 wsp2 wsp3 wsp4 wsp5 wsp6 wsp7 wsp8
+ wn0 wsn1 wsn2 wsn3 wsn4 wsn5 wsn6 wsn7 wsn8 sump sumn vbn vbp vss sumr synapse_array

* transimpedance readout
Xreadout vdd vss pd sump sumn outp outn vbn vbp vcm sumr readout

.ends column
