Lavix active supply current at full scale
.include spice/bias_gen.spice
.include spice/input_mirror.spice
.include spice/weight_swap.spice
.include spice/synapse.spice
.include spice/synapse_array.spice
.include spice/ota.spice
.include spice/readout.spice
.include spice/column.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/fixture.inc

* full scale on every input and weight, trim at zero
Iinp1 0 inp1 pwl(0 0 10n 16u)
Iinn1 0 inn1 pwl(0 0 10n 4u)
Iinp2 0 inp2 pwl(0 0 10n 16u)
Iinn2 0 inn2 pwl(0 0 10n 4u)
Iinp3 0 inp3 pwl(0 0 10n 16u)
Iinn3 0 inn3 pwl(0 0 10n 4u)
Iinp4 0 inp4 pwl(0 0 10n 16u)
Iinn4 0 inn4 pwl(0 0 10n 4u)
Iinp5 0 inp5 pwl(0 0 10n 16u)
Iinn5 0 inn5 pwl(0 0 10n 4u)
Iinp6 0 inp6 pwl(0 0 10n 16u)
Iinn6 0 inn6 pwl(0 0 10n 4u)
Iinp7 0 inp7 pwl(0 0 10n 16u)
Iinn7 0 inn7 pwl(0 0 10n 4u)
Iinp8 0 inp8 pwl(0 0 10n 16u)
Iinn8 0 inn8 pwl(0 0 10n 4u)
Vwp0 wp0s 0 0.3
Vwn0 wn0s 0 0.3
Vwp1 wp1s 0 0.4
Vwn1 wn1s 0 0.2
Vwp2 wp2s 0 0.4
Vwn2 wn2s 0 0.2
Vwp3 wp3s 0 0.4
Vwn3 wn3s 0 0.2
Vwp4 wp4s 0 0.4
Vwn4 wn4s 0 0.2
Vwp5 wp5s 0 0.4
Vwn5 wn5s 0 0.2
Vwp6 wp6s 0 0.4
Vwn6 wn6s 0 0.2
Vwp7 wp7s 0 0.4
Vwn7 wn7s 0 0.2
Vwp8 wp8s 0 0.4
Vwn8 wn8s 0 0.2

* awake throughout
Vpdin pdin 0 0
Xpdbuf pd pdin vddd 0 sg13g2_buf_1

* straight read
Vswapin swapin 0 0

* KLU, because the extracted blocks hold some 5500 wiring capacitors
.option method=gear reltol=1e-4 klu
.tran 0.5n 1u 0 5n

.control
save i(Vdd) v(outp) v(outn) v(xcolumn.vbn)
run
meas tran i_vdd avg i(Vdd) from=600n to=1u
meas tran vbn avg v(xcolumn.vbn) from=600n to=1u
meas tran vop find v(outp) at=1u
meas tran von find v(outn) at=1u
let active = -i_vdd*1e6
let vod = vop - von
if vbn > 0.1
  echo "i_active_ua = $&active"
  echo "vod_v = $&vod"
else
  echo "error: the bias has not started (vbn $&vbn V)"
end
.endc
.end
