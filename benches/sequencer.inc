* Lavix sequencer in Icarus, on vddd, pd and swap through kit buffers

* The clock is made in the event domain, because its analog edges were
* breakpoints that set two thirds of the run's time steps. It rises 2.055 ns
* after start, every 10 ns, where the analog edges crossed mid-supply.
Aclock 0 clk_d clock
.model clock d_osc(cntl_array=[-1 1] freq_array=[100e6 100e6] duty_cycle=0.5 init_phase=106.2
+ rise_delay=10p fall_delay=10p)

* sequencer
Vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
.model seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model seq_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
Aseqin [rst_n wake mode pdhold] [rst_n_d wake_d mode_d pdhold_d] seq_in
Aseq [clk_d rst_n_d wake_d mode_d] [pdseq_d ready_d swap_d] seq_logic

* power-down held through the operating point
* The co-simulated outputs are low until the first clock edge, so the
* operating point would find the column awake. pdhold keeps pd high until the
* sequencer's reset has raised it, and the transient starts from the state of a
* long power-down.
Vpdhold pdhold 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
Apdhold [pdseq_d pdhold_d] pd_d pd_hold
.model pd_hold d_or(rise_delay=1p fall_delay=1p)

* outputs through the kit buffers
Aseqout [pd_d ready_d swap_d] [pdin readyr swapin] seq_out
Xpdbuf pd pdin vddd 0 sg13g2_buf_1
Creadyr readyr 0 5f
