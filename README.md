# Lavix

Lavix is an analog multiply-accumulate column in IHP SG13G2 for an adaptive-filter accelerator. It takes eight differential input currents and nine differential weight voltages and gives a differential output voltage proportional to their dot product. The ninth weight trims the column's offset. The accelerator powers the column down between bursts, and the column delivers a settled dot product within 300 ns of power-down release. It runs from 1.08 to 1.32 V at 0 to 85 C on sg13_lv MOS devices, cap_cmim capacitors and rppd resistors.

```
 inp1..8, inn1..8 ──► input_mirror ──xp0..8/xn0..8──┐
 (currents)            (diode pairs)                ▼
 wp0..8, wn0..8 ────────────────────────────► synapse_array ──sump/sumn──► readout ──► outp, outn
 (voltages)                                    9 × synapse    ──sumr─────► PMOS CM sources,
                                               + replica,                  rppd Rf, cap_cmim Cf,
                                               drawn                       two-stage OTA + CMFB
 bias_gen (start-up, pd) ──vbn, vbp, vcm, ix0p/ix0n──► all blocks
 rtl/sequencer.sv on vddd: clk, rst_n, wake ──► pd (through sg13g2_buf_1), ready
```

## Results

The figures below come from two runs. Corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, wcs rppd and cap_cmim) and fast_hot (ff, 1.32 V, 85 C, bcs rppd and cap_cmim). Every percentage is of the full scale measured in the same run. The datasheet, `doc/datasheet.rst`, gives the same results as a user guide with its plots.

- **Extracted array**: `.ci/run` on a clean clone of commit 631317d (2026-12-21), which runs `signoff run` on each configuration. The synapse array is simulated from its extracted layout (C-only), the bias generator, the input mirror and the readout from their schematics with estimated wire loads. `signoff` labels these figures "on the schematic", because it does so until every block is drawn.
- **Schematic**: `signoff sim signoff/lavix.toml ... --schematic -j 8` on commit 8fe679f for the circuit's rows (the circuit and its benches' figures have not changed since), and `signoff sim signoff/lavix.toml model --schematic` on commit 631317d for the model's rows. Every block is simulated from its schematic, the array with no wire loads.

| Row | Limit | Extracted array: worst | Where | Schematic: worst | Status |
|---|---|---|---|---|---|
| Wake-up to 1% of the final output, trim at +1, outputs at 0 V | at most 300 ns | 215.7 ns | slow_cold | 202.7 ns | met |
| Wake-up, stretch goal | at most 150 ns | 215.7 ns | slow_cold | 202.7 ns | missed (stretch) |
| Wake-up, trim at −1, outputs at vdd | at most 300 ns | 105.3 ns | slow_cold | 106.0 ns | met |
| Wake-up at 1.08 V (typical, fast_hot) | at most 300 ns | 188.7 ns | typical | 184.2 ns | met |
| Wake-up at 1.32 V (typical, slow_cold) | at most 300 ns | 166.7 ns | slow_cold | 159.7 ns | met |
| Ready after the output settles | at least 0 ns | 34.1 ns | slow_cold | 47.2 ns | met |
| Ready after the output settles, 1.08 V | at least 0 ns | 61.2 ns | typical | 65.7 ns | met |
| Ready after the output settles, 1.32 V | at least 0 ns | 83.1 ns | slow_cold | 90.2 ns | met |
| Power-down current on vdd, inputs off | at most 1 uA | 0.272 uA | fast_hot | 0.273 uA | met |
| Active current on vdd | at most 600 uA | 581.0 uA | typical | 582.5 uA | met |
| Dot-product error, 16 vectors spanning the range | at most 1.5% | 0.46% | slow_cold | 0.47% | met |
| Full scale at 1.08 V | at least 0.5 V | 0.560 V | fast_hot | 0.564 V | met |
| Settling to 0.5% after an input step | at most 50 ns | 39.7 ns | slow_cold | 37.3 ns | met |
| Offset drift, 0 to 85 C after trim at 27 C, worst of 30 samples | at most 1% | 0.45% | typical | 0.28% | met |
| Offset before trim, sigma of 30 samples | reported | 1.39% | typical | 1.31% | measured |
| Sixteen bursts through power-down | at most 1.5% | 0.099% | typical | 0.086% | met |
| Phase margin, differential loop | at least 60 deg | 73.0 deg | fast_hot | 76.8 deg | met |
| Phase margin, common-mode loop | at least 60 deg | 65.6 deg | fast_hot | 65.9 deg | met |
| Bias start-up ratio | at least 0.95 | 1.000 | typical | 1.000 | met |
| Output noise from .noise, estimate | at most 0.1% | 0.27% | fast_hot | 0.27% | missed (stretch) |
| Dot-product error with mismatch, 8 samples at each corner | at most 1.5% | 5.80% (1.04 to 5.80%) | slow_cold | 6.05% (1.46 to 6.05%) | **unmet** |
| The same after the user's calibration, 8 samples at typical | at most 1.5% | 0.52% | typical | 0.90% | met |
| The same after the user's calibration, 4 samples at slow_cold and fast_hot | at most 1.5% | 0.67% | fast_hot | 1.08% | met |
| Model against transistors, largest difference of the 16 residuals | at most 0.3% | 0.007% | slow_cold | 0.005% | met |
| Model's error over its full record of 4096 random vectors | at most 1.5% | 0.49% | slow_cold | 0.48% | met |
| Sequencer testbench and reset test, failures | 0 | 0 (9413 checks) | | | met |
| Sequencer flow, setup slack at slow, 5% derate | at least 0 ns | 6.57 ns | | | met |
| Sequencer flow, hold slack at fast, 5% derate | at least 0 ns | 0.152 ns | | | met |
| Sequencer flow, detailed-route violations | 0 | 0 | | | met |

The dot-product error with mismatch misses the specification's 1.5% in 20 of 24 samples of the extracted run. It stays open in `signoff/pending` with its best figure after three recorded attempts (design notes, "Synapse offsets under mismatch"). The schematic and the extracted array give different mismatch draws, because the extracted netlist holds each finger as its own device. The rest of the open items, with their reasons, are in `signoff/pending`, which CI prints.

The model (`model/`) takes its parameters from block runs at each corner, with the array extracted, and predicts the transistors' residuals of the 16 dot vectors within 0.007% of FS. Over its full record of 4096 random vectors it gives 0.15 to 0.49% of FS. With each synapse's offsets drawn from the spread of a short mismatch run, the full record's error has a median of 3.6 to 4.0% of FS over 200 draws, which the user's calibration below removes. The model's noise by block is 0.18 to 0.25% of FS rms against 0.20 to 0.27% from the column's own .noise. The sequencer's logic draws 54 uA from vddd at 100 MHz (the flow's power report at the typical library, vectorless).

### Synapse offsets and the offset spread

Each synapse has a weight offset, which multiplies its input, and an input offset, which multiplies its weight. No gain and offset fit of the column removes them, and they set the dot-product error with mismatch. `make offsets` measures both for each of the eight signal synapses over 8 fixed-seed mismatch samples at typical, with the array extracted (run of 2026-12-21 on commit 8fe679f). Offsets are in percent of a full weight (0.2 V differential) and of a full input (12 uA differential).

| Synapse | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| Weight offset, sigma of 8 samples | 3.80% | 2.38% | 1.96% | 2.87% | 3.87% | 3.91% | 2.38% | 3.49% |
| Input offset, sigma of 8 samples | 1.81% | 2.12% | 3.55% | 1.28% | 2.31% | 1.67% | 1.38% | 2.07% |

Over all 64 synapses of the run the weight offset has a sigma of 3.44% (largest 8.2%) and the input offset 2.10% (largest 6.9%), with means of −0.01% and 0.20%. Eight samples cannot tell a synapse's own mean from zero below about 1.4%, so the spread between the columns above is within what the sample count allows, and no systematic offset along the array was resolved. The sinks, the weight tails and the sink degeneration resistors set the weight offset, and the quad and the input diodes set the input offset (design notes).

The column's own offset before trim, the sum of all synapses' offsets at zero inputs, has a sigma of 1.39% of FS over 30 samples (offset_spread_pct of the extracted run). The ninth weight, wp0 and wn0, trims it.

### Calibration that the user must make

A gain and offset fit of the column leaves the mismatch error above. To reach the specification's 1.5% the user measures and takes off each synapse's two offsets once, at power-up, with the column itself as the meter. The `dotcal` bench does exactly this and measures what is left.

1. Gain: read the output with every input and weight at +1, and with every input and weight at 0. A synapse's gain g is the difference over 8.
2. Weight offset of synapse k, with every other synapse and the weight of k at 0: read the output at xk = +1 and at xk = −1. The weight offset dw_k is the difference over 2g.
3. Input offset of synapse k, with every other synapse at 0: read the output at wk = +1 and at wk = −1, once at xk = +0.7 and once at xk = −0.7, and add the two differences. The input offset dx_k is the sum over 4g. The input offset of a translinear pair falls towards full input, so a correction taken at zero input over-corrects there; at 0.7 of full input one correction is right on average over the range.
4. From then on drive synapse k with the input code xk − dx_k and the weight code wk − dw_k.

The corrections reach 8.2% of a full weight and 6.3% of a full input in the 16 samples of the extracted run (8.7% and 6.1% on the schematic; weight_correction_max_pct and input_correction_max_pct of `dotcal`), so the accelerator's weight and input codes need about 10% of range beyond ±1. After the calibration the dot-product error is 0.28 to 0.67% of FS in the extracted run (0.31 to 1.08% on the schematic), against 1.04 to 5.80% before it. The calibration is what a user must do; it is not a gain and offset fit, so the mismatch row stays unmet.

### Crossings of the operating ranges

The three sign-off corners move process, supply, temperature and passives together. `make crossings` runs each block's shortest bench and the whole-column benches once at five crossings outside CI: ss at 0 C and 1.08 V with wcs and with bcs passives, ff at 85 C and 1.08 V with bcs and with wcs passives, and ff at 85 C and 1.32 V with wcs passives. In the run of 2026-12-21 on commit 990f4e7 (the synapse array extracted, the other blocks on the schematic) every row is met at all five, apart from the wake-up stretch goal. The slowest wake-up is 215.7 ns at ss, 0 C, 1.08 V and wcs passives, where ready rises 34 ns after the output settles. `doc/crossings.rst` holds the record with the block benches' main figures and the thin margins.

### Margins below the plan's lines

Some lines of the budgets in "Lavix column architecture" are not held, though the rows that they serve are met. Ready rises 34 ns after the slowest wake-up settles, 16% of the wake-up against the 20% that "Wake-up at the worst corner" asks of the ready count. The synapse sinks keep 26 mV of saturation margin at fast_hot against the 50 mV of "Headroom at full weight". The bias generator draws 38 uA against the 30 uA of "Supply current at the typical corner". These and the other open items stand in `signoff/pending` with their reasons.

## How it works

Each synapse is a Gilbert cell. Its weak-inversion NMOS quad splits its tail currents in the ratio of the two input currents, and a degenerated PMOS pair folds the weight voltage into a tail-current difference set by an rppd resistor. The output is therefore a ratio of two rppd resistors times a ratio of two currents, which holds over process and temperature:

    Vout = (Rf / Rs_eff) · Σk xk · ΔVwk + offset

The sinks and weight tails of every synapse come from one bias generator, so the common-mode current that the synapses take from the summing wires is known. A tenth copy of a synapse draws it on a wire of its own (sumr), and the readout's PMOS common-mode sources mirror that draw at 4.5 times, so only the differential current reaches the feedback resistors at every corner. The sinks are degenerated by rppd resistors, because the difference of a synapse's two sinks is its weight offset. The readout is a fully differential two-stage Miller OTA with rppd nulling resistors and a continuous-time common-mode feedback.

The synapse array is drawn (`layout/synapse_array.py`, with the kit's PCells), passes the kit's DRC and LVS, and is simulated extracted in every bench of the column. The other blocks are simulated on the schematic with estimated wire loads.

![Synapse array layout](doc/synapse_array.png)

## Ports

| Port | Direction | Level |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| pd | input | 1 powers the column down; driven by the sequencer through sg13g2_buf_1 on vddd |
| inp1..inp8, inn1..inn8 | input | 10 ± 6·xK uA sourced into the column, off in power-down; the pins sit between 0.34 and 0.59 V |
| wp0..wp8, wn0..wn8 | input | 0.3 ± 0.1·wK V; wp0, wn0 trim the offset |
| outp, outn | output | differential, common mode vdd/2; full scale at least 0.5 V at 1.08 V |

The sequencer (rtl/sequencer.sv, ports clk, rst_n, wake, pd, ready) runs on its own supply vddd, equal to vdd, from the 100 MHz bench clock. It releases pd on the clock edge that samples wake high and raises ready WAKE_CYCLES = 25 cycles (250 ns) later.

## Setting up and running

The project needs the machine's ngspice 45, Icarus Verilog, Magic, Netgen, KLayout with its Python module in `$PYTHON_EXE`, Yosys, OpenROAD and OpenROAD-flow-scripts in `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, and `signoff`, the project's sign-off tool. Only a run that ends in SIGNOFF PASS is signed off. Python packages are in `requirements.txt`; `.ci/run` installs them and the apt packages that it uses.

Run the main job, sixteen bursts of the whole column through power-down at the typical corner, with:

    make

It names the bench and its expected run time before it starts, and repeats the bench's figures and rows with its run time at the end.

Run the tests, which are what CI runs (`.ci/run` calls this command), with:

    make test

`make test` builds the sizing tables, the sequencer and the synapse array's GDS, runs the Python tests, runs `signoff run` on each configuration in `signoff/`, and prints the open items in `signoff/pending`. `.ci/run` on a clean clone with an empty HOME took 31.7 minutes on 8 cores on commit 28aa44b, and 41.9 minutes on commit 6266cec, whose model adds a second sweep of the synapses. The benches common to both runs took 28% more core time in the second, so the machine ran slower, and at the first run's speed the second would take about 33 minutes (an estimate from those core times). Both miss the aim of 30 minutes, which stands as an open item: the burst bench runs 14 to 18 minutes on one core and starts 6 minutes in, behind the rows ahead of it, and the planted short degeneration resistor reruns the model bench at every corner after the benches.

Longer runs are make targets outside `make test`, and their results are recorded in `doc/`:

| Target | What it runs | Time on 8 cores |
|---|---|---|
| `make crossings` | the crossings of the operating ranges, recorded in `doc/crossings.rst` | 19 minutes on 2 cores |
| `make offsets` | each synapse's weight and input offset over 8 mismatch samples | 6 minutes |
| `make layout-png` | `doc/synapse_array.png` from the GDS | seconds |
| `make plots` | the benches behind the datasheet's plots at three corners, then the plots in `doc/` (`make plots-draw` redraws them from the kept runs) | 47 minutes on 2 cores |
| `make seq` | the sequencer's self-checking testbench and reset test in Icarus, also run by `make test` through `signoff` | seconds |
| `make flow` | the sequencer through the stock OpenROAD flow, also run by `make test` through `signoff` | 1.5 minutes on 2 cores |

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One hand-written subcircuit per block, with the reason for each size beside the device |
| `layout/` | The synapse array's gdstk script, its PCell helper and the picture script |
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
