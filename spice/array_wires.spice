* Lavix synapse array wire loads, estimated

* Estimates for the schematic of the synapse array. Leave this subcircuit out
* once the drawn array is extracted.
.subckt array_wires vss sump sumn sumr vbn vbp
+ xp0 xp1 xp2 xp3 xp4 xp5 xp6 xp7 xp8
+ xn0 xn1 xn2 xn3 xn4 xn5 xn6 xn7 xn8
+ wp0 wp1 wp2 wp3 wp4 wp5 wp6 wp7 wp8
+ wn0 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8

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

.ends array_wires
