* Lavix swept sources: inputs and weights from the vector table at v(idx)
* Each synapse's code correction (dx, dw) is taken off its table values, so
* the user's calibration is applied by altering those sources.

Vidx idx 0 0
Vwcm wcm 0 0.3

* input currents 10 uA + 6 uA (x - dx)
Vdx1 dx1 0 0
Iinp1 0 inp1 10u
Ginp1 0 inp1 xv1 dx1 6u
Iinn1 0 inn1 10u
Ginn1 0 inn1 xv1 dx1 -6u
Vdx2 dx2 0 0
Iinp2 0 inp2 10u
Ginp2 0 inp2 xv2 dx2 6u
Iinn2 0 inn2 10u
Ginn2 0 inn2 xv2 dx2 -6u
Vdx3 dx3 0 0
Iinp3 0 inp3 10u
Ginp3 0 inp3 xv3 dx3 6u
Iinn3 0 inn3 10u
Ginn3 0 inn3 xv3 dx3 -6u
Vdx4 dx4 0 0
Iinp4 0 inp4 10u
Ginp4 0 inp4 xv4 dx4 6u
Iinn4 0 inn4 10u
Ginn4 0 inn4 xv4 dx4 -6u
Vdx5 dx5 0 0
Iinp5 0 inp5 10u
Ginp5 0 inp5 xv5 dx5 6u
Iinn5 0 inn5 10u
Ginn5 0 inn5 xv5 dx5 -6u
Vdx6 dx6 0 0
Iinp6 0 inp6 10u
Ginp6 0 inp6 xv6 dx6 6u
Iinn6 0 inn6 10u
Ginn6 0 inn6 xv6 dx6 -6u
Vdx7 dx7 0 0
Iinp7 0 inp7 10u
Ginp7 0 inp7 xv7 dx7 6u
Iinn7 0 inn7 10u
Ginn7 0 inn7 xv7 dx7 -6u
Vdx8 dx8 0 0
Iinp8 0 inp8 10u
Ginp8 0 inp8 xv8 dx8 6u
Iinn8 0 inn8 10u
Ginn8 0 inn8 xv8 dx8 -6u

* weight voltages 0.3 V + 0.1 V (w - dw), trim at zero
Vwp0 wp0s 0 dc 0.3
Vwn0 wn0s 0 dc 0.3
Vdw1 dw1 0 0
Ewp1 wp1s wcm wv1 dw1 0.1
Ewn1 wn1s wcm wv1 dw1 -0.1
Vdw2 dw2 0 0
Ewp2 wp2s wcm wv2 dw2 0.1
Ewn2 wn2s wcm wv2 dw2 -0.1
Vdw3 dw3 0 0
Ewp3 wp3s wcm wv3 dw3 0.1
Ewn3 wn3s wcm wv3 dw3 -0.1
Vdw4 dw4 0 0
Ewp4 wp4s wcm wv4 dw4 0.1
Ewn4 wn4s wcm wv4 dw4 -0.1
Vdw5 dw5 0 0
Ewp5 wp5s wcm wv5 dw5 0.1
Ewn5 wn5s wcm wv5 dw5 -0.1
Vdw6 dw6 0 0
Ewp6 wp6s wcm wv6 dw6 0.1
Ewn6 wn6s wcm wv6 dw6 -0.1
Vdw7 dw7 0 0
Ewp7 wp7s wcm wv7 dw7 0.1
Ewn7 wn7s wcm wv7 dw7 -0.1
Vdw8 dw8 0 0
Ewp8 wp8s wcm wv8 dw8 0.1
Ewn8 wn8s wcm wv8 dw8 -0.1
