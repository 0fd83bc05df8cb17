"""Figures of the whole-column benches

Run by signoff after each run of a deck, from the project's root, as
`python3 -m lavix.post BENCH`. Reads what the deck wrote in $SIGNOFF_DIR and
prints figures as `name = number`. Exits non-zero when a figure can't be made.
"""

import os
import sys
from pathlib import Path

import numpy as np

from lavix import measure, stimulus
from lavix.measure import MeasureError

NS = 1e-9
AWAKE_MIN_A = 100e-6


def load(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return measure.read_wrdata(Path(folder) / f"{name}.dat")


def differential(table):
    return measure.column(table, "v(outp)") - measure.column(table, "v(outn)")


def ideal_dots(rows):
    """Normalised dot product of each vector, from -1 to +1."""
    inputs = stimulus.INPUTS
    return np.array([np.dot(row[:inputs], row[inputs:]) / inputs for row in rows])


def check_awake(time, supply, start, stop):
    """The bias has started: the column draws its active current over the window."""
    window = (time >= start) & (time <= stop)
    if not window.any():
        raise MeasureError("no samples in the supply window")
    mean = supply[window].mean()
    if mean < AWAKE_MIN_A:
        raise MeasureError(f"supply current {mean * 1e6:.1f} uA: the bias has not started")
    return mean


def emit(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def dot_points(table, rows):
    """Columns of the dot bench's DC sweep at each vector, once the bias has started.

    The sweep holds vector i of the table's dot set at idx = first + i, and
    moves between vectors in eighth steps that are not read.
    """
    sweep = measure.column(table, "v-sweep")
    first, _ = stimulus.table_sets(rows)["dot"]
    picks = []
    for index in range(len(rows)):
        hits = np.nonzero(np.abs(sweep - (first + index)) < 1e-6)[0]
        if hits.size != 1:
            raise MeasureError(f"vector {index}: {hits.size} points at idx = {first + index}")
        picks.append(hits[0])
    points = {name: values[picks] for name, values in table.items()}

    # check that the bias has started at every vector
    vbn = measure.column(points, "v(xcolumn.vbn)")
    if vbn.min() < 0.1:
        raise MeasureError(f"vbn {vbn.min():.3f} V in an operating point: the bias has not started")
    supply = measure.column(points, "idd")
    if supply.min() < AWAKE_MIN_A:
        raise MeasureError(f"supply current {supply.min() * 1e6:.1f} uA: the bias has not started")
    return points


def dot_outputs(table, rows):
    """Differential output at each vector of the dot bench."""
    return differential(dot_points(table, rows))


def dot():
    rows = stimulus.read_csv(stimulus.CASES / "dot_vectors.csv")
    points = dot_points(load("dot"), rows)
    outputs = differential(points)
    fullscale, error = fit_error(rows, outputs)
    gain, offset, _ = measure.fit_gain_offset(ideal_dots(rows), outputs)
    outp = measure.column(points, "v(outp)")
    outn = measure.column(points, "v(outn)")
    summing = [measure.column(points, f"v(xcolumn.{node})") for node in ("sump", "sumn")]
    emit({"fullscale_v": fullscale, "error_pct": error, "gain_v": gain, "offset_mv": offset * 1e3,
          "out_max_v": max(outp.max(), outn.max()), "out_min_v": min(outp.min(), outn.min()),
          "sum_max_v": max(node.max() for node in summing), "sum_min_v": min(node.min() for node in summing)})


def dc_table(name):
    """The table of a DC sweep written as NAME.dat, one row a dot vector, with the vectors."""
    table = load(name)
    vbn = measure.column(table, "vbn")
    if vbn.min() < 0.1:
        raise MeasureError(f"{name}: vbn {vbn.min():.3f} V in an operating point: the bias has not started")
    rows = stimulus.read_csv(stimulus.CASES / "dot_vectors.csv")
    index = measure.column(table, "vector")
    if not np.array_equal(index, np.arange(len(rows))):
        raise MeasureError(f"{name}: operating points {index.tolist()} do not match the {len(rows)} vectors")
    return table, rows


def fit_error(rows, outputs):
    """Full scale and dot-product error of one output for each vector."""
    fullscale = outputs[0] - outputs[1]
    return fullscale, measure.dot_error_pct(ideal_dots(rows), outputs, fullscale)


def dc_dot_error(name):
    """Full scale and dot-product error of a DC sweep written as NAME.dat."""
    table, rows = dc_table(name)
    return fit_error(rows, measure.column(table, "vout"))


SWAP_MIN_V = {"x": 0.01, "w": 0.05}


def swap_faults(table):
    """Pairs whose input or weight at the array does not follow the swap at the all-maximum vector.

    Every signal synapse's input and weight must change sign from the straight
    read to the swapped one, and the bias synapse's input must keep its sign.
    The bias synapse's weight is at zero trim here, so it is not judged. A
    difference smaller than SWAP_MIN_V counts as a fault.
    """
    synapses = measure.column(table, "synapse").astype(int)
    if sorted(synapses.tolist()) != list(range(stimulus.INPUTS + 1)):
        raise MeasureError(f"swap check: synapses {synapses.tolist()}, not 0 to {stimulus.INPUTS}")
    faults = []
    for index, k in enumerate(synapses):
        for kind in ("x", "w"):
            if k == 0 and kind == "w":
                continue
            straight = measure.column(table, f"{kind}_straight")[index]
            swapped = measure.column(table, f"{kind}_swapped")[index]
            flips = straight * swapped < 0
            large = min(abs(straight), abs(swapped)) >= SWAP_MIN_V[kind]
            if not large or flips != (k != 0):
                faults.append(f"{kind}{k}")
    return faults


def dotdc():
    """Both reads of each vector, each alone and their mean (the chopped read)."""
    table, rows = dc_table("dotdc")
    straight = measure.column(table, "vout")
    swapped = measure.column(table, "vswap")
    fullscale, error = fit_error(rows, straight)
    swapped_fullscale, swapped_error = fit_error(rows, swapped)
    chopped_fullscale, chopped_error = fit_error(rows, 0.5 * (straight + swapped))
    faults = swap_faults(load("dotdc_swap"))
    if faults:
        print(f"pairs that do not follow the swap: {' '.join(faults)}", flush=True)
    emit({"fullscale_v": fullscale, "error_pct": error, "swapped_fullscale_v": swapped_fullscale,
          "swapped_error_pct": swapped_error, "chopped_fullscale_v": chopped_fullscale,
          "chopped_error_pct": chopped_error, "swap_faults": len(faults)})


def dotcal():
    """The calibrated error at the corner, then with the same codes at 0 and 85 C."""
    fullscale, error = dc_dot_error("dotcal")
    ends = {end: dc_dot_error(f"dotcal_{end}")[1] for end in ("cold", "hot")}
    emit({"fullscale_v": fullscale, "error_pct": error, "error_cold_pct": ends["cold"],
          "error_hot_pct": ends["hot"], "error_ends_pct": measure.worst(ends)[1]})


def settle():
    table = load("settle")
    time = measure.column(table, "time")
    vout = differential(table)
    _, starts = stimulus.settle_stimulus()
    step = stimulus.SETTLE_STEP
    end = {name: measure.sample(time, vout, (start + step - 2) * NS)[0] for name, start in starts.items()}
    check_awake(time, measure.column(table, "idd"), (starts["null"] - 100) * NS, starts["null"] * NS)
    fullscale = end["all"] - end["null"]
    band = 0.005 * fullscale
    times = {}
    for name in ["one", "all", "swing", "back"]:
        start = starts[name] * NS
        keep = time <= (starts[name] + step - 1) * NS
        times[name] = measure.settle_time(time[keep], vout[keep], start, end[name], band) / NS
    worst_name, worst_value = measure.worst(times)
    emit({"fullscale_v": fullscale, **{f"t_{name}_ns": value for name, value in times.items()},
          "t_settle_ns": worst_value})
    print(f"slowest step: {worst_name}", flush=True)


def release_times(time, pd, edges, level):
    """The falling crossing of pd after each release edge."""
    return [measure.first_crossing(time, pd, level, rising=False, after=(edge - 5) * NS) for edge in edges]


def wire_offset(table):
    """Mean of the summing wires less vcm."""
    wires = (measure.column(table, "v(xcolumn.sump)") + measure.column(table, "v(xcolumn.sumn)")) / 2
    return wires - measure.column(table, "v(xcolumn.vcm)")


def hold_ends(time, vout, edge):
    """Output at the end of the vector's hold and at the end of the null input after it."""
    hold = stimulus.WAKE_HOLD
    final = measure.sample(time, vout, (edge + hold - 2) * NS)[0]
    null = measure.sample(time, vout, (edge + hold + stimulus.WAKE_NULL_HOLD - 2) * NS)[0]
    return final, null


def wakeup():
    """Both wake-ups' first reads, and the second read of the one in the chopped mode."""
    table = load("wakeup")
    time = measure.column(table, "time")
    vout = differential(table)
    pd = measure.column(table, "v(pd)")
    ready = measure.column(table, "v(readyr)")
    swap = measure.column(table, "v(swap)")
    _, edges = stimulus.wakeup_stimulus()
    level = 0.5 * pd.max()
    hold = stimulus.WAKE_HOLD
    offset = wire_offset(table)
    wake_ns = {}
    margin_ns = {}
    offset_mv = {}
    second = {}
    for index, (edge, release) in enumerate(zip(edges, release_times(time, pd, edges, level))):
        case = "trim_high_out_low" if index == 0 else "trim_low_out_high"
        end = (edge + hold - 1) * NS
        window = (time >= release) & (time <= end)
        swapped = swap[window].max() > level
        if swapped != (index == 1):
            raise MeasureError(f"{case}: swap {'rose' if swapped else 'never rose'} in the "
                               f"{'chopped' if index == 1 else 'single'} mode")
        final, null = hold_ends(time, vout, edge)
        fullscale = final - null
        ready_rise = measure.first_crossing(time, ready, 0.5 * ready.max(), rising=True, after=release)

        # first read up to the swap, if any
        # The first read is judged against the settled second read, because
        # with no mismatch both reads of one vector give the same output, and a
        # first read still creeping at the swap would pass against its own end.
        first_end = end
        if swapped:
            swap_rise = measure.first_crossing(time, swap, level, rising=True, after=release)
            if ready_rise >= swap_rise:
                raise MeasureError(f"{case}: the first ready did not rise before the swap")
            first_end = swap_rise - 1 * NS
        keep = time <= first_end
        settled = measure.settle_time(time[keep], vout[keep], release, final, 0.01 * fullscale)
        wake_ns[case] = settled / NS
        margin_ns[case] = (ready_rise - release - settled) / NS
        offset_mv[case] = 1e3 * measure.sample(time, offset, (edge + hold - 2) * NS)[0]
        print(f"{case}: full scale {fullscale:.4f} V, ready after {(ready_rise - release) / NS:.1f} ns", flush=True)

        # second read from the swap to the end of the hold, to 0.5%
        if swapped:
            second_ready = measure.first_crossing(time, ready, 0.5 * ready.max(), rising=True, after=swap_rise)
            keep = time <= end
            second_settled = measure.settle_time(time[keep], vout[keep], swap_rise, final, 0.005 * fullscale)
            second = {"t_second_read_ns": second_settled / NS,
                      "ready_second_margin_ns": (second_ready - swap_rise - second_settled) / NS,
                      "second_ready_after_swap_ns": (second_ready - swap_rise) / NS,
                      "second_ready_after_release_ns": (second_ready - release) / NS,
                      "swap_step_pct": 100 * (final - measure.sample(time, vout, swap_rise - 2 * NS)[0]) / fullscale}
            print(f"{case}: swap {(swap_rise - release) / NS:.1f} ns after release, second read settled "
                  f"{second_settled / NS:.1f} ns after it", flush=True)
    emit({**{f"t_wake_{case}_ns": value for case, value in wake_ns.items()},
          "t_wake_ns": measure.worst(wake_ns)[1],
          "ready_margin_ns": measure.worst(margin_ns, largest=False)[1],
          **{f"sum_offset_{case}_mv": value for case, value in offset_mv.items()},
          "sum_offset_mv": max(offset_mv.values(), key=abs),
          **second})


def wakeup_mismatch():
    """A single read after a long power-down, judged against the run's own final value.

    The margin is taken to 1% of full scale, and to 1% of the final value as
    well, which is the wider band where the final value exceeds full scale.
    """
    table = load("wakeup_mismatch")
    time = measure.column(table, "time")
    vout = differential(table)
    pd = measure.column(table, "v(pd)")
    ready = measure.column(table, "v(readyr)")
    _, edges = stimulus.wakeup_mismatch_stimulus()
    edge = edges[0]
    release = release_times(time, pd, edges, 0.5 * pd.max())[0]
    final, null = hold_ends(time, vout, edge)

    # the vector's product is negative full scale
    fullscale = null - final
    keep = time <= (edge + stimulus.WAKE_HOLD - 1) * NS
    settled = measure.settle_time(time[keep], vout[keep], release, final, 0.01 * fullscale)
    settled_final = measure.settle_time(time[keep], vout[keep], release, final, 0.01 * abs(final))
    ready_after = measure.first_crossing(time, ready, 0.5 * ready.max(), rising=True, after=release) - release
    offset = measure.sample(time, wire_offset(table), (edge + stimulus.WAKE_HOLD - 2) * NS)[0]
    print(f"full scale {fullscale:.4f} V, final {final / fullscale:.4f} of it, "
          f"ready after {ready_after / NS:.1f} ns", flush=True)
    emit({"fullscale_v": fullscale, "final_fs": final / fullscale,
          "t_wake_ns": settled / NS, "ready_margin_ns": (ready_after - settled) / NS,
          "t_wake_final_ns": settled_final / NS, "ready_margin_final_ns": (ready_after - settled_final) / NS,
          "sum_offset_mv": 1e3 * offset})


def burst():
    table = load("burst")
    time = measure.column(table, "time")
    vout = differential(table)
    ready = measure.column(table, "v(readyr)")
    rows = stimulus.read_csv(stimulus.CASES / "burst_vectors.csv")
    _, edges = stimulus.burst_stimulus(rows)
    level = 0.5 * ready.max()
    reads = [measure.first_crossing(time, ready, level, rising=True, after=edge * NS) for edge in edges]
    if len(reads) != len(rows):
        raise MeasureError("a burst raised no ready")

    # check that each burst raised its own ready before the next release
    for index, (read, following) in enumerate(zip(reads, edges[1:])):
        if read >= following * NS:
            raise MeasureError(f"burst {index} raised no ready before the next release")
    outputs = measure.sample(time, vout, np.array(reads))
    fullscale, error = fit_error(rows, outputs)
    emit({"fullscale_v": fullscale, "error_pct": error})


def synapse_offsets(table):
    """Gain, weight offset and input offset of each synapse from its 3 x 3 grid of x and w.

    Each synapse is read as g (x + dx)(w + dw) + c. The offsets are in units of
    a full input and a full weight.
    """
    synapses = measure.column(table, "synapse")
    x = measure.column(table, "x")
    w = measure.column(table, "w")
    vout = measure.column(table, "vout")
    results = {}
    for k in np.unique(synapses).astype(int):
        def at(xk, wk):
            hits = np.nonzero((synapses == k) & (x == xk) & (w == wk))[0]
            if hits.size != 1:
                raise MeasureError(f"synapse {k}: {hits.size} points at x = {xk}, w = {wk}")
            return vout[hits[0]]
        gain = (at(1, 1) - at(1, -1) - at(-1, 1) + at(-1, -1)) / 4
        if not abs(gain) > 0:
            raise MeasureError(f"synapse {k} has no gain")
        results[k] = {"gain_v": gain,
                      "weight_offset": (at(1, 0) - at(-1, 0)) / (2 * gain),
                      "input_offset": (at(0, 1) - at(0, -1)) / (2 * gain)}
    if not results:
        raise MeasureError("no synapse points")
    return results


def offsets():
    table = load("offsets")
    vbn = measure.column(table, "vbn")
    if vbn.min() < 0.1:
        raise MeasureError(f"vbn {vbn.min():.3f} V in an operating point: the bias has not started")
    results = synapse_offsets(table)
    figures = {}
    for k, result in results.items():
        figures[f"weight_offset_{k}_pct"] = 100 * result["weight_offset"]
        figures[f"input_offset_{k}_pct"] = 100 * result["input_offset"]
    for kind in ("weight_offset", "input_offset"):
        values = np.array([result[kind] for result in results.values()])
        figures[f"{kind}_rms_pct"] = 100 * np.sqrt(np.mean(values ** 2))
        figures[f"{kind}_max_pct"] = 100 * np.max(np.abs(values))
    emit(figures)


BENCHES = {"dot": dot, "settle": settle, "wakeup": wakeup, "wakeup_mismatch": wakeup_mismatch, "burst": burst,
           "offsets": offsets, "dotdc": dotdc, "dotcal": dotcal}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m lavix.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]]()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
