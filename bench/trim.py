#!/usr/bin/env python3
"""Trim testbench: reference and mirror at all 16 codes, the production trim script, then the trimmed current."""

import os
import re
import subprocess
import sys
from pathlib import Path

import spice_run
from spice_run import BenchError

ROOT = Path(__file__).resolve().parent.parent
SEARCH_VDD = 1.8
SEARCH_TEMP = 27
MIDDLE_CODE = 8
DRIFT_TEMPS = (0, 27, 70)

CIRCUIT = """\
* reference and mirror as in the core, TRIM and EN_BIAS through kit inverters from their own supply
.param vsup=1.8 code={middle}
.param bit0={{floor(code/1)-2*floor(code/2)}} bit1={{floor(code/2)-2*floor(code/4)}}
.param bit2={{floor(code/4)-2*floor(code/8)}} bit3={{floor(code/8)-2*floor(code/16)}}
vdd vdd 0 {{vsup}}
vdrive drive 0 {{vsup}}

vtrim0 trim0_n 0 {{vsup*(1-bit0)}}
vtrim1 trim1_n 0 {{vsup*(1-bit1)}}
vtrim2 trim2_n 0 {{vsup*(1-bit2)}}
vtrim3 trim3_n 0 {{vsup*(1-bit3)}}
xtrim0 trim0_n 0 0 drive drive trim0 sky130_fd_sc_hd__inv_2
xtrim1 trim1_n 0 0 drive drive trim1 sky130_fd_sc_hd__inv_2
xtrim2 trim2_n 0 0 drive drive trim2 sky130_fd_sc_hd__inv_2
xtrim3 trim3_n 0 0 drive drive trim3 sky130_fd_sc_hd__inv_2
ven en_n 0 pulse({{vsup}} 0 100n 1n 1n 10u 20u)
xen en_n 0 0 drive drive en_bias sky130_fd_sc_hd__inv_2
xtest 0 0 0 drive drive test sky130_fd_sc_hd__inv_2

xreference vdd 0 en_bias trim0 trim1 trim2 trim3 vbp reference
xmirror vdd 0 en_bias test vbp vrep vcasc_in vbn_in itest bias_mirror

* the tester holds ITEST at 0.9 V
vtester itest 0 0.9

* replica under its cascode, diode-connected as in the store
xcascode vrep vcasc_in tail 0 sky130_fd_pr__nfet_01v8_lvt w=4.2 l=1 ad=1.22 as=1.22 pd=8.98 ps=8.98
xtail tail vrep 0 unit_tail
cwire_vrep vrep 0 20f
cwire_vcasc_in vcasc_in 0 20f
cwire_vbn_in vbn_in 0 20f
cwire_vbp vbp 0 20f

.subckt unit_tail d g s
xs1 d g n1 s sky130_fd_pr__nfet_01v8 w=4.2 l=1.25 ad=1.22 as=0 pd=8.98 ps=0
xs2 n1 g n2 s sky130_fd_pr__nfet_01v8 w=4.2 l=1.25 ad=0 as=0 pd=0 ps=0
xs3 n2 g n3 s sky130_fd_pr__nfet_01v8 w=4.2 l=1.25 ad=0 as=0 pd=0 ps=0
xs4 n3 g n4 s sky130_fd_pr__nfet_01v8 w=4.2 l=1.25 ad=0 as=0 pd=0 ps=0
xs5 n4 g n5 s sky130_fd_pr__nfet_01v8 w=4.2 l=1.25 ad=0 as=0 pd=0 ps=0
xs6 n5 g n6 s sky130_fd_pr__nfet_01v8 w=4.2 l=1.25 ad=0 as=0 pd=0 ps=0
xs7 n6 g n7 s sky130_fd_pr__nfet_01v8 w=4.2 l=1.25 ad=0 as=0 pd=0 ps=0
xs8 n7 g s s sky130_fd_pr__nfet_01v8 w=4.2 l=1.25 ad=0 as=1.22 pd=0 ps=8.98
.ends unit_tail
"""

# one transient a point: the reference must start from EN_BIAS, and an operating point could settle in its zero-current state
POINT = """\
alterparam code={code}
alterparam vsup={vdd}
reset
option temp={temp}
tran 2n 2u
meas tran iref avg i(vtester) from=1.8u to=2u
echo "reading {label} $&iref"
"""


def deck(points):
    """points: (label, code, vdd, temp)."""
    lines = [f"trim sweep", f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
             "* gmin = 1e-15 comes from the configuration's spice options, in the header", CIRCUIT.format(middle=MIDDLE_CODE), ".control"]
    lines += [POINT.format(label=label, code=code, vdd=vdd, temp=temp) for label, code, vdd, temp in points]
    return "\n".join(lines + [".endc", ".end", ""])


def readings(log, labels):
    """{label: current in uA} from the echo lines of a run; ITEST flows into the tester's source, so ngspice reads it positive."""
    found = {}
    for label, value in re.findall(r"(?m)^reading (\S+) (\S+)\s*$", log):
        if label in found:
            raise BenchError(f"point {label} was read twice")
        try:
            current = float(value) * 1e6
        except ValueError:
            raise BenchError(f"point {label} read {value!r}, not a number") from None
        if not current > 0:
            raise BenchError(f"point {label} read {current:g} uA: the reference did not start")
        found[label] = current
    if missing := [label for label in labels if label not in found]:
        raise BenchError(f"no reading for {', '.join(missing)}")
    return found


def drift_pct(currents, at_27):
    """Span of the current over temperature against its value at 27 C."""
    return 100 * (max(currents) - min(currents)) / at_27


def simulate(name, points):
    return readings(spice_run.run(name, deck(points)), [label for label, *_ in points])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    search = simulate("search", [(f"code{code}", code, SEARCH_VDD, SEARCH_TEMP) for code in range(16)])
    sheet = folder / "readings.csv"
    sheet.write_text("code,iref_ua\n" + "".join(f"{code},{search[f'code{code}']:.5f}\n" for code in range(16)))
    chosen = subprocess.run([sys.executable, str(ROOT / "tools" / "trim.py"), str(sheet)], capture_output=True, text=True)
    if chosen.returncode:
        raise BenchError(f"the trim script chose no code: {chosen.stderr.strip()}")
    code = int(re.match(r"trim code (\d+) ", chosen.stdout)[1])

    checks = [(f"trimmed_{temp}c", code, vdd, temp) for temp in DRIFT_TEMPS] + [("untrimmed", MIDDLE_CODE, vdd, 27)]
    result = simulate("trimmed", checks)
    trimmed = [result[f"trimmed_{temp}c"] for temp in DRIFT_TEMPS]
    print(f"trim_code = {code}")
    print(f"iref_ua = {result['trimmed_27c']:.5g}")
    print(f"iref_untrimmed_ua = {result['untrimmed']:.5g}")
    print(f"drift_pct = {drift_pct(trimmed, result['trimmed_27c']):.4g}")
    for temp, current in zip(DRIFT_TEMPS, trimmed):
        print(f"iref_{temp}c_ua = {current:.5g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"trim bench: {error}", file=sys.stderr)
        sys.exit(1)
