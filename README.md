# Lavix

Lavix is an analog multiply-accumulate column in IHP SG13G2 for an adaptive-filter accelerator. It takes eight differential input currents and nine differential weight voltages and gives a differential output voltage proportional to their dot product. The ninth weight trims the column's offset. The accelerator powers the column down between bursts, and the column delivers a settled dot product within 300 ns of power-down release. In its chopped mode the column reads each vector a second time with every signal synapse's input and weight swapped, and the mean of the two reads cancels each synapse's offsets. It runs from 1.08 to 1.32 V at 0 to 85 C on sg13_lv MOS devices, cap_cmim capacitors and rppd resistors.

```
 inp1..8, inn1..8 ──► input_mirror ──xp0..8/xn0..8──┐
 (currents)           (swap switches,               ▼
                       diode pairs)
 wp1..8, wn1..8 ──► weight_swap ──wsp/wsn──► synapse_array ──sump/sumn──► readout ──► outp, outn
 wp0, wn0 (trim) ───────────────────────────► 9 × synapse    ──sumr─────► PMOS CM sources,
 (voltages)                                   + replica                   wire trim loop,
                                                                          rppd Rf, cap_cmim Cf,
                                                                          two-stage OTA + CMFB
 bias_gen (start-up, pd) ──vbn, vbp, vcm, ix0p/ix0n──► all blocks
 (every block but bias_gen is drawn and simulated extracted)
 rtl/sequencer.sv on vddd: clk, rst_n, wake, mode ──► pd, swap (each through sg13g2_buf_1), ready
```

## Results

The figures below come from `.ci/run` on a clean clone of commit dc54762 (2026-12-22), which runs `signoff run` on each configuration. Corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, wcs rppd and cap_cmim), slow_hot (ss, 1.08 V, 85 C, wcs) and fast_hot (ff, 1.32 V, 85 C, bcs rppd and cap_cmim). The synapse array, the readout, the input mirror and the weight swap are simulated from their extracted layouts (C-only), and the bias generator from its schematic. `signoff` labels these figures "on the schematic", because it does so until every block is drawn. Every percentage is of the full scale measured in the same run. The datasheet, `doc/datasheet.rst`, gives the same results as a user guide with its plots.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Wake-up to 1% of the final output, trim at +1, outputs at 0 V | at most 300 ns | 216.5 ns | slow_hot | met |
| Wake-up, stretch goal | at most 150 ns | 216.5 ns | slow_hot | missed (stretch), met at typical and fast_hot |
| Wake-up, trim at −1, outputs at vdd, chopped mode | at most 300 ns | 138.1 ns | typical | met |
| Wake-up at 1.08 V (typical, fast_hot) | at most 300 ns | 156.3 ns | fast_hot | met |
| Wake-up at 1.32 V (typical, slow_cold, slow_hot) | at most 300 ns | 151.4 ns | slow_hot | met |
| Wake-up with slow transistors at 1.08 V, 27 and 55 C | at most 300 ns | 197.4 ns | 55 C | met |
| Ready after the output settles | at least 0 ns | 63.1 ns | slow_hot | met |
| Ready after the output settles, 1.08 V | at least 0 ns | 123.5 ns | fast_hot | met |
| Ready after the output settles, 1.32 V | at least 0 ns | 128.4 ns | slow_hot | met |
| Ready after the output settles, slow transistors at 27 and 55 C | at least 0 ns | 82.3 ns | 55 C | met |
| Chopped mode: second ready after the output settles to 0.5% | at least 0 ns | 12.1 ns | slow_hot | met |
| The same at 1.08 V, at 1.32 V and with slow transistors at 27 and 55 C | at least 0 ns | 12.7 ns | slow_hot, 55 C | met |
| Power-down current on vdd, inputs off | at most 1 uA | 0.332 uA | fast_hot | met |
| Active current on vdd | at most 600 uA | 584.4 uA | typical | met |
| Dot-product error, 16 vectors spanning the range | at most 1.5% | 0.45% | slow_cold | met |
| The same, chopped read | at most 1.5% | 0.45% | slow_cold | met |
| Swap switches that do not swap (or the bias synapse that does) | 0 | 0 | | met |
| Highest input pin | at most 0.6 V | 0.597 V | slow_cold | met |
| Full scale at 1.08 V | at least 0.5 V | 0.569 V | fast_hot | met |
| Settling to 0.5% after an input step | at most 50 ns | 44.9 ns | slow_hot | met |
| Offset drift, 0 to 85 C after trim at 27 C, worst of 30 samples | at most 1% | 0.65% | typical | met |
| Offset before trim, sigma of 30 samples | reported | 1.46% | typical | measured |
| Sixteen bursts through power-down | at most 1.5% | 0.093% | typical | met |
| Phase margin, differential loop | at least 60 deg | 70.7 deg | fast_hot | met |
| Phase margin, common-mode loop | at least 60 deg | 70.0 deg | fast_hot | met |
| Phase margin, summing wires' trim loop | at least 60 deg | 67.7 deg | typical | met |
| Summing wires' common mode less vcm | −25 to 25 mV | −17.5 mV | slow_hot | met |
| The same at the end of each wake-up | −25 to 25 mV | −18.6 mV | slow_hot | met |
| Bias start-up ratio | at least 0.95 | 1.000 | typical | met |
| Output noise from .noise, estimate | at most 0.1% | 0.27% | fast_hot | missed (stretch) |
| Dot-product error with mismatch, single read, 8 samples at each corner | at most 1.5% | 2.11% (0.78 to 2.11%) | slow_cold | **unmet**, out of reach |
| The same, chopped read, same samples | at most 1.5% | 0.63% (0.27 to 0.63%) | slow_cold | met |
| The same, single read after the user's calibration, 8 samples at typical | at most 1.5% | 0.48% | typical | met |
| The same after the user's calibration, 4 samples at each other corner | at most 1.5% | 0.66% | slow_cold | met |
| Calibrated codes at 0 and 85 C, 8 samples at typical | at most 1.5% | 0.61% | typical | met |
| Calibrated codes at the other end of the temperature range, 4 samples at each other corner | at most 1.5% | 0.76% | slow_cold | met |
| Model against transistors, largest difference of the 16 residuals | at most 0.3% | 0.006% | slow_cold | met |
| Model's error over its full record of 4096 random vectors | at most 1.5% | 0.50% | slow_cold | met |
| Sequencer testbench and reset test, failures | 0 | 0 (12329 checks) | | met |
| Sequencer flow, setup slack at slow, 5% derate | at least 0 ns | 6.39 ns | | met |
| Sequencer flow, hold slack at fast, 5% derate | at least 0 ns | 0.146 ns | | met |
| Sequencer flow, detailed-route violations | 0 | 0 | | met |
| Synapse array alone, dot-product error (signoff/synapse_array.toml) | at most 1.5% | 0.41% | slow_cold | met, SIGNOFF PASS |
| Readout alone, settling to 0.5% of full scale (signoff/readout.toml) | at most 50 ns | 48.4 ns | slow_cold | met, SIGNOFF PASS |
| Input mirror alone, highest pin at 16 uA (signoff/input_mirror.toml) | at most 0.6 V | 0.599 V | slow_cold | met, SIGNOFF PASS |
| Weight swap alone, switch on-resistance (signoff/weight_swap.toml) | at most 2 kOhm | 1.28 kOhm | slow_cold | met, SIGNOFF PASS |

A single read with mismatch misses the specification's 1.5% in 14 of its 32 samples. After three recorded attempts (design notes, "Synapse offsets under mismatch") and the analysis in the design review (rows 32 to 34), the row carries `out_of_reach` with those records and stays printed as unmet in `signoff/pending`. The chopped read holds the same 32 samples within 0.27 to 0.63% of FS, and the user's calibration of a single read within 0.27 to 0.66%. The chopped read's result comes 370 ns after release, so no mode gives a dot product within 1.5% over mismatch by 300 ns; that is listed in `signoff/pending` too. The rest of the open items, with their reasons, are in `signoff/pending`, which CI prints. Earlier runs on the schematic of every block were made before the summing wires' trim loop and are not repeated here.

The model (`model/`) takes its parameters from block runs at typical, slow_cold and fast_hot, with every block but the bias generator extracted, and predicts the transistors' residuals of the 16 dot vectors within 0.006% of FS. Over its full record of 4096 random vectors it gives 0.15 to 0.50% of FS. `make model-mismatch` adds a short mismatch run of the synapses (on the circuit of commit b4e803c): with each synapse's offsets drawn from its spread, the full record's error has a median of 3.8 to 4.1% of FS over 200 draws, which the user's calibration or the chopped read removes. In the chopped read, with each synapse's gain error drawn as well (sigma 0.17 to 0.21%), the model gives a median of 0.17 to 0.50% and at most 0.51% over the same draws, against 0.27 to 0.63% on transistors. Its offsets are constants, while on transistors they move with x and w, and that part does not cancel. The model's noise by block is 0.18 to 0.25% of FS rms against 0.21 to 0.27% from the column's own .noise. The sequencer's logic draws 70 uA from vddd at 100 MHz (the flow's power report at the typical library, vectorless).

### Synapse offsets and the offset spread

Each synapse has a weight offset, which multiplies its input, and an input offset, which multiplies its weight. No gain and offset fit of the column removes them, and they set the single read's error with mismatch. `make offsets` measures both for each of the eight signal synapses over 8 fixed-seed mismatch samples at typical, with the array extracted (run of 2026-12-21 on commit f29630c, whose array, input mirror and swap switches are those of the results above). Offsets are in percent of a full weight (0.2 V differential) and of a full input (12 uA differential).

| Synapse | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| Weight offset, sigma of 8 samples | 4.19% | 2.72% | 2.89% | 1.48% | 3.68% | 4.02% | 4.51% | 3.26% |
| Input offset, sigma of 8 samples | 1.99% | 1.53% | 2.15% | 3.11% | 2.79% | 2.19% | 1.78% | 2.05% |

Over all 64 synapses of the run the weight offset has a sigma of 3.56% (largest 9.5%) and the input offset 2.17% (largest 6.7%), with means of 0.35% and 0.37%. Eight samples cannot tell a synapse's own mean from zero below about 1.4%, so the spread between the columns above is within what the sample count allows, and no systematic offset along the array was resolved. The sinks, the weight tails and the sink degeneration resistors set the weight offset, and the quads set most of the input offset (design notes, "Cheaper offsets for the single read"). The swap switches of the chopped read sit in series with the input currents and the weight pins, so their own mismatch adds no offset.

The column's own offset before trim, the sum of all synapses' offsets at zero inputs, has a sigma of 1.46% of FS over 30 samples (offset_spread_pct of the CI run above). The ninth weight, wp0 and wn0, trims it.

### Calibration that the user must make

A gain and offset fit of the column leaves the mismatch error above. To reach the specification's 1.5% with single reads, the user measures and takes off each synapse's two offsets once, at power-up, with the column itself as the meter. The `dotcal` bench does exactly this and measures what is left. The chopped read below needs no calibration.

1. Gain: read the output with every input and weight at +1, and with every input and weight at 0. A synapse's gain g is the difference over 8.
2. Weight offset of synapse k, with every other synapse and the weight of k at 0: read the output at xk = +1 and at xk = −1. The weight offset dw_k is the difference over 2g.
3. Input offset of synapse k, with every other synapse at 0: read the output at wk = +1 and at wk = −1, once at xk = +0.7 and once at xk = −0.7, and add the two differences. The input offset dx_k is the sum over 4g. The input offset of a translinear pair falls towards full input, so a correction taken at zero input over-corrects there; at 0.7 of full input one correction is right on average over the range.
4. From then on drive synapse k with the input code xk − dx_k and the weight code wk − dw_k.

The corrections reach 7.4% of a full weight and 6.5% of a full input in the 20 samples of the run (weight_correction_max_pct and input_correction_max_pct of `dotcal`), so the accelerator's weight and input codes need about 10% of range beyond ±1. After the calibration the dot-product error is 0.27 to 0.66% of FS, against 0.78 to 2.11% before it. You calibrate once, so the bench also applies the same codes at 0 and 85 C, and there the error is 0.35 to 0.76% of FS. The calibration is what a user must do, and it is not a gain and offset fit, so the single read's mismatch row stays unmet.

### Chopped read

The chopped read cancels each synapse's offsets without a calibration. It reads each vector twice. For the second read, switches between the input pins and the input diodes, and between the weight pins and the array, swap every signal synapse's input pair and weight pair, so x becomes −x and w becomes −w and the product stays. The offsets arise behind the switches and keep their sign, so they cancel in the mean of the two reads. The bias synapse and the trim are never swapped. Over the 32 mismatch samples the mean of the two reads errs by 0.27 to 0.63% of FS, against 0.78 to 2.11% for the first read alone (`dotdc`, CI run above).

Raise mode with wake. The sequencer raises ready for the first read 280 ns after the release, as in a single read, keeps it for three cycles, then drops it and raises swap. Six cycles later, 370 ns after the release, it raises ready for the second read. The output was within 0.5% of FS 33 to 47 ns after the swap (`wakeup`, the second wake-up in the mode), so the second ready has 12 ns of margin at worst. The cost is 90 ns more awake time for each vector, and no mode gives a dot product within 1.5% over mismatch by 300 ns after the release. The switches draw no current once settled, raise the input pins by about 5 mV (0.597 V at slow_cold against the interface's 0.6 V), and add 35 nA to the power-down current at fast_hot. The datasheet's "Chopped read" is the user guide.

### Wake-up after a long power-down

The results above start every sequenced bench from the power-down operating point, the state of a column that has been powered down for long. The wake-up then ends on the summing wires' common-mode recovery. Over mismatch the wire trim loop leaves the wires from 47 mV below to 5 mV above vcm at slow_hot, beyond the ±25 mV that the summing rows hold without mismatch (listed in `signoff/pending`), and the samples whose wires sit lowest settle last. `make wakeup-mismatch` wakes the column once in each of 32 fixed-seed mismatch samples at slow_hot, with every input at −1, every weight at +1 and the trim at −1 (output near −1.12 FS), and judges ready against the output's settling to 1% of FS of the same sample's final value. In the run on commit 8e779f4 (every block but the bias generator extracted) the output settles 197 to 258 ns after the release, and ready, 280 ns after it, keeps 21.6 to 82.4 ns of margin. The margin has a mean of 60 ns and a standard deviation of 15.9 ns, so the mean less three standard deviations is 12.3 ns.

| Row (sweeps/lavix_sweeps.toml) | Limit | Worst | Status |
|---|---|---|---|
| Ready after the output settles, each of 32 samples | at least 0 ns | 21.6 ns | met |
| Wake-up to 1% of FS of the final value, same samples | at most 300 ns | 258.1 ns | met |
| Ready's margin, mean less three standard deviations | reported | 12.3 ns | measured |

### Crossings of the operating ranges

The four sign-off corners move process, supply, temperature and passives together. `make crossings` runs each block's shortest bench and the whole-column benches once at seven crossings outside CI: ss at 0 C and 1.08 V with wcs and with bcs passives, ss at 85 C and 1.08 V with wcs and with bcs passives, ff at 85 C and 1.08 V with bcs and with wcs passives, and ff at 85 C and 1.32 V with wcs passives. In the run of 2026-12-22 on commit 8e779f4 (every block but the bias generator drawn and extracted, 6 minutes on 7 cores) every row is met at all seven. The slowest wake-up is 216.5 ns at ss, 85 C, 1.08 V and wcs passives, the same as slow_hot, where ready rises 63 ns after the output settles. The second read of the chopped mode keeps 12.1 ns of margin at the same crossing, and the chopped read's error is at most 0.52% of FS. `doc/crossings.rst` holds the record with the block benches' main figures and the thin margins.

### Margins below the plan's lines

Some lines of the budgets in "Lavix column architecture" are not held, though the rows that they serve are met. The synapse sinks keep 26 mV of saturation margin at fast_hot against the 50 mV of "Headroom at full weight". The bias generator draws 38 uA against the 30 uA of "Supply current at the typical corner". The ready count (280 ns) exceeds the slowest wake-up at the corners and crossings (216.5 ns at slow_hot) by 29%, more than the 20% that "Wake-up at the worst corner" asks, but the slowest of the 32 mismatch samples after a long power-down (258.1 ns at slow_hot) by only 8.5%. A count that keeps 20% over that sample would raise ready after 300 ns. The chopped read's six-cycle wait exceeds the slowest second read (47.2 ns at slow_hot) by 27%. These and the other open items stand in `signoff/pending` with their reasons.

## How it works

Each synapse is a Gilbert cell. Its weak-inversion NMOS quad splits its tail currents in the ratio of the two input currents, and a degenerated PMOS pair folds the weight voltage into a tail-current difference set by an rppd resistor. The output is therefore a ratio of two rppd resistors times a ratio of two currents, which holds over process and temperature:

    Vout = (Rf / Rs_eff) · Σk xk · ΔVwk + offset

The sinks and weight tails of every synapse come from one bias generator, so the common-mode current that the synapses take from the summing wires is known. A tenth copy of a synapse draws it on a wire of its own (sumr), and the readout's PMOS common-mode sources mirror that draw at 4.5 times, so only the differential current reaches the feedback resistors. The replica alone misses the array's draw by a few percent with slow transistors, so a limited trim loop compares the summing wires' mean with vcm and moves the sources by up to 9 uA a wire. It holds the wires within 16 mV of vcm at every corner, and at release it turns the sources on while the wires are still low. The sinks are degenerated by rppd resistors, because the difference of a synapse's two sinks is its weight offset. The readout is a fully differential two-stage Miller OTA with rppd nulling resistors and a continuous-time common-mode feedback.

For the chopped read, PMOS switches with their n-wells on the pins sit between each input pair and its diodes, and NMOS switches between each signal weight pair and the array (`spice/weight_swap.spice`). `tools/size_swap.py` sizes both at the four ends of process, temperature and passives. Every input switch gate is at 0 V in power-down, where the pins are at 0 V too.

Every block but the bias generator is drawn with the kit's PCells by a short gdstk script in `layout/`, on the primitives of `layout/draw.py`. Each drawn block passes the kit's DRC and LVS in a configuration of its own, with one row on the block alone and a planted layout fault that LVS must refuse, and every bench of the column simulates it from its C-only extraction. The bias generator is simulated on its schematic.

| Block | Script | Cell | Size (um) | Row on the block alone |
|---|---|---|---|---|
| Synapse array | `layout/synapse_array.py` | `synapse_array` | 345.8 x 98.1 | dot-product error (`signoff/synapse_array.toml`) |
| Readout, with the OTA flat inside | `layout/readout.py` | `readout_core` | 49.9 x 305.1 | settling to 0.5% of full scale (`signoff/readout.toml`) |
| Input mirror | `layout/input_mirror.py` | `input_mirror` | 345.8 x 151.3 | highest input pin at 16 uA (`signoff/input_mirror.toml`) |
| Weight swap | `layout/weight_swap.py` | `weight_swap` | 345.8 x 13.2 | switch on-resistance (`signoff/weight_swap.toml`) |

The input mirror and the weight swap are drawn at the array's pitch, so each pair faces its synapse: the mirror's xp/xn pins lie under the array's input columns and the weight swap's wsp/wsn pins over its weight columns. The readout keeps the output stage's drains and the wire trim's output on ports of their own (`readout_core`), because the loop-gain bench breaks both loops there. The `readout` wrapper joins them.

![Synapse array layout](doc/synapse_array.png)

![Input mirror layout](doc/input_mirror.png)

![Weight swap layout](doc/weight_swap.png)

<img src="doc/readout_core.png" alt="Readout layout" height="600">

## Ports

| Port | Direction | Level |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| pd | input | 1 powers the column down; driven by the sequencer through sg13g2_buf_1 on vddd |
| swap | input | 1 swaps every signal synapse's input and weight for the second read of the chopped mode; driven by the sequencer through sg13g2_buf_1 on vddd |
| inp1..inp8, inn1..inn8 | input | 10 ± 6·xK uA sourced into the column, off in power-down; the pins sit between 0.34 and 0.60 V |
| wp0..wp8, wn0..wn8 | input | 0.3 ± 0.1·wK V; wp0, wn0 trim the offset |
| outp, outn | output | differential, common mode vdd/2; full scale at least 0.5 V at 1.08 V |

The sequencer (rtl/sequencer.sv, inputs clk, rst_n, wake and mode, outputs pd, ready and swap) runs on its own supply vddd, equal to vdd, from the 100 MHz bench clock. It releases pd on the clock edge that samples wake high and raises ready WAKE_CYCLES = 28 cycles (280 ns) later. With mode high on that edge it runs a chopped read: ready stays high for READ_CYCLES + 1 = 3 cycles, falls as swap rises, and rises again SWAP_CYCLES = 6 cycles (60 ns) after the swap, 370 ns after the release. swap falls with ready when wake falls.

## Setting up and running

The project needs the machine's ngspice 45, Icarus Verilog, Magic, Netgen, KLayout with its Python module in `$PYTHON_EXE`, Yosys, OpenROAD and OpenROAD-flow-scripts in `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, and `signoff`, the project's sign-off tool. Only a run that ends in SIGNOFF PASS is signed off. Python packages are in `requirements.txt`; `.ci/run` installs them and the apt packages that it uses.

Run the main job, sixteen bursts of the whole column through power-down at the typical corner, with:

    make

It names the bench and its expected run time before it starts, and repeats the bench's figures and rows with its run time at the end. On a clean clone of commit 95aa41f with an empty HOME, `make` took 10.2 minutes (`time`: real 10m14s), nearly all of it the burst bench on one core, and gave an error of 0.091% of FS.

Run the tests, which are what CI runs (`.ci/run` calls this command), with:

    make test

`make test` builds the sizing tables, the sequencer and the four drawn blocks' GDS, runs the Python tests, runs `signoff run` on each configuration in `signoff/` (the four drawn blocks' one after another on one core, beside the column's on all cores but two), and prints the open items in `signoff/pending`. `.ci/run` on a clean clone of commit dc54762 with an empty HOME took 12.8 minutes and 74.4 core-minutes on 8 cores (`time`: real 12m48s, user 73m22s, sys 1m4s), against the aim of 30 minutes and 160 core-minutes, so a CI machine with 2 cores would need about 37 minutes of its 120. Clean-clone runs of commits b4e803c and aba3bfa in an earlier session, whose benches differ only in the sequenced benches' start and count, took 26.0 and 27.8 minutes and 155.7 and 166.4 core-minutes. The cause of that factor of two was not found, so `signoff/pending` keeps the core-time budget open. The drawn blocks made every column run about 1.6 times as long, and the design notes ("Drawn blocks and the time of a run") record what took that back: the sequencer's clock in the event domain, eighth steps in the DC sweeps, shorter steps where none were needed, the model's mismatch draws moved to `make model-mismatch`, and the planted short degeneration resistor aimed at the array's own row.

Longer runs are make targets outside `make test`, and their results are recorded in `doc/`:

| Target | What it runs | Time on 8 cores |
|---|---|---|
| `make crossings` | the crossings of the operating ranges, recorded in `doc/crossings.rst` | 6 minutes on 7 cores (`CROSSINGS_JOBS=7`) |
| `make offsets` | each synapse's weight and input offset over 8 mismatch samples | 19 minutes on 6 cores (`OFFSETS_JOBS=6`) |
| `make layout-png` | a picture of each drawn block in `doc/` from its GDS | seconds |
| `make wakeup-mismatch` | a wake-up after a long power-down over 32 fixed-seed mismatch samples at slow_hot, recorded under "Wake-up after a long power-down" | 3 minutes (`WAKEUP_MISMATCH_JOBS=8`) |
| `make model-mismatch` | the model with each synapse's offsets and gain drawn from a short mismatch run at typical, slow_cold and fast_hot | 24 minutes on one core (`MODEL_JOBS=1`) beside other runs |
| `make plots` | the benches behind the datasheet's plots at four corners, then the plots in `doc/` (`make plots-draw` redraws them from the kept runs) | 11 minutes (`PLOTS_JOBS=8`) |
| `make seq` | the sequencer's self-checking testbench and reset test in Icarus, also run by `make test` through `signoff` | seconds |
| `make flow` | the sequencer through the stock OpenROAD flow, also run by `make test` through `signoff` | 1.5 minutes on 2 cores |

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One hand-written subcircuit per block, with the reason for each size beside the device |
| `layout/` | The drawn blocks' gdstk scripts, their shared primitives, the PCell helper and the picture script |
| `rtl/` | The sequencer in SystemVerilog |
| `model/` | The Python model of the column and its bench |
| `flow/` | The sequencer's OpenROAD flow script, its configuration and constraints |
| `benches/` | ngspice testbenches; `benches/blocks/` holds the block benches used while designing, `benches/model/` the model's block decks and `benches/seq/` the sequencer's testbench |
| `lavix/` | Bench measurements and the stimulus generator |
| `tools/` | The gm/ID table generator, the block sizing scripts, the crossings record's writer and the datasheet's plots |
| `tests/` | Python tests, test vectors made by the project (`tests/cases/`) and planted faults (`tests/faults/`) |
| `signoff/` | The sign-off configurations, the locked limits and the open items |
| `crossings/` | The configuration and figure list of the crossings |
| `sweeps/` | The configuration of the per-synapse offsets |
| `doc/` | The datasheet and its plots, the design review, the design notes and the crossings record |
