* Lavix DC sources: inputs at x = 0, weights and trim at zero; control sections move them

* input currents
Iinp1 0 inp1 dc 10u
Iinn1 0 inn1 dc 10u
Iinp2 0 inp2 dc 10u
Iinn2 0 inn2 dc 10u
Iinp3 0 inp3 dc 10u
Iinn3 0 inn3 dc 10u
Iinp4 0 inp4 dc 10u
Iinn4 0 inn4 dc 10u
Iinp5 0 inp5 dc 10u
Iinn5 0 inn5 dc 10u
Iinp6 0 inp6 dc 10u
Iinn6 0 inn6 dc 10u
Iinp7 0 inp7 dc 10u
Iinn7 0 inn7 dc 10u
Iinp8 0 inp8 dc 10u
Iinn8 0 inn8 dc 10u

* weight voltages
Vwp0 wp0s 0 dc 0.3
Vwn0 wn0s 0 dc 0.3
Vwp1 wp1s 0 dc 0.3
Vwn1 wn1s 0 dc 0.3
Vwp2 wp2s 0 dc 0.3
Vwn2 wn2s 0 dc 0.3
Vwp3 wp3s 0 dc 0.3
Vwn3 wn3s 0 dc 0.3
Vwp4 wp4s 0 dc 0.3
Vwn4 wn4s 0 dc 0.3
Vwp5 wp5s 0 dc 0.3
Vwn5 wn5s 0 dc 0.3
Vwp6 wp6s 0 dc 0.3
Vwn6 wn6s 0 dc 0.3
Vwp7 wp7s 0 dc 0.3
Vwn7 wn7s 0 dc 0.3
Vwp8 wp8s 0 dc 0.3
Vwn8 wn8s 0 dc 0.3
