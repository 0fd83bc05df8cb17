Crossings of the operating ranges
=================================

The column is signed off at three corners that move the MOS process, the supply, the temperature and the passives together: typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, wcs rppd and cap_cmim) and fast_hot (ff, 1.32 V, 85 C, bcs rppd and cap_cmim). The specification's ranges allow other combinations as well. Fast transistors can meet the low supply, and the rppd resistors and cap_cmim capacitors can sit at the opposite end of their spread from the transistors. Before the corners count as closed, each block's shortest testbench and the whole-column benches are run once at these crossings, outside CI. A block that stops working or misses a row there is mended and the case is kept as a row, or the case is listed in ``signoff/pending``.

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
stab          readout in the column                   differential and common-mode loop gain
syn_op        synapse                                 operating point and saturation margins at full scale
syn_grid      synapse                                 transfer over input and weight, linearity
mirror_step   input mirror                            settling of an input node at the smallest current
readout_wake  readout                                 wake-up from outputs at 0 V and at vdd
bias_op       bias generator                          unit currents, output compliance
============  ======================================  ====================================================

Every row of the specification whose bench is run is judged at each of the five crossing corners, also where the row names fewer corners for sign-off (``pd_current_ua`` is judged at fast_hot alone in CI). The block benches have no rows, so their main figures are recorded for you to read against the design notes.

Running the crossings
---------------------

Build the sequencer once with ``make build``, then run::

    make crossings

The target runs ``signoff sim`` on ``crossings/lavix_crossings.toml`` with the eleven benches at the five corners on two cores, into ``build/crossings/``, and keeps the printout in ``build/crossings/printout.log``. ``tools/crossings_table.py`` then rewrites the record below from ``build/crossings/spec/values.csv``, the printout and ``crossings/figures.txt``, which lists the main figures of each bench. The status of each row is the verdict that ``signoff sim`` printed. The target fails when a run can't be made (an ngspice error, a missing figure or a missing verdict). A row that misses its limit is a result, so it is recorded as missed and does not fail the target. The decks and logs of each run are in ``build/crossings/spec/BENCH/CORNER/``. The target is not part of ``make test``. The run recorded below took 19 minutes on two cores of a shared machine.

Results
-------

.. begin of the generated record

The two tables below are written by tools/crossings_table.py from build/crossings/spec/values.csv and the printout of ``signoff sim``. Their figures come from the run of 2026-12-21 on commit 990f4e7, on the schematic netlists, as ``signoff sim`` labels them, with synapse_array simulated from its extracted layout.

=========  ===========================  ===============  ===============  ==============  ===============  ==============  ===============  ================
Bench      Figure                       Limit            ss_cold_low_wcs  ff_hot_low_bcs  ss_cold_low_bcs  ff_hot_low_wcs  ff_hot_high_wcs  Status
=========  ===========================  ===============  ===============  ==============  ===============  ==============  ===============  ================
wakeup     t_wake_ns                    at most 300 ns   215.7            182.5           180.1            211.5           177              met
wakeup     t_wake_ns                    at most 150 ns   215.7            182.5           180.1            211.5           177              missed (stretch)
powerdown  i_pd_ua                      at most 1 uA     0.003845         0.1737          0.003864         0.1737          0.2723           met
dot        error_pct                    at most 1.5 %FS  0.4622           0.3831          0.5284           0.298           0.2361           met
settle     t_settle_ns                  at most 50 ns    39.73            29.73           35.29            40.57           36.93            met
dot        fullscale_v (vdd=1.08)       at least 0.5 V   0.5946           0.5599          0.5833           0.5738          0.5738           met
wakeup     ready_margin_ns              at least 0 ns    34.09            67.34           69.76            38.37           72.89            met
stab       pm_diff_deg                  at least 60 deg  73.88            72.59           65.88            81.39           81.42            met
stab       pm_cm_deg                    at least 60 deg  69.11            64.87           62.69            70.81           71.76            met
startup    i_ratio                      at least 0.95    1                1               1                1               1                met
wakeup     t_wake_trim_high_out_low_ns  at most 300 ns   215.7            182.5           180.1            211.5           177              met
wakeup     t_wake_trim_low_out_high_ns  at most 300 ns   105.3            96.42           85.86            97.97           108.7            met
=========  ===========================  ===============  ===============  ==============  ===============  ==============  ===============  ================

The main figures of the block benches, and a few more of the whole-column benches, are these.

============  ====================  ===============  ==============  ===============  ==============  ===============
Bench         Figure                ss_cold_low_wcs  ff_hot_low_bcs  ss_cold_low_bcs  ff_hot_low_wcs  ff_hot_high_wcs
============  ====================  ===============  ==============  ===============  ==============  ===============
bias_op       core_ua               1.222            2.035           1.497            1.657           1.687
bias_op       unit_n_ua             2.109            3.77            2.39             3.282           3.505
bias_op       unit_p_ua             0.7206           1.295           0.8707           1.06            1.107
bias_op       pn_ratio              0.3417           0.3436          0.3643           0.323           0.3159
bias_op       block_ua              28.63            47.8            34.65            39.17           41.91
bias_op       vcm_error_mv          -1.219           -0.2121         -1.488           -0.1781         -0.2213
bias_op       ix0_compliance_pct    1.821            2.857           1.815            2.839           1.795
syn_op        unit_n_ua             2.24             4.066           2.522            3.573           3.94
syn_op        iout_full_ua          2.188            2.502           2.626            2.097           2.123
syn_op        tail_min_ua           0.9864           2.765           1.011            2.443           2.476
syn_op        quad_margin_v         0.08931          0.1144          0.1405           0.05921         0.1749
syn_op        sink_margin_v         0.148            0.02669         0.09146          0.08774         0.08806
syn_op        tail_margin_v         0.1242           0.1817          0.1144           0.1962          0.3985
syn_op        pair_margin_v         0.2326           0.1467          0.2881           0.08549         0.1137
syn_op        pin_max_v             0.5923           0.3924          0.5341           0.452           0.452
syn_grid      gain_ua               2.201            2.499           2.64             2.097           2.123
syn_grid      lin_err_pct           0.5937           0.285           0.5301           0.1884          0.1627
syn_grid      weight_err_pct        0.5096           0.1785          0.5499           0.1818          0.1536
syn_grid      input_err_pct         0.307            0.3345          0.19             0.1863          0.1668
mirror_step   step_settle_1pct_ns   14.07            19.12           14.28            18.82           18.62
mirror_step   step_settle_05pct_ns  16.88            23.52           17.38            22.82           22.62
readout_wake  wake_after_bias_ns    105.8            27.59           50.77            40.01           38.03
readout_wake  vd_end                0.3354           0.2787          0.2751           0.3403          0.3415
readout_wake  cm_end                0.4668           0.549           0.5188           0.5447          0.6698
startup       t_bias_ns             104.4            100.7           84.43            126.4           144.5
startup       i_active_ua           37.78            63.59           45.81            52.07           55.28
startup       i_pd_na               0.04173          46.79           0.04171          46.78           53.08
stab          ugf_diff_mhz          48               60.62           59.12            49.64           59.07
stab          ugf_cm_mhz            19.75            27.75           27.63            19.93           20.55
stab          loop_gain_diff_db     38.12            34.1            38.52            33.43           36.94
stab          loop_gain_cm_db       43.86            40.42           43.91            40.48           41.28
dot           gain_v                0.5959           0.5598          0.5846           0.5738          0.5859
dot           offset_mv             0.1725           0.1711          0.2112           0.1536          0.1149
dot           sum_min_v             0.5174           0.4928          0.5341           0.4809          0.6567
dot           sum_max_v             0.5257           0.499           0.5402           0.4875          0.6611
============  ====================  ===============  ==============  ===============  ==============  ===============

.. end of the generated record

Results and thin margins
------------------------

The readings below belong to the run named above, with the synapse array drawn and extracted and the other blocks on the schematic. Every row is met at the five crossings, apart from the wake-up stretch goal, which is missed at every corner as it is at sign-off.

The first run of the crossings, on the first column, missed four rows with ss transistors and bcs passives. The weight stage clipped at full weight because the sinks carried too little current against the weight tails (dot-product error 8.4% of full scale, wake-up 317 ns, ready 67 ns early), and the common-mode loop had 59.97 degrees of phase margin. The sinks now carry 10 units against 6 and are degenerated, and the CMFB pair's degeneration went from 25 to 30 kOhm. The design notes give both changes.

The margins that are left thin are these.

- The wake-up takes 216 ns at ss_cold_low_wcs, the same as slow_cold, and ready rises 34 ns after the output settles. That is 16% of the wake-up, against the plan's 20%. The summing wires' common mode, pulled down as the sinks come up, recovers through Rf and sets the end.
- The synapse sinks keep 27 mV of saturation margin at ff_hot_low_bcs (``syn_op``), where their degeneration drops the most, and the quad 59 mV at ff_hot_low_wcs.
- The start-up bench's bias is within 1% 84 to 145 ns after release (``startup``), slower than the plan's 100 ns line, because the degenerated vbn line has a lower transconductance. The whole-column wake-up rows are met.

The input pins sit between 0.34 and 0.59 V at every crossing (``syn_op``), inside the interface's 0.3 to 0.6 V.
