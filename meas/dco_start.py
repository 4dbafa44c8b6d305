"""DCO start-up from a supply ramp, and the ringing of its supply loop after a current step.

python3 -m meas.dco_start [RAW]     (bench dco_start: $SIGNOFF_DIR/dco_start.raw by default)
"""

import os
import sys

import numpy as np

from meas.raw import read_raw
from meas.tuning import crossings

# timing of benches/dco_start.spice
RAMP_END = 0.2e-6
STEP_TIME = 1.1e-6

# the loop regulates when its amplifier's output is this far from both rails, its two inputs
# agree within REF_TOL and the ring runs within FREQ_TOL of its final rate
RAIL_MARGIN = 0.1
REF_TOL = 0.01
FREQ_TOL = 0.01
# final values before the step, and after it at the record's end
FINAL_WINDOW = 50e-9
# the loop must have held for this long before the step, or the start is not shown
HOLD_WINDOW = 200e-9
# ring cycles a frequency reading spans
CYCLES = 4
# least movement of vh that counts as a step response
MIN_STEP = 0.1e-3

NODES = ("v(vdd)", "v(xdco.vh)", "v(xdco.o)", "v(xdco.ah)", "v(xdco.vhh)", "v(xdco.ring1)")


class StartError(ValueError):
    pass


def ring_frequency(time, ring, vh, cycles=CYCLES):
    """(times, Hz) of the ring over each run of `cycles` periods, from rising crossings of half
    its supply vh (the ring swings between vss and vh)."""
    edges = crossings(time, np.asarray(ring, float) - 0.5 * np.asarray(vh, float), 0.0)
    if edges.size <= cycles:
        raise StartError(f"the ring made {edges.size} rising edges: it does not run")
    span = edges[cycles:] - edges[:-cycles]
    return 0.5 * (edges[cycles:] + edges[:-cycles]), cycles / span


def window_mean(time, wave, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise StartError(f"no samples between {start:.4g} and {stop:.4g} s")
    return float(np.trapezoid(wave[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def start_time(time, vdd, vh, o, ah, vhh, ring, ramp_end=RAMP_END, step_time=STEP_TIME):
    """Seconds from the ramp's end until the loop regulates and the ring stays within FREQ_TOL of
    its final rate (0 when it already does at the ramp's end), and that final rate in Hz.

    The final rate is the ring's mean over the last FINAL_WINDOW before the step. The loop
    regulates where its amplifier's output o lies RAIL_MARGIN inside both rails and its inputs
    ah and vhh agree within REF_TOL. Raises StartError where it has not regulated for HOLD_WINDOW
    before the step."""
    time = np.asarray(time, float)
    if time.size < 4 or time[-1] < step_time:
        raise StartError(f"the record ends at {time[-1] if time.size else 0:.4g} s, before the "
                         f"step at {step_time:.4g} s")
    edge_time, freq = ring_frequency(time, ring, vh)
    last = (edge_time >= step_time - FINAL_WINDOW) & (edge_time <= step_time)
    if not np.any(last):
        raise StartError("no ring cycle in the window before the step")
    f_final = float(np.mean(freq[last]))

    grid = time[time <= step_time]
    supply = np.interp(grid, time, vdd)
    out = np.interp(grid, time, o)
    error = np.interp(grid, time, ah) - np.interp(grid, time, vhh)
    loop_bad = (out < RAIL_MARGIN) | (out > supply - RAIL_MARGIN) | (np.abs(error) > REF_TOL)
    ring_bad_at = edge_time[(edge_time <= step_time) & (np.abs(freq / f_final - 1) > FREQ_TOL)]
    bad_at = np.concatenate([grid[loop_bad], ring_bad_at])
    # the ring's own readings start late: before its first reading it has not run within 1 %
    bad_at = np.append(bad_at, edge_time[0])
    if np.any(bad_at >= step_time - HOLD_WINDOW):
        at = float(np.max(bad_at))
        raise StartError(f"the loop does not regulate before the step (out of bounds at "
                         f"{at * 1e6:.4f} us: o {np.interp(at, time, o):.3f} V, "
                         f"ah - vhh {np.interp(at, time, ah) - np.interp(at, time, vhh):.4f} V)")
    return max(0.0, float(np.max(bad_at)) - ramp_end), f_final


def cycle_average(time, vh, ring):
    """(mid-times, V) of vh averaged over each ring period, which takes the ring's own ripple
    off it exactly."""
    time = np.asarray(time, float)
    vh = np.asarray(vh, float)
    edges = crossings(time, np.asarray(ring, float) - 0.5 * vh, 0.0)
    if edges.size < 3:
        raise StartError(f"the ring made {edges.size} rising edges: it does not run")
    integral = np.concatenate([[0.0], np.cumsum(0.5 * (vh[1:] + vh[:-1]) * np.diff(time))])
    at_edges = np.interp(edges, time, integral)
    return 0.5 * (edges[1:] + edges[:-1]), np.diff(at_edges) / np.diff(edges)


def overshoot(time, vh, ring, step_time=STEP_TIME):
    """Largest excursion of vh past its final value over its first excursion, after the step,
    and that first excursion in V (signed).

    vh is averaged over each ring period; its final value is the mean over the record's last
    FINAL_WINDOW. The first excursion is the extreme of vh - final before it first crosses back
    through the final value; the ratio is 0 where it never crosses back."""
    time = np.asarray(time, float)
    if time.size < 4 or time[-1] < step_time + 2 * FINAL_WINDOW:
        raise StartError("the record ends too soon after the step")
    mid, average = cycle_average(time, vh, ring)
    tail = mid >= mid[-1] - FINAL_WINDOW
    if np.count_nonzero(tail) < 2:
        raise StartError("no ring cycles at the record's end")
    final = float(np.mean(average[tail]))
    dev = average[mid > step_time] - final
    if dev.size < 2:
        raise StartError("no ring cycles after the step")
    peak = np.max(np.abs(dev))
    if peak < MIN_STEP:
        raise StartError(f"vh moves {peak * 1e3:.4f} mV after the step: no step reached it")
    first = np.nonzero(np.abs(dev) >= 0.2 * peak)[0][0]
    sign = np.sign(dev[first])
    back = np.nonzero(sign * dev[first:] < 0)[0]
    if back.size == 0:
        return 0.0, float(sign * peak)
    cross = first + back[0]
    first_excursion = float(np.max(sign * dev[first:cross]))
    past = max(0.0, float(np.max(-sign * dev[cross:])))
    return past / first_excursion, sign * first_excursion


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "dco_start.raw")
    try:
        waves = read_raw(path)
        missing = [node for node in NODES if node not in waves]
        if missing:
            raise StartError(f"{path} lacks {', '.join(missing)}")
        time = waves["time"]
        vdd, vh, o, ah, vhh, ring = (waves[node] for node in NODES)
        t_start, f_final = start_time(time, vdd, vh, o, ah, vhh, ring)
        ratio, first = overshoot(time, vh, ring)
    except (OSError, ValueError) as error:
        print(f"dco_start: no figure: {error}")
        return 1
    before = window_mean(time, vh, STEP_TIME - FINAL_WINDOW, STEP_TIME)
    print(f"f_ring_ghz = {f_final / 1e9:.4f}")
    print(f"vh_v = {before:.4f}")
    print(f"step_first_mv = {first * 1e3:.3f}")
    print(f"t_start_us = {t_start * 1e6:.4f}")
    print(f"overshoot = {ratio:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
