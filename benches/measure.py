#!/usr/bin/env python3
# ============================================================================
# measure.py  efficiency, dead time and pulse figures from bench waveforms
# ============================================================================
"""Figures of the loop and start benches, read from the binary raw file that
each deck writes into its run folder. Prints "name = value" lines."""

import argparse
import os
import sys

import numpy as np

GATE_ON_V = 0.5          # a switch counts as on above this gate drive
HANDOVER_TOL_S = 2e-9    # PON and NON edges this close form one hand-over
EDGE_SEARCH_S = 200e-9   # a gate must answer its command within this time
IDLE_GAP_S = 100e-9      # both switches off this long is an idle gap
SET_GAP_S = 62.5e-9      # SET low for less than two clock cycles is chatter
STORED_LIMIT = 0.005     # stored-energy change, share of the load energy


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Raw file
# ----------------------------------------------------------------------------
def read_raw(path):
    """Vectors of a real, binary ngspice raw file, by lower-case name."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", "replace").splitlines()

    count = points = None
    names = []
    in_vars = False
    for line in header:
        if line.startswith("No. Variables:"):
            count = number(line, path)
        elif line.startswith("No. Points:"):
            points = number(line, path)
        elif line.startswith("Flags:") and "complex" in line:
            raise MeasureError(f"{path}: complex data")
        elif line.startswith("Variables:"):
            in_vars = True
        elif in_vars and line.strip():
            fields = line.split()
            if len(fields) < 3 or not fields[0].isdigit():
                raise MeasureError(f"{path}: unparsed variable line '{line}'")
            names.append(plain_name(fields[1]))
    if count is None or points is None or len(names) != count or count < 2:
        raise MeasureError(f"{path}: incomplete header")

    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a vector name appears twice")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise MeasureError(f"{path}: {len(body)} data bytes for {count} x {points} values")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: values that are not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def plain_name(name):
    """ngspice writes node voltages as v(x) and branch currents as i(x)."""
    name = name.lower()
    if len(name) > 3 and name[0] in "vi" and name[1] == "(" and name[-1] == ")":
        return name[2:-1]
    return name


def number(line, path):
    try:
        return int(line.split(":")[1])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line '{line}'") from error


def need(vectors, *names):
    missing = [name for name in names if name not in vectors]
    if missing:
        raise MeasureError("missing vectors: " + ", ".join(missing))
    return [vectors[name] for name in names]


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------
def crossings(t, x, level, rising):
    """Times where x crosses level in one direction, by linear interpolation."""
    above = x > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    x0, x1 = x[index], x[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - x0) * (t1 - t0) / (x1 - x0)


def logic_edges(t, x, rising):
    return crossings(t, x, 0.5 * np.max(x), rising)


def first_after(times, start, span=EDGE_SEARCH_S):
    later = times[(times >= start) & (times <= start + span)]
    return later[0] if len(later) else None


def handovers(t, pon, non):
    """Command times of both hand-overs: (pn, np).

    A pn hand-over is PON falling with NON rising at the same instant (the
    peak detector's), an np hand-over NON falling with PON rising (a direct
    zero-current hand-over). A turn-off with no partner is an idle gap.
    """
    pon_up, pon_down = logic_edges(t, pon, True), logic_edges(t, pon, False)
    non_up, non_down = logic_edges(t, non, True), logic_edges(t, non, False)

    def paired(falling, rising_):
        return [edge for edge in falling
                if len(rising_) and np.min(np.abs(rising_ - edge)) <= HANDOVER_TOL_S]

    return paired(pon_down, non_up), paired(non_down, pon_up)


def handover_edges(t, gate_p, gate_n, pon, non):
    """Each hand-over's gate edges: {"pn": [...], "np": [...]} of tuples
    (command, outgoing off, incoming on, end), where end is the incoming
    switch's next turn-off or the end of the run.

    gate_p is the PMOS gate drive (VIN - PG), gate_n the NMOS one (NG - PGND).
    A command too close to the end of the run has no answer yet and is left
    out; a gate that does not answer its command fails.
    """
    pn_commands, np_commands = handovers(t, pon, non)
    p_off = crossings(t, gate_p, GATE_ON_V, False)
    p_on = crossings(t, gate_p, GATE_ON_V, True)
    n_off = crossings(t, gate_n, GATE_ON_V, False)
    n_on = crossings(t, gate_n, GATE_ON_V, True)

    def edges(commands, off_edges, on_edges, in_off_edges, label):
        result = []
        for command in commands:
            if command > t[-1] - EDGE_SEARCH_S:
                continue
            start = command - HANDOVER_TOL_S
            off, on = first_after(off_edges, start), first_after(on_edges, start)
            if off is None or on is None:
                raise MeasureError(f"{label} hand-over at {command * 1e9:.1f} ns: a gate did not switch")
            end = first_after(in_off_edges, on, span=t[-1] - on)
            result.append((command, off, on, t[-1] if end is None else end))
        return result

    return {"pn": edges(pn_commands, p_off, n_on, n_off, "pn"),
            "np": edges(np_commands, n_off, p_on, p_off, "np")}


def offgate_drives(t, gate_p, gate_n, pon, non):
    """Largest drive of the outgoing gate while the incoming switch is on, at
    each hand-over, in volts: (pn list, np list). LX swings across the off
    switch's gate-drain capacitance then. A gate that goes back above the on
    level after its turn-off fails."""
    gates = {"pn": gate_p, "np": gate_n}
    result = {}
    for kind, edges in handover_edges(t, gate_p, gate_n, pon, non).items():
        gate = gates[kind]
        rises = crossings(t, gate, GATE_ON_V, True)
        values = []
        for command, off, on, end in edges:
            if np.any((rises > off) & (rises <= end)):
                raise MeasureError(f"{kind} hand-over at {command * 1e9:.1f} ns: the outgoing gate "
                                   f"went back above {GATE_ON_V} V while the other switch was on")
            window = (t >= max(on, off)) & (t <= end)
            values.append(float(gate[window].max()) if np.any(window) else GATE_ON_V)
        result[kind] = values
    return result["pn"], result["np"]


def deadtimes(t, gate_p, gate_n, pon, non):
    """Dead time of each hand-over edge, in seconds: (pn list, np list).

    Dead time runs from the outgoing gate drive falling below 0.5 V to the
    incoming one rising above it; an overlap gives a negative figure. A dead
    time stands only if the outgoing gate stays below the on level until the
    incoming switch turns off again (offgate_drives).
    """
    offgate_drives(t, gate_p, gate_n, pon, non)
    edges = handover_edges(t, gate_p, gate_n, pon, non)
    return ([on - off for _, off, on, _ in edges["pn"]],
            [on - off for _, off, on, _ in edges["np"]])


def requests(t, setv, t0, t1):
    """Rising edges of SET in the window; a re-rise after SET was low for
    less than two clock cycles is chatter, which the synchroniser merges."""
    ups, downs = logic_edges(t, setv, True), logic_edges(t, setv, False)
    result = []
    for up in ups:
        before = downs[downs < up]
        if result and len(before) and up - before.max() < SET_GAP_S:
            continue
        result.append(up)
    result = np.array(result)
    return result[(result >= t0) & (result < t1)]


def pulse_starts(t, gate_p):
    """A pulse starts when the PMOS gate drive rises through 0.5 V."""
    return crossings(t, gate_p, GATE_ON_V, True)


def idle_pulse_starts(t, gate_p, gate_n, after):
    """Pulse starts preceded by an idle gap (both switches off) of IDLE_GAP_S."""
    starts = pulse_starts(t, gate_p)
    last_off = np.concatenate([crossings(t, gate_p, GATE_ON_V, False),
                               crossings(t, gate_n, GATE_ON_V, False)])
    result = []
    for start in starts[starts > after]:
        before = last_off[last_off < start]
        if not len(before):
            continue
        gap_begin = before.max()
        on_in_gap = np.any((gate_n[(t > gap_begin) & (t < start)] > GATE_ON_V))
        if start - gap_begin >= IDLE_GAP_S and not on_in_gap:
            result.append(start)
    return np.array(result)


# ----------------------------------------------------------------------------
# Energy
# ----------------------------------------------------------------------------
def integral(t, y, t0, t1):
    """Trapezoidal integral of y from t0 to t1, interpolating the ends."""
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"window {t0:.3e}..{t1:.3e} s outside the data")
    inside = (t > t0) & (t < t1)
    times = np.concatenate([[t0], t[inside], [t1]])
    values = np.concatenate([[np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]])
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))


def efficiency(t, p_in, p_out, t0, t1):
    """Output energy over input energy in the window, as a ratio."""
    e_in = integral(t, p_in, t0, t1)
    if e_in <= 0:
        raise MeasureError("no input energy in the window")
    return integral(t, p_out, t0, t1) / e_in


def stored_change(t, v_cap, i_ind, cap, ind, t0, t1):
    """Change of the energy held in the output capacitor and the inductor."""
    def held(when):
        return (0.5 * cap * np.interp(when, t, v_cap) ** 2
                + 0.5 * ind * np.interp(when, t, i_ind) ** 2)
    return float(held(t1) - held(t0))


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
def loop_figures(vectors, pulses, cap, ind, load):
    t, vout, vcap, il, gp, gn, vin, iin, vdd, idd, setv, hold = need(
        vectors, "time", "vout", "vcap", "il", "gate_p", "gate_n",
        "pin_in_v", "pin_in_i", "pin_dd_v", "pin_dd_i", "set_cmp", "hold")

    # the bench lets VOUT go when its hold control falls
    releases = crossings(t, hold, 0.5, False)
    if not len(releases):
        raise MeasureError("the output hold is never released")
    release = releases[0]

    starts = idle_pulse_starts(t, gp, gn, release)
    if not len(starts):
        raise MeasureError("no pulse after an idle gap")
    all_starts = pulse_starts(t, gp)
    following = all_starts[all_starts >= starts[0]]
    if len(following) < pulses + 1:
        raise MeasureError(f"{len(following) - 1} whole pulses after the first idle gap, {pulses} needed")
    t0, t1 = following[0], following[pulses]

    p_in = vin * iin + vdd * idd
    p_out = vout ** 2 / load
    e_load = integral(t, p_out, t0, t1)
    stored = stored_change(t, vcap, il, cap, ind, t0, t1)
    eta = efficiency(t, p_in, p_out, t0, t1)
    window = (t >= t0) & (t <= t1)
    set_count = len(requests(t, setv, t0, t1))

    figures = [
        ("window_start_us", t0 * 1e6),
        ("window_us", (t1 - t0) * 1e6),
        ("vout_mean_v", integral(t, vout, t0, t1) / (t1 - t0)),
        ("ripple_mv", (vout[window].max() - vout[window].min()) * 1e3),
        ("eload_uj", e_load * 1e6),
        ("estored_uj", stored * 1e6),
        ("estored_pct", 100 * stored / e_load),
        ("pulses_per_set", pulses / set_count if set_count else float(pulses)),
    ]
    if abs(stored) > STORED_LIMIT * e_load:
        refused = (f"efficiency {100 * eta:.2f}% refused: stored energy moved "
                   f"{100 * stored / e_load:.2f}% of the load energy")
        return figures, [refused]
    figures.insert(3, ("efficiency_pct", 100 * eta))
    return figures, []


def pulse_peaks(t, gp, il, after):
    """(start, PMOS turn-off, peak current) of each pulse after a time.

    The peak is the inductor current's maximum from the pulse's start to
    just after its PMOS turn-off; a pulse cut by the end of the run has no
    turn-off yet and is left out.
    """
    starts = pulse_starts(t, gp)
    starts = starts[starts > after]
    turn_offs = crossings(t, gp, GATE_ON_V, False)
    result = []
    for begin in starts:
        off = first_after(turn_offs, begin, span=t[-1] - begin)
        if off is None or off > t[-1] - EDGE_SEARCH_S:
            continue
        span = (t >= begin) & (t <= off + EDGE_SEARCH_S)
        result.append((begin, off, il[span].max()))
    return result


def start_figures(vectors, pulses, np_edges):
    t, en, gp, gn, pon, non, il = need(
        vectors, "time", "en", "gate_p", "gate_n", "pon", "non", "il")

    en_up = logic_edges(t, en, True)
    if not len(en_up):
        raise MeasureError("EN never rose")
    starts = pulse_starts(t, gp)
    starts = starts[starts > en_up[0]]
    if len(starts) < pulses:
        raise MeasureError(f"{len(starts)} pulses, {pulses} needed")

    figures = [("t_wake_us", (starts[0] - en_up[0]) * 1e6)]
    peaks = pulse_peaks(t, gp, il, en_up[0])
    if len(peaks) < pulses:
        raise MeasureError(f"{len(peaks)} whole pulses, {pulses} needed")
    figures += [("ipk_ma", peak * 1e3) for _, _, peak in peaks]

    dead_pn, dead_np = deadtimes(t, gp, gn, pon, non)
    if len(dead_np) < np_edges:
        raise MeasureError(f"{len(dead_np)} direct np hand-overs, {np_edges} needed")
    figures += [("deadtime_pn_ns", value * 1e9) for value in dead_pn]
    figures += [("deadtime_np_ns", value * 1e9) for value in dead_np]
    off_pn, off_np = offgate_drives(t, gp, gn, pon, non)
    figures += [("off_gate_v", value) for value in off_pn + off_np]
    return figures


def lowvout_figures(vectors, pulses):
    """Peak current and on-time of every whole pulse after EN rises."""
    t, en, gp, il = need(vectors, "time", "en", "gate_p", "il")
    en_up = logic_edges(t, en, True)
    if not len(en_up):
        raise MeasureError("EN never rose")
    peaks = pulse_peaks(t, gp, il, en_up[0])
    if len(peaks) < pulses:
        raise MeasureError(f"{len(peaks)} whole pulses, {pulses} needed")
    figures = [("ipk_ma", peak * 1e3) for _, _, peak in peaks]
    figures += [("ton_ns", (off - begin) * 1e9) for begin, off, _ in peaks]
    return figures


def print_figures(figures):
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["loop", "start", "lowvout"])
    parser.add_argument("--raw", help="raw file (default: BENCH.raw in $SIGNOFF_DIR)")
    parser.add_argument("--pulses", type=int, default=20)
    parser.add_argument("--np-edges", type=int, default=3)
    parser.add_argument("--cap-uf", type=float, default=10.0)
    parser.add_argument("--ind-uh", type=float, default=2.2)
    parser.add_argument("--load-ohm", type=float, default=39.0)
    args = parser.parse_args(argv)

    raw = args.raw or os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.bench + ".raw")
    try:
        vectors = read_raw(raw)
        if args.bench == "loop":
            figures, refused = loop_figures(vectors, args.pulses,
                                            args.cap_uf * 1e-6, args.ind_uh * 1e-6, args.load_ohm)
        elif args.bench == "start":
            figures, refused = start_figures(vectors, args.pulses, args.np_edges), []
        else:
            figures, refused = lowvout_figures(vectors, args.pulses), []
    except MeasureError as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    # a refused figure is left out, so its rows read as not measured
    for reason in refused:
        print(f"measure {args.bench}: {reason}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
