Design notes
============

Each note records a failure met while designing the column, its cause and its fix. Figures are from the schematic unless a note says otherwise, and name the bench and corner that gave them.

Mirror ratios off by up to 2x
-----------------------------

A single 5.8 um sink finger carried 8.1 uA from a 1u/1u unit diode, a single 12.6 um finger on vbn carried 23 uA instead of 12.6 uA, and a 20 um PMOS on vbp carried 6.8 uA instead of 10 uA (block benches at typical). Narrow 1 um fingers carry much less current per micron than wide ones at the same gate voltage. Every mirror that copies a bias unit is now drawn as unit-width fingers with ``ng``, and the units are defined per finger.

Bias outputs slew-limited at wake-up
------------------------------------

The vbn and vbp diodes took 70 to 80 ns to reach their final values, because 6 to 12 uA had to charge 1 to 2 pF of mirror gates from the rails, and each diode stays off until its gate passes threshold (``startup`` at typical). Each output now has a replica comparator that drives a short-channel follower until the output is a few tens of millivolts from its final value. The bias core and its mirrors moved to L = 0.5 um, which halved the gate area that loads the core and its 13 to 16 ns time constant.

Start-up device held on after start-up
--------------------------------------

At slow_cold the start-up device stayed on for 38 ns, because its weak pull-up had its gate on vbn and the rising vbn coupled into the kick node through the pull-up's 22 um² channel. The pull-up's gate now goes to vss. The start-up branch also got a series switch, and the kick node is held high in power-down, so the core is kicked as soon as pd falls.

Zero-current state not stable in simulation
-------------------------------------------

At leakage currents the core's loop gain is near 4, and the switches inject charge at pd release, so the core starts without its start-up device at typical and fast_hot. The start-up fault therefore shows only where the core is slowest (slow_cold), where it takes 268 ns to start alone. The startup bench reads the pd-release case 150 ns after release, half the wake-up limit. The design was not changed to make the fault show.

Weight stage compression
------------------------

With 3 uA weight tails the weight pair swung 60% of its tail current at full weight, which left a residual of about 1.4% of a synapse's full scale after a gain and offset fit (``syn_grid`` at typical), against a 0.4% share. The weight tails and sinks were raised (see the bias spread note below).

Translinear error with matched inversion levels
-----------------------------------------------

Input diodes at the quad's current density gave 1.1% of input error. Diodes of twice the quad's width give 0.03 to 0.09% at all three corners, at the cost of a translinear x a few percent above 0.6 at full input, a gain term that the fit removes.

Bias synapse precharge leaked through the quad gates
----------------------------------------------------

Precharging xp0 and xn0 to vdd in power-down let the quad gates leak 0.33 uA by tunnelling at fast_hot. The precharge now goes through an NMOS follower with its gate on pd, which holds the nodes a threshold below vdd and cut the input mirror's leakage to 0.08 uA (``syn_pd`` at fast_hot).

Readout latched with both outputs low
-------------------------------------

With the outputs at 0 V before release, the summing nodes stayed low, the NMOS input pair stayed off at slow_cold, and nothing pulled the first stage down. A helper pair with its gates on vcm now shares the input pair's tail and takes its current when both inputs fall well below vcm. The first-stage loads come wholly from one CMFB diode, so low outputs turn them fully off, and a 25 kOhm degeneration of the CMFB pair keeps the common-mode loop gain down. The readout now wakes from outputs at 0 V and at vdd at typical and slow_cold (``readout_wake``).

Common-mode loop margin
-----------------------

The common-mode loop first had 51 degrees of phase margin at typical and 58 degrees at fast_hot. The CMFB's share of the first-stage load was lowered, its pair was degenerated, and the nulling resistor was raised from 3.1 to 4.5 kOhm so that its zero adds phase (``stab``, 70 degrees at typical).

A short-channel helper pair starved the tail
--------------------------------------------

A helper pair at L = 0.13 um, tried for its higher threshold, had its threshold too close to vcm = 0.54 V at slow_cold and starved the tail. It went back to L = 0.5 um.

Bias spread and common-mode balance over corners
------------------------------------------------

In the first whole-column runs the full scale at 1.08 V was 0.440 V at slow_cold and 0.341 V at fast_hot, the dot-product error 2.3% and 2.2%, and at fast_hot the summing nodes sat at 0.72 to 0.80 V against a vcm of 0.54 V (``dot``). The constant-gm core ran in moderate inversion, so its units went as 1/(mu Cox R²), 0.57 to 0.64 of typical at slow_cold and 1.54 to 1.70 at fast_hot, while the weight stage's signal current is set by an rppd resistor alone. At slow_cold the weight tails barely exceeded the signal current and the quad's tails nearly starved. PMOS and NMOS units also tracked differently, so the common-mode sources no longer matched what the synapses took, and the excess lifted the summing nodes through Rf.

Short switch at the source of a weak-inversion mirror
------------------------------------------------------

A 0.6u/0.13u PMOS switch at the source of the readout's weight-tail copy cut its current by about a quarter (5.3 uA instead of 7.1 uA), because the units run near weak inversion and a few millivolts at the source matter. Power-down switches of unit mirrors now sit at the drain.

Replica drain voltage moved the wrong way over corners
------------------------------------------------------

A replica of one synapse's draw (a sink copy less a weight-tail copy) set the common-mode sources, but its sink copy's drain sat at 0.195 V at slow_cold, where the synapses' sinks sat at 0.28 V, and at 0.29 V at fast_hot against 0.20 V. The NMOS units change about 1% per 10 mV of drain voltage and the replica multiplies any error by nine, so the summing nodes moved by −236 and +160 mV. Holding the copy's drain at 0.25 V with a cascode left +137 mV at fast_hot, because the synapses' own sink drains follow the input diodes' source node (a fixed 20 uA times an rppd resistor) from 0.20 to 0.28 V over corners, which nothing derived from the bias can copy.
