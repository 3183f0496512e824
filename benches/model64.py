"""The real-number model of daecol64 from the replica bench's waveforms, and its access beside the transistors'."""

import statistics
from pathlib import Path

import macro as m
import model
import search

HIGHEST_CODE = 15

# SAE's delay from START at every code (ps) in the fine_line bench (benches/fine_line.sp) at tt, 27 C, on the
# schematic. Only the shape is used, because the macro's own line at the fixed code and at code 15 sets the scale.
FINE_LINE_PS = [589.87, 628.37, 683.88, 728.41, 798.98, 842.28, 889.98, 934.72, 1020.44, 1071.54, 1126.71, 1170.20,
                1238.58, 1281.99, 1329.67, 1375.49]

# The driver's resolve time constant (ns), the 16-row fit at ss (the same driver). These reads split the bitlines
# by hundreds of millivolts, so the resolve term is a few picoseconds at any corner and we keep one value.
TAU_NS = 0.016


def fixed_reads(cycles):
    """Reads at the bench's code: no trim of their own and not right after a read that has one."""
    return [k for k, cycle in enumerate(cycles) if cycle.op == "read" and cycle.trim is None
            and not (k > 0 and cycles[k - 1].trim is not None)]


def sense_edges(waves, vdd, share, timing, k):
    """RTRIP at half the supply, SAE at its decision level and SAE at half the supply in read k, ns from its edge."""
    edge, stop = timing.rise(k) * 1e-9, timing.sample(k) * 1e-9
    trip = m.crossing(waves["xdut.rtrip"], vdd / 2, edge, stop, rising=True)
    decision = m.crossing(waves["xdut.sae"], share * vdd, edge, stop, rising=True)
    sense = m.crossing(waves["xdut.sae"], vdd / 2, edge, stop, rising=True)
    if None in (trip, decision, sense):
        raise ValueError(f"read {k} shows no replica trip or no sense enable")
    if not trip < decision <= sense:
        raise ValueError(f"SAE rises in read {k} before the replica trips")
    return [(t - edge) * 1e9 for t in (trip, decision, sense)]


def line_table(at_code, at_highest, code=m.FIXED_CODE, nominal=FINE_LINE_PS):
    """The fine line's delay from RTRIP at every code (ns): the macro's own at code and at code 15, with the nominal
    steps scaled between them and carried on below code."""
    span = nominal[HIGHEST_CODE] - nominal[code]
    if not span > 0 or not at_highest > at_code:
        raise ValueError("the line at code 15 is not longer than at the fixed code")
    scale = (at_highest - at_code) / span
    return [at_code + (delay - nominal[code]) * scale for delay in nominal]


def half_cells(waves, vdd, timing, k, word, place, data):
    """The foot samples and leakage of every column's half-cell in read k, and each column's SAE-to-Q delay with
    its split at SAE 50%."""
    edge, stop = timing.rise(k) * 1e-9, timing.sample(k) * 1e-9
    sense = m.crossing(waves["xdut.sae"], vdd / 2, edge, stop, rising=True)
    opening = m.crossing(waves[f"xdut.wl{word}"], search.ACCESS_ON_V, edge, stop, rising=True)
    if opening is None:
        raise ValueError(f"read {k} shows no wordline")
    halves, outputs = [], []
    for j in range(m.BITS):
        stored = m.bit(data, j)
        split = search.data_split(waves, j, stored)
        points = [((t - edge) * 1e9, split(t)) for t in search.frange(edge, sense, search.RAMP_STEP_S)]
        halves.append({"word": place, "stored": stored, "column": j, "points": points, "leak": -split(opening)})
        out = m.crossing(waves[f"q{j}"], vdd / 2, sense, stop, rising=bool(stored))
        if out is None:
            raise ValueError(f"Q{j} did not move after SAE in read {k}")
        outputs.append(((out - sense) * 1e9, split(sense)))
    return halves, outputs


def parameters(waves, vdd, share, tau=TAU_NS):
    """model.Parameters of the 64-word model from the replica bench's reads. The half-cells of words 0 and 63 come
    from the fixed-code reads, which read both in both polarities, and the other words take each column's
    weakest of them."""
    if m.WORDS != 64:
        raise ValueError("the replica bench's model needs macro.configure(64)")
    top = m.WORDS - 1
    probes = ["xdut.rtrip", "xdut.sae", "xdut.wl0", f"xdut.wl{top}", *(f"q{j}" for j in range(m.BITS)),
              *m.bitline_probes()]
    missing = [name for name in probes if name not in waves]
    if missing:
        raise ValueError(f"the waveforms hold no {missing[0]}")
    cycles, memory, q_start = m.replica_cycles()
    timing = m.Timing()
    reads = fixed_reads(cycles)
    highest = [k for k, cycle in enumerate(cycles) if cycle.op == "read" and cycle.trim == HIGHEST_CODE]
    if not reads or not highest:
        raise ValueError("the replica cycles hold no read at the fixed code or none at code 15")

    # trip and line at the two codes
    fixed = [sense_edges(waves, vdd, share, timing, k) for k in reads]
    late = [sense_edges(waves, vdd, share, timing, k) for k in highest]
    t_trip = statistics.mean(edges[0] for edges in fixed)
    after_trip = lambda found, i: statistics.mean(edges[i] - edges[0] for edges in found)
    t_sae = [t_trip + delay for delay in line_table(after_trip(fixed, 2), after_trip(late, 2))]
    t_dec = [t_trip + delay for delay in line_table(after_trip(fixed, 1), after_trip(late, 1))]

    # half-cells of words 0 and 63, each from its first fixed-code read
    halves, outputs, seen = [], [], set()
    expected = m.expected_reads(cycles, memory, q_start)
    for k in reads:
        word = cycles[k].address
        if word not in (0, top):
            continue
        found, delays = half_cells(waves, vdd, timing, k, word, (0, top).index(word), expected[k][0])
        outputs += delays
        for half in found:
            key = (half["word"], half["stored"], half["column"])
            if key not in seen:
                seen.add(key)
                halves.append(half)
    v_leak = statistics.mean(half["leak"] for half in halves)
    feet = search.fit_halves(halves, v_leak)
    r, t_wl, t_r = search.weakest_halves(feet, v_leak, t_dec[m.FIXED_CODE])

    # The drivers' offsets stay at 0: they are a few millivolts against splits of hundreds at the fixed code.
    params = model.Parameters(vdd=vdd, v_leak=v_leak, tau=tau, t_out=model.output_delay(outputs, tau, vdd / 2),
                              t_sae=t_sae, t_dec=t_dec, r=r, t_wl=t_wl, t_r=t_r, cell_r=feet["r"],
                              cell_t_wl=feet["t_wl"], cell_t_r=feet["t_r"], cell_words=(0, top))
    params.check()
    return params


def model_figures(waves, vdd, share, folder, tau=TAU_NS):
    """The 64-word model on the replica bench's own cycles beside the transistors, read by read:
    model_access_ns (worst at the fixed code), model_access_error_pct (worst magnitude of the model's access less
    the transistors', in percent of theirs, over the fixed-code reads), model_code15_error_pct (the same for the
    code-15 read) and model_reads_right (1 when the model reads every word right)."""
    params = parameters(waves, vdd, share, tau)
    cycles, memory, q_start = m.replica_cycles()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params_file = folder / "model64.params"
    params_file.write_text(params.text("daecol_model parameters of daecol64, from the replica bench's waveforms"))
    modelled = model.run_cycles(params_file, folder / "model64", cycles, m.FIXED_CODE, memory, q_start, m.WORDS)

    transistor = search.read_access_times(cycles, m.Timing(), waves, vdd, memory, q_start)
    expected = m.expected_reads(cycles, memory, q_start)
    right = all(q == expected[k][0] for k, (_, q) in modelled.items())

    def worst_error(reads):
        errors = [abs(modelled[k][0] - transistor[k]) / transistor[k] * 100 for k in reads
                  if k in transistor and modelled[k][0] is not None]
        if not errors:
            raise ValueError("no read is timed on both the model and the transistors")
        return max(errors)

    reads = fixed_reads(cycles)
    highest = [k for k, cycle in enumerate(cycles) if cycle.op == "read" and cycle.trim == HIGHEST_CODE]
    figures = {"model_access_error_pct": worst_error(reads), "model_code15_error_pct": worst_error(highest)}
    figures["model_access_ns"] = max(modelled[k][0] for k in reads if modelled[k][0] is not None)
    return figures | {"model_reads_right": int(right)}
