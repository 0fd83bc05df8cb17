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

At leakage currents the first core's loop gain was near 4, and the switches inject charge at pd release, so the core started without its start-up device at typical and fast_hot. The startup bench reads the pd-release case 150 ns after release, half the wake-up limit.

Weight stage compression
------------------------

With 3 uA weight tails the weight pair swung 60% of its tail current at full weight, which left a residual of about 1.4% of a synapse's full scale after a gain and offset fit (``syn_grid`` at typical), against a 0.4% share. The tails went to 6 uA and the sinks to 9 uA. That alone left 0.55 to 0.62%, because a 1u/1u sink has an Early voltage of only 1.4 to 2 V and the two tail nodes differ by 50 to 70 mV at full weight. Each sink now has a cascode split in two halves whose gates sit on xp and xn, so the sink drains follow the quad's tail level with no extra bias line, and the residual is 0.12 to 0.35% over the three corners (``syn_grid``).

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

The bias core is now a beta multiplier deep in weak inversion, whose current goes as n UT ln K / R. Its units span 0.74 (slow_cold) to 1.38 (fast_hot) of typical (``bias_op``), and the vbp diode is fed from NMOS units under a cascode, so PMOS and NMOS units agree within 1.1% at every corner run. The remaining spread past UT/R comes from the core drifting out of weak inversion at ff and 85 C and from the feed mirrors' unequal drain voltages.

Replica synapse for the common-mode sources
-------------------------------------------

A sink copy less a weight-tail copy could not follow the synapses, whose sink drains move with the input diodes' source node (see above). The array now holds a tenth synapse, a copy of synapse 1 with both quad outputs on a wire of its own (``sumr``). A PMOS diode in the readout carries what it draws, and the two common-mode sources, each 4.5 times the diode, supply what nine synapses take from one summing wire. This adds the port ``sumr`` at the end of the synapse array's and the readout's port lists, a change to the plan's ports. With it the summing nodes sit within 30 mV of vcm at all three corners (``dot`` at 1.08 V and at the corner's supply).

Weight pair out of saturation
-----------------------------

Raising the tail nodes for the sink cascodes cut the weight pair's margin to 0.05 V at ff, 85 C, 1.08 V. The pair's n-well moved from the middle of Rs to vdd, which raises its threshold by about 75 mV and restores 0.11 to 0.18 V of margin. The layout must follow.

Sink cascodes short of margin
-----------------------------

The sink needs about 0.13 V and its cascode about 0.12 V, while the quad on the starved side must stay about 0.15 V below vcm, which is 0.54 V at 1.08 V. With a tail swing of 50 to 75 mV the cascodes run 46 to 52 mV short of the 50 mV saturation margin at every corner (``syn_op``), so they sit at the edge of saturation. The linearity figures include this. At slow_cold the starved quad tail carries 0.20 uA at full weight against a 0.5 uA target, because the sinks give about 8.5 units at their low drain voltage and the weight current grows against a unit that follows UT.

Start-up kick too long and too strong
-------------------------------------

The first weak-inversion core's pull-up put about 0.3 pF on the kick node, which was preset to vdd in power-down, so the core ran 2.3 times high, vbn overshot to 0.44 V and the bias took 112 ns to settle. The start-up is now split into a small node preset in power-down and a kick node held low in power-down, whose pull-up a short switch cuts. The kick also moved above the core's cascodes, where it had stalled the core at a third of its current for 20 ns at slow_cold.

Boost comparators disturbed the core
------------------------------------

The drains of the output boost comparators swung by 1 V, and their channel charge in triode moved into the core's gates and held the core 10% high for 30 to 50 ns. A PMOS cascode now shields the comparator on the core side, and the vbp boost stops at 0.75 of the final current.

Start-up current under-counted
------------------------------

The pull-up's gate tunnelling, about a fifth of its current, and the kick devices' leakage were first missed, and the true start-up branch current was 1.32% of the reference at fast_hot against 1%. The startup bench now measures the current through the start-up circuit's switches, the kick devices are 0.15u/0.2u, and the pull-up's gate is on vcm. The figure is 0.72% at fast_hot (``startup``).

Planted start-up fault no longer caught
---------------------------------------

With the new core, switch charge injection at pd release starts the core within about 50 ns even with no kick, so a start-up device whose gate sits on a dead node at pd release is not caught. The planted fault is now a slip on the supply-ramp start-up device, whose gate goes to the pd-release preset node, and it fails startup_ratio at slow_cold. The design was not changed to catch it.

Wake-up held back by the weight tails
-------------------------------------

The first wake-up after a long power-down, with the pins starting at 0 V, took 359 to 406 ns against the 300 ns limit (``wakeup`` at the three corners). Two faults added up. In power-down the sinks and their cascodes are off, so the weight tails' leakage lifted the tail nodes to vdd, and the weight pair, whose gates sit at 0.2 to 0.4 V, then held about 1 pF of channel charge on each tail node that only the net 3 uA could drain. After release the sink cascodes, whose gates sit on the pins, stayed off until the pins came up, so the weight current lifted the tail nodes and flowed backwards through the quads into the summing wires and into sumr, which sat at 1.25 V and held the common-mode sources off. Short PMOS clamps gated by vbn now hold the tail nodes low in power-down and turn off once vbn is up. Two short NMOS switches across the sink cascodes carry the sinks' current while both pins are below about 0.37 V. The cascodes were halved to 8u/1u, because with the bypass on they load each pin with their whole gate area. The first wake-up then took 174 ns at typical, 177 ns at slow_cold and 194 ns at fast_hot, and 197 ns at fast_hot once the bias generator and input mirror got their wire loads.

The clamps sit on the path from vdd through the weight tails to vss and are on in power-down, so that path's only off devices are the long-channel weight tails. Their leakage is measured (0.059 uA for the array at fast_hot, ``syn_pd``), but the path lacks the short-channel switch that the plan asks for, because the synapse has no pd port.

The smaller cascodes lower the sink drains by about 25 mV, and at slow_cold the starved quad tail falls to 5 nA at full weight. The dot-product error at slow_cold rose from 0.15 to 0.44% of FS. The sink cascodes and their bypass were later removed (see the note on synapse offsets).

Bias synapse inputs overshoot after release
-------------------------------------------

After release xp0 and xn0 rise from their 0.71 V precharge to about 0.9 V and then fall at about 4.5 mV/ns, a rate set by the bias pair's 26 kOhm source resistor and about 1 pF of gate charge per node. The rise comes from vbp undershooting its final value by about 50 mV for about 50 ns after release, when every PMOS unit carries up to three times its current. The trim term is within 1% about 160 to 170 ns after release, which now sets the end of the first wake-up.

Synapse offsets under mismatch
------------------------------

With the kit's mismatch the dot-product error after the gain and offset fit was 1.7 to 11% of FS over 8 fixed-seed samples at each corner (``dotdc``), against 1.5%. Each synapse has a weight offset, the difference of its two sinks less the difference of its two weight tails, which multiplies its input, and an input offset, from its quad and its input diodes, which multiplies its weight. No gain and offset fit removes either. The ``offsets`` bench measures both for every synapse: at the first column they were 4.7 to 11.1% of a full weight and 2.2 to 3.9% of a full input (root mean square over the eight synapses of a sample, typical). The sinks set most of the weight offset, because each 9 uA sink of nine 1u/1u fingers matches to about 2.3% while the weight signal is only about 4 uA peak to peak.

Three attempts were made, each measured with the ``offsets`` and ``dotdc`` benches at the three corners.

1. Sinks of ten 3u/2u fingers over a 8 kOhm rppd degeneration, and weight tails of six 4u/2u fingers. The weight offset fell to 0.8 to 2.0%, but the sink gates put about 5 pF on vbn and the tails about 6 pF on vbp, and the degenerated vbn diode settles with a time constant near 80 ns. The first wake-up at slow_cold took 243 ns, and the summing wires were pulled to 0.05 V for 60 ns (see the next note). With the tails back at six 2u/1u fingers the weight offset was 2.0% and the dot-product error 1.0 to 4.9%.
2. The quad and input diodes at three times their width. The input offset fell from 3.5 to 2.2%, but the summing wires and the input nodes carried three times the capacitance, settling took 67 ns and the first wake-up 377 ns. At twice the area, by a length of 1 um instead of 0.5 um, the input offset is 2.3% and settling 39 ns.
3. The sink fingers against the wake-up: 3u/2u fingers gave 2.0%, 2u/2u fingers 2.1% with a 233 ns wake-up at slow_cold, and 1u/1u fingers over 6.5 kOhm gave 3.6% with the wake-up at 154 to 203 ns over the corners and crossings. The last was kept.

The column now has a weight offset of 3.4% of a full weight and an input offset of 2.0% of a full input (root mean square over the eight synapses, mean of 8 samples at typical, ``make offsets`` on commit 8fe679f with the array extracted). The dot-product error with mismatch is 1.0 to 5.8% of FS over the three corners (``dotdc`` in ``signoff run`` on the same commit, array extracted; 1.5 to 6.1% on the schematic), so the row stays open with that figure. The remaining route is a buffer on each bias line, so that larger sinks and tails no longer slow the wake-up, and a larger input stage behind a buffer; both were left out because each adds an amplifier to the wake-up path. The user's calibration in the README takes each synapse's two offsets off its codes and leaves 0.28 to 0.67% of FS over the three corners (``dotcal`` in the same run).

The input offset of a translinear pair is largest at zero input and falls to about 0.64 of that at full input, so a code correction measured at zero input over-corrects at full input. The calibration measures it at 0.7 of full input, where one correction is right on average over the range. Measured at zero input it left up to 1.4% of FS.

Summing wires pulled to vss at release
--------------------------------------

At release the sinks come up with vbn, before the weight tails (on vbp, which follows vbn) and before the common-mode sources, whose replica must first draw its own current. For 20 to 60 ns the sinks take their whole current through the quads, and the summing wires fall to 0.05 to 0.15 V (``wakeup`` with the bias and summing nodes saved, slow_cold). There the OTA's NMOS pair is off, and the wires recover only through Rf with a time constant of 50 to 100 ns, because the quads are then in triode and the wires carry the tail nodes' capacitance. Two NMOS followers with their gates on vcm now source current into sump and sumn while they are more than a threshold below vcm. Without them the first wake-up took 232 ns at slow_cold and 278 ns with ff transistors and wcs passives at 1.08 V and 85 C; with them, 200 and 203 ns. Their leakage at vcm is common to both wires.

Degenerated units slow the vbn line
-----------------------------------

The sink degeneration is repeated in every NMOS unit on vbn, so the vbn diode's transconductance falls by 1 + gm R, about 2.2, and the line settles with a time constant near 18 ns instead of 8 ns. The slew boost still stops at 0.8 of the final unit current, so the last 20% now takes longer, and the start-up bench's bias is within 1% 104 to 118 ns after release against 48 ns before (``startup``). The wake-up row is met with the margins given in the README.

Bias synapse inputs lifted by the vbp dip
-----------------------------------------

With ff transistors at 1.08 V and 85 C the trim term settled last, 254 ns after release. vbp dips about 20 mV below its final value while the vbn boost overshoots, the bias synapse's 8 and 2 uA units then carry up to 1.8 times their current, and the bias pair's inputs rise from their 0.68 V precharge to 0.84 V before they discharge. The two currents are now 9.6 and 2.4 uA copied from the bias core's PMOS mirror, which settles in about 15 ns without overshoot, and the case takes 203 ns.

Starved quad tail with fast passives
------------------------------------

With ss transistors and bcs rppd and cap_cmim at 1.08 V and 0 C (a crossing), the sinks carried 7.2 uA against 5.3 uA of weight tail, the starved quad tail fell to 0.13 nA, the weight pair left saturation and the dot-product error was 8.4% of FS, with a 317 ns wake-up (``make crossings`` on the first column). The sinks are now 10 units against 6, and with the degeneration their current no longer falls with their drain voltage, so the starved tail carries at least 0.99 uA at every corner and crossing (``syn_op``).

Input pins above 0.6 V
----------------------

With the sink cascodes gone, the input diodes' source node went back down from 0.29 to 0.27 V, and the pins now sit between 0.34 and 0.59 V at the corners and crossings (``syn_op``). The sinks keep 26 mV of saturation margin at fast_hot, where their degeneration drops the most, against the plan's 50 mV.

Extracted wiring against the estimates
--------------------------------------

The drawn array carries about twice the wiring that the schematic's estimates gave it (``signoff extract`` on the array, each figure the sum of every capacitance on the net, coupling included).

=============  ==========  =========
Net            Extracted   Estimate
=============  ==========  =========
sump, sumn     128 fF      60 fF
sumr           49 fF       20 fF
vbn            299 fF      80 fF
vbp            144 fF      80 fF
xp1, xn1       49, 47 fF   25 fF
xp3, xn3       22, 21 fF   25 fF
wp3, wn3       18, 20 fF   15 fF
=============  ==========  =========

xp1 and xn1 also reach the replica synapse, so they carry twice the wire of the other inputs. With the extracted array the first wake-up at slow_cold grew from 200 to 211 ns, settling at slow_cold from 38.5 to 39.7 ns, and the active current, the dot-product error and the phase margins moved by less than 1% (``signoff run`` on the schematic with the estimates against the same run with the array extracted).

The extracted array holds 700 MOS fingers and about 3100 capacitors against 160 devices in the schematic. With ngspice's default solver the dot-product transient took over 10 minutes at typical against about 1.5 minutes on the schematic. The column benches now select KLU, which brings it to under 4 minutes, except the noise bench, where KLU breaks .noise.

Common-mode margin with fast passives
-------------------------------------

With ss transistors and bcs rppd and cap_cmim at 1.08 V and 0 C the readout's common-mode loop had 59.8 degrees of phase margin (``make crossings``), because the bias units run 20% above slow_cold there while the slow transistors keep their poles low. The CMFB pair's degeneration went from 25 to 30 kOhm, which lowers the loop's gain and unity-gain frequency. The margin is now 62.7 degrees at that crossing and 65.6 degrees at fast_hot (``stab``), and the outputs' common mode sits about 3 mV further from vcm (20 mV at typical).

Operating points of the mismatch benches
----------------------------------------

Every operating point of the full column with the extracted array started from zero and fell back to dynamic gmin stepping, about 3.5 s each. ``dotcal`` solves 66 of them and took 4.3 minutes a sample, ``dotdc`` 18 and took about a minute, and the two made up 5600 of the 12000 core-seconds of a ``signoff run``. Both benches now apply their vectors from a table of sources indexed by one voltage (``tests/cases/dc_table.inc``) and solve them in one DC sweep with four steps a vector, so each solve starts next to the last one. The outputs agree with the operating points to within a few microvolts and the code corrections to the fourth digit (samples 1 and 2 at typical), and a sample now takes 20 to 45 s.

Model blocks at the summing wires' level
----------------------------------------

The readout block needs the array's common-mode currents, and the array block needs the readout's wire level, because the quad drains sit on the wires. The model bench therefore solves the array once at vdd/2 for its currents, runs the readout with them, and sweeps the synapses at the wire level that the readout gives (0.613 V at typical). The array's .noise at full scale did not converge from zero on the default solver, which .noise needs, so the wires' current noise is taken with every input and weight at zero, where the tails carry the same currents.

Model stopped on the planted short resistor
-------------------------------------------

With Rs drawn a tenth as long the wire current of some random vectors left the readout's ±40 uA sweep, and the model bench stopped with an error instead of a figure, which does not count as a caught fault. The readout is now swept over ±60 uA and the model holds the output at its end value beyond that, which is the output limit. The model's full-record error with the fault is 13.2% of FS at typical, against 0.08% without it.

Supply grid of the sequencer's flow
-----------------------------------

The kit's stock power grid stopped with PDN-0185 on any core narrower than about 54 um, because its straps are 75.6 um apart. The sequencer fits a 40 um core, so the flow draws its own grid on vddd and vss at a quarter of that pitch (``flow/pdn.tcl``).

Unknown outputs in Icarus
-------------------------

Icarus 13 returned 1 for ``$isunknown({pd, ready})`` with pd at 1 and ready at 0, which would have counted every reset check as an unknown output. The reset test checks each output on its own.

Model noise through twice the transimpedance
--------------------------------------------

The readout block's ac source ran from one summing wire to the other, so it drew 1 A from sump and gave 1 A to sumn, a difference of 2 A in the wire current that the model uses. The transimpedance therefore read twice its DC value and the wires' noise counted four times in power, 0.30 to 0.43% of FS against 0.20 to 0.27% from the column's own .noise. The source now takes half from each wire, and the model bench stops unless the ac transimpedance at 1 kHz is within 2% of the DC sweep's slope.

Model record near zero
----------------------

The full record drew every input and weight uniform on ±1, which kept every dot product within 0.52 of full scale. A weight stage compressed by 0.1 w³ then gave 3.9% of FS on the 16 dot vectors but 1.3% on the record, and an output limit below full scale gave nothing. The record's vectors now take magnitudes uniform from a floor to 1, with the floor drawn for each vector, and weight signs that agree with their inputs' with a probability drawn for each vector, so their dot products reach ±0.99. Both slips now fail the record (tests/test_model.py).

Summing wires apart at full scale
---------------------------------

The model's full scale stood 0.5 to 0.6% of FS above the transistors' at every corner, and its residuals at the input-level vectors were half the transistors'. Each synapse block holds both wires at one voltage, while the readout's finite loop gain leaves them about 4 mV apart at full scale (``readout_dc.dat``). The whole array has 30 to 44 uS between the wires from its quads' drains, so the wires lose about 0.12 uA of 20 uA there. The synapse block now sweeps every synapse a second time with the wires 5 mV apart, the model fits each synapse's conductance, and it solves for the wires' voltage with the readout's sweep. Because each synapse's sweep holds the whole array, the array's conductance at zero is counted once and each synapse adds its change. At typical the gap fell from 0.080 to 0.004% of FS and the full scales agree within 0.01% (the block results of one ``signoff sim ... model`` run at typical, refitted).

Summing wires low with slow transistors at 85 C
-----------------------------------------------

With ss transistors, wcs passives, 1.08 V and 85 C the summing wires sat 132 to 145 mV below vcm, the differential loop gain fell to 27 dB, the first wake-up took 383 ns and ready rose 133 ns before the output was within 1% (``stab`` and ``wakeup`` at slow_hot, array extracted). The replica's PMOS diode carried 7 uA in 0.5 um fingers, and its gate, which is also the replica's quad drains, fell to 0.24 V, below the replica's quad tails (0.24 to 0.34 V, set by the input pins). The replica's quads ran in triode and drew about 15% less than each synapse, so the common-mode sources came up short by about 4 uA a wire and the difference flowed in through Rf. The low wires squeezed the OTA's tail to 0.13 V and let the helper pair take a large share of it.

Two changes mend it. The sources and the diode now have 1 um fingers (gm/ID 11 instead of 8.3), which lifts the diode's gate by about 60 mV at every corner. A limited trim now closes a loop around the wires. An NMOS pair compares the wires' mean with vcm, and a copy of its wire side injects 0 to 4 uA into the diode node against a fixed 2 uA sink, which moves each source by up to 9 uA. The replica still sets most of the current, so the sources follow the bias at release, and the trim takes out what the replica misses. At release the wires start low, the pair's wire side is off and the sink turns the sources further on. With both changes the wires sit within 15 mV of vcm at every corner, the differential loop gain at slow_hot is 34 dB, and the first wake-up at slow_hot takes 205 ns with 45 ns of ready margin (``stab``, ``wakeup`` at slow_hot on the schematic with the array extracted).

The replica's quads are still close to triode at slow_hot (7 mV between drain and tail). A diode whose gate sits a threshold below its drain would put them at vcm, but it adds a second local loop on sumr, so it was left out while the trim holds the row.

Trim pair in triode
-------------------

The first trim drew its current straight from the diode node through the pair's vcm side. At slow_hot that device had 45 mV across it and left saturation, and at every corner the pair's two sides saw drain voltages 0.5 to 0.9 V apart, whose drain-induced threshold shift pulled the wires 20 to 25 mV low instead of trimming them (``stab`` operating point at the four corners). Each side now has its own PMOS diode load, so both see the same drain voltage, and the wire side's copy injects into the diode node.

Trim loop margin
----------------

Without degeneration the trim loop had 12 dB of gain and 53.6 degrees of phase margin at typical, with its two poles at the summing wires (about 7 MHz) and at the diode node (about 9 to 17 MHz). A 15 kOhm rppd resistor between the pair's two tails lowers the gain to 9 dB and gives 68 to 85 degrees over the four corners (``stab``, pm_wire_deg), at the cost of 15 mV of residual offset at slow_hot against 12 mV without it.

Differential loop gain at slow_hot
----------------------------------

With the wires at vcm the differential loop gain at slow_hot is 34 dB against 37.4 to 38.2 dB at the other corners, and the crossings with ff transistors at 1.08 V and 85 C show the same 34 dB (``make crossings``). The rest of the loss is the OTA's own at the low supply and the hot end: the first-stage outputs sit a PMOS gate-source voltage below vdd, which is 0.67 V for the second stage at ss and 85 C, so the input pair keeps only 38 mV above its saturation voltage and its tail 13 mV, and the first stage's gain falls by about 1.8 dB and the second stage's by about 0.9 dB (device operating points of ``stab`` at slow_hot against typical). Settling at slow_hot is 42.6 ns against 50 ns and the dot-product error 0.35%, so the second stage was not widened, because that would load the first-stage outputs and move both phase margins.

Loop-gain bench on KLU
----------------------

The loop-gain bench solves its operating point again before each of its six ac analyses, each with dynamic gmin stepping on the default solver, and took about 3 minutes a corner. On KLU the printed figures agree to five digits (slow_hot, before the trim) and a corner takes about 70 s, so the bench now selects KLU. The noise bench stays on the default solver.

Calibration at 0 C lost at 85 C
-------------------------------

With the user's calibration taken at 0 C with slow transistors and 1.08 V and the same codes applied at 85 C, one of 4 samples read 3.45% of FS (``dotcal`` at slow_cold with the codes applied again at 0 and 85 C, samples 1 to 4, before the trim). In that sample the null vector read +74 mV and negative full scale −0.45 V against +0.57 V. At 85 C the summing wires sat 130 mV below vcm, only 50 to 80 mV above the quads' tail nodes, so the quads left saturation on the side that carries the most current, and the code corrections, which reach 8% beyond a full weight, pushed that side further. With the wires held at vcm the same four samples read 0.34 to 0.84% at 85 C and 0.39 to 0.65% at 0 C. The ``dotcal`` bench now sweeps the dot vectors again at 0 and 85 C with the codes taken at its corner's temperature, and the worse end is held as its own rows at every corner.

Clock buffer set the sequenced benches' time steps
--------------------------------------------------

In the wake-up and burst benches three quarters of the time points fell in the half nanosecond after each clock edge, because the bench clock passed through a kit buffer (sg13g2_buf_1) whose internal nodes switch in tens of picoseconds at every edge, and the solver's one time step serves the whole column. The clock reaches nothing but the sequencer's input bridge, so it now comes from the bench's source with 100 ps edges through 50 Ohm. The pd buffer, which the column does see, stays a kit buffer. The wake-up figures at typical moved by less than 0.1 ns (130.94 against 130.93 ns, ready margin 118.93 against 119.28 ns) and a wake-up run takes 122 core-seconds against about 330 before. A 1 ns ramp into the buffer, or 50 fF on its output, made the run longer.

CI past its time
----------------

A clean-clone CI run took 54.8 minutes and 221 core-minutes on 8 cores before slow_hot was added, and a CI machine with 2 cores would have needed about 111 minutes of its 120. The benches were shortened without dropping a row, a corner, a sample or a fault, and each change was checked against the figures it replaced at typical and at one other corner.

- The dot bench solves its 16 vectors as one DC sweep through the vector table, as ``dotdc`` does, and the model compares against that sweep. The dot-product error at typical moved from 0.30126 to 0.30147% of FS, because the transient's samples were not quite settled.
- The wake-up bench holds its full-scale input 380 ns and its null input 100 ns, against 650 and 250 ns, and the settle bench holds each step 120 ns. The burst bench sleeps 80 ns between bursts and drops wake 5 ns after ready. The sequenced benches stride up to 5 ns between clock edges and save only the nodes that their post-processors read. The clock buffer of the previous note went too.
- The loop-gain bench runs on KLU.
- The drift bench reaches its six operating points in three sweeps (the trim, the inputs to full scale, the temperature), the array bench solves its 16 vectors in one sweep, and the noise bench takes full scale from one sweep. Each sweep solves its first point from zero and the rest from the point before, which spares the gmin stepping that every operating point of the extracted array needs (about 7 s each). Their figures agree with the operating points to five digits.
- ``dotcal`` sweeps the calibrated codes only at the end of the temperature range that is not its own.
- The model evaluates its polynomials by Horner's rule, which took its full record and offset draws from 87 s to 7 s a corner.
- ``make signoff`` runs the drawn array's configuration beside the column's, because the column's planted faults leave most cores idle near its end.

With slow_hot added and every row, sample and fault kept, ``.ci/run`` on a clean clone of commit 95aa41f took 28.9 minutes and 151 core-minutes on 8 cores. The model bench under the planted short degeneration resistor now sets the end, two corners at a time, because its dot sweep converges slowly with the outputs at their limits (about 2.5 minutes of its 7).

A DC sweep in half steps through the vector table, tried as well, made every run slower. The sweep's predictor extrapolated the last ramp past each vector, so more points fell back to gmin stepping (18 against 7 in a ``dotcal`` sample).

Input swap switches at the diodes' level
----------------------------------------

The chopped read swaps each input pair between the pins and the input diodes, so the switches carry the input current. The first switches were NMOS, sized in ``tools/size_swap.py`` with 16 uA alone through a diode over a typical source resistor, where the diode sat at 0.50 V and 16 um gave 14 mV. The design review of the mode found them below threshold in the column at slow_cold. There the pair's 20 uA runs through a wcs source resistor, the diode sits at 0.59 V, and the pin rose to 1.58 V in the synapse operating-point bench, because the bench's current source forces its current. The script now solves the whole pair at full scale into its two diodes over their shared source resistor, with the passives of each corner. An NMOS cannot pass 16 uA there at any width that fits, and a PMOS with its n-well on the pin needs no body effect and conducts better as the pin rises. The switches are PMOS of 64 um in 32 fingers, 5 mV at 16 uA, which keeps the pins at the plan's 0.6 V at slow_cold (0.599 V in the script's deck). Fingers of 2 um matter, because the models give a single 64 um finger a fraction of the current of 32 fingers of the same width.

The weight switches carry no current once settled, so they only add to the weight source's resistance. NMOS of 4 um stay under 1.3 kOhm at 0.4 V against the 10 kOhm of a weight DAC.

With the first NMOS input switches the power-down current at fast_hot rose from 0.277 to 0.379 uA (``powerdown`` on commit 10b93b6), because the straight switches' gates sat at vdd over pins at 0 V and leaked by tunnelling, about 6 nA a switch. Every input switch gate is now low in power-down. The straight switches take swap and the crossed ones NOR(swap, pd), so in power-down every gate sits at 0 V with the pins and diodes, no oxide holds a field and no switch conducts.

Cheaper offsets for the single read
-----------------------------------

Two changes that the single read's offsets suggest were weighed against the rows.

- One PMOS weight tail at the midpoint of Rs would remove the weight tails' share of the weight offset. Each half of Rs (about 37 kOhm) would then carry 6 uA at zero weight, 0.22 V between the tail and the pair's sources, while the tails keep only 0.11 to 0.18 V of saturation margin at the corners and crossings (``syn_op``). It was not made.
- The input diodes at twice their area (160u/1u) left the input offset at 2.18% of a full input (root mean square over the eight synapses, mean of 8 samples at typical, ``make offsets`` on the tree of commit 10b93b6 before it was committed, with the first NMOS switches) against 2.0 to 2.1% before, so the quads, not the diodes, set it. Settling at slow_hot stayed at 42.6 ns. The wider diodes move the translinear loop off its best width ratio, though. The dot-product error rose from 0.45 to 0.64% of FS at slow_cold and from 0.35 to 0.89% at slow_hot, and full scale at slow_hot fell from 0.574 to 0.549 V (``dot`` and ``settle`` on the same tree). The diodes stay at 80u/1u.

The single read therefore stays at the offsets of the three attempts above, and the mismatch row carries ``out_of_reach`` with their records. The chopped read holds the dot product over mismatch without a calibration.

Second read after the swap
--------------------------

At the swap the weight switches move each weight pair's gates by 0.2 V through the weight source's 10 kOhm, and the input diodes take their new currents, so for a few tens of nanoseconds the product passes through other values before it returns to the same output. With the first NMOS input switches the output at slow_hot was within 0.5% of FS 44.5 ns after the swap (``wakeup`` at slow_hot on the tree of commit 10b93b6 with diodes of twice the area), so the sequencer waits six cycles (60 ns) after the swap before it raises ready again. With the PMOS switches the second read settles in 24 to 39 ns over the corners, the supply ends and slow transistors at 27 and 55 C (slowest at slow_cold), which leaves at least 20.3 ns of margin (``.ci/run`` on commit 6ad9cef), and 20.1 ns at the slowest crossing (``make crossings`` on commit 442d24c). The first read keeps ready for three cycles, and the second read costs 90 ns in all.

The chopped wake-up's first read was first judged against its own value just before the swap. The review of the mode showed that a slow creep that stays under 1% of that value would then pass, so the first read is now judged against the settled second read, which equals the straight read of the same vector to within 0.02% of FS with no mismatch.

Noise bench stuck at slow_hot
-----------------------------

With the swap switches in the column, the noise bench at slow_hot never finished in the first clean-clone CI run on commit 442d24c: the noise analysis solves its own operating point from zero, met a singular matrix at a degeneration node of the extracted array and stayed in gmin stepping until the 30-minute limit. The same node had solved in the sweep just before. The deck now shunts every node by 1 TOhm, as the DC mismatch benches do, and the run at slow_hot takes about 70 s and gives 0.23% of FS (``noise`` at slow_hot on commit f29630c). The shunt's own noise current is some four orders below the synapses'.

CI with the chopped read
------------------------

The chopped read doubled the solves of the mismatch bench (``dotdc``, 32 runs), added its nominal runs at four corners and a planted slip that reruns them, so the column's benches grew by about 20 core-minutes. The planted short degeneration resistor used to rerun the model bench at three corners, about 7 minutes a corner two at a time, and it fails the dot-product row just as surely (36 to 42% of FS at the four corners), so it is now aimed at that row, whose bench takes under a minute. The sequenced benches' clock edges went from 100 ps to 1 ns, with their mid-supply crossings where they were. The wake-up figures at typical moved by under 0.4 ns and a wake-up run takes about 14% less. ``.ci/run`` on a clean clone of commit 6ad9cef took 23.9 minutes and 159.4 core-minutes on 8 cores, within the aim of 30 minutes and 160 core-minutes by a thin margin in core time.

A DC table with no flat part around each vector, swept in half steps, was tried for ``dotdc`` as well and took 22% less time, but the table source smooths its corners, so at each vector the inputs and weights were read about 5% short of their values and full scale fell by 10%. The table keeps its flat parts.

Wiring of the drawn readout, input mirror and weight swap
---------------------------------------------------------

Until they were drawn, the readout, the input mirror and the weight swap carried estimated wire loads. The extraction puts the following on the same nodes (every wiring capacitor on the node in the netlist that ``signoff`` extracts, coupling counted in full, commit bad9ecc):

.. list-table::
   :header-rows: 1

   * - Node
     - Estimated
     - Extracted
   * - Summing wires at the readout (sump, sumn)
     - 10 fF
     - 63 and 64 fF
   * - Replica wire at the readout (sumr)
     - 5 fF
     - 66 fF
   * - OTA first-stage outputs (gp, gn)
     - 5 fF
     - 28 and 30 fF
   * - Output stage drains (drivep, driven)
     - 10 fF
     - 23 fF
   * - Common-mode sense node (cms)
     - none
     - 24 fF
   * - Outputs (outp, outn)
     - none
     - 13 and 20 fF
   * - Input pins (inp, inn)
     - 30 fF
     - 30 to 36 fF
   * - Input diode nodes (dp, dn)
     - none
     - 56 to 58 fF
   * - Swap gate lines (straight, crossed)
     - none
     - 138 and 146 fF
   * - Weight swap outputs (wsp, wsn)
     - 10 fF
     - 3.4 fF

The readout holds 1058 fF of wiring in all, the mirror 1591 fF and the weight swap 192 fF. The summing wires and the diode nodes carry the most against the estimates, because their Metal3 columns run the height of their blocks.

Most rows moved by little between ``.ci/run`` on commit 6ad9cef (only the array drawn) and on commit b4e803c (every block but the bias generator drawn). The readout's common-mode phase margin fell from 66.0 to 61.9 degrees at fast_hot (``stab`` on commit bad9ecc). Taking the capacitors on cms out of the extracted netlist alone gave 66.7 degrees back, while taking them off the first-stage outputs, the CMFB loads' gates or the outputs moved the margin by under 1.6 degrees. The wiring on cms divides the sense capacitors' feedforward against the CMFB pair's gate, so the sense capacitors went from 30 to 61 fF, and the margin is now 70.0 degrees at fast_hot. The wake-up at slow_hot went from 202.2 to 204.1 ns and the settling from 42.9 to 44.9 ns.

The second read of the chopped mode moved the most. At slow_hot it settles 46.2 ns after the swap, against at most 39.3 ns at any corner before, so its ready keeps 13.1 ns of margin. Taking the wiring capacitors out of the extracted netlist gives back 2.3 ns for the readout's, 0.7 ns for the weight swap's and 0.2 ns for the mirror's, and the wake-up bench's 1.5 ns steps read it about 0.9 ns late (``wakeup`` at slow_hot on commit b4e803c). The rest comes with the drawn devices themselves, their extracted junctions and the switches' wider fingers. The sequencer's six-cycle wait was kept, because a seventh cycle would add 10 ns to the chopped read's latency, which is already open.

Input swap switches in 2 um fingers
-----------------------------------

The first drawn input mirror kept the schematic's 32 fingers of 2 um for each input swap switch. The extraction gives every finger its own transistor, so the mirror alone held 1215 transistors, and the dot-product run at typical took about twice as long as with the mirror on its schematic. The switches are now 64 um in 8 fingers of 8 um, which cuts the mirror to 447 transistors. ``tools/size_swap.py`` puts the pin at 0.5991 V at slow_cold with 8 um fingers against 0.5990 V with 2 um fingers, while 16 um fingers give 0.5998 V, because wide fingers of this length conduct less per micron. The drawn mirror alone gives 0.59906 V at slow_cold (``signoff run signoff/input_mirror.toml``).

Contact heads of segmented resistors
------------------------------------

Each rppd segment adds its two contact heads, about 35 Ohm each at 1 um width. The input mirror's source resistors drawn in four segments put the pin at 0.6036 V at slow_cold against the 0.6 V limit, so they are drawn in one piece, which sets the mirror's height. The readout's feedback resistors are six segments each and come out about 1% above the schematic's single device, so full scale rises by the same ratio. Both halves are drawn alike, so the pair stays matched. The model bench measured Rf on a single schematic device and then found the transimpedance above Rf, which its loop-gain figure cannot take, so it now measures a copy in six segments as the layout draws it.

PCell builds at once
--------------------

Two planted faults that rebuild the GDS ran at the same time in the column's first run with every block drawn, and one build failed. The kit's PCell library writes and deletes fixed file names in the system's temporary folder while it loads, so the two builds removed each other's files. Each PCell build now runs with a temporary folder of its own under ``build/layout``, and ``make -j4 gds`` builds the four blocks at once.

Drawn blocks and the time of a run
----------------------------------

With the readout, the input mirror and the weight swap extracted, the column holds about 1500 transistors, 360 rppd segments and 5600 wiring capacitors, against about 950 transistors with only the array drawn, and every run took 1.6 to 1.7 times as long (``dot`` at typical, 119 against 71 s of CPU for its two runs). These changes took most of that back without moving a figure by more than the stated amounts:

- The sequencer's clock is made by an event-domain oscillator (``d_osc``) instead of a pulse source through the input bridge. The analog edges were breakpoints that set two thirds of a wake-up run's time points (3516 against 1257 at typical). With no edges to force them, steps of up to 5 ns moved the settling times by up to 5 ns, because the post reads them between time points. The wake-up bench is held to steps of 1.5 ns, which keeps every figure within 0.9 ns of the run with the clock's edges (second read 37.95 against 37.08 ns at typical), and takes about 40% of that run's CPU time.
- The DC sweeps move between dot vectors in eighth steps instead of quarter steps. A quarter step took about 24 Newton iterations a point and an eighth step about 7, so the sweep takes half the time with twice the points, and the outputs at the vectors agree within 1 uV (``dotdc`` at typical). Sixteenth steps took longer again. A calibration point moves one synapse only and keeps quarter steps.
- The settling bench's largest step went from 0.2 to 1 ns, which moves the settling time at typical by 0.03 ns and takes a third of the time. The active-current bench's went to 5 ns, with the same figures.
- The drift bench solves its trimmed offset at 0 and 85 C only, not at 42.5 C as well.
- The model bench's short mismatch run (four samples of the eight synapses at each of three corners) feeds only reported figures, the spread of the synapses' offsets and gains and the model's errors with them drawn. It now runs in ``make model-mismatch``.
- The planted short degeneration resistor failed the dot-product row in 104 to 306 s a corner, because the faulty column converges slowly in the sweep. It now fails the drawn array's own row (``signoff/synapse_array.toml``) at 27 to 39% of FS in about 86 s a corner.
- On this machine a simulation takes about a quarter more CPU time when every core is busy. ``make signoff`` runs the column's configuration on all cores but two and the four block configurations one after another on one core.

``.ci/run`` on a clean clone of commit b4e803c took 26.0 minutes and 155.7 core-minutes on 8 cores (``time``: real 26m3s, user 154m2s, sys 1m41s), against 30 minutes and 160 core-minutes. Before the last two changes the same run took 23.6 minutes and 163.1 core-minutes.

Ready before the output after a long power-down
-----------------------------------------------

The co-simulated sequencer's outputs are low at the operating point, so the wake-up and burst benches started with the column awake, and the sequencer's reset powered it down only about 230 ns before the first release. No wake-up ran with mismatch. The sequenced benches now hold pd high through the operating point with an event-domain OR on the sequencer's pd output, which releases it 10 ns into the run, once the sequencer's reset has raised pd. Started from the power-down operating point, the first wake-up at slow_hot took 216.5 ns against 204.1 ns, and ready rose 33.1 ns after the output settled against 45.6 ns (``wakeup`` at slow_hot on commit 0400665). One slow_cold mismatch sample met a singular matrix in the power-down operating point, so these benches shunt every node by 1 TOhm, as the DC benches do.

``make wakeup-mismatch`` wakes the column from that state in 32 fixed-seed mismatch samples at slow_hot, with every input at −1, every weight at +1 and the trim at −1, and holds ready against the output's settling to 1% of FS of the same sample's final value. With 25 cycles 3 of the 32 samples raised ready early, the worst by 8.4 ns, and the margin had a mean of 30 ns and a standard deviation of 15.9 ns (on commit 0400665). After a long power-down the wake-up ends on the summing wires' common-mode recovery. Over mismatch the trim loop leaves the wires from 47 mV below to 5 mV above vcm, and the samples whose wires sit lowest settle last, up to 258 ns after the release.

The sequencer now counts 28 cycles (280 ns). The same samples keep 21.6 to 82.4 ns of margin, 12.3 ns at the mean less three standard deviations (on commit 8e779f4), and ready still comes 20 ns inside the 300 ns of the wake-up row. Eight samples each at typical, slow_cold and fast_hot keep at least 106.6 ns (``signoff sim sweeps/lavix_sweeps.toml wakeup_mismatch`` with ``--samples 8`` at those corners, commit 8e779f4). A faster recovery of the wires was not tried, because the count holds the row. The chopped read's first ready, swap and second ready move by 30 ns, to 280, 310 and 370 ns, and its second read at slow_hot settles 47.2 ns after the swap against 46.2 ns, which leaves 12.1 ns of margin.
