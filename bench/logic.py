#!/usr/bin/env python3
"""Sequencer testbench around the real-number model, and the reset test, in Icarus."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

MODEL = Path("model/pomba_model.sv")
MODEL_ARGS = Path("tests/cases/logic/model.args")
NETLIST = Path("build/rtl/sequencer.v")
WORK = Path("build/logic")
PLUSARG = re.compile(r"\+[A-Za-z_][A-Za-z0-9_]*=\S+")


class BenchError(Exception):
    pass


def plusargs(path):
    """The model's plusargs, one a line; blank lines and lines from # on are skipped."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path}: no such file of model parameters")
    found = []
    names = set()
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        if not PLUSARG.fullmatch(line):
            raise BenchError(f"{path} line {number}: {line!r} is not a +name=value plusarg")
        name = line[1:].split("=", 1)[0]
        if name in names:
            raise BenchError(f"{path} line {number}: {name} is given twice")
        names.add(name)
        found.append(line)
    if not found:
        raise BenchError(f"{path}: no plusargs")
    return found


def renamed_netlist(text):
    """The synthesised netlist with its module renamed, so that it can sit beside the source."""
    renamed, count = re.subn(r"^module sequencer\s*\(", "module sequencer_netlist(", text, flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"{NETLIST}: expected one module sequencer, found {count}")
    return renamed


def compile_bench(top, sources, output):
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", top, "-o", str(output)] + [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {top}:\n{result.stdout}{result.stderr}")


def simulate(program, arguments):
    result = subprocess.run(["vvp", "-n", str(program)] + arguments, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{program} stopped with status {result.returncode}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", type=Path, default=MODEL)
    parser.add_argument("--args", type=Path, default=MODEL_ARGS)
    options = parser.parse_args()

    try:
        for tool in ("iverilog", "vvp", "make"):
            if shutil.which(tool) is None:
                raise BenchError(f"missing tool: {tool}")
        if not options.model.exists():
            raise BenchError(f"{options.model}: the real-number model is missing")
        arguments = plusargs(options.args)
        cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
        libraries = [cells / "primitives.v", cells / "sky130_fd_sc_hd.v"]
        for library in libraries:
            if not library.exists():
                raise BenchError(f"{library}: the kit's cell models are missing")

        subprocess.run(["make", "-s", "rtl"], check=True)
        WORK.mkdir(parents=True, exist_ok=True)
        netlist = WORK / "sequencer_netlist.v"
        netlist.write_text(renamed_netlist(NETLIST.read_text()))

        designs = [Path("rtl/sequencer.sv"), netlist] + libraries
        compile_bench("logic_tb", [Path("bench/logic_tb.sv"), Path("bench/sequencer_check.sv"), options.model] + designs,
                      WORK / "logic_tb.vvp")
        compile_bench("logic_reset_tb", [Path("bench/logic_reset_tb.sv")] + designs, WORK / "logic_reset_tb.vvp")

        simulate(WORK / "logic_tb.vvp", arguments)
        simulate(WORK / "logic_reset_tb.vvp", [])
    except (BenchError, subprocess.CalledProcessError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
