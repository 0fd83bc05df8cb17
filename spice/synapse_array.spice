* Lavix synapse array

.subckt synapse_array vdd
+ xp0 xp1 xp2 xp3 xp4 xp5 xp6 xp7 xp8
+ xn0 xn1 xn2 xn3 xn4 xn5 xn6 xn7 xn8
+ wp0 wp1 wp2 wp3 wp4 wp5 wp6 wp7 wp8
+ wn0 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8
+ sump sumn vbn vbp vss sumr

* synapses, 0 is the bias synapse
XS0 vdd xp0 xn0 wp0 wn0 sump sumn vbn vbp vss synapse
XS1 vdd xp1 xn1 wp1 wn1 sump sumn vbn vbp vss synapse
XS2 vdd xp2 xn2 wp2 wn2 sump sumn vbn vbp vss synapse
XS3 vdd xp3 xn3 wp3 wn3 sump sumn vbn vbp vss synapse
XS4 vdd xp4 xn4 wp4 wn4 sump sumn vbn vbp vss synapse
XS5 vdd xp5 xn5 wp5 wn5 sump sumn vbn vbp vss synapse
XS6 vdd xp6 xn6 wp6 wn6 sump sumn vbn vbp vss synapse
XS7 vdd xp7 xn7 wp7 wn7 sump sumn vbn vbp vss synapse
XS8 vdd xp8 xn8 wp8 wn8 sump sumn vbn vbp vss synapse

* Replica of synapse 1 with both quad outputs on sumr. What it draws is what
* each synapse takes from the two summing wires at this corner and supply, so
* the readout's common-mode sources mirror it instead of a bias copy.
XSR vdd xp1 xn1 wp1 wn1 sumr sumr vbn vbp vss synapse

.ends synapse_array
