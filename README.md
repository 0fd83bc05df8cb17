# Lavix

Lavix is an analog multiply-accumulate column in IHP SG13G2 for an adaptive-filter accelerator. It takes eight differential input currents and nine differential weight voltages and gives a differential output voltage proportional to their dot product. The ninth weight trims the column's offset. The accelerator powers the column down between bursts, and the column delivers a settled dot product within 300 ns of power-down release. It runs from 1.08 to 1.32 V at 0 to 85 C on sg13_lv MOS devices, cap_cmim capacitors and rppd resistors.

```
 inp1..8, inn1..8 ──► input_mirror ──xp0..8/xn0..8──┐
 (currents)            (diode pairs)                ▼
 wp0..8, wn0..8 ────────────────────────────► synapse_array ──sump/sumn──► readout ──► outp, outn
 (voltages)                                    9 × synapse    ──sumr─────► PMOS CM sources,
                                               + replica                   rppd Rf, cap_cmim Cf,
 bias_gen (start-up, pd) ──vbn, vbp, vcm, ix0p/ix0n──► all blocks          two-stage OTA + CMFB
 rtl/sequencer.sv on vddd: clk, rst_n, wake ──► pd (through sg13g2_buf_1), ready
```

Each synapse is a Gilbert cell. Its weak-inversion NMOS quad splits its tail currents in the ratio of the two input currents, and a degenerated PMOS pair folds the weight voltage into a tail-current difference set by an rppd resistor. The output is therefore a ratio of two rppd resistors times a ratio of two currents, which holds over process and temperature:

    Vout = (Rf / Rs_eff) · Σk xk · ΔVwk + offset

The sinks and weight tails of every synapse come from one bias generator, so the common-mode current that the synapses take from the summing wires is known. A tenth copy of a synapse draws it on a wire of its own (sumr), and the readout's PMOS common-mode sources mirror that draw at 4.5 times, so only the differential current reaches the feedback resistors at every corner. The readout is a fully differential two-stage Miller OTA with rppd nulling resistors and a continuous-time common-mode feedback.

## Ports

| Port | Direction | Level |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| pd | input | 1 powers the column down; driven by the sequencer through sg13g2_buf_1 on vddd |
| inp1..inp8, inn1..inn8 | input | 10 ± 6·xK uA sourced into the column, off in power-down |
| wp0..wp8, wn0..wn8 | input | 0.3 ± 0.1·wK V; wp0, wn0 trim the offset |
| outp, outn | output | differential, common mode vdd/2; full scale at least 0.5 V at 1.08 V |

The sequencer (rtl/sequencer.sv, ports clk, rst_n, wake, pd, ready) runs on its own supply vddd from the 100 MHz bench clock. It releases pd on the clock edge that samples wake high and raises ready WAKE_CYCLES = 25 cycles (250 ns) later.

## Results

All figures come from the schematic (no block is drawn yet), from `signoff run signoff/lavix.toml`, whole, on commit a6ca12a (the run that CI repeats). Corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C) and fast_hot (ff, 1.32 V, 85 C). Every percentage is of the full scale measured in the same run.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Wake-up to 1% of the final output | at most 300 ns | 197 ns | fast_hot | met |
| Wake-up, stretch | at most 150 ns | 197 ns | fast_hot | missed (stretch) |
| Ready after the output settles | at least 0 ns | 53 ns | fast_hot | met |
| Power-down current on vdd, inputs off | at most 1 uA | 0.24 uA | fast_hot | met |
| Active current on vdd | at most 600 uA | 574 uA | typical | met |
| Dot-product error, 16 vectors | at most 1.5% | 0.44% | slow_cold | met |
| Full scale at 1.08 V | at least 0.5 V | 0.586 V | fast_hot | met |
| Settling to 0.5% after an input step | at most 50 ns | 36 ns | slow_cold | met on the schematic; the drawn array is not built |
| Offset drift, 0 to 85 C after trim at 27 C, 30 samples | at most 1% | 0.53% | typical | met |
| Offset before trim, sigma of 30 samples | reported | 1.38% | typical | measured |
| Sixteen bursts through power-down | at most 1.5% | 0.15% | typical | met |
| Phase margin, differential loop | at least 60 deg | 74.9 deg | fast_hot | met |
| Phase margin, common-mode loop | at least 60 deg | 63.1 deg | fast_hot | met |
| Bias start-up ratio | at least 0.95 | 0.999 | slow_cold | met |
| Output noise from .noise, estimate | at most 0.1% | 0.47% | slow_cold | missed (stretch) |
| Model agreement and full record | at most 0.3% and 1.5% | | | not built |
| Sequencer bench and flow | 0 failures, slack at least 0 | | | not built |

The open items, with their reasons, are in `signoff/pending`, which CI prints.

## Setting up and running

The project needs the machine's ngspice 45, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, and `signoff`, the project's sign-off tool. Only a run that ends in SIGNOFF PASS is signed off. Python packages are in `requirements.txt`.

Run the main job, sixteen bursts of the whole column through power-down at the typical corner, with:

    make

Run the tests, which are what CI runs, with:

    make test

`make test` builds the sizing tables and the sequencer, runs the Python tests, runs `signoff run` on each configuration in `signoff/`, and prints the open items in `signoff/pending`. It takes about 19 minutes on 8 cores. The longest bench is the sixteen bursts, about 11 minutes, because the 100 MHz clock's 100 ps edges set the time step.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One hand-written subcircuit per block, with the reason for each size beside the device |
| `rtl/` | The sequencer in SystemVerilog |
| `benches/` | ngspice testbenches; `benches/blocks/` holds the block benches used while designing |
| `lavix/` | Bench measurements and the stimulus generator |
| `tools/` | The gm/ID table generator and the block sizing scripts |
| `tests/` | Python tests, test vectors made by the project (`tests/cases/`) and planted faults (`tests/faults/`) |
| `signoff/` | The sign-off configuration, the locked limits and the open items |
| `doc/` | Design review, design notes |
