* Lavix bench fixture: supplies, source impedances, weight sources' resistance and output loads

Vdd vdd 0 {vdd}

* The logic supply is its own source, so its current stays apart, but its
* level follows vdd, so a supply sweep of a row moves both.
Vddd vddd 0 {vdd}

* column
Xcolumn vdd 0 pd inp1 inp2 inp3 inp4 inp5 inp6 inp7 inp8
+ inn1 inn2 inn3 inn4 inn5 inn6 inn7 inn8
+ wp0 wp1 wp2 wp3 wp4 wp5 wp6 wp7 wp8
+ wn0 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8
+ outp outn swap column

* swap from its logic source through the kit buffer
Xswapbuf swap swapin vddd 0 sg13g2_buf_1

* input sources: cascoded DAC outputs
Rsrcp1 inp1 0 10meg
Csrcp1 inp1 0 50f
Rsrcn1 inn1 0 10meg
Csrcn1 inn1 0 50f
Rsrcp2 inp2 0 10meg
Csrcp2 inp2 0 50f
Rsrcn2 inn2 0 10meg
Csrcn2 inn2 0 50f
Rsrcp3 inp3 0 10meg
Csrcp3 inp3 0 50f
Rsrcn3 inn3 0 10meg
Csrcn3 inn3 0 50f
Rsrcp4 inp4 0 10meg
Csrcp4 inp4 0 50f
Rsrcn4 inn4 0 10meg
Csrcn4 inn4 0 50f
Rsrcp5 inp5 0 10meg
Csrcp5 inp5 0 50f
Rsrcn5 inn5 0 10meg
Csrcn5 inn5 0 50f
Rsrcp6 inp6 0 10meg
Csrcp6 inp6 0 50f
Rsrcn6 inn6 0 10meg
Csrcn6 inn6 0 50f
Rsrcp7 inp7 0 10meg
Csrcp7 inp7 0 50f
Rsrcn7 inn7 0 10meg
Csrcn7 inn7 0 50f
Rsrcp8 inp8 0 10meg
Csrcp8 inp8 0 50f
Rsrcn8 inn8 0 10meg
Csrcn8 inn8 0 50f

* weight sources
Rwp0 wp0s wp0 10k
Rwn0 wn0s wn0 10k
Rwp1 wp1s wp1 10k
Rwn1 wn1s wn1 10k
Rwp2 wp2s wp2 10k
Rwn2 wn2s wn2 10k
Rwp3 wp3s wp3 10k
Rwn3 wn3s wn3 10k
Rwp4 wp4s wp4 10k
Rwn4 wn4s wn4 10k
Rwp5 wp5s wp5 10k
Rwn5 wn5s wn5 10k
Rwp6 wp6s wp6 10k
Rwn6 wn6s wn6 10k
Rwp7 wp7s wp7 10k
Rwn7 wn7s wn7 10k
Rwp8 wp8s wp8 10k
Rwn8 wn8s wn8 10k

* next stage sampling capacitors, 0.5 pF each
Xloadp outp 0 cap_cmim w=18.2u l=18.2u
Xloadn outn 0 cap_cmim w=18.2u l=18.2u
