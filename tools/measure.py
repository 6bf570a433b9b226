#!/usr/bin/env python3
"""Figures of the POMBA testbenches, from the waveforms that their decks write with wrdata."""

import argparse
import os
import sys
from pathlib import Path

import numpy


# a pulse's end is read this long before EN's 50% fall, ahead of the gating block's own turn-off
END_MARGIN = 0.5e-9


class WaveformError(Exception):
    pass


# waveforms

def read(path):
    """{name: array} from a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise WaveformError(f"{path}: no such waveform file; the simulation did not write it")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: too few lines for a waveform")
    names = [name.lower() for name in lines[0]]
    if names[0] != "time" or len(set(names)) != len(names):
        raise WaveformError(f"{path}: the first line must name time and then distinct vectors, not {' '.join(lines[0])!r}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise WaveformError(f"{path} line {number}: {len(words)} values for {len(names)} vectors")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveformError(f"{path} line {number}: unreadable value in {' '.join(words)!r}") from None
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        raise WaveformError(f"{path}: a value is not finite")
    if numpy.any(numpy.diff(table[:, 0]) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return {name: table[:, index] for index, name in enumerate(names)}


def sample(time, values, at):
    if not time[0] <= at <= time[-1]:
        raise WaveformError(f"no sample at {at * 1e9:.4g} ns: the waveform runs from {time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns")
    return float(numpy.interp(at, time, values))


def edges(time, values, rising=True):
    """Times where a waveform crosses half its swing, rising or falling, by linear interpolation."""
    low, high = float(numpy.min(values)), float(numpy.max(values))
    if high - low < 0.02:
        raise WaveformError("the waveform never switches")
    above = values > (low + high) / 2
    found = []
    for index in numpy.flatnonzero(above[1:] != above[:-1]):
        if above[index + 1] == rising:
            before, after = values[index] - (low + high) / 2, values[index + 1] - (low + high) / 2
            found.append(float(time[index] + (time[index + 1] - time[index]) * before / (before - after)))
    return found


def pulses(time, values):
    """(rise, end) of every whole high pulse of a logic waveform, its end taken END_MARGIN before its fall."""
    falls = edges(time, values, rising=False)
    return [(rise, next(fall for fall in falls if fall > rise) - END_MARGIN) for rise in edges(time, values) if any(fall > rise for fall in falls)]


def deviation_pct(value, reference):
    if reference == 0:
        raise WaveformError("the reference current is zero")
    return 100 * abs(value - reference) / abs(reference)


def settle_time(time, values, start, end, band_pct, final=None):
    """From start to the last moment before end that values lie outside band_pct of their final value (by default, at end)."""
    final = sample(time, values, end) if final is None else final
    band = abs(final) * band_pct / 100
    inside = (time >= start) & (time <= end)
    window, trace = time[inside], values[inside]
    outside = numpy.flatnonzero(numpy.abs(trace - final) > band)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(window):
        return end - start
    # the crossing into the band lies between the last sample outside and the next one
    before, after = abs(trace[last] - final) - band, abs(trace[last + 1] - final) - band
    return float(window[last] + (window[last + 1] - window[last]) * before / (before - after) - start)


# figures of each bench

def wake(waves):
    """settle_ns of the load tail's current after each EN rise once the first store has ended, against its value at the end of that pulse."""
    time, figures = waves["time"], {}
    falls = edges(time, waves["str"], rising=False)
    if not falls:
        raise WaveformError("STR never falls")
    judged = [pulse for pulse in pulses(time, waves["en"]) if pulse[0] > falls[0]]
    for number, (rise, fall) in enumerate(judged, start=1):
        figures[f"settle_en{number}_ns"] = settle_time(time, waves["i_tail"], rise, fall, 2.0) * 1e9
    if not figures:
        raise WaveformError("no whole EN pulse after STR falls")
    return figures | {"settle_ns": max(figures.values())}


def startup(waves, settled=200e-9):
    """settle_us of the reference current after EN_BIAS rises, within 1% of its mean over the run's last 200 ns."""
    time = waves["time"]
    rises = edges(time, waves["en_bias"])
    if not rises:
        raise WaveformError("EN_BIAS never rises")
    figures = {}
    for name in ("i_test", "i_replica"):
        final = float(numpy.mean(waves[name][time >= time[-1] - settled]))
        if not final > 0:
            raise WaveformError(f"{name} ends at {final * 1e6:.3g} uA: the reference did not start")
        figures[f"{name}_ua"] = final * 1e6
        figures[f"settle_{name}_us"] = settle_time(time, waves[name], rises[0], time[-1], 1.0, final) * 1e6
    return figures | {"settle_us": max(figures["settle_i_test_us"], figures["settle_i_replica_us"])}


def first_edge(time, values, after):
    found = [edge for rising in (True, False) for edge in edges(time, values, rising) if edge > after]
    if not found:
        raise WaveformError(f"no edge after {after * 1e9:.4g} ns")
    return min(found)


def held_reference(waves, fall):
    """MREP's current 1 ns before STR's fall."""
    return sample(waves["time"], waves["i_mrep"], fall - 1e-9)


def store(waves):
    time = waves["time"]
    falls = edges(time, waves["str"], rising=False)
    if not falls:
        raise WaveformError("STR never falls")
    reference = held_reference(waves, falls[0])
    after = [pulse for pulse in pulses(time, waves["en"]) if pulse[0] > falls[0]]
    if not after:
        raise WaveformError("no whole EN pulse after STR falls")
    tail = sample(time, waves["i_tail"], after[0][1])
    figures = {"mrep_ua": reference * 1e6, "tail_ua": tail * 1e6, "error_pct": deviation_pct(tail, reference)}
    if "mrep_drain" in waves and "tail_drain" in waves:
        figures["mrep_drain_v"] = sample(time, waves["mrep_drain"], falls[0] - 1e-9)
        figures["tail_drain_v"] = sample(time, waves["tail_drain"], after[0][1])
    if "switch_gate" in waves and "mrep_gate" in waves:
        switch = first_edge(time, waves["switch_gate"], falls[0] - 2e-9)
        figures["gate_order_ns"] = (first_edge(time, waves["mrep_gate"], falls[0] - 2e-9) - switch) * 1e9
    if "vhold" in waves and "switch_gate" in waves:
        figures["close_step_mv"] = close_step(waves, falls[0]) * 1e3
    opened = [edge for edge in edges(time, waves["str"]) if edge < falls[0]]
    inside = [fall for rise, fall in pulses(time, waves["en"]) if opened and opened[-1] < rise and fall < falls[0]]
    if inside:
        figures["window_error_pct"] = max(deviation_pct(sample(time, waves["i_tail"], end), reference) for end in inside)
    return figures


def close_step(waves, fall, before=1e-9, after=10e-9):
    """VHOLD's change across the closing of the sample switches, the last fall of their gate before STR falls."""
    time = waves["time"]
    closings = [edge for edge in edges(time, waves["switch_gate"], rising=False) if edge < fall]
    if not closings:
        raise WaveformError("the sample switches never close before STR falls")
    closing = closings[-1]
    return sample(time, waves["vhold"], closing + after) - sample(time, waves["vhold"], closing - before)


def droop(waves):
    """The largest deviation of the tail current at the end of an EN, from the first EN after the store to the last before the next."""
    time = waves["time"]
    falls, rises = edges(time, waves["str"], rising=False), edges(time, waves["str"])
    if not falls:
        raise WaveformError("STR never falls")
    following = [rise for rise in rises if rise > falls[0]]
    stop = following[0] if following else time[-1]
    ends = [fall for rise, fall in pulses(time, waves["en"]) if falls[0] < rise and fall < stop]
    if len(ends) < 2:
        raise WaveformError(f"{len(ends)} EN pulses in hold; a droop needs two or more")
    currents = [sample(time, waves["i_tail"], end) for end in ends]
    figures = {"droop_pct": max(deviation_pct(current, currents[0]) for current in currents),
               "droop_signed_pct": 100 * (currents[-1] - currents[0]) / currents[0], "hold_pulses": len(ends)}
    if "vrep" in waves:
        hold = (time > falls[0] + 50e-9) & (time < stop)
        figures["vrep_hold_max_mv"] = float(numpy.max(waves["vrep"][hold])) * 1e3
    return figures


def step(waves, delay=50e-9):
    """Tail current 50 ns after each supply edge against its value just before the edge."""
    time, supply = waves["time"], waves["vdd"]
    figures = []
    for rising in (True, False):
        for edge in edges(time, supply, rising):
            # the edge's own start lies about half its 1 ns rise before the 50% point
            before = sample(time, waves["i_tail"], edge - 1e-9)
            after = sample(time, waves["i_tail"], edge + delay)
            figures.append((edge, deviation_pct(after, before)))
    if not figures:
        raise WaveformError("the supply never steps")
    found = {f"error_edge{number}_pct": error for number, (_, error) in enumerate(sorted(figures), start=1)}
    return found | {"error_pct": max(found.values())}


def cycle(waves, period=64e-6):
    """The sequencer must store twice, a cycle apart; then every EN's tail current against the latest store and the supply current."""
    time = waves["time"]
    falls = edges(time, waves["str"], rising=False)
    # a counter that slips one count moves the second store by a whole 500 ns period
    if len(falls) != 2 or abs(falls[1] - falls[0] - period) > 50e-9:
        raise WaveformError(f"the sequencer stored {len(falls)} times, at {', '.join(f'{fall * 1e6:.4g}' for fall in falls)} us, "
                            f"where two stores {period * 1e6:g} us apart were expected")
    errors = []
    for rise, fall in pulses(time, waves["en"]):
        latest = [edge for edge in falls if edge < rise]
        if latest:
            errors.append(deviation_pct(sample(time, waves["i_tail"], fall), held_reference(waves, latest[-1])))
    if not errors:
        raise WaveformError("no whole EN pulse after the first store")
    start, stop = falls[0], falls[0] + period
    if stop > time[-1]:
        raise WaveformError(f"the run ends {(stop - time[-1]) * 1e6:.3g} us before a whole cycle after the first store")
    inside = (time >= start) & (time <= stop)
    charge = numpy.trapezoid(waves["i_vdd"][inside], time[inside])
    return {"tail_error_pct": max(errors), "en_pulses": len(errors), "idd_avg_ua": abs(charge) / (time[inside][-1] - time[inside][0]) * 1e6}


BENCHES = {"startup": startup, "wake": wake, "store": store, "droop": droop, "step": step, "cycle": cycle}
HEADLINES = {"startup": "settle_us", "wake": "settle_ns", "store": "error_pct", "droop": "droop_pct", "step": "error_pct", "cycle": "tail_error_pct"}


def figures_of(bench, paths):
    """The bench's figures from each waveform file; with several files, each under the file's name and the worst as the headline."""
    if len(paths) == 1:
        return BENCHES[bench](read(paths[0]))
    if len(set(paths)) != len(paths):
        raise WaveformError("a waveform file is named twice")
    found, worst = {}, []
    for path in paths:
        figures = BENCHES[bench](read(path))
        found |= {f"{name}_{Path(path).stem}": value for name, value in figures.items()}
        worst.append(figures[HEADLINES[bench]])
    return found | {HEADLINES[bench]: max(worst)}


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("waveforms", nargs="*", help="files, relative to $SIGNOFF_DIR; default BENCH")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    paths = [folder / name for name in args.waveforms or [args.bench]]
    try:
        figures = figures_of(args.bench, paths)
    except WaveformError as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 2
    except KeyError as error:
        print(f"measure {args.bench}: the waveform file has no vector {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
