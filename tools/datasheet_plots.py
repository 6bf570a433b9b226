#!/usr/bin/env python3
"""Plots of the POMBA datasheet, from the runs that `make datasheet-runs` leaves in build/datasheet/."""

import argparse
import importlib.util
import shutil
import sys
import tempfile
from pathlib import Path

import numpy

TOOLS = Path(__file__).resolve().parent
sys.path.insert(0, str(TOOLS))
import measure  # noqa: E402

# bench/trim.py is imported as trim by its own tests, so the production procedure is loaded under a name of its own
procedure = importlib.util.spec_from_file_location("trim_procedure", TOOLS / "trim.py")
trim = importlib.util.module_from_spec(procedure)
procedure.loader.exec_module(trim)

TRIM_CORNERS = ("tt", "ss_cold", "ff_hot")
WAKE_LIMIT_NS = 15
WAKE_BAND_PCT = 2.0
DROOP_LIMIT_PCT = 2.0
DROOP_STRETCH_PCT = 0.5
STEP_LIMIT_PCT = 1.0
STEP_DELAY = 50e-9

# the command of each run, as the Makefile gives it, for the caption inside the image
COMMANDS = {
    "trim": "signoff sim signoff/pomba.toml trim --corner C --at temp=27 --at vdd=1.8",
    "wake": "signoff sim signoff/pomba.toml wake --corner tt --at temp=27",
    "droop": "signoff sim signoff/pomba.toml droop --corner tt --at temp=70",
    "step": "signoff sim signoff/pomba.toml step --corner tt --at temp=27",
}


class PlotError(Exception):
    pass


def run_file(runs, bench, corner, name):
    """The one file NAME that the run of BENCH at CORNER wrote, in RUNS/BENCH.CORNER/spec/BENCH/<run>/."""
    folder = Path(runs) / f"{bench}.{corner}" / "spec" / bench
    found = sorted(folder.glob(f"*/{name}"))
    if not found:
        raise PlotError(f"no {name} under {folder}; run make datasheet-runs first")
    if len(found) > 1:
        raise PlotError(f"{len(found)} runs wrote {name} under {folder}, where one was expected")
    return found[0]


# figures

def trim_curve(path):
    """(codes, currents in uA, chosen code) from a trim run's readings at 1.8 V and 27 C."""
    with open(path) as stream:
        readings = trim.read(stream, str(path))
    codes = list(trim.CODES)
    return codes, [readings[code] for code in codes], trim.choose(readings)


def hold_falls(waves):
    """STR's first fall and the rise after it, or the run's end."""
    time = waves["time"]
    falls = measure.edges(time, waves["str"], rising=False)
    if not falls:
        raise measure.WaveformError("STR never falls")
    following = [rise for rise in measure.edges(time, waves["str"]) if rise > falls[0]]
    return falls[0], following[0] if following else time[-1]


def wake_trace(waves, before=5e-9, after=30e-9):
    """The EN pulse after the first store whose tail current settles last: time from EN's rise, current, settling time."""
    time = waves["time"]
    fall, _ = hold_falls(waves)
    judged = [pulse for pulse in measure.pulses(time, waves["en"]) if pulse[0] > fall]
    if not judged:
        raise measure.WaveformError("no whole EN pulse after STR falls")
    settles = [measure.settle_time(time, waves["i_tail"], rise, end, WAKE_BAND_PCT) for rise, end in judged]
    worst = int(numpy.argmax(settles))
    rise, end = judged[worst]
    inside = (time >= rise - before) & (time <= rise + after)
    return {"time_ns": (time[inside] - rise) * 1e9, "tail_ua": waves["i_tail"][inside] * 1e6,
            "en": waves["en"][inside], "settle_ns": settles[worst] * 1e9,
            "final_ua": measure.sample(time, waves["i_tail"], end) * 1e6, "end_ns": (end - rise) * 1e9}


def held_trace(waves):
    """Tail current at the end of each EN in hold against the first, in percent, with time from STR's fall in us."""
    time = waves["time"]
    fall, stop = hold_falls(waves)
    ends = [end for rise, end in measure.pulses(time, waves["en"]) if fall < rise and end < stop]
    if len(ends) < 2:
        raise measure.WaveformError(f"{len(ends)} EN pulses in hold; the trace needs two or more")
    currents = numpy.array([measure.sample(time, waves["i_tail"], end) for end in ends])
    return {"time_us": (numpy.array(ends) - fall) * 1e6, "change_pct": 100 * (currents / currents[0] - 1)}


def step_trace(waves, before=50e-9, after=100e-9):
    """Supply and tail current around the supply steps, the current against its value 1 ns before the first edge."""
    time, supply = waves["time"], waves["vdd"]
    edges = sorted(measure.edges(time, supply, True) + measure.edges(time, supply, False))
    if not edges:
        raise measure.WaveformError("the supply never steps")
    reference = measure.sample(time, waves["i_tail"], edges[0] - 1e-9)
    inside = (time >= edges[0] - before) & (time <= edges[-1] + after)
    return {"time_ns": (time[inside] - edges[0]) * 1e9, "vdd": supply[inside],
            "change_pct": 100 * (waves["i_tail"][inside] / reference - 1), "edges_ns": [(edge - edges[0]) * 1e9 for edge in edges]}


# drawing

def figure(width=5.0, height=3.0, rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.linewidth": 0.4, "lines.linewidth": 1.0})
    return plt, *plt.subplots(rows, 1, figsize=(width, height), sharex=True)


def save(plt, fig, path, bench, netlist):
    fig.text(0.01, 0.01, f"{COMMANDS[bench]}, {netlist}", fontsize=5.5, color="0.4")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(path, dpi=110, metadata={"Description": f"generated by make datasheet-plots from {COMMANDS[bench]}"})
    plt.close(fig)


def draw_trim(curves, path):
    plt, fig, axes = figure()
    for corner, (codes, currents, chosen) in curves.items():
        line, = axes.plot(codes, currents, marker="o", markersize=2.5, label=f"{corner}, code {chosen}")
        axes.plot([chosen], [currents[chosen]], marker="o", markersize=6, fillstyle="none", color=line.get_color())
    axes.axhspan(trim.TARGET_UA * 0.95, trim.TARGET_UA * 1.05, color="0.9", zorder=0)
    axes.axhline(trim.TARGET_UA, color="0.5", linewidth=0.6)
    axes.set_xlabel("TRIM code")
    axes.set_ylabel("ITEST (uA), 1.8 V, 27 C")
    axes.set_xticks(list(trim.CODES))
    axes.legend(loc="upper left")
    save(plt, fig, path, "trim", "schematic")


def draw_wake(trace, path):
    plt, fig, (whole, close) = figure(height=3.6, rows=2)
    band = trace["final_ua"] * WAKE_BAND_PCT / 100
    for axes in (whole, close):
        axes.plot(trace["time_ns"], trace["tail_ua"])
        axes.axvline(WAKE_LIMIT_NS, color="tab:red", linewidth=0.8)
        axes.axvline(trace["settle_ns"], color="0.3", linestyle="--", linewidth=0.8)
    close.axhspan(trace["final_ua"] - band, trace["final_ua"] + band, color="0.85", zorder=0)
    close.set_ylim(trace["final_ua"] * 0.9, trace["final_ua"] * 1.1)
    close.text(WAKE_LIMIT_NS + 0.3, trace["final_ua"] * 0.92, "15 ns", color="tab:red")
    close.text(trace["settle_ns"] + 0.3, trace["final_ua"] * 1.06, f"within 2%\nat {trace['settle_ns']:.1f} ns", color="0.3")
    whole.set_ylabel("tail current (uA)")
    close.set_ylabel("tail current (uA),\n10% about the end")
    close.set_xlabel("time from EN's rise (ns)")
    save(plt, fig, path, "wake", "extracted hold cell and buffer")


def draw_droop(trace, path):
    plt, fig, axes = figure()
    axes.plot(trace["time_us"], trace["change_pct"], marker=".", markersize=2, linewidth=0.6)
    largest = max(0.6, 1.5 * float(numpy.max(numpy.abs(trace["change_pct"]))))
    for limit, style, label in ((DROOP_LIMIT_PCT, "-", "limit, 2%"), (DROOP_STRETCH_PCT, "--", "stretch goal, 0.5%")):
        if limit < largest:
            axes.axhline(limit, color="tab:red", linestyle=style, linewidth=0.8, label=label)
            axes.axhline(-limit, color="tab:red", linestyle=style, linewidth=0.8)
    axes.set_ylim(-largest, largest)
    axes.legend(loc="lower left")
    axes.set_xlabel("time from STR's fall (us)")
    axes.set_ylabel("tail current at EN's end,\nchange from the first (%)")
    save(plt, fig, path, "droop", "extracted hold cell and buffer")


def draw_step(trace, path):
    plt, fig, (supply, current) = figure(height=3.4, rows=2)
    supply.plot(trace["time_ns"], trace["vdd"])
    supply.set_ylabel("VDD (V)")
    current.plot(trace["time_ns"], trace["change_pct"])
    for edge in trace["edges_ns"]:
        current.axvline(edge + STEP_DELAY * 1e9, color="0.3", linestyle="--", linewidth=0.8)
    for sign in (1, -1):
        current.axhline(sign * STEP_LIMIT_PCT, color="tab:red", linewidth=0.8)
    current.set_ylim(-2.5 * STEP_LIMIT_PCT, 2.5 * STEP_LIMIT_PCT)
    current.set_xlabel("time from the first supply edge (ns)")
    current.set_ylabel("tail current change (%),\nedges clipped")
    save(plt, fig, path, "step", "extracted hold cell and buffer")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder of the runs, build/datasheet")
    parser.add_argument("out", help="folder for the PNG files")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        if not out.is_dir():
            raise PlotError(f"{out} is not a folder")
        curves = {corner: trim_curve(run_file(args.runs, "trim", corner, "readings.csv")) for corner in TRIM_CORNERS}
        wake = wake_trace(measure.read(run_file(args.runs, "wake", "tt", "wake")))
        droop = held_trace(measure.read(run_file(args.runs, "droop", "tt", "droop")))
        step = step_trace(measure.read(run_file(args.runs, "step", "tt", "step")))
    except (PlotError, measure.WaveformError, trim.ReadingError, OSError) as error:
        print(f"datasheet plots: {error}; no plot written", file=sys.stderr)
        return 2
    except KeyError as error:
        print(f"datasheet plots: a waveform file has no vector {error}; no plot written", file=sys.stderr)
        return 2

    # every plot is drawn before any replaces its committed copy
    with tempfile.TemporaryDirectory() as scratch:
        drawn = Path(scratch)
        draw_trim(curves, drawn / "trim.png")
        draw_wake(wake, drawn / "wake.png")
        draw_droop(droop, drawn / "droop.png")
        draw_step(step, drawn / "step.png")
        for plot in sorted(drawn.iterdir()):
            shutil.copyfile(plot, out / plot.name)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
