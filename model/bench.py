"""Lavix model bench"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from lavix import measure, post, stimulus
from lavix.measure import MeasureError
from model import column as equations
from model.column import ModelError

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "benches" / "model"

GRID_STEP = 0.25
WIRE_OFFSET = 0.005
DEGREE_X = 5
DEGREE_W = 5
TRIM_DEGREE = 5
RECORD_SEED = 20261222
RECORD_COUNT = 4096
MISMATCH_SEEDS = [1, 2, 3, 4]
DRAW_SEED = 20261223
DRAWS = 200


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch sections and another seed."""
    sections = re.compile(r"^(\.lib\s+\S+/corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\w+)\s*$", re.M)
    text, count = sections.subn(lambda match: f"{match.group(1)}{match.group(2)}_mismatch", text)
    if count != 5:
        raise ModelError(f"{count} of the five model sections found in the header")
    text, count = re.subn(r"^\.option seed=\d+", f".option seed={seed}", text, flags=re.M)
    if count != 1:
        raise ModelError("no seed option in the header")
    return text


def without_cells(text, cells):
    """A schematic file's lines with the subcircuits of the given cells taken out."""
    lines, skipping = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] in cells:
            skipping = True
        if not skipping:
            lines.append(line)
        if skipping and words and words[0].lower() == ".ends":
            skipping = False
    if skipping:
        raise ModelError("a cell's subcircuit has no .ends")
    return lines


def cell_includes(deck, cells):
    """Deck lines with the schematic files inlined less the cells' subcircuits, other paths made absolute.

    The netlist that signoff gives holds the cells, so their schematic
    subcircuits must not come in a second time.
    """
    lines = []
    for line in deck.splitlines():
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.I)
        if match:
            path = os.path.expandvars(match.group(1))
            if path.startswith("spice/"):
                lines += [f"* {path} less the netlist's cells"] + without_cells((ROOT / path).read_text(), cells)
                continue
            if not os.path.isabs(path):
                path = str(ROOT / path)
            line = f".include {path}"
        lines.append(line)
    return lines


def write_deck(folder, name, source, header, netlist, parameters):
    """A runnable copy of a deck: title, corner header, cells, parameters, body."""
    cells = set(re.findall(r"^\.subckt\s+(\S+)", netlist.read_text(), re.I | re.M))
    lines = cell_includes(source.read_text(), cells)
    params = [f".param {key} = {value:.9g}" for key, value in parameters.items()]
    params += [f".csparam {key} = {value:.9g}" for key, value in parameters.items()]
    (folder / f"{name}_params.inc").write_text("\n".join(params) + "\n")
    body = [line.replace(str(ROOT / "model_params.inc"), str(folder / f"{name}_params.inc")) for line in lines[1:]]
    text = [lines[0], f".include {header}", f".include {netlist}"] + body
    path = folder / f"{name}.sp"
    path.write_text("\n".join(text) + "\n")
    return path


def write_spiceinit(folder):
    """One thread, and the kit's compiled device models."""
    models = sorted((Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not models:
        raise ModelError("no compiled device models under PDK_ROOT")
    lines = ["set num_threads=1"] + [f"osdi '{path}'" for path in models]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(folder, deck):
    log = deck.with_suffix(".log")
    print(f"model: running {deck.name}", flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, check=False)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^error|fatal|simulation\(s\) aborted", text, re.I | re.M):
        tail = "\n".join(text.splitlines()[-15:])
        raise ModelError(f"{deck.name} failed (exit {result.returncode}); see {log}\n{tail}")


def table(folder, name):
    try:
        return measure.read_wrdata(folder / f"{name}.dat")
    except MeasureError as error:
        raise ModelError(str(error)) from None


def point(folder, name):
    """The one row of an operating point written with wrdata."""
    path = folder / f"{name}.dat"
    if not path.exists():
        raise ModelError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise ModelError(f"{path} is not one operating point")
    try:
        return {name: np.array([float(value)]) for name, value in zip(lines[0], lines[1])}
    except ValueError:
        raise ModelError(f"{path}: unreadable number") from None


def wire_current(data):
    """Differential current drawn from the wires, sump less sumn."""
    return -measure.column(data, "i(vsump)") + measure.column(data, "i(vsumn)")


def check_bias(data, block):
    vbn = measure.column(data, "v(vbn)")
    if vbn.min() < 0.1:
        raise ModelError(f"{block}: vbn {vbn.min():.3f} V, the bias has not started")


def synapse_fits(folder, suffix=""):
    fits = []
    for k in range(1, equations.INPUTS + 1):
        data = table(folder, f"synapse_{k}{suffix}")
        check_bias(data, f"synapse {k}")
        x = measure.column(data, f"v(x{k})")
        w = measure.column(data, f"v(w{k})")
        fits.append(equations.polynomial_fit(x, w, wire_current(data), DEGREE_X, DEGREE_W))
    return fits


def conductance_fits(folder, fits):
    """Each synapse's conductance between the wires, from its grid with the wires apart."""
    apart = synapse_fits(folder, "_apart")
    return [(moved - fit) / WIRE_OFFSET for fit, moved in zip(fits, apart)]


def synapse_levels(folder):
    data = point(folder, "synapse_op")
    check_bias(data, "synapse operating point")
    return {"isump": -measure.column(data, "i(vsump)")[0], "isumn": -measure.column(data, "i(vsumn)")[0],
            "isumr": -measure.column(data, "i(vsumr)")[0]}


def readout_fit(folder):
    operating = point(folder, "readout_op")
    check_bias(operating, "readout")
    sweep = table(folder, "readout_dc")
    current = measure.column(sweep, "v(id)") * 1e-6
    vout = measure.column(sweep, "v(outp)") - measure.column(sweep, "v(outn)")
    wires = measure.column(sweep, "v(sump)") - measure.column(sweep, "v(sumn)")
    readout = equations.Readout(current, vout, wires)
    levels = {"vsum": 0.5 * (measure.column(operating, "v(sump)")[0] + measure.column(operating, "v(sumn)")[0]),
              "vsumr": measure.column(operating, "v(sumr)")[0],
              "rf": measure.column(operating, "rf_ohm")[0]}
    return readout, levels


def noise_spectra(folder):
    wires = table(folder, "synapse_noise")
    own = table(folder, "readout_noise")
    gain = table(folder, "readout_ac")
    frequency = measure.column(wires, "frequency")
    for other in (own, gain):
        if not np.allclose(measure.column(other, "frequency"), frequency):
            raise ModelError("noise and ac frequencies differ")
    return (frequency, measure.column(wires, "onoise_spectrum"), measure.column(gain, "zt"),
            measure.column(own, "onoise_spectrum"))


def check_transimpedance(transimpedance, gain):
    """The ac transimpedance at its lowest frequency is the DC sweep's slope."""
    if not abs(transimpedance[0] / abs(gain) - 1) <= 0.02:
        raise ModelError(f"ac transimpedance {transimpedance[0]:.0f} Ohm against {abs(gain):.0f} Ohm at DC")


def trim_fit(folder):
    data = table(folder, "trim")
    check_bias(data, "trim")
    return np.polyfit(measure.column(data, "v(w0)"), wire_current(data), TRIM_DEGREE)


def mismatch_offsets(folder):
    """Weight and input offsets of every synapse in every mismatch run, and its gain against its run's mean."""
    offsets = {"weight_offset": [], "input_offset": [], "gain_error": []}
    for seed in MISMATCH_SEEDS:
        rows = {"synapse": [], "x": [], "w": [], "vout": []}
        for k in range(1, equations.INPUTS + 1):
            data = table(folder / f"mismatch_{seed}", f"synapse_{k}")
            check_bias(data, f"mismatch {seed} synapse {k}")
            rows["synapse"] += [k] * len(data["v(vbn)"])
            rows["x"] += list(np.round(measure.column(data, f"v(x{k})"), 6))
            rows["w"] += list(np.round(measure.column(data, f"v(w{k})"), 6))
            rows["vout"] += list(wire_current(data))
        try:
            results = post.synapse_offsets({key: np.array(value, dtype=float) for key, value in rows.items()})
        except MeasureError as error:
            raise ModelError(str(error)) from None
        mean_gain = np.mean([result["gain_v"] for result in results.values()])
        for result in results.values():
            for kind in ("weight_offset", "input_offset"):
                offsets[kind].append(result[kind])
            offsets["gain_error"].append(result["gain_v"] / mean_gain - 1)
    return {kind: np.array(values) for kind, values in offsets.items()}


def transistor_outputs(folder):
    data = table(folder, "dot")
    rows = stimulus.read_csv(stimulus.CASES / "dot_vectors.csv")
    try:
        outputs = post.dot_outputs(data, rows)
    except MeasureError as error:
        raise ModelError(str(error)) from None
    return np.array(rows), outputs


def emit(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def main(with_mismatch=False):
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    header = Path(env["SIGNOFF_HEADER"])
    netlist = Path(env["SIGNOFF_NETLIST"])
    vdd = float(env["SIGNOFF_VDD"])
    write_spiceinit(folder)

    # common-mode currents of the array at the nominal wire level
    base = {"grid_step": 0, "full_record": 0, "vsum": vdd / 2, "vsumr": vdd - 0.8, "wire_offset": 0}
    simulate(folder, write_deck(folder, "synapse_levels", BLOCKS / "synapse.sp", header, netlist, base))
    currents = synapse_levels(folder)

    # readout with those currents
    simulate(folder, write_deck(folder, "readout", BLOCKS / "readout.sp", header, netlist, {**currents, "full_record": 1}))
    readout, levels = readout_fit(folder)
    print(f"model: wires at {levels['vsum']:.4f} V, replica at {levels['vsumr']:.4f} V", flush=True)

    # synapses at the readout's wire levels
    grid = {"grid_step": GRID_STEP, "full_record": 1, "vsum": levels["vsum"], "vsumr": levels["vsumr"],
            "wire_offset": WIRE_OFFSET}
    simulate(folder, write_deck(folder, "synapse", BLOCKS / "synapse.sp", header, netlist, grid))
    fits = synapse_fits(folder)
    model = equations.Column(fits, trim_fit(folder), readout, conductance_fits(folder, fits))

    # dot deck on transistors
    simulate(folder, write_deck(folder, "dot", ROOT / "benches" / "dot.sp", header, netlist, {}))
    rows, transistor = transistor_outputs(folder)
    x, w = rows[:, :equations.INPUTS], rows[:, equations.INPUTS:]
    transistor_fullscale = transistor[0] - transistor[1]
    transistor_residuals = equations.residuals_pct(equations.ideal_dots(x, w), transistor, transistor_fullscale)

    # model on the same vectors
    fullscale = model.fullscale()
    model_residuals = equations.residuals_pct(equations.ideal_dots(x, w), model.output(x, w), fullscale)
    for index, (model_value, transistor_value) in enumerate(zip(model_residuals, transistor_residuals)):
        print(f"vector {index:2d}: model {model_value:+.3f}% transistors {transistor_value:+.3f}% of FS", flush=True)

    # full record
    record_x, record_w = equations.random_vectors(RECORD_SEED, RECORD_COUNT)
    full_error = equations.error_pct(model, record_x, record_w)

    # noise by block
    frequency, wire_noise, transimpedance, readout_noise = noise_spectra(folder)
    check_transimpedance(transimpedance, readout.gain)
    noise = equations.output_noise(frequency, wire_noise, transimpedance, readout_noise)
    readout_only = equations.output_noise(frequency, 0 * wire_noise, transimpedance, readout_noise)

    # Rs_eff from x = 0.6 and dVw = 0.2 V at full scale, loop gain from Rt = Rf T / (1 + T)
    gain = abs(float(np.mean([fit[1, 1] for fit in model.synapses])))
    transimpedance = abs(readout.gain)
    if not 0 < transimpedance < levels["rf"]:
        raise ModelError(f"transimpedance {transimpedance:.0f} Ohm against Rf {levels['rf']:.0f} Ohm")
    loop_gain = transimpedance / (levels["rf"] - transimpedance)
    emit({
        "gap_pct": equations.gap_pct(model_residuals, transistor_residuals),
        "full_error_pct": full_error,
        "dot_error_pct": float(np.max(np.abs(model_residuals))),
        "transistor_dot_error_pct": float(np.max(np.abs(transistor_residuals))),
        "fullscale_v": fullscale,
        "transistor_fullscale_v": transistor_fullscale,
        "synapse_gain_ua": 1e6 * gain,
        "rs_eff_kohm": 0.6 * 0.2 / gain / 1e3,
        "transimpedance_kohm": transimpedance / 1e3,
        "rf_kohm": levels["rf"] / 1e3,
        "loop_gain": loop_gain,
        "readout_offset_mv": 1e3 * readout.offset,
        "out_max_v": float(readout.vout.max()),
        "out_min_v": float(readout.vout.min()),
        "chopped_full_error_pct": equations.error_pct(model, record_x, record_w, chopped=True),
        "noise_pct": 100 * noise / fullscale,
        "noise_readout_pct": 100 * readout_only / fullscale,
    })
    if with_mismatch:
        emit(offset_draws(folder, header, netlist, grid, model, x, w, record_x, record_w))


def offset_draws(folder, header, netlist, grid, model, x, w, record_x, record_w):
    """Figures of the model with each synapse's offsets and gain drawn from a short mismatch run."""
    # short mismatch run of the synapses, each sample in its own folder
    # These decks run no .noise, so they take KLU, which is faster on the
    # extracted array.
    for seed in MISMATCH_SEEDS:
        sample = folder / f"mismatch_{seed}"
        sample.mkdir(exist_ok=True)
        write_spiceinit(sample)
        sample_header = sample / "header.spice"
        sample_header.write_text(mismatch_header(header.read_text(), seed))
        deck = write_deck(sample, "synapse", BLOCKS / "synapse.sp", sample_header, netlist,
                          {**grid, "grid_step": 1, "full_record": 0})
        deck.write_text(deck.read_text().replace("\n.control", "\n.option klu\n\n.control", 1))
        simulate(sample, deck)
    offsets = mismatch_offsets(folder)

    # errors over offset draws of that spread
    sigma_w = float(np.std(offsets["weight_offset"]))
    sigma_x = float(np.std(offsets["input_offset"]))
    sigma_g = float(np.std(offsets["gain_error"]))
    draws = np.random.default_rng(DRAW_SEED)
    drawn = []
    drawn_dot = []
    drawn_chopped = []
    for _ in range(DRAWS):
        offset = {"input_offsets": draws.normal(0, sigma_x, equations.INPUTS),
                  "weight_offsets": draws.normal(0, sigma_w, equations.INPUTS)}
        gains = {"gain_errors": draws.normal(0, sigma_g, equations.INPUTS)}
        drawn.append(equations.error_pct(model, record_x, record_w, **offset))
        drawn_dot.append(equations.error_pct(model, x, w, **offset))
        drawn_chopped.append(equations.error_pct(model, record_x, record_w, chopped=True, **offset, **gains))
    return {
        "weight_offset_sigma_pct": 100 * sigma_w,
        "input_offset_sigma_pct": 100 * sigma_x,
        "gain_error_sigma_pct": 100 * sigma_g,
        "full_error_draws_median_pct": float(np.median(drawn)),
        "full_error_draws_p90_pct": float(np.percentile(drawn, 90)),
        "full_error_draws_max_pct": float(np.max(drawn)),
        "dot_error_draws_median_pct": float(np.median(drawn_dot)),
        "dot_error_draws_p90_pct": float(np.percentile(drawn_dot, 90)),
        "chopped_error_draws_median_pct": float(np.median(drawn_chopped)),
        "chopped_error_draws_p90_pct": float(np.percentile(drawn_chopped, 90)),
        "chopped_error_draws_max_pct": float(np.max(drawn_chopped)),
    }


if __name__ == "__main__":
    try:
        main(with_mismatch="--mismatch" in sys.argv[1:])
    except (ModelError, MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
