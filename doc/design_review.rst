Design review
=============

The column's plan was reviewed before any design work by reviewers who had only the specification and the plan. They worked concrete cases through it by hand and reported the faults below, each with its failing case. No simulation was run in the review. A second reading of the plan added rows 11 and 12. The plan was fixed as the table says, and no limit was eased.

Rows 13 to 18 come from running the first whole column further than its own benches (mismatch samples, a second vector set, the crossings), rows 19 and 20 were found while mending them, and rows 21 to 23 come from a review of the changed synapse by a reviewer who had only the specification and a description of the change. Rows 24 to 27 come from a review of the model, the sequencer's testbenches and its flow by a reviewer who had only the specification and those files, and who refitted the model from stored block results without running a simulation. It found no fault in the sequencer, its testbenches or the flow.

Rows 28 to 31 come from running the drawn column further than its own benches (slow transistors at 27, 55 and 85 C and 1.08 V, the calibration taken at one temperature and applied at others, and a clean-clone CI run timed with ``time``), and from one reviewer's hand calculation of a loop on the summing wires.

Rows 32 to 34 come from the second review of the plan against the drawn column's offsets, which set the dot-product error with mismatch, and rows 35 to 42 from a review of the chopped read by a reviewer who had only the specification and the changed plan. That reviewer read the swap switches, the sequencer's new states and the benches, checked the switches, the weight path and the swap edges with small decks of its own, and ran the synapse operating-point bench at slow_cold.

The last column names the bench or run that shows each finding closed, or the open item that holds it.

.. list-table::
   :header-rows: 1
   :widths: 4 38 9 30 19

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The sequencer on the column's supply draws about 3 uA per flip-flop at 100 MHz (about 25 uA in all) while the column is powered down, and a d_cosim model draws nothing, so the power-down bench could not see it.
     - Fatal
     - The sequencer and the pd buffer run on their own logic supply vddd. The power-down row is measured on vdd alone and the buffer's current on vddd is printed beside it.
     - ``powerdown`` (i_pd_ua on vdd, i_pd_buffer_ua on vddd), and the ``flow`` bench's power report of the sequencer on vddd (vddd_current_ua).
   * - 2
     - With 1 uA inputs the input diode node has a time constant of 7 to 45 ns, so settling at slow_cold takes 65 to 135 ns and wake-up overruns.
     - Serious
     - Inputs are 10 ± 6 uA (smallest 4 uA, translinear x of 0.6 at full scale). The input node is sized for at most 4 ns at 4 uA with its real load.
     - ``settle`` at every corner, each step ending at 4 uA on some pin.
   * - 3
     - Precharging the input pins in power-down holds them against the source's 10 MOhm and costs 7 to 13 uA at fast_hot.
     - Fatal
     - The pins are left to the source in power-down and charge from their own current at release, in parallel with the bias start-up.
     - ``powerdown`` with inputs off; ``wakeup`` and ``burst`` with inputs switched on at release.
   * - 4
     - A four-level stack does not fit: at slow_cold the low-side tail falls into triode, and at fast_hot the summing nodes rise above vcm.
     - Serious
     - The weight stage is folded: a degenerated PMOS pair injects the weight current into the quad's tail nodes, which NMOS sinks hold near 0.2 V.
     - ``dot`` prints the output extremes at every corner, ``syn_op`` the saturation margins, and ``make crossings`` runs both at the crossings.
   * - 5
     - Full scale at 1.08 V misses 0.5 V or clips, because the translinear x at full input is below 1 and a 0.6 V full scale drives an output above vdd − 0.2 V.
     - Serious
     - The gain equation carries the translinear x. The design full scale is 0.55 V, vcm is vdd/2, and the folded stage lets the summing nodes sit at vcm.
     - ``dot`` (fullscale_v at 1.08 V at every corner, out_max_v and out_min_v).
   * - 6
     - The differential loop has about 45 degrees of phase margin with the planned OTA current, once the feedback network's lag and the output pole are counted.
     - Serious
     - Miller compensation with an rppd nulling resistor, the network's lag in the phase budget, and 320 uA for the OTA.
     - ``stab`` (pm_diff_deg, pm_cm_deg) at every corner.
   * - 7
     - A start-up ratio taken against the bias current's own end value passes a start-up that never fires, or one that stays on.
     - Serious
     - The reference is an operating point solved with a nodeset at the intended state, and the start-up branch current after start-up is printed as its own figure.
     - ``startup`` (i_ratio, i_kick_pct) and the planted start-up fault, which must fail startup_ratio.
   * - 8
     - An offset sigma of 2% of FS, mostly from the PMOS common-mode sources that follow the bias current, drifts 0.86 to 1.3% of FS at the worst of 30 samples.
     - Serious
     - The PMOS sources' share is held at a sigma of 1% of FS by large, degenerated devices.
     - ``drift`` with 30 mismatch samples.
   * - 9
     - The translinear input is exact only in weak inversion. At an inversion coefficient of 0.1 the residual is near 0.5% of FS, more than the plan's 0.3% line.
     - Serious
     - The translinear line is 0.5% of FS with the quad at an inversion coefficient of at most 0.1, and the error budget was rebalanced.
     - ``dot`` at every corner, and the ``model`` bench's full record of 4096 random vectors (model_error_pct).
   * - 10
     - The source resistance takes a current from the inputs that grows faster than x, and the error budget had no line for it.
     - Minor
     - With 10 MOhm and 4 uA at least it falls under 0.05% of FS, in a 0.1% line.
     - ``dot`` with the bench's 10 MOhm and 50 fF sources.
   * - 11
     - The bias synapse's 2 uA input charges its node from 0 V only once the bias runs, so x0 is near 1 for about 250 ns and a large trim errs by 3% of FS as ready rises. Benches without mismatch have no trim and cannot see it.
     - Serious
     - In power-down the bias synapse's diodes have their source path cut, and NMOS followers gated by pd precharge xp0 and xn0 a threshold below vdd, so the inputs discharge towards their level at release instead of charging from 0 V.
     - ``wakeup`` with the trim at +1 and at −1 (rows wakeup_trim_high_out_low_ns and wakeup_trim_low_out_high_ns).
   * - 12
     - With the outputs left at 0 V in power-down, the summing nodes stay low at release, the OTA's NMOS input pair stays off and the readout can latch with both outputs low.
     - Serious
     - A helper pair with its gates on vcm shares the OTA's input tail and takes its current when both inputs fall well below vcm, and the first-stage loads come wholly from one CMFB diode, so low outputs turn them off and the first stage pulls its outputs down.
     - ``wakeup`` with the outputs held at 0 V before one wake-up and at vdd before the other (rows wakeup_trim_high_out_low_ns and wakeup_trim_low_out_high_ns).
   * - 13
     - With the kit's mismatch (8 samples at slow_cold and 8 at fast_hot) the dot-product error after the gain and offset fit was 0.75 to 9.8% of FS, and all inputs at +1 with weights alternating in sign read -4.3% of FS. Each synapse's weight offset multiplies its input and its input offset multiplies its weight.
     - Serious
     - The sinks are degenerated by rppd and carry 10 units, and the quad and input diodes have twice their area. Three recorded attempts (design notes) brought the weight offset from 4.7 to 11% down to 3.4% and the input offset from 3.3 to 2.0% (``make offsets`` on commit 8fe679f, array extracted), within the wake-up and current budgets. The row is still unmet, and the user's calibration of both offsets is documented.
     - ``dotdc`` over 8 samples at every corner (dot_error_mismatch_pct, open in ``signoff/pending``), ``offsets``, ``dotcal`` (dot_error_calibrated_pct)
   * - 14
     - The 16 dot vectors clustered near zero and never applied negative full scale, so a spanning set gave 0.93% at slow_cold against 0.44%.
     - Serious
     - The vectors now hold both full scales in every sign pattern, input levels at full weight, weight levels at full input, large terms that cancel and two random vectors. The random set stays in the burst bench.
     - ``dot`` and ``dotdc`` at every corner
   * - 15
     - At slow_cold the output at w = 0.75 lay 1.7% of FS above the line through w = 0 and w = 1, because the starved quad tail fell to 5 nA at full weight.
     - Serious
     - The sinks carry 10 units against 6 for the weight tails, and the degeneration keeps their current as their drains move, so the starved tail carries at least 0.99 uA at every corner and crossing.
     - ``dot`` at every corner, ``syn_op`` and ``syn_grid`` at the crossings
   * - 16
     - With ff transistors at 85 C and 1.08 V the wake-up took 234 ns and ready rose only 16 ns after the output settled.
     - Serious
     - The bias synapse's input currents are copied from the bias core, and the summing-node catch of row 18 was added. The case takes 203 ns with wcs passives.
     - the wake-up and ready-margin rows at 1.08 and 1.32 V at every corner, ``make crossings``
   * - 17
     - The active current (574 of 600 uA) and the common-mode loop's phase margin (63.1 of 60 degrees) had 4 to 5% of margin before the array's extracted wiring was added.
     - Minor
     - Both rows are watched with the extracted array.
     - ``active`` and ``stab`` with the extracted array
   * - 18
     - Output noise of 0.47% of FS rms at slow_cold is a third of the dot-product limit at one sigma, and the dot rows are noiseless.
     - Minor
     - The noise is stated beside the dot-product error in the README and the datasheet, and the stretch row stays.
     - ``noise``
   * - 19
     - With ss transistors and bcs passives at 1.08 V and 0 C the weight stage clipped at full weight (starved tail 0.13 nA), the dot-product error was 8.4% of FS and the wake-up 317 ns.
     - Serious
     - As row 15.
     - ``make crossings`` (``doc/crossings.rst``)
   * - 20
     - At release the sinks come up before the weight tails and the common-mode sources and pull the summing wires to 0.05 V, where the OTA's input pair is off, and they recover through Rf in 100 ns or more.
     - Serious
     - Two NMOS followers with their gates on vcm source current into the summing wires while they are far below vcm.
     - ``wakeup`` at every corner and crossing
   * - 21
     - The dot-product row is handed to the user's calibration, while the specification allows only a gain and offset fit.
     - Fatal
     - No limit is eased. The row stays open in ``signoff/pending`` as unmet with its best figure, and the calibration is documented as what the user must do, not as a pass. Buffered bias lines and a buffered input stage are the route left open.
     - dot_error_mismatch_pct
   * - 22
     - The summing-node catch sources 10 uA only once a wire is 0.3 to 0.4 V below vcm, where the OTA's input pair is still off.
     - Serious
     - None yet. The catch shortens the slowest wake-up from 278 to 203 ns as it is. A threshold nearer vcm would leak into the summing nodes in normal operation.
     - ``wakeup`` at every corner and crossing
   * - 23
     - The corner with the least bias current (ss, wcs, 1.08 V, 0 C) had not been shown to wake up within the ready count.
     - Serious
     - That corner is slow_cold, which CI runs.
     - ``wakeup`` at slow_cold (wakeup_ns, ready_margin_ns)
   * - 24
     - The readout block's ac source ran from one wire to the other, a 2 A difference for 1 A, so the model's transimpedance for the wires' noise was twice the DC sweep's and its noise estimate 0.30 to 0.43% of FS against 0.20 to 0.27% from the column's .noise.
     - Serious
     - Half the ac current is taken from each wire, and the model bench stops unless the ac transimpedance at 1 kHz is within 2% of the DC sweep's slope.
     - ``model`` (noise_pct), tests/test_model.py
   * - 25
     - The full record drew inputs and weights uniform on ±1, so no dot product passed 0.52 of FS. A weight stage compressed by 0.1 w³ gave 3.9% on the 16 vectors and 1.3% on the record, and an output limit below full scale gave nothing.
     - Serious
     - The record's magnitudes and sign agreement are drawn for each vector, so its dot products reach ±0.99, and both slips fail it.
     - ``model`` (model_error_pct), tests/test_model.py
   * - 26
     - The transistors' own dot-product error (0.30 to 0.47% of FS) is close to the gap limit, so at typical a model with no synapse non-linearity at all still met the gap (0.295%), though it missed at slow_cold and fast_hot.
     - Minor
     - The limit is the specification's and stays. The bench prints the transistors' error beside the gap (transistor_dot_error_pct). With the wires' conductance of row 27 the full model's gap is a small fraction of that error.
     - ``model`` at every corner
   * - 27
     - The model's full scale was 0.5 to 0.6% of FS above the transistors' at every corner. The readout's finite gain leaves the wires about 4 mV apart at full scale, and the quads' drain conductance (30 to 44 uS between the wires for the whole array) turns that into a current that neither block carried.
     - Minor
     - The synapse block sweeps each synapse a second time with the wires 5 mV apart, the model fits each synapse's conductance between the wires, and it solves for the wires' voltage from the readout's sweep. The gap at typical fell from 0.080 to 0.004% of FS.
     - ``model`` (gap_pct, fullscale_v against transistor_fullscale_v)
   * - 28
     - Slow transistors at the hot end. With ss, wcs passives, 1.08 V and 85 C the summing wires sat 132 mV below vcm, the differential loop gain fell to 27 dB, the first wake-up took 383 ns and ready rose 133 ns before the output was within 1%. At 55 C the wake-up took 295 ns and at 27 C 243 ns. No sign-off corner put slow transistors at the hot end.
     - Fatal
     - A fourth corner, slow_hot (ss, 1.08 V, 85 C, wcs). The replica's diode and the sources have 1 um fingers, and a limited trim loop holds the wires at vcm (design notes, "Summing wires low with slow transistors at 85 C").
     - Every row at slow_hot; ``wakeup`` at 27 and 55 C on slow_hot (wakeup_slow_warm_ns, ready_margin_slow_warm_ns); ``stab`` (summing_offset_mv, pm_wire_deg) at every corner
   * - 29
     - CI on a clean clone took 54.8 minutes and 221 core-minutes on 8 cores, so a CI machine with 2 cores needed about 111 minutes of simulation against its limit of 120 minutes.
     - Serious
     - Static figures from DC sweeps, stop times and holds no longer than each measurement needs, only the nodes that a post-processor reads saved, and the loop-gain bench on KLU. No row, corner, sample or fault was dropped.
     - ``.ci/run`` on a clean clone timed with ``time``, recorded in the README
   * - 30
     - The user's calibration taken at 0 C with slow transistors and 1.08 V left 4 of 8 samples above 1.5% at 85 C (up to 5.0%), with the null vector at −0.14 V and positive full scale compressed to 0.37 V.
     - Serious
     - The cause was the wires' low common mode at 85 C, which left the quads 50 to 80 mV above their tails and out of saturation on the heavy side. The trim loop of row 28 removes it (design notes, "Calibration at 0 C lost at 85 C").
     - ``dotcal`` sweeps the dot vectors again at 0 and 85 C with the codes of its corner (dot_error_calibrated_ends_pct, dot_error_calibrated_ends_extremes_pct)
   * - 31
     - A loop on the summing wires' common mode has its plant poles near 7 MHz (the wires) and 9 MHz (sumr), so it must cross near 3 to 4 MHz for 60 degrees, and the wires' level explained only about 3 of the 11 to 13 dB of loop gain lost at slow_hot.
     - Serious
     - The trim is limited to about 9 uA a wire on top of the replica and saturates towards turning the sources on at release. It is a single degenerated stage with 7 to 9 dB of gain, so it crosses at 4 to 9 MHz with 68 to 85 degrees of margin. The wires' level accounts for 7 dB of the loss; the remaining 4 dB is the OTA's own at ss and 85 C (design notes, "Differential loop gain at slow_hot").
     - ``stab`` at every corner (pm_wire_deg, pm_diff_deg, pm_cm_deg), ``wakeup`` at slow_hot
   * - 32
     - The folded weight stage subtracts each 6 uA weight tail from a 10 uA sink, so the quad tails' difference, about 4 uA peak to peak at full weight, carries the mismatch of both devices magnified by the ratio of the bias currents to that swing. A Monte Carlo of ideal synapses (x + dx)(w + dw) over the 16 vectors with the gain and offset fit keeps all 24 samples of the mismatch row within 1.5% of FS with a probability near 0.9 only at a weight offset sigma of 0.5% and an input offset sigma of 0.8%, against 3.4% and 2.0% measured.
     - Serious
     - A stacked weight stage (row 33) was analysed and rejected, and the area needed for the targets (row 34) does not fit the budgets. The single read stays printed as unmet with ``out_of_reach`` and the records of three attempts and this analysis. The chopped read holds the dot product over mismatch.
     - ``dotdc`` over 8 samples at every corner (dot_error_mismatch_pct, dot_error_chopped_mismatch_pct)
   * - 33
     - A stacked weight stage (one tail, a degenerated weight pair whose drains are the quad tails) at ss, 85 C, 1.08 V with every weight at ±1: tail drain at least 0.13 V, heavy pair source 0.43 V, quad tails 0.57 to 0.59 V, so the summing wires need at least 0.72 V, while the PMOS common-mode sources allow at most 0.59 V and the OTA's input pair 0.69 V. The stack is 137 mV short, and a smaller tail trades this for weight-stage linearity (28 mV short at 3 uA with 2.5% residual).
     - Fatal
     - The stacked stage is rejected and the folded stage stays.
     - This calculation, recorded here
   * - 34
     - Offset targets by area. With one PMOS tail at the midpoint of Rs the weight tails' share (about 1.6% of the 3.4%) goes and the sinks' (about 3.0%) stays, and 0.5% would need about 35 times the sink area, some 30 pF on vbn. The 0.8% input target needs 6.25 times the quad and diode area, which takes settling at slow_hot to about 61 to 66 ns.
     - Serious
     - The chopped read of the plan's "Chopped read". The single-read row is marked out of reach. The two cheaper changes were weighed (design notes, "Cheaper offsets for the single read"): the midpoint tail costs 0.22 V of tail headroom that the tails do not have, and diodes of twice the area left the input offset at 2.2% while the dot-product error at slow_hot rose from 0.35 to 0.89% of FS, so neither was made.
     - ``dotdc`` chopped over 8 samples at every corner (dot_error_chopped_mismatch_pct)
   * - 35
     - The first input swap switches (NMOS, 16 um) could not pass 16 uA at slow_cold. There the pair's 20 uA through a wcs source resistor puts the diode at 0.59 V, the switch is below threshold, and the synapse operating-point bench drove the pin to 1.58 V, above vdd. With a real DAC held at 0.88 V the switch passed 14.4 uA for 16 uA, 6% of a full input. The sizing script had put 16 uA alone through a typical resistor.
     - Fatal
     - The sizing script solves the whole pair at full scale over its shared source resistor with each corner's passives. The switches are PMOS of 64 um in 32 fingers with their n-wells on the pins, which keeps the pins at 0.6 V at slow_cold (design notes, "Input swap switches at the diodes' level"). ``dotdc`` prints the highest pin over both reads.
     - tools/size_swap.py (run by the tests), ``dotdc`` (pin_max_v) at every corner
   * - 36
     - No mode gives a dot product that is both settled and within 1.5% over mismatch 300 ns after release. Only the chopped read meets 1.5% over mismatch, and its second ready came 340 ns after release (250 + 30 + 60 ns). Even with no read window and the 20% wake margin, the schedule needs about 310 ns.
     - Serious
     - The specification's wake-up row is held by the first read, which the chopped mode gives at 280 ns as the single mode does. The chopped read's 370 ns is stated in the README and the datasheet, and ``wakeup`` prints release to the second ready. It is listed in ``signoff/pending`` (chopped_read_latency).
     - ``wakeup`` (second_ready_after_release_ns), signoff/pending
   * - 37
     - The chopped wake-up's first read was judged against its own value 2 ns before the swap, so the out-high wake-up could no longer fail by a slow creep that stays under 1% of its own end, the shape of the summing wires' old fault at slow_hot. The out-high direction now runs only in the mode.
     - Serious
     - The first read is judged against the settled second read at the end of the hold, which equals the straight read of the same vector to 0.02% of FS with no mismatch. A third wake-up was not added, because it would lengthen every wake-up run by half.
     - ``wakeup`` (t_wake_trim_low_out_high_ns), tests/test_post.py
   * - 38
     - A wiring slip of the switches can keep every row green: the bias synapse swapped by mistake only moves a constant that the fit removes, and a signal synapse left fully unswapped passes the nominal row and adds only its own offset share to the mismatch row. The planted slip (weight pair 3 crossed wired straight) is the easiest case to catch.
     - Serious
     - ``dotdc`` reads each pair's input and weight at the array in both reads of the all-maximum vector, and a row counts the pairs that do not change sign (and the bias input if it does). The bias weight is at zero trim in that bench and is not judged, because it has no switch in its path. A mismatch run of ``offsets`` with swap high was not made.
     - ``dotdc`` (swap_faults) at every corner, tests/test_post.py
   * - 39
     - There is no end-to-end chopped read with the sequencer: the burst bench runs with mode low, and the chopped error comes only from DC operating points.
     - Minor
     - Not changed. The wake-up bench's second wake-up runs the sequencer's swap at full scale and reads both reads, and the chopped error is taken from DC operating points, as the single read's is.
     - ``wakeup`` (second wake-up in the mode)
   * - 40
     - At the swap the switches broke before they made, and the pins jumped from 0.55 to 0.71 V at ss, 85 C, and at power-down entry to 1.1 to 2.2 V. The input settling after the swap was slower at ss, 0 C (31 ns to 0.1%) than at ss, 85 C, and the second read's margin ran at none of the supply and temperature points of the first read's.
     - Minor
     - With the PMOS switches the crossed gates turn on one NOR delay after swap rises and the straight ones turn off two inverter delays after it, so by their logic depth the switches make before they break. The swap edges were not simulated apart from the wake-up bench. The second read's margin is a row at 1.08 and 1.32 V and with slow transistors at 27 and 55 C, as the first read's is.
     - ``wakeup`` (ready_second_margin_ns and its low-supply, high-supply and slow-warm rows)
   * - 41
     - The straight input switches' gates sat at vdd in power-down over pins at 0 V and leaked about 6 nA each by tunnelling, about 0.1 uA in all at fast_hot, for which the plan's power-down table has no line.
     - Minor
     - Every input switch gate is at 0 V in power-down (the crossed gates take NOR(swap, pd)).
     - ``powerdown`` at fast_hot (pd_current_ua)
   * - 42
     - The datasheet still said that the chopped read was not built, and the plan's block and port tables lack mode, swap and weight_swap.
     - Minor
     - The README and the datasheet describe the mode, its ports and its timing. The plan is not the project's to change.
     - README, doc/datasheet.rst
   * - 43
     - After a long power-down at slow_hot, 3 of 32 mismatch samples raised ready up to 8.4 ns before the output settled. Benches started awake, without mismatch.
     - Minor
     - Ready after 28 cycles. Benches start powered down.
     - ``make wakeup-mismatch``, ``wakeup``
