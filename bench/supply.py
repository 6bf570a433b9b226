#!/usr/bin/env python3
"""Supply testbench: the whole macro through a cycle with each block on a supply source of its own."""

import os
import re
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402
import spice_run  # noqa: E402
from spice_run import BenchError  # noqa: E402

# the analog blocks of pomba_core and the sequencer, each with VDD as its first port
BLOCKS = ("reference", "bias_mirror", "hold", "buffer", "gating")
SEQUENCER_OUTPUTS = ("EN_BIAS", "STR", "BUF_EN")
SUPPLIES = BLOCKS + ("sequencer", "drivers")
CYCLE = 64e-6

# EN lies inside its window, 20 to 250 ns after CLK's rise, as late as 100 ns for the testbenches' 25 ns
WINDOW_START_NS, WINDOW_END_NS, TESTBENCH_DELAY_NS = 20, 250, 100

DECK = """\
supply testbench: the whole macro from reset through two stores, each block on its own supply
.include {header}
.include {netlist}
* gmin = 1e-15 comes from the configuration's spice options, in the header
* the kit's flip-flops need the cycle testbench's tolerance
.option reltol=1e-4

{split}
.include {root}/bench/trim_drivers.spice
.include {root}/bench/trim_search.spice

{sources}
vdrive drive 0 {{vsup}}

vclock clock_n 0 pulse({{vsup}} 0 250n 1n 1n 249n 500n)
ven en_n 0 pulse({{vsup}} 0 {en_start}n 1n 1n {en_flat}n 500n)
vreset reset 0 pwl(0 {{vsup}} 200n {{vsup}} 201n 0)
xclock clock_n test 0 0 drive drive clk sky130_fd_sc_hd__nor2_2
xen en_n test 0 0 drive drive en sky130_fd_sc_hd__nor2_2
xreset reset 0 0 drive drive rst_n sky130_fd_sc_hd__inv_2
xtrim drive trim0 trim1 trim2 trim3 test trim_drivers
vtester itest 0 0.9

xdut {supply_nodes} 0 clk rst_n en trim0 trim1 trim2 trim3 test itest vtail vcasc ready pomba_split
cready ready 0 20f

.include {root}/bench/receiver.spice

.control
save v(en) v(xdut.str) v(xdut.en_bias) {currents}
set wr_singlescale
set wr_vecnames
tran 1n 67.6u 0 5n
let en = v(en)
let str = v(xdut.str)
let en_bias = v(xdut.en_bias)
{lets}
wrdata supply en str en_bias {vectors}
rusage time
.endc
.end
"""


def subcircuit(text, name):
    """The lines of .subckt NAME up to its .ends."""
    found = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", text)
    if not found:
        raise BenchError(f"no subcircuit {name} in the netlist")
    return found[0].splitlines()


def own_supply(line, port):
    """An instance line whose first port VDD is moved to PORT."""
    words = line.split()
    if len(words) < 3 or words[1].upper() != "VDD":
        raise BenchError(f"{words[0]} does not have VDD as its first port")
    return " ".join([words[0], port] + words[2:])


def split_core(core):
    """pomba_core with each block's VDD on a port of its own."""
    lines, moved = [], set()
    for line in core:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            words[2:3] = [f"VDD_{block.upper()}" for block in BLOCKS]
            lines.append(" ".join([words[0], "pomba_core_split"] + words[2:]))
        elif words and words[0].lower().startswith("x") and words[-1] in BLOCKS:
            lines.append(own_supply(line, f"VDD_{words[-1].upper()}"))
            moved.add(words[-1])
        elif words and words[0].lower().startswith(".ends"):
            lines.append(".ends pomba_core_split")
        else:
            lines.append(line)
    if missing := set(BLOCKS) - moved:
        raise BenchError(f"pomba_core has no instance of {', '.join(sorted(missing))}")
    return lines


def split_sequencer(sequencer):
    """The sequencer with the cells that drive EN_BIAS, STR and BUF_EN on a supply port of their own."""
    lines, driven = [], []
    for line in sequencer:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            lines.append(" ".join([words[0], "sequencer_split", "VDD", "VDD_DRIVERS"] + words[3:]))
            continue
        if words and words[0].lower().startswith(".ends"):
            lines.append(".ends sequencer_split")
            continue
        # kit cells list VGND VNB VPB VPWR before their outputs
        supplies = [index for index in range(len(words) - 3) if words[index:index + 4] == ["VSS", "VSS", "VDD", "VDD"]]
        outputs = set(words[supplies[-1] + 4:-1]) if supplies else set()
        if outputs & set(SEQUENCER_OUTPUTS):
            words[supplies[-1] + 2:supplies[-1] + 4] = ["VDD_DRIVERS", "VDD_DRIVERS"]
            driven += sorted(outputs & set(SEQUENCER_OUTPUTS))
        lines.append(" ".join(words))
    for output in SEQUENCER_OUTPUTS:
        if driven.count(output) != 1:
            raise BenchError(f"{driven.count(output)} cells of the sequencer drive {output}, where one was expected")
    return lines


def split_top(pomba):
    """pomba with the sequencer, its output drivers and each analog block on a supply port of its own."""
    lines = []
    ports = [f"VDD_{name.upper()}" for name in SUPPLIES]
    for line in pomba:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            lines.append(" ".join([words[0], "pomba_split"] + ports + words[3:]))
        elif words and words[-1] == "sequencer":
            lines.append(" ".join([words[0], "VDD_SEQUENCER", "VDD_DRIVERS"] + words[2:-1] + ["sequencer_split"]))
        elif words and words[-1] == "pomba_core":
            lines.append(" ".join([words[0]] + ports[:len(BLOCKS)] + words[2:-1] + ["pomba_core_split"]))
        elif words and words[0].lower().startswith(".ends"):
            lines.append(".ends pomba_split")
        else:
            lines.append(line)
    return lines


def en_timing(width_ns):
    """EN's delay after CLK's rise and its flat top, in ns, for a pulse of WIDTH_NS inside the window."""
    if not 0 < width_ns <= WINDOW_END_NS - WINDOW_START_NS:
        raise BenchError(f"an EN of {width_ns:g} ns does not fit the window of 20 to 250 ns after CLK's rise")
    delay = min(TESTBENCH_DELAY_NS, WINDOW_END_NS - width_ns)
    # the clock rises at 250 ns, and the pulse source's 1 ns edges add half a nanosecond at each end of the flat top
    return delay + 250, width_ns - 1


def deck(width_ns):
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    pomba = (ROOT / "ip" / "pomba.spice").read_text()
    core = (ROOT / "ip" / "pomba_core.spice").read_text()
    split = split_top(subcircuit(pomba, "pomba")) + split_core(subcircuit(core, "pomba_core")) \
        + split_sequencer(subcircuit(netlist, "sequencer"))
    start, flat = en_timing(width_ns)
    return DECK.format(
        header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT, split="\n".join(split),
        sources="\n".join(f"vdd_{name} vdd_{name} 0 {{vsup}}" for name in SUPPLIES),
        supply_nodes=" ".join(f"vdd_{name}" for name in SUPPLIES), en_start=start, en_flat=flat,
        currents=" ".join(f"i(vdd_{name})" for name in SUPPLIES),
        lets="\n".join(f"let i_{name} = i(vdd_{name})" for name in SUPPLIES),
        vectors=" ".join(f"i_{name}" for name in SUPPLIES))


def shares(waves, cycle=CYCLE):
    """Each supply's average current over a cycle from the first store's end, whole and in three phases, in uA."""
    time = waves["time"]
    falls = measure.edges(time, waves["str"], rising=False)
    if len(falls) != 2 or abs(falls[1] - falls[0] - cycle) > 50e-9:
        raise measure.WaveformError(f"the sequencer stored {len(falls)} times where two stores {cycle * 1e6:g} us apart were expected")
    start, stop = falls[0], falls[0] + cycle
    if stop > time[-1]:
        raise measure.WaveformError("the run ends before a whole cycle after the first store")
    inside = (time >= start) & (time <= stop)
    window = time[inside]
    awake = waves["en_bias"][inside] > waves["en_bias"].max() / 2
    enabled = (waves["en"][inside] > waves["en"].max() / 2) & ~awake
    phases = {"awake": awake, "en": enabled, "rest": ~awake & ~enabled}
    found = {}
    for name in SUPPLIES:
        # a supply source's current flows into its positive node, so the macro's draw reads negative
        current = -waves[f"i_{name}"][inside]
        found[f"{name}_ua"] = float(numpy.trapezoid(current, window)) / cycle * 1e6
        for phase, mask in phases.items():
            found[f"{name}_{phase}_ua"] = float(numpy.trapezoid(numpy.where(mask, current, 0.0), window)) / cycle * 1e6
    found["total_ua"] = sum(found[f"{name}_ua"] for name in SUPPLIES)
    for phase in phases:
        found[f"total_{phase}_ua"] = sum(found[f"{name}_{phase}_ua"] for name in SUPPLIES)
    return found



def main():
    width = float(os.environ.get("SIGNOFF_EN_WIDTH", "25"))
    spice_run.run("supply", deck(width))
    try:
        found = shares(measure.read(spice_run.folder() / "supply"))
    except measure.WaveformError as error:
        raise BenchError(str(error)) from None
    print(f"en_width_ns = {width:g}")
    for name, value in found.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FileNotFoundError) as error:
        print(f"supply bench: {error}", file=sys.stderr)
        sys.exit(1)
