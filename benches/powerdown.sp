Lavix power-down supply current with inputs off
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

* inputs off: only the sources' 10 MOhm and 50 fF; weights and trim at full scale
Vwp0 wp0s 0 0.4
Vwn0 wn0s 0 0.2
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

* powered down through the kit buffer
Vpdin pdin 0 {vdd}
Xpdbuf pd pdin vddd 0 sg13g2_buf_1

* straight read
Vswapin swapin 0 0

* KLU, because the extracted blocks hold some 5500 wiring capacitors
.option method=gear reltol=1e-4 klu
.tran 5n 4u

.control
save i(Vdd) i(Vddd) v(pd)
run
meas tran i_vdd avg i(Vdd) from=3u to=4u
meas tran i_logic avg i(Vddd) from=3u to=4u
meas tran vpd avg v(pd) from=3u to=4u
let pd_ua = -i_vdd*1e6
let logic_ua = -i_logic*1e6
if vpd > 0.9
  echo "i_pd_ua = $&pd_ua"
  echo "i_pd_buffer_ua = $&logic_ua"
else
  echo "error: pd is not high ($&vpd V)"
end
.endc
.end
