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

The two tables below are written by tools/crossings_table.py from build/crossings/spec/values.csv and the printout of ``signoff sim``. Their figures come from the schematic netlists of the run of 2026-12-20 on commit cbfd00a, with uncommitted changes in lavix/.

=========  ===========================  ===============  ===============  ==============  ===============  ==============  ===============  ================
Bench      Figure                       Limit            ss_cold_low_wcs  ff_hot_low_bcs  ss_cold_low_bcs  ff_hot_low_wcs  ff_hot_high_wcs  Status
=========  ===========================  ===============  ===============  ==============  ===============  ==============  ===============  ================
wakeup     t_wake_ns                    at most 300 ns   173.3            210.4           316.9            246.8           231.3            missed
wakeup     t_wake_ns                    at most 150 ns   173.3            210.4           316.9            246.8           231.3            missed (stretch)
powerdown  i_pd_ua                      at most 1 uA     0.0005829        0.16            0.0005829        0.16            0.2373           met
dot        error_pct                    at most 1.5 %FS  0.8952           0.3215          8.368            0.3148          0.2505           missed
settle     t_settle_ns                  at most 50 ns    36.34            27.63           25.89            35.11           27.87            met
dot        fullscale_v (vdd=1.08)       at least 0.5 V   0.603            0.5856          0.5304           0.5908          0.5908           met
wakeup     ready_margin_ns              at least 0 ns    76.47            39.51           -67.11           3.12            18.56            missed
stab       pm_diff_deg                  at least 60 deg  75.53            74.48           67.46            83.26           83.64            met
stab       pm_cm_deg                    at least 60 deg  66.93            62.18           59.97            68.76           69.77            missed
startup    i_ratio                      at least 0.95    0.999            0.9998          0.9995           0.9997          0.9993           met
wakeup     t_wake_trim_high_out_low_ns  at most 300 ns   173.3            210.4           316.9            246.8           231.3            missed
wakeup     t_wake_trim_low_out_high_ns  at most 300 ns   141.9            94.73           256.7            144.4           120.2            met
=========  ===========================  ===============  ===============  ==============  ===============  ==============  ===============  ================

The main figures of the block benches, and a few more of the whole-column benches, are these.

============  ====================  ===============  ==============  ===============  ==============  ===============
Bench         Figure                ss_cold_low_wcs  ff_hot_low_bcs  ss_cold_low_bcs  ff_hot_low_wcs  ff_hot_high_wcs
============  ====================  ===============  ==============  ===============  ==============  ===============
bias_op       core_ua               1.222            2.035           1.497            1.657           1.69
bias_op       unit_n_ua             0.7412           1.315           0.9001           1.075           1.117
bias_op       unit_p_ua             0.7382           1.322           0.8963           1.083           1.131
bias_op       pn_ratio              0.9959           1.005           0.9957           1.007           1.012
bias_op       block_ua              28.99            48.21           35.19            39.52           42.26
bias_op       vcm_error_mv          -1.219           -0.2121         -1.488           -0.1781         -0.2213
bias_op       ix0_compliance_pct    1.268            1.958           1.239            1.979           1.164
syn_op        unit_n_ua             0.8382           1.538           1.005            1.28            1.396
syn_op        iout_full_ua          2.205            2.593           2.265            2.141           2.172
syn_op        tail_min_ua           0.00477          0.9768          0.0001254        1.289           1.225
syn_op        quad_margin_v         -0.05452         0.06276         0.05091          0.01742         0.1293
syn_op        sink_margin_v         0.1438           0.00549         0.08021          0.07435         0.07236
syn_op        cascode_margin_v      -0.0359          -0.03182        -0.03146         -0.0357         -0.02863
syn_op        tail_margin_v         0.1225           0.1797          0.1093           0.1944          0.3966
syn_op        pair_margin_v         0.08988          0.09664         -0.08607         0.0455          0.06993
syn_op        pin_max_v             0.63             0.4131          0.5675           0.4772          0.4772
syn_grid      gain_ua               2.223            2.594           2.479            2.14            2.172
syn_grid      lin_err_pct           0.8235           0.1759          8.62             0.1971          0.1548
syn_grid      weight_err_pct        0.9435           0.1763          11.19            0.181           0.1555
syn_grid      input_err_pct         0.255            0.1544          0.4301           0.2028          0.1499
mirror_step   step_settle_1pct_ns   11.93            16.27           11.97            16.12           16.07
mirror_step   step_settle_05pct_ns  14.32            20.18           14.62            19.73           19.62
readout_wake  wake_after_bias_ns    95.97            2.002           49.23            14.5            9.428
readout_wake  vd_end                0.3356           0.2789          0.2751           0.3407          0.3416
readout_wake  cm_end                0.4784           0.5474          0.5229           0.5433          0.6683
startup       t_bias_ns             49.02            47.13           40.47            54.53           53.28
startup       i_active_ua           36.34            61.66           44.1             50.56           53.93
startup       i_pd_na               0.04149          44.72           0.04149          44.72           50.73
stab          ugf_diff_mhz          55.86            69.56           67.96            58.61           66.84
stab          ugf_cm_mhz            22.09            30.9            30.77            22.3            23
stab          loop_gain_diff_db     39.05            34.67           39.81            33.85           37.17
stab          loop_gain_cm_db       45.09            41.79           45.3             41.63           42.6
dot           gain_v                0.6056           0.5859          0.5419           0.5909          0.6037
dot           offset_mv             0.4658           0.1562          5.273            0.1678          0.1203
dot           sum_min_v             0.5692           0.5214          0.5516           0.5356          0.659
dot           sum_max_v             0.5786           0.5288          0.576            0.5423          0.6652
============  ====================  ===============  ==============  ===============  ==============  ===============

.. end of the generated record

Failures and thin margins
-------------------------

The readings below belong to the run named above (2026-12-20, commit cbfd00a), on the schematic. The uncommitted change in ``lavix/`` at that time added a post-processing entry for another bench and did not touch the post-processing of the benches run here. The node voltages of the wake-up come from the wakeup deck of that run (``build/crossings/spec/wakeup/CORNER/run.sp``), rerun by hand with the nodes of synapse 1, the bias synapse's inputs and the summing nodes saved. The first wake-up of the deck is meant (trim at +1, outputs held at 0 V in power-down), and times are after pd release.

Every row that this run misses is missed at ss_cold_low_bcs, slow transistors with fast passives, apart from the wake-up stretch goal, which is missed at every corner as it is at sign-off. The other four corners meet every row.

**Weight stage clips at full weight (ss_cold_low_bcs).** At full input and weight the starved quad tail of a synapse carries the sink current less the weight tail current less the signal current. At ss_cold_low_bcs a sink carries 7.17 uA and a weight tail 5.30 uA (``syn_op``), which leaves too little for the signal current, so tail A starves (0.13 nA). Its node ta rises to 0.69 V, 30 mV below the pair's source sa (0.72 V), and the weight pair device XM9 leaves saturation (vds - vdsat = -86 mV). The sinks are short of current because their cascode gates are the input pins. With the input diodes' rppd source resistor 10% low, the pins sit 60 mV lower than at ss_cold_low_wcs (0.57 V against 0.63 V), the sink drains sit at 0.20 to 0.21 V, 0.16 V below the unit diode's drain (vbn at 0.37 V, read from the ``syn_op`` deck rerun by hand), and the sinks' low Early voltage leaves 7.96 units in a sink against 8.35 at ss_cold_low_wcs. The weight transfer bends (``syn_grid`` weight error 11.2%, linearity error 8.6%), and the column's dot-product error is 8.4% of full scale, with 5.3 mV of offset and a full scale of 0.530 V.

**Wake-up 316.9 ns and ready 67 ns early (ss_cold_low_bcs).** The wake-up bench runs every synapse at full input and weight, so every synapse clips as above. After release the output rises to 0.59 V at 100 ns and 0.60 V at 150 ns, then sinks slowly to its final 0.563 V. Over the same time ta of synapse 1 climbs from 0.51 V at 100 ns to 0.69 V at 600 ns, 30 mV below sa. The reading is that only the small excess of the weight pair's current over the sink's charges ta, and that the pair's current, and the output with it, falls as the pair is pushed out of saturation. The output reaches 1% of its final value 316.9 ns after release, while ready rises at 249.8 ns. With the trim at -1 and the outputs held at vdd the wake-up takes 256.7 ns and meets its row. At ss_cold_low_wcs, where ta stays below 0.5 V and the pair saturated, the wake-up takes 173.3 ns.

**Common-mode phase margin 59.97 deg (ss_cold_low_bcs).** The readout's common-mode loop misses the specification's 60 deg by 0.03 deg. With bcs passives the bias units are 22% larger than at ss_cold_low_wcs (0.90 against 0.74 uA in ``bias_op``) and the cap_cmim capacitors are 10% smaller, so the loop's unity-gain frequency rises from 22.1 to 30.8 MHz (``stab``). At ff_hot_low_bcs the unity-gain frequency is the same, 30.9 MHz, and the margin is 62.2 deg, so the reading is that the slow transistors' higher poles do not rise with the unity-gain frequency.

**Ready margin 3.1 ns (ff_hot_low_wcs).** This row is met, but with little to spare. The wake-up takes 246.8 ns and ready rises at 249.9 ns. Its end is set by the summing nodes, which rise only as the bias synapse's inputs (xp0, xn0) fall back from their overshoot after release, 0.88 and 0.84 V at 50 ns, to 0.51 and 0.46 V at 300 ns. The summing nodes are still at 0.51 V at 250 ns against their final 0.54 V. This is the overshoot of the bias synapse's inputs that is listed in ``signoff/pending`` as the end of the wake-up. With bcs passives at the same corner the wake-up takes 210.4 ns and the margin is 39.5 ns.

The block benches show three more points. No row judges them.

- The sink cascodes sit just out of saturation at every corner (``syn_op`` cascode margin -29 to -36 mV), and at typical as well (-30 mV, ``signoff sim crossings/lavix_crossings.toml syn_op --corner typical``, same day and commit).
- At ss_cold_low_wcs, the same as slow_cold, tail A nearly starves too (4.8 nA) and the quad pair on it leaves saturation (-55 mV), although the weight pair stays saturated (90 mV). The synapse's weight error is 0.94% there and the column's dot-product error 0.90%. At ff_hot_low_bcs the sink has only 5.5 mV of saturation margin.
- ``readout_wake`` takes 96 ns after its bench bias is up at ss_cold_low_wcs and ends with its output common mode at 0.478 V against a vcm of 0.54 V. This was not looked into further. The whole-column wake-up at the same corner meets its row in 173.3 ns.

The input pins sit at up to 0.63 V at ss_cold_low_wcs, above the interface's 0.3 to 0.6 V, as listed in ``signoff/pending``.
