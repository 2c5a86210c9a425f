"""Waveforms of an ideal first-order incremental loop, written the way the conversion deck writes them."""

import numpy as np

from alstherm import conversion_post, reading

PERIOD = 20e-6
VDD = 1.8
VCM = 0.8
# phase edges after the rising clock edge, and after the falling one, in seconds
P2E_FALL, P2_FALL, STROBE_RISE, P1E_RISE = 0.6e-6, 0.8e-6, 0.9e-6, 1.2e-6
P1E_FALL, P2E_RISE, P2_RISE = 10.0e-6, 10.15e-6, 10.3e-6
EDGE = 2e-9


class Signal:
    """A piecewise-constant signal with short linear edges."""

    def __init__(self, start):
        self.points = [(0.0, start)]

    def step(self, moment, value):
        last = self.points[-1][1]
        if value != last:
            self.points += [(moment, last), (moment + EDGE, value)]

    def sample(self, times):
        moments, values = zip(*self.points)
        return np.interp(times, moments, values)


def simulate(e1=0.5986, e5=0.640, cycles=96, lead=2, vint_reset=0.8, sel_delay=10e-9, dv_delay=20e-9,
             late_sel=None, idd=5e-6, residue_error=0.0, e1_kick=0.0, order="shuffled", stuck_from=None,
             extra_sel=None, count_error=0, idle=None, e1_tail=None, early_strobe=None):
    """Return (names, table, count).

    late_sel = (counted cycle, delay after the start of phi1) moves one sel change late. stuck_from = c keeps the
    pointer where it is from counted cycle c on, and extra_sel = (c, unit) raises a second sel line in cycle c.
    count_error is added to the count that the controller shows. idle = {"e5": volts, "vint": volts} holds those
    nodes before the start edge. e1_tail = {c: microvolts} lets e1 still move by that much in the last microsecond
    before cycle c's sampling edge. early_strobe = (c, seconds after the edge) moves cycle c's strobe.
    """
    digital = ["clk", "run", "dv", "strobe", "p1e", "p2e", "p2dv", "p2be", *[f"sel{k}" for k in range(6)],
               *[f"count{k}" for k in range(12)]]
    signals = {name: Signal(0.0) for name in digital}
    kicks = []
    for name in ("p2e", "p2dv"):
        signals[name] = Signal(VDD)
    vint = Signal(vint_reset)
    level = vint_reset
    dv, count, unit = True, 0, 0
    shuffled = conversion_post.shuffled_units(cycles)
    start_edge = lead
    total = start_edge + cycles + 3
    for index in range(total):
        rise = index * PERIOD
        fall = rise + PERIOD / 2
        signals["clk"].step(rise, VDD)
        signals["clk"].step(fall, 0.0)
        running = start_edge <= index <= start_edge + cycles
        counted = index - start_edge - 1
        # the controller counts the transfer that has just ended
        if 1 <= counted <= cycles and not dv:
            count += 1
        if index == start_edge:
            signals["run"].step(rise + 5e-9, VDD)
        if index == start_edge + cycles + 1:
            signals["run"].step(rise + 5e-9, 0.0)
            for k in range(12):
                signals[f"count{k}"].step(rise + 5e-9, VDD * (((count + count_error) >> k) & 1))
        if not running:
            continue
        strobe_rise = STROBE_RISE if early_strobe is None or early_strobe[0] != counted else early_strobe[1]
        signals["strobe"].step(rise + strobe_rise, VDD)
        signals["strobe"].step(fall + 0.05e-6, 0.0)
        # decision from vint at this edge, latched into dv during phi1
        decision = level > VCM
        for name in ("p2e",):
            signals[name].step(rise + P2E_FALL, 0.0)
        transfer_name = "p2dv" if dv else "p2be"
        signals[transfer_name].step(rise + P2_FALL, 0.0)
        signals["p1e"].step(rise + P1E_RISE, VDD)
        if counted <= 0:
            unit = 0
        elif stuck_from is not None and counted >= stuck_from:
            pass
        elif order == "dem":
            unit = (unit + dv) % 6
        elif order == "barrel":
            unit = (counted + counted // 6) % 6
        else:
            unit = shuffled[counted]
        delay = sel_delay if late_sel is None or late_sel[0] != counted else late_sel[1]
        for k in range(6):
            extra = extra_sel is not None and extra_sel == (counted, k)
            signals[f"sel{k}"].step(rise + P1E_RISE + delay, VDD * (k == unit or extra))
        dv = decision
        signals["dv"].step(rise + P1E_RISE + dv_delay, VDD * dv)
        signals["p1e"].step(fall, 0.0)
        kicks.append(fall)
        signals["p2e"].step(fall + P2E_RISE - PERIOD / 2, VDD)
        signals["p2dv" if dv else "p2be"].step(fall + P2_RISE - PERIOD / 2, VDD)
        if counted >= 0:
            if dv:
                level -= reading.ALPHA_CAP * (e5 - e1) / reading.CINT_OVER_CU
            else:
                level += e5 / reading.CINT_OVER_CU
        else:
            level = vint_reset
        vint.step(fall + P2_RISE - PERIOD / 2, level)
    vint.step((start_edge + cycles + 1) * PERIOD + 1e-6, level + residue_error)

    times = np.union1d(np.linspace(0, total * PERIOD, 20 * total),
                       [moment for signal in [*signals.values(), vint] for moment, _ in signal.points])
    times = np.union1d(times, [moment + offset for moment in kicks for offset in (-1.02e-6, -20e-9, -1e-9, 100e-9)])
    # the sel latches closing at the end of phi1 kick e1 for 100 ns
    kicked = np.zeros_like(times)
    for moment in kicks:
        kicked[(times >= moment) & (times < moment + 100e-9)] = e1_kick
    # e1 still moving before chosen sampling edges, a straight ramp over the microsecond before them
    for cycle, microvolts in (e1_tail or {}).items():
        sampling = (start_edge + 1 + cycle) * PERIOD + PERIOD / 2 - 20e-9
        ramp = (times > sampling - 1e-6) & (times < sampling + 20e-9)
        kicked[ramp] += microvolts * 1e-6 * (np.minimum(times[ramp], sampling) - sampling + 1e-6) / 1e-6
    columns = {name: signal.sample(times) for name, signal in signals.items()}
    columns |= {"vint": vint.sample(times), "e1": e1 + kicked, "e5": np.full_like(times, e5),
                "idd": np.full_like(times, -idd)}
    before_start = times < start_edge * PERIOD
    for name, value in (idle or {}).items():
        columns[name][before_start] = value
    names = ["time", *columns]
    return names, np.column_stack([times, *columns.values()]), count


def write(path, **options):
    names, table, count = simulate(**options)
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, table, fmt="%.9e")
    return count
