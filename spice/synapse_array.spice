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

* summing wires over nine cells, about 400 um each
XCP sump vss cparasitic c=60f
XCN sumn vss cparasitic c=60f
XCR sumr vss cparasitic c=20f

* bias wires along the array
XCBN vbn vss cparasitic c=80f
XCBP vbp vss cparasitic c=80f

* input wires from the mirror, about 150 um each
XCXP0 xp0 vss cparasitic c=25f
XCXN0 xn0 vss cparasitic c=25f
XCXP1 xp1 vss cparasitic c=25f
XCXN1 xn1 vss cparasitic c=25f
XCXP2 xp2 vss cparasitic c=25f
XCXN2 xn2 vss cparasitic c=25f
XCXP3 xp3 vss cparasitic c=25f
XCXN3 xn3 vss cparasitic c=25f
XCXP4 xp4 vss cparasitic c=25f
XCXN4 xn4 vss cparasitic c=25f
XCXP5 xp5 vss cparasitic c=25f
XCXN5 xn5 vss cparasitic c=25f
XCXP6 xp6 vss cparasitic c=25f
XCXN6 xn6 vss cparasitic c=25f
XCXP7 xp7 vss cparasitic c=25f
XCXN7 xn7 vss cparasitic c=25f
XCXP8 xp8 vss cparasitic c=25f
XCXN8 xn8 vss cparasitic c=25f

* weight wires
XCWP0 wp0 vss cparasitic c=15f
XCWN0 wn0 vss cparasitic c=15f
XCWP1 wp1 vss cparasitic c=15f
XCWN1 wn1 vss cparasitic c=15f
XCWP2 wp2 vss cparasitic c=15f
XCWN2 wn2 vss cparasitic c=15f
XCWP3 wp3 vss cparasitic c=15f
XCWN3 wn3 vss cparasitic c=15f
XCWP4 wp4 vss cparasitic c=15f
XCWN4 wn4 vss cparasitic c=15f
XCWP5 wp5 vss cparasitic c=15f
XCWN5 wn5 vss cparasitic c=15f
XCWP6 wp6 vss cparasitic c=15f
XCWN6 wn6 vss cparasitic c=15f
XCWP7 wp7 vss cparasitic c=15f
XCWN7 wn7 vss cparasitic c=15f
XCWP8 wp8 vss cparasitic c=15f
XCWN8 wn8 vss cparasitic c=15f

.ends synapse_array
