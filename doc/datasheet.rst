Lavix analog MAC column
=======================

Lavix computes the dot product of eight inputs and eight weights in the analog domain, for an adaptive-filter accelerator that powers it down between bursts. You source each input as a pair of currents and set each weight as a pair of voltages. The column gives a differential output voltage that is settled within 300 ns of power-down release, and a small sequencer tells you when to read it. The column is built in IHP SG13G2 on sg13_lv MOS devices, cap_cmim capacitors and rppd resistors, and runs from 1.08 to 1.32 V at 0 to 85 C.

.. code-block:: text

    inp1..8, inn1..8 ──► input_mirror ──xp/xn────► synapse_array ──sump/sumn──► readout ──► outp, outn
                         (swap switches, diodes)    (9 synapses)                 (OTA, Rf, Cf, CMFB,
    wp1..8, wn1..8 ──► weight_swap ──wsp/wsn─────►                                wire trim loop)
    wp0, wn0 (trim) ─────────────────────────────►
    bias_gen (start-up, pd) ──► every block, the only block on its schematic
    sequencer on vddd: clk, rst_n, wake, mode ──► pd, swap (each through sg13g2_buf_1), ready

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
inpK, innK (K = 1..8)     input      Ip, In = 10 uA ± 6 uA·xK sourced into the pins, from a source of at least 10 MOhm. The pins sit between 0.34 and 0.60 V. Switch them off in power-down
wpK, wnK (K = 0..8)       input      0.3 V ± 0.1 V·wK, from at most 10 kOhm. Keep them applied through power-down. K = 0 is the offset trim
outp, outn                output     Common mode vdd/2, each output within 0.26 to 0.96 V over the corners. Load each with at most 0.5 pF
pd                        input      1 powers the column down. The sequencer drives it through sg13g2_buf_1
swap                      input      1 swaps every signal synapse's input and weight pair for the chopped read's second read. The sequencer drives it through sg13g2_buf_1
vddd                      supply     Logic supply of the sequencer and the pd buffer, equal to vdd. The logic draws about 54 uA at 100 MHz
clk                       input      100 MHz
rst_n                     input      Asynchronous reset of the sequencer, active low
wake                      input      1 requests a burst
mode                      input      1 on the edge that releases pd makes the burst a chopped read
ready                     output     1 once the output has settled; in the chopped mode once for each read
========================  =========  ==========================================================================

Operating a burst
-----------------

Hold wake low and the column stays powered down, drawing 0.31 uA from vdd at fast_hot. To run a burst:

1. Set the weights and the trim. They can stay applied through power-down.
2. Raise wake. The sequencer releases pd on the next rising clock edge that samples wake high.
3. Switch your input currents on at that edge. The bias and the inputs come up together.
4. Read outp − outn once ready rises, 28 clock cycles (280 ns) after the release. The output is within 1% of its final value 100 to 217 ns after the release at the corners (slow_hot is the slowest), so ready has 63 ns of margin at worst. After a long power-down at slow_hot, over 32 mismatch samples, the output settles within 197 to 258 ns, and ready keeps 22 ns of margin at worst.
5. Change inputs or weights while awake as you need. A step settles to 0.5% within 43 ns.
6. Lower wake. The sequencer raises pd and drops ready on the next edge. Switch your inputs off.

A new wake restarts the count from zero, and wake falling before ready ends the burst without raising ready. Reset (rst_n low) holds pd high and ready and swap low at once, and its release takes effect after two clock edges.

Hold mode low for a single read. A single read carries each synapse's offsets, so over mismatch it needs the calibration under "Mismatch and calibration", or the chopped read below.

Chopped read
------------

Each synapse carries a weight offset and an input offset of a few percent of a full code, set by the mismatch of its own devices. With them a single read of the 16 vectors errs by 0.78 to 2.11% of FS over 8 mismatch samples at each corner, above the limit of 1.5%. You can remove the offsets in two ways: the calibration under "Mismatch and calibration" below, or the chopped read. Use the chopped read when you need the accuracy over mismatch and cannot calibrate every column, or cannot keep the calibrated codes.

A chopped read takes each vector twice. For the second read, switches at the input mirror's pins and at the weight inputs swap every signal synapse's input pair and weight pair, so both signs change and the product stays the same. Each synapse's offsets arise behind the switches and keep their sign, so they cancel in the mean of the two reads. The bias synapse and the trim are never swapped.

To run a burst in the chopped mode:

1. Hold mode high when you raise wake. The sequencer samples mode on the edge that releases pd and keeps it until wake falls.
2. Read outp − outn when ready rises, 28 cycles (280 ns) after the release, as in a single read. Ready stays high for three cycles.
3. Ready falls and swap rises on the next edge, 310 ns after the release. Keep the inputs and weights as they are.
4. Read again when ready rises the second time, six cycles (60 ns) after the swap and 370 ns after the release. Ready and swap then stay high until wake falls.
5. Take the mean of the two reads as the dot product.

The first read is the single read, and it is ready at 280 ns in both modes. The second read is within 0.5% of FS 33 to 47 ns after the swap, so its ready has at least 12 ns of margin over the corners, the supply ends and slow transistors at 27 and 55 C. No mode gives a dot product within 1.5% over mismatch by 300 ns after the release, because the chopped read's result comes at 370 ns.

==================  =====  ===============  =============================  ============================================
Mode                Reads  Result after pd  Error over mismatch (% of FS)  Cost
==================  =====  ===============  =============================  ============================================
Single              1      280 ns           0.78 to 2.11%                  none
Single, calibrated  1      280 ns           0.27 to 0.66%                  a calibration at power-up, 10% of code range
Chopped             2      370 ns           0.27 to 0.63%                  90 ns more awake time for each vector
==================  =====  ===============  =============================  ============================================

The errors span 8 fixed-seed mismatch samples at each of the four corners (the calibrated row: 8 at typical and 4 at each other corner), from ``.ci/run`` on commit dc54762 with every block but the bias generator extracted. Without mismatch both reads give the same output, and the chopped read's error is the single read's (0.30 to 0.45%). What the chopped read leaves is each synapse's gain against the others' and the part of its offsets that moves with x and w.

The switches draw no current once settled. They raise the pins by about 5 mV, so the pins stay within 0.3 to 0.6 V (0.597 V at slow_cold), and the power-down current at fast_hot by about 35 nA (0.312 uA against 0.277 uA before the switches, both before the mirror was drawn).

Results
-------

The column is signed off with ``signoff run signoff/lavix.toml``, which runs every bench at typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, wcs rppd and cap_cmim), slow_hot (ss, 1.08 V, 85 C, wcs) and fast_hot (ff, 1.32 V, 85 C, bcs rppd and cap_cmim). The synapse array, the readout, the input mirror and the weight swap are simulated from their extracted layouts (C-only), and the bias generator from its schematic. Each figure is the worst over the corners that its row names, from ``.ci/run`` on a clean clone of commit dc54762 (2026-12-22).

.. list-table::
   :header-rows: 1
   :widths: 46 18 24 12

   * - Row
     - Limit
     - Worst
     - Status
   * - Wake-up to 1% of the final output
     - at most 300 ns
     - 216.5 ns (slow_hot)
     - met
   * - Wake-up, stretch goal
     - at most 150 ns
     - 216.5 ns (slow_hot)
     - missed
   * - Wake-up at 1.08 V and at 1.32 V
     - at most 300 ns
     - 156.3 ns (fast_hot, 1.08 V)
     - met
   * - Wake-up with slow transistors at 27 and 55 C
     - at most 300 ns
     - 197.4 ns (55 C)
     - met
   * - Ready after the output settles
     - at least 0 ns
     - 63.1 ns (slow_hot)
     - met
   * - Chopped mode: second ready after the output settles to 0.5%
     - at least 0 ns
     - 12.1 ns (slow_hot)
     - met
   * - Power-down current on vdd, inputs off
     - at most 1 uA
     - 0.332 uA (fast_hot)
     - met
   * - Active current on vdd
     - at most 600 uA
     - 584.4 uA (typical)
     - met
   * - Dot-product error, 16 vectors, gain and offset fit
     - at most 1.5%
     - 0.45% (slow_cold)
     - met
   * - The same, chopped read
     - at most 1.5%
     - 0.45% (slow_cold)
     - met
   * - Swap switches that do not swap
     - 0
     - 0
     - met
   * - Highest input pin
     - at most 0.6 V
     - 0.597 V (slow_cold)
     - met
   * - Full scale at 1.08 V
     - at least 0.5 V
     - 0.569 V (fast_hot)
     - met
   * - Settling to 0.5% after an input step
     - at most 50 ns
     - 44.9 ns (slow_hot)
     - met
   * - Offset drift, 0 to 85 C after trim, worst of 30 samples
     - at most 1%
     - 0.65% (typical)
     - met
   * - Offset before trim, sigma of 30 samples
     - reported
     - 1.46%
     - measured
   * - Sixteen bursts through power-down
     - at most 1.5%
     - 0.093% (typical)
     - met
   * - Phase margin, differential loop
     - at least 60 deg
     - 70.7 deg (fast_hot)
     - met
   * - Phase margin, common-mode loop
     - at least 60 deg
     - 70.0 deg (fast_hot)
     - met
   * - Phase margin, summing wires' trim loop
     - at least 60 deg
     - 67.7 deg (typical)
     - met
   * - Summing wires' common mode less vcm, static and after each wake-up
     - −25 to 25 mV
     - −18.6 mV (slow_hot)
     - met
   * - Bias start-up ratio
     - at least 0.95
     - 1.000
     - met
   * - Output noise from .noise, estimate
     - at most 0.1%
     - 0.27% (fast_hot)
     - missed
   * - Dot-product error with mismatch, single read, 8 samples a corner
     - at most 1.5%
     - 0.78 to 2.11%
     - unmet, out of reach
   * - The same, chopped read
     - at most 1.5%
     - 0.27 to 0.63%
     - met
   * - The same, single read after the user's calibration
     - at most 1.5%
     - 0.27 to 0.66%
     - met
   * - The calibrated codes at 0 and 85 C
     - at most 1.5%
     - 0.35 to 0.76%
     - met
   * - Model against transistors, 16 residuals
     - at most 0.3%
     - 0.006% (slow_cold)
     - met
   * - Model's full record of 4096 vectors
     - at most 1.5%
     - 0.50% (slow_cold)
     - met
   * - Sequencer testbench and reset test
     - 0 failures
     - 0
     - met
   * - Sequencer flow: setup, hold slack, route violations
     - at least 0 ns, 0
     - 6.39 ns, 0.146 ns, 0
     - met

A single read with mismatch is not met. After three recorded attempts and the analysis of the design review it is marked out of reach, and it stays open. The chopped read and the calibration below each bring it within the limit. The stretch goals for wake-up and noise are not met, though the wake-up stretch goal is met at typical (138 ns) and fast_hot (127 ns).

Every sequenced bench starts from the power-down operating point, the state of a column that has been powered down for long. ``make wakeup-mismatch`` wakes the column from there once in each of 32 fixed-seed mismatch samples at slow_hot, with every input at −1, every weight at +1 and the trim at −1. The output settles to 1% of FS of its final value 197 to 258 ns after the release, and ready keeps 21.6 to 82.4 ns of margin, 12.3 ns at the mean less three standard deviations (run on commit 8e779f4, every block but the bias generator extracted).

Mismatch and calibration
------------------------

Each synapse carries a weight offset, which multiplies its input, and an input offset, which multiplies its weight. A gain and offset fit of the column cannot remove them. Over 8 fixed-seed mismatch samples at typical with the array extracted (``make offsets`` on commit f29630c), the weight offset has a sigma of 3.6% of a full weight and the input offset 2.2% of a full input. Over 8 samples at each of the four corners a single read of the 16 vectors then errs by 0.83 to 2.59% of FS against the limit of 1.5%. Use the chopped read, or calibrate each column as below.

To calibrate a column for single reads, do this once at power-up, with the column as its own meter:

1. Read the output with every input and weight at +1, and with every input and weight at 0. A synapse's gain g is the difference over 8.
2. For each synapse K, with every other synapse and the weight of K at 0, read the output at xK = +1 and at xK = −1. The weight offset dwK is the difference over 2g.
3. For each synapse K, with every other synapse at 0, read the output at wK = +1 and wK = −1, once at xK = +0.7 and once at xK = −0.7. The input offset dxK is the sum of the two differences over 4g.
4. From then on drive synapse K with the input code xK − dxK and the weight code wK − dwK.

The corrections reach 7.4% of a full code, so leave 10% of range beyond ±1 in your input and weight codes. After the calibration the dot-product error is 0.27 to 0.66% of FS over 8 samples at typical and 4 each at the other three corners (``dotcal``). You calibrate once, so the same codes must hold over temperature. Taken at one corner's temperature and applied at 0 and 85 C, they leave 0.35 to 0.76% of FS.

The offset of the whole column before trim has a sigma of 1.46% of FS over 30 samples. Trim it once at 27 C with wp0 and wn0, and it drifts at most 0.65% of FS from 0 to 85 C.

Noise
-----

ngspice's .noise of the whole column at full scale gives 0.21 to 0.27% of FS rms at the corners, integrated to 10 GHz. It is an estimate, because transient simulation carries no device noise. It sits beside a dot-product error of 0.30 to 0.45% of FS, so a single reading can err by about 0.8% of FS more at three sigma. The model's noise by block (the array's wire current noise through the readout's transimpedance, plus the readout's own) gives 0.18 to 0.25% of FS, within 15% of the column's own .noise. The readout's share is 0.11 to 0.15% and the synapses carry the rest.

The model
---------

The Python model in ``model/`` reads the column's equation with the errors that its blocks show. Each synapse is a fitted polynomial in xK and wK (the translinear input's error, the weight stage's compression and the quad tails' share), with a second polynomial for its drain conductance between the summing wires. The bias synapse is a polynomial in its trim, and the readout a table of its output and of its wires' differential voltage against the wire current, which holds Rf, the loop's finite gain, the output limits and the offset. The ``model`` bench runs the blocks at each corner through the sign-off's netlists (bias generator, input mirror and the extracted array for the synapses, bias generator and the extracted readout for the transimpedance), fits the model, runs the dot bench's DC sweep on transistors, and compares the residuals of the 16 vectors after the same gain and offset fit.

The figures below are from ``make model-mismatch`` on the circuit of commit b4e803c, with every block but the bias generator extracted. It runs the ``model`` bench of the results above with a short mismatch run of the synapses added, and its other figures equal that bench's.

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
   * - Rf (one feedback resistor, six drawn segments)
     - 32.0 kOhm
     - 35.0 kOhm
     - 29.2 kOhm
   * - Transimpedance and loop gain at DC
     - 31.82 kOhm, 155
     - 34.82 kOhm, 154
     - 28.96 kOhm, 148
   * - Full scale, model and transistors
     - 0.6018, 0.6018 V
     - 0.6014, 0.6016 V
     - 0.5785, 0.5785 V
   * - Dot-product error of the 16 vectors, model and transistors
     - 0.298, 0.298%
     - 0.451, 0.450%
     - 0.343, 0.342%
   * - Largest difference of the residuals (gap)
     - 0.0006%
     - 0.006%
     - 0.001%
   * - Error over the full record
     - 0.15%
     - 0.50%
     - 0.17%
   * - Weight and input offset, sigma over 4 samples of the array
     - 3.7%, 2.1%
     - 3.6%, 2.3%
     - 3.7%, 1.8%
   * - Synapse gain against the array's mean, sigma over the same samples
     - 0.19%
     - 0.21%
     - 0.17%
   * - Full record with offsets drawn, median and 90th percentile of 200 draws
     - 4.0%, 5.1%
     - 4.1%, 5.2%
     - 3.8%, 4.9%
   * - 16 vectors with offsets drawn, median and 90th percentile
     - 2.3%, 3.7%
     - 2.4%, 3.7%
     - 2.2%, 3.6%
   * - Chopped read of the full record with offsets and gains drawn, median and largest
     - 0.17%, 0.25%
     - 0.50%, 0.51%
     - 0.18%, 0.24%
   * - Output noise by block, rms
     - 0.21%
     - 0.18%
     - 0.25%

The gap is small because each term of the model comes from the same transistors that the column uses, at the same corner and wire level. The largest single term that the blocks alone miss is the quads' drain conductance between the summing wires, which the readout's finite gain leaves about 4 mV apart at full scale. It lowers full scale by about 0.6%, and the model carries it.

The full record is 4096 seeded random vectors whose dot products spread over the whole range (magnitudes uniform from a floor drawn for each vector, weight signs agreeing with their inputs' at a rate drawn for each vector). Over it the model's dot-product error is 0.15 to 0.50% of FS. With each synapse's offsets drawn from the spread of a short mismatch run (4 samples of the array), the full record's error has a median of 3.8 to 4.1% of FS over 200 draws, and the 16 vectors' error a median of 2.2 to 2.4%, in line with the 0.78 to 2.11% that the mismatch row measures on transistors. This is the error that the calibration or the chopped read removes.

The model's chopped read is the mean of its outputs at (x, w) and (−x, −w) with each synapse's offsets held, and with each synapse's gain error drawn as well. Over the same draws it gives a median of 0.17 to 0.50% of FS, at most 0.51%, close to the model's own error without mismatch. The transistors' chopped read errs by 0.27 to 0.63% over the mismatch samples, more than the model says, because a translinear pair's input offset shrinks towards full input and the weight offset moves with the weight, and those parts do not cancel. The model's offsets are constants.

The sequencer
-------------

The sequencer is ``rtl/sequencer.sv``. A self-checking testbench compares it cycle by cycle with a reference model through wake, sleep, reset during a count, wake falling before ready, the chopped mode with wake falling in each of its phases, mode changing during a burst, and 4000 cycles of fixed-seed random wake, mode and reset. It runs the default sequencer and one with every count at its smallest. A reset test drives every input unknown and fails on any unknown output (``seq``, 12329 checks, 0 failures). Through the kit's stock OpenROAD flow (``flow/``) at the slow (1.08 V, 125 C) and fast (1.32 V, −40 C) libraries with a 5% derate, the worst setup slack is 6.39 ns at slow, the worst hold slack 0.146 ns at fast, and detailed routing leaves no violations. The flow's power report gives 70 uA on vddd at 100 MHz at the typical library, vectorless with the inputs toggling in 10% of cycles.

=========================  ============================================================
Sequencer parameter        Value
=========================  ============================================================
WAKE_CYCLES                28, release to the first ready
READ_CYCLES                2, so ready stays high for three cycles before the swap
SWAP_CYCLES                6, swap to the second ready
=========================  ============================================================

Plots
-----

Each plot names the run that made it. The dot-product and wake-up plots come from ``python3 tools/plots.py run --only wakeup dot`` on commit 8e779f4, with every block but the bias generator extracted, and show the four corners. The settling, loop-gain, noise and offset plots come from ``make plots`` on commit 6ad9cef, before the readout, the input mirror and the weight swap were drawn, with the synapse array extracted and the other blocks on their schematics with estimated wire loads, and have not been redrawn with the drawn blocks. The results table above gives the drawn column's figures, which differ from those plotted by at most a few nanoseconds and a few degrees (design notes, "Wiring of the drawn readout, input mirror and weight swap"). The offset and drift plot shows the 30 samples at typical, and the settling, loop-gain and noise plots are at typical. The dashed wake-ups run in the chopped mode, and their dip 310 ns after the release is the swap, after which the second read settles. The loop-gain plot carries the summing wires' trim loop beside the readout's two loops.

.. image:: dot_transfer.png

.. image:: wakeup.png

.. image:: settling.png

.. image:: loop_gain.png

.. image:: output_noise.png

.. image:: offset_drift.png

Layout
------

Every block but the bias generator is drawn with the kit's PCells and passes the kit's DRC and LVS in a configuration of its own (``signoff/synapse_array.toml``, ``signoff/readout.toml``, ``signoff/input_mirror.toml`` and ``signoff/weight_swap.toml``), and every bench of the column simulates it from its C-only extraction. The input mirror sits below the synapse array and the weight swap above it, both at the array's pitch, so each input pair and each weight pair faces its synapse. The pictures are from ``make layout-png``.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Row on the block alone
     - Worst, from the run above
   * - Synapse array
     - 345.8 x 98.1
     - dot-product error, at most 1.5%
     - 0.41% (slow_cold)
   * - Readout (readout_core, with the OTA)
     - 49.9 x 305.1
     - settling to 0.5% of full scale, at most 50 ns
     - 48.4 ns (slow_cold)
   * - Input mirror
     - 345.8 x 151.3
     - highest input pin at 16 uA, at most 0.6 V
     - 0.599 V (slow_cold)
   * - Weight swap
     - 345.8 x 13.2
     - switch on-resistance, at most 2 kOhm
     - 1.28 kOhm (slow_cold)

.. image:: synapse_array.png

.. image:: input_mirror.png

.. image:: weight_swap.png

.. image:: readout_core.png
   :height: 600px

Open items
----------

``signoff/pending`` lists every open item with its reason, and CI prints it. The rows of the specification that are not met:

* Dot-product error with mismatch in a single read, 0.78 to 2.11% of FS against 1.5%, after three recorded attempts and marked out of reach. The chopped read brings it to 0.27 to 0.63%, and the user's calibration above to 0.27 to 0.66%.
* Wake-up stretch goal, 217 ns at slow_hot and 172 ns at slow_cold against 150 ns, met at typical and fast_hot.
* Output noise stretch goal, 0.27% of FS at fast_hot against 0.1%.

The chopped read's result comes 370 ns after the release, so no mode gives a dot product within 1.5% over mismatch by 300 ns. Lines of the design's own budgets that are not held, though the rows they serve are met, are listed there too: the bias generator draws 38 uA against 30 uA, and the synapse sinks keep 26 mV of saturation margin at fast_hot against 50 mV.
