Lavix wake-up from power-down with the sequencer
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
.include tests/cases/wakeup_stimulus.inc

* sequencer in Icarus, on vddd, pd and swap through kit buffers
* The clock is made in the event domain, because its analog edges were
* breakpoints that set two thirds of the run's time steps. It rises 2.055 ns
* after start, every 10 ns, where the analog edges crossed mid-supply.
Aclock 0 clk_d clock
.model clock d_osc(cntl_array=[-1 1] freq_array=[100e6 100e6] duty_cycle=0.5 init_phase=106.2
+ rise_delay=10p fall_delay=10p)
Vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
.model seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model seq_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
Aseqin [rst_n wake mode] [rst_n_d wake_d mode_d] seq_in
Aseq [clk_d rst_n_d wake_d mode_d] [pd_d ready_d swap_d] seq_logic
Aseqout [pd_d ready_d swap_d] [pdin readyr swapin] seq_out
Xpdbuf pd pdin vddd 0 sg13g2_buf_1
Creadyr readyr 0 5f

* next stage holding the outputs low, then high, in power-down
Xholdp outp holdlow 0 0 sg13_lv_nmos w=2u l=0.13u
Xholdn outn holdlow 0 0 sg13_lv_nmos w=2u l=0.13u
Xhighp outp holdhighb vddd vddd sg13_lv_pmos w=4u l=0.13u
Xhighn outn holdhighb vddd vddd sg13_lv_pmos w=4u l=0.13u

* KLU, because the extracted blocks hold some 5500 wiring capacitors
* Settling times are read between time points, so the step is held to 1.5 ns,
* which keeps them within 0.9 ns of a run with steps of a few tenths of a
* nanosecond. Steps of 5 ns moved them by up to 5 ns.
.option method=gear klu
.tran 1n {wakeup_stop} 0 1.5n

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(pd) v(readyr) v(swap) v(xcolumn.sump) v(xcolumn.sumn) v(xcolumn.vcm)
run
wrdata wakeup.dat v(outp) v(outn) v(pd) v(readyr) v(swap) v(xcolumn.sump) v(xcolumn.sumn) v(xcolumn.vcm)
.endc
.end
