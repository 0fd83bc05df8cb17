Crossings of the operating ranges
=================================

The column is signed off at four corners that move the MOS process, the supply, the temperature and the passives together: typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, wcs rppd and cap_cmim), slow_hot (ss, 1.08 V, 85 C, wcs) and fast_hot (ff, 1.32 V, 85 C, bcs rppd and cap_cmim). The specification's ranges allow other combinations as well. Fast transistors can meet the low supply, and the rppd resistors and cap_cmim capacitors can sit at the opposite end of their spread from the transistors. Before the corners count as closed, each block's shortest testbench and the whole-column benches are run once at these crossings, outside CI. A block that stops working or misses a row there is mended and the case is kept as a row, or the case is listed in ``signoff/pending``.

Corners
-------

Each crossing corner sets vddd equal to vdd, as the sign-off corners do. The HBT corner stays typical, because the column contains no HBT.

===============  ===  ============  ===========  =================  ==============================================
Corner           MOS  vdd, vddd     Temperature  rppd and cap_cmim  Case
===============  ===  ============  ===========  =================  ==============================================
ss_cold_low_wcs  ss   1.08 V        0 C          wcs                slow and cold, the same as slow_cold
ff_hot_low_bcs   ff   1.08 V        85 C         bcs                fast and hot at the low supply
ss_cold_low_bcs  ss   1.08 V        0 C          bcs                slow transistors with fast passives
ff_hot_low_wcs   ff   1.08 V        85 C         wcs                fast transistors with slow passives
ss_hot_low_wcs   ss   1.08 V        85 C         wcs                slow and hot, the same as slow_hot
ss_hot_low_bcs   ss   1.08 V        85 C         bcs                slow and hot transistors with fast passives
ff_hot_high_wcs  ff   1.32 V        85 C         wcs                as above at the high supply, for leakage
===============  ===  ============  ===========  =================  ==============================================

Testbenches
-----------

The whole-column benches are those of ``signoff/lavix.toml``, with the same decks and post commands. The block benches are in ``benches/blocks/``.

============  ======================================  ====================================================
Bench         Block                                   Holds
============  ======================================  ====================================================
wakeup        column with the sequencer               wake-up time and ready margin, trim at +1 and -1
powerdown     column                                  supply current in power-down
dot           column                                  dot-product error and full scale
settle        column                                  settling after an input step
startup       bias generator                          start-up from every case, bias current ratio
stab          readout in the column                   differential, common-mode and wire trim loop gain
syn_op        synapse                                 operating point and saturation margins at full scale
syn_grid      synapse                                 transfer over input and weight, linearity
mirror_step   input mirror                            settling of an input node at the smallest current
readout_wake  readout                                 wake-up from outputs at 0 V and at vdd
bias_op       bias generator                          unit currents, output compliance
============  ======================================  ====================================================

Every row of the specification whose bench is run is judged at each of the seven crossing corners, also where the row names fewer corners for sign-off (``pd_current_ua`` is judged at fast_hot alone in CI). The block benches have no rows, so their main figures are recorded for you to read against the design notes.

Running the crossings
---------------------

Build the sequencer once with ``make build``, then run::

    make crossings

The target runs ``signoff sim`` on ``crossings/lavix_crossings.toml`` with the eleven benches at the seven corners on two cores (``make crossings CROSSINGS_JOBS=7`` for more), into ``build/crossings/``, and keeps the printout in ``build/crossings/printout.log``. ``tools/crossings_table.py`` then rewrites the record below from ``build/crossings/spec/values.csv``, the printout and ``crossings/figures.txt``, which lists the main figures of each bench. The status of each row is the verdict that ``signoff sim`` printed. The target fails when a run can't be made (an ngspice error, a missing figure or a missing verdict). A row that misses its limit is a result, so it is recorded as missed and does not fail the target. The decks and logs of each run are in ``build/crossings/spec/BENCH/CORNER/``. The target is not part of ``make test``. The run recorded below took 16 minutes on seven cores (110 core-minutes).

Results
-------

.. begin of the generated record

The two tables below are written by tools/crossings_table.py from build/crossings/spec/values.csv and the printout of ``signoff sim``. Their figures come from the run of 2026-12-22 on commit 8e779f4, on the schematic netlists, as ``signoff sim`` labels them, with input_mirror and weight_swap and synapse_array and readout_core simulated from their extracted layout.

=========  ===========================  ==============================  ===============  ==============  ===============  ==============  ==============  ==============  ===============  ================
Bench      Figure                       Limit                           ss_cold_low_wcs  ff_hot_low_bcs  ss_cold_low_bcs  ff_hot_low_wcs  ss_hot_low_wcs  ss_hot_low_bcs  ff_hot_high_wcs  Status
=========  ===========================  ==============================  ===============  ==============  ===============  ==============  ==============  ==============  ===============  ================
wakeup     t_wake_ns                    at most 300 ns                  171.6            156.3           143.7            175.9           216.5           187.1           146.1            met
wakeup     t_wake_ns                    at most 150 ns                  171.6            156.3           143.7            175.9           216.5           187.1           146.1            missed (stretch)
powerdown  i_pd_ua                      at most 1 uA                    0.004414         0.2234          0.00445          0.2234          0.02219         0.02219         0.3323           met
dot        error_pct                    at most 1.5 %FS                 0.4505           0.3708          0.5184           0.2724          0.3229          0.3643          0.2282           met
settle     t_settle_ns                  at most 50 ns                   41.6             41.11           41.43            42.6            44.88           43.74           40.2             met
dot        fullscale_v (vdd=1.08)       at least 0.5 V                  0.6016           0.5687          0.5913           0.5817          0.5808          0.57            0.5817           met
wakeup     ready_margin_ns              at least 0 ns                   108.1            123.5           136              103.8           63.12           92.58           133.8            met
stab       pm_diff_deg                  at least 60 deg                 71.91            70.16           63.49            78.8            74.83           66.3            79.61            met
stab       pm_cm_deg                    at least 60 deg                 72.67            69.11           67.19            74.59           74.8            69.72           75.47            met
startup    i_ratio                      at least 0.95                   1                1               1                1               1               1               1                met
wakeup     t_wake_trim_high_out_low_ns  at most 300 ns                  171.6            156.3           138.1            175.9           216.5           187.1           144              met
wakeup     t_wake_trim_low_out_high_ns  at most 300 ns                  99.63            121.9           143.7            140             119.7           100             146.1            met
dotdc      chopped_error_pct            at most 1.5 %FS                 0.4505           0.3707          0.5184           0.2725          0.323           0.3644          0.2281           met
wakeup     ready_second_margin_ns       at least 0 ns                   13.62            24.39           23.99            16.78           12.11           22.1            28.24            met
stab       pm_wire_deg                  at least 60 deg                 73.85            73.81           69.05            76.75           77.4            67.15           67.17            met
stab       sum_cm_offset_mv             at least -25 mV, at most 25 mV  3.928            -7.68           4.461            -8.164          -17.46          -12.58          0.9241           met
=========  ===========================  ==============================  ===============  ==============  ===============  ==============  ==============  ==============  ===============  ================

The main figures of the block benches, and a few more of the whole-column benches, are these.

============  ==========================  ===============  ==============  ===============  ==============  ==============  ==============  ===============
Bench         Figure                      ss_cold_low_wcs  ff_hot_low_bcs  ss_cold_low_bcs  ff_hot_low_wcs  ss_hot_low_wcs  ss_hot_low_bcs  ff_hot_high_wcs
============  ==========================  ===============  ==============  ===============  ==============  ==============  ==============  ===============
bias_op       core_ua                     1.222            2.035           1.497            1.657           1.558           1.91            1.687
bias_op       unit_n_ua                   2.109            3.77            2.39             3.282           2.698           3.081           3.505
bias_op       unit_p_ua                   0.7206           1.295           0.8707           1.06            0.9485          1.151           1.107
bias_op       pn_ratio                    0.3417           0.3436          0.3643           0.323           0.3515          0.3737          0.3159
bias_op       block_ua                    28.63            47.8            34.65            39.17           35.69           43.32           41.91
bias_op       vcm_error_mv                -1.219           -0.2121         -1.488           -0.1781         -1.154          -1.408          -0.2213
bias_op       ix0_compliance_pct          1.821            2.857           1.815            2.839           1.868           1.867           1.795
syn_op        unit_n_ua                   2.24             4.066           2.522            3.573           2.853           3.233           3.94
syn_op        iout_full_ua                2.188            2.502           2.626            2.097           2.094           2.509           2.123
syn_op        tail_min_ua                 0.9864           2.765           1.01             2.443           1.93            2.13            2.476
syn_op        quad_margin_v               0.08932          0.1144          0.1405           0.05921         0.05755         0.1116          0.1749
syn_op        sink_margin_v               0.1479           0.02668         0.09144          0.08773         0.09981         0.03998         0.08805
syn_op        tail_margin_v               0.1242           0.1817          0.1144           0.1962          0.1232          0.1095          0.3985
syn_op        pair_margin_v               0.2326           0.1467          0.2881           0.0855          0.1618          0.2217          0.1137
syn_op        pin_max_v                   0.5971           0.3976          0.5442           0.4551          0.5391          0.4847          0.4551
syn_grid      gain_ua                     2.201            2.499           2.64             2.097           2.096           2.507           2.123
syn_grid      lin_err_pct                 0.5939           0.2848          0.5302           0.1883          0.2099          0.2867          0.1631
syn_grid      weight_err_pct              0.5097           0.1785          0.55             0.1818          0.2428          0.2539          0.1629
syn_grid      input_err_pct               0.307            0.3343          0.1901           0.1861          0.1415          0.3061          0.1553
mirror_step   step_settle_1pct_ns         18.62            24.93           18.73            24.57           24.38           24.73           24.48
mirror_step   step_settle_05pct_ns        22.27            30.38           22.73            29.62           29.52           30.43           29.48
readout_wake  wake_after_bias_ns          60.26            16.02           30.92            33.43           33.78           20.61           24.93
readout_wake  vd_end                      0.3399           0.2823          0.279            0.3441          0.344           0.2822          0.345
readout_wake  cm_end                      0.528            0.5512          0.542            0.5498          0.5445          0.5515          0.6705
startup       t_bias_ns                   104.4            100.7           84.43            126.4           88.16           63.27           144.5
startup       i_active_ua                 37.78            63.59           45.81            52.07           47.46           57.7            55.28
startup       i_pd_na                     0.04173          46.79           0.04171          46.78           1.21            1.21            53.08
stab          ugf_diff_mhz                43.62            56.58           53.06            47.04           40.8            49.97           52.59
stab          ugf_cm_mhz                  17.59            24.83           24.38            17.9            17.16           24.05           18.24
stab          ugf_wire_mhz                5.347            6.809           7.035            5.157           3.854           5.635           6.785
stab          loop_gain_diff_db           38.7             35.41           39.1             34.93           34.9            35.46           37.45
stab          loop_gain_cm_db             42.91            39.54           42.53            39.56           40.32           39.6            40.09
stab          loop_gain_wire_db           8.323            8.116           8.925            7.879           8.2             9.904           9.469
dot           gain_v                      0.6029           0.5685          0.5926           0.5817          0.5809          0.57            0.5919
dot           offset_mv                   0.1683           0.164           0.2099           0.1436          0.1622          0.1914          0.1157
dot           sum_min_v                   0.541            0.5297          0.5412           0.5293          0.5188          0.5233          0.659
dot           sum_max_v                   0.5449           0.5345          0.5453           0.5339          0.5237          0.5284          0.6627
dotdc         swapped_error_pct           0.4505           0.3707          0.5184           0.2725          0.323           0.3644          0.2281
dotdc         chopped_fullscale_v         0.6016           0.5687          0.5913           0.5817          0.5808          0.57            0.5919
wakeup        t_second_read_ns            45.67            35.16           35.3             42.77           47.18           37.18           31.43
wakeup        second_ready_after_swap_ns  59.29            59.55           59.29            59.55           59.28           59.28           59.66
============  ==========================  ===============  ==============  ===============  ==============  ==============  ==============  ===============

.. end of the generated record

Results and thin margins
------------------------

The readings below belong to the run named above, with every block but the bias generator drawn and extracted and the bias generator on its schematic. The wake-up bench starts from the power-down operating point, and the sequencer raises ready 28 cycles after the release. Every row is met at the seven crossings. The wake-up stretch goal of 150 ns is met only at ss_cold_low_bcs and ff_hot_high_wcs, as it is met only at typical and fast_hot at sign-off.

The first run of the crossings, on the first column, missed four rows with ss transistors and bcs passives. The weight stage clipped at full weight because the sinks carried too little current against the weight tails (dot-product error 8.4% of full scale, wake-up 317 ns, ready 67 ns early), and the common-mode loop had 59.97 degrees of phase margin. The sinks now carry 10 units against 6 and are degenerated, and the CMFB pair's degeneration went from 25 to 30 kOhm. Slow transistors at 85 C were first run after the drawn array landed, and there the summing wires sat 132 mV below vcm and the wake-up took 383 ns. The trim loop on the summing wires mends it. The design notes give these changes.

The margins that are left thin are these.

- The wake-up takes 217 ns at ss_hot_low_wcs, the same as slow_hot, and ready rises 63 ns after the output settles, 29% of the wake-up against the plan's 20%. The bias's vbn line and the summing wires' recovery after release set the end. Over mismatch at slow_hot the wake-up takes up to 258 ns and ready keeps 22 ns (README, "Wake-up after a long power-down").
- The summing wires sit 17 mV below vcm at ss_hot_low_wcs (``stab``), where the replica's quads are closest to triode, and the trim loop's gain is 7.9 to 9.9 dB.
- The chopped mode's second read settles 47 ns after the swap at ss_hot_low_wcs, so its ready keeps 12 ns of margin. The drawn blocks' wiring and devices took 7 ns of the margin that the schematic had (design notes, "Wiring of the drawn readout, input mirror and weight swap"), and the swap 30 ns later in the 28-cycle sequence about 1 ns more.
- The differential loop keeps 63.5 degrees of phase margin at ss_cold_low_bcs (``stab``).
- The synapse sinks keep 27 mV of saturation margin at ff_hot_low_bcs (``syn_op``), where their degeneration drops the most, and the quads 58 to 59 mV at ff_hot_low_wcs and ss_hot_low_wcs.
- The differential loop gain is 35 dB at 1.08 V and 85 C with either process (``stab``), against 37 to 39 dB elsewhere, because the first-stage outputs sit a PMOS gate-source voltage below the low supply.
- The start-up bench's bias is within 1% 63 to 145 ns after release (``startup``), slower than the plan's 100 ns line at four of the seven crossings, because the degenerated vbn line has a lower transconductance. The whole-column wake-up rows are met.

The input pins reach at most 0.597 V at any crossing (``syn_op``), inside the interface's 0.3 to 0.6 V.
