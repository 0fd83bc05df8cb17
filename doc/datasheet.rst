Lavix analog MAC column
=======================

Lavix computes the dot product of eight inputs and eight weights in the analog domain, for an adaptive-filter accelerator that powers it down between bursts. You source each input as a pair of currents and set each weight as a pair of voltages. The column gives a differential output voltage that is settled within 300 ns of power-down release, and a small sequencer tells you when to read it. The column is built in IHP SG13G2 on sg13_lv MOS devices, cap_cmim capacitors and rppd resistors, and runs from 1.08 to 1.32 V at 0 to 85 C.

.. code-block:: text

    inp1..8, inn1..8 ──► input_mirror ──xp/xn──► synapse_array ──sump/sumn──► readout ──► outp, outn
    wp0..8, wn0..8 ─────────────────────────────► (9 synapses, drawn)          (OTA, Rf, Cf, CMFB,
                                                                                 wire trim loop)
    bias_gen (start-up, pd) ──► every block
    sequencer on vddd: clk, rst_n, wake ──► pd (through sg13g2_buf_1), ready

Function
--------

Each of the eight signal synapses multiplies its input xK by its weight wK, both from −1 to +1, and the synapses' output currents sum on two shared wires. The readout turns the difference of the wire currents into a voltage:

.. code-block:: text

    Vout = outp − outn = (Rf / Rs_eff) · Σk x(xK) · 0.2 V · wK + offset,    x(xK) = (Ip − In) / (Ip + In) = 0.6 xK

Rf is the readout's rppd feedback resistor and Rs_eff the synapse's rppd degeneration with its pair's 2/gm, so the gain is a ratio of two resistors of the same kind and holds over process and temperature. Full scale (FS) is the output with every input and weight at +1, about 0.59 V at typical and at least 0.56 V at every corner. Every percentage in this datasheet is of the full scale measured in the same run.

The ninth synapse has a constant input and its weight (wp0, wn0) trims the column's offset over about ±12% of FS.

Ports and levels
----------------

========================  =========  ==========================================================================
Port                      Direction  Level
========================  =========  ==========================================================================
vdd, vss                  supply     1.08 to 1.32 V, analog
inpK, innK (K = 1..8)     input      Ip, In = 10 uA ± 6 uA·xK sourced into the pins, from a source of at least 10 MOhm. The pins sit between 0.34 and 0.59 V. Switch them off in power-down
wpK, wnK (K = 0..8)       input      0.3 V ± 0.1 V·wK, from at most 10 kOhm. Keep them applied through power-down. K = 0 is the offset trim
outp, outn                output     Common mode vdd/2, each output within 0.26 to 0.96 V over the corners. Load each with at most 0.5 pF
pd                        input      1 powers the column down. The sequencer drives it through sg13g2_buf_1
vddd                      supply     Logic supply of the sequencer and the pd buffer, equal to vdd. The logic draws about 54 uA at 100 MHz
clk                       input      100 MHz
rst_n                     input      Asynchronous reset of the sequencer, active low
wake                      input      1 requests a burst
ready                     output     1 once the output has settled
========================  =========  ==========================================================================

Operating a burst
-----------------

Hold wake low and the column stays powered down, drawing under 0.3 uA from vdd at fast_hot. To run a burst:

1. Set the weights and the trim. They can stay applied through power-down.
2. Raise wake. The sequencer releases pd on the next rising clock edge that samples wake high.
3. Switch your input currents on at that edge. The bias and the inputs come up together.
4. Read outp − outn once ready rises, 25 clock cycles (250 ns) after the release. The output is within 1% of its final value 128 to 205 ns after the release at the corners (slow_hot is the slowest), so ready has 46 ns of margin at worst.
5. Change inputs or weights while awake as you need. A step settles to 0.5% within 43 ns.
6. Lower wake. The sequencer raises pd and drops ready on the next edge. Switch your inputs off.

A new wake restarts the count from zero, and wake falling before ready ends the burst without raising ready. Reset (rst_n low) holds pd high and ready low at once, and its release takes effect after two clock edges.

Results
-------

The column is signed off with ``signoff run signoff/lavix.toml``, which runs every bench at typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, wcs rppd and cap_cmim), slow_hot (ss, 1.08 V, 85 C, wcs) and fast_hot (ff, 1.32 V, 85 C, bcs rppd and cap_cmim). The synapse array is simulated from its extracted layout (C-only) and the other blocks from their schematics with estimated wire loads. Each figure is the worst over the corners that its row names, from ``.ci/run`` on a clean clone of commit 95aa41f (2026-12-21).

.. list-table::
   :header-rows: 1
   :widths: 46 18 24 12

   * - Row
     - Limit
     - Worst
     - Status
   * - Wake-up to 1% of the final output
     - at most 300 ns
     - 204.5 ns (slow_hot)
     - met
   * - Wake-up, stretch goal
     - at most 150 ns
     - 204.5 ns (slow_hot)
     - missed
   * - Wake-up at 1.08 V and at 1.32 V
     - at most 300 ns
     - 159.7 ns (fast_hot, 1.08 V)
     - met
   * - Wake-up with slow transistors at 27 and 55 C
     - at most 300 ns
     - 183.3 ns (55 C)
     - met
   * - Ready after the output settles
     - at least 0 ns
     - 45.6 ns (slow_hot)
     - met
   * - Power-down current on vdd, inputs off
     - at most 1 uA
     - 0.277 uA (fast_hot)
     - met
   * - Active current on vdd
     - at most 600 uA
     - 587.1 uA (typical)
     - met
   * - Dot-product error, 16 vectors, gain and offset fit
     - at most 1.5%
     - 0.45% (slow_cold)
     - met
   * - Full scale at 1.08 V
     - at least 0.5 V
     - 0.560 V (fast_hot)
     - met
   * - Settling to 0.5% after an input step
     - at most 50 ns
     - 42.8 ns (slow_hot)
     - met
   * - Offset drift, 0 to 85 C after trim, worst of 30 samples
     - at most 1%
     - 0.49% (typical)
     - met
   * - Offset before trim, sigma of 30 samples
     - reported
     - 1.39%
     - measured
   * - Sixteen bursts through power-down
     - at most 1.5%
     - 0.091% (typical)
     - met
   * - Phase margin, differential loop
     - at least 60 deg
     - 72.4 deg (fast_hot)
     - met
   * - Phase margin, common-mode loop
     - at least 60 deg
     - 66.0 deg (fast_hot)
     - met
   * - Phase margin, summing wires' trim loop
     - at least 60 deg
     - 68.3 deg (typical)
     - met
   * - Summing wires' common mode less vcm, static and after each wake-up
     - −25 to 25 mV
     - −15.4 mV (slow_hot)
     - met
   * - Bias start-up ratio
     - at least 0.95
     - 1.000
     - met
   * - Output noise from .noise, estimate
     - at most 0.1%
     - 0.27% (fast_hot)
     - missed
   * - Dot-product error with mismatch, 8 samples a corner
     - at most 1.5%
     - 1.04 to 5.80%
     - unmet
   * - The same after the user's calibration
     - at most 1.5%
     - 0.27 to 0.65%
     - met
   * - The calibrated codes at 0 and 85 C
     - at most 1.5%
     - 0.39 to 0.84%
     - met
   * - Model against transistors, 16 residuals
     - at most 0.3%
     - 0.006% (slow_cold)
     - met
   * - Model's full record of 4096 vectors
     - at most 1.5%
     - 0.51% (slow_cold)
     - met
   * - Sequencer testbench and reset test
     - 0 failures
     - 0
     - met
   * - Sequencer flow: setup, hold slack, route violations
     - at least 0 ns, 0
     - 6.57 ns, 0.152 ns, 0
     - met

The dot-product error with mismatch is not met, and stays open. The calibration below brings it within the limit, but that is a procedure you run, not a gain and offset fit. The stretch goals for wake-up and noise are not met, though the wake-up stretch goal is met at typical (128 ns) and fast_hot (128 ns).

Mismatch and calibration
------------------------

Each synapse carries a weight offset, which multiplies its input, and an input offset, which multiplies its weight. A gain and offset fit of the column cannot remove them. Over 8 fixed-seed mismatch samples at typical with the array extracted (``make offsets`` on commit 8fe679f), the weight offset has a sigma of 3.4% of a full weight and the input offset 2.1% of a full input. Over 8 samples at each of the four corners the dot-product error of the 16 vectors is then 1.0 to 5.8% of FS against the limit of 1.5%.

Calibrate each column once at power-up, with the column as its own meter:

1. Read the output with every input and weight at +1, and with every input and weight at 0. A synapse's gain g is the difference over 8.
2. For each synapse K, with every other synapse and the weight of K at 0, read the output at xK = +1 and at xK = −1. The weight offset dwK is the difference over 2g.
3. For each synapse K, with every other synapse at 0, read the output at wK = +1 and wK = −1, once at xK = +0.7 and once at xK = −0.7. The input offset dxK is the sum of the two differences over 4g.
4. From then on drive synapse K with the input code xK − dxK and the weight code wK − dwK.

The corrections reach about 8% of a full code, so leave 10% of range beyond ±1 in your input and weight codes. After the calibration the dot-product error is 0.27 to 0.65% of FS over 8 samples at typical and 4 each at the other three corners (``dotcal``). You calibrate once, so the same codes must hold over temperature. Taken at one corner's temperature and applied at 0 and 85 C, they leave 0.39 to 0.84% of FS.

The offset of the whole column before trim has a sigma of 1.4% of FS over 30 samples. Trim it once at 27 C with wp0 and wn0, and it drifts at most 0.49% of FS from 0 to 85 C.

Noise
-----

ngspice's .noise of the whole column at full scale gives 0.21 to 0.27% of FS rms at the corners, integrated to 10 GHz. It is an estimate, because transient simulation carries no device noise. It sits beside a dot-product error of 0.30 to 0.45% of FS, so a single reading can err by about 0.8% of FS more at three sigma. The model's noise by block (the array's wire current noise through the readout's transimpedance, plus the readout's own) gives 0.18 to 0.25% of FS, within 15% of the column's own .noise. The readout's share is 0.11 to 0.15% and the synapses carry the rest.

The model
---------

The Python model in ``model/`` reads the column's equation with the errors that its blocks show. Each synapse is a fitted polynomial in xK and wK (the translinear input's error, the weight stage's compression and the quad tails' share), with a second polynomial for its drain conductance between the summing wires. The bias synapse is a polynomial in its trim, and the readout a table of its output and of its wires' differential voltage against the wire current, which holds Rf, the loop's finite gain, the output limits and the offset. The ``model`` bench runs the blocks at each corner through the sign-off's netlists (bias generator, input mirror and the extracted array for the synapses, bias generator and readout for the transimpedance), fits the model, runs the dot bench's DC sweep on transistors, and compares the residuals of the 16 vectors after the same gain and offset fit.

The figures below are from the ``model`` bench in the run of the results above, with the synapse block's array extracted.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Parameter
     - typical
     - slow_cold
     - fast_hot
   * - Synapse gain at x = w = 1 (c11)
     - 2.39 uA
     - 2.22 uA
     - 2.50 uA
   * - Rs_eff from that gain
     - 50.1 kOhm
     - 54.1 kOhm
     - 48.0 kOhm
   * - Rf (one feedback resistor)
     - 31.7 kOhm
     - 34.7 kOhm
     - 28.8 kOhm
   * - Transimpedance and loop gain at DC
     - 31.45 kOhm, 145
     - 34.45 kOhm, 146
     - 28.62 kOhm, 138
   * - Full scale, model and transistors
     - 0.5947, 0.5947 V
     - 0.5948, 0.5950 V
     - 0.5714, 0.5714 V
   * - Dot-product error of the 16 vectors, model and transistors
     - 0.302, 0.302%
     - 0.455, 0.454%
     - 0.345, 0.344%
   * - Largest difference of the residuals (gap)
     - 0.0005%
     - 0.006%
     - 0.001%
   * - Error over the full record
     - 0.15%
     - 0.51%
     - 0.18%
   * - Weight and input offset, sigma over 4 samples of the array
     - 3.5%, 2.1%
     - 3.5%, 2.3%
     - 3.4%, 1.8%
   * - Full record with offsets drawn, median and 90th percentile of 200 draws
     - 3.9%, 4.8%
     - 4.0%, 4.9%
     - 3.6%, 4.5%
   * - 16 vectors with offsets drawn, median and 90th percentile
     - 2.4%, 3.7%
     - 2.4%, 3.7%
     - 2.2%, 3.5%
   * - Output noise by block, rms
     - 0.21%
     - 0.18%
     - 0.25%

The gap is small because each term of the model comes from the same transistors that the column uses, at the same corner and wire level. The largest single term that the blocks alone miss is the quads' drain conductance between the summing wires, which the readout's finite gain leaves about 4 mV apart at full scale. It lowers full scale by about 0.6%, and the model carries it.

The full record is 4096 seeded random vectors whose dot products spread over the whole range (magnitudes uniform from a floor drawn for each vector, weight signs agreeing with their inputs' at a rate drawn for each vector). Over it the model's dot-product error is 0.15 to 0.51% of FS. With each synapse's offsets drawn from the spread of a short mismatch run (4 samples of the array), the full record's error has a median of 3.6 to 4.0% of FS over 200 draws, and the 16 vectors' error a median of 2.2 to 2.4%, in line with the 1.0 to 5.8% that the mismatch row measures on transistors. This is the error that the calibration above removes.

The sequencer
-------------

The sequencer is ``rtl/sequencer.sv``. A self-checking testbench compares it cycle by cycle with a reference model through wake, sleep, reset during a count, wake falling before ready and 4000 cycles of fixed-seed random wake and reset, and a reset test drives every input unknown and fails on any unknown output (``seq``, 9413 checks, 0 failures). Through the kit's stock OpenROAD flow (``flow/``) at the slow (1.08 V, 125 C) and fast (1.32 V, −40 C) libraries with a 5% derate, the worst setup slack is 6.57 ns at slow, the worst hold slack 0.152 ns at fast, and detailed routing leaves no violations. The flow's power report gives 54 uA on vddd at 100 MHz at the typical library, vectorless with the inputs toggling in 10% of cycles.

Plots
-----

Each plot names the run that made it, ``make plots`` on commit 991f9f6, whose circuit is the one above. Every curve is from transistors, with the synapse array extracted and the other blocks on their schematics. The dot-product and wake-up plots show the four corners, the offset and drift plot the 30 samples at typical, and the settling, loop-gain and noise plots are at typical. The loop-gain plot carries the summing wires' trim loop beside the readout's two loops.

.. image:: dot_transfer.png

.. image:: wakeup.png

.. image:: settling.png

.. image:: loop_gain.png

.. image:: output_noise.png

.. image:: offset_drift.png

.. image:: synapse_array.png

Open items
----------

``signoff/pending`` lists every open item with its reason, and CI prints it. The rows of the specification that are not met:

* Dot-product error with mismatch, 1.0 to 5.8% of FS against 1.5%, after three recorded attempts. The user's calibration above brings it to 0.27 to 0.65%.
* Wake-up stretch goal, 205 ns at slow_hot and 159 ns at slow_cold against 150 ns, met at typical and fast_hot.
* Output noise stretch goal, 0.27% of FS at fast_hot against 0.1%.

Lines of the design's own budgets that are not held, though the rows they serve are met, are listed there too: the bias generator draws 38 uA against 30 uA, and the synapse sinks keep 26 mV of saturation margin at fast_hot against 50 mV. The chopped read, a second mode that would cancel each synapse's offsets without a calibration, is not built yet.
