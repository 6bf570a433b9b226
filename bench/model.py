#!/usr/bin/env python3
"""Model testbench: block runs for the real-number model's parameters, a transistor droop run, and the model on the same sequence."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402

# VHOLD falls by this much below the held voltage and returns, so that the follower slews
SLEW_STEP = 0.3

# the reference's gate with the reference awake in hold lies this close to its value in the store
REFERENCE_GATE_SPREAD = 0.05

HEADER = """\
{title}
.include {header}
.include {netlist}
* gmin = 1e-15 comes from the configuration's spice options, in the header
"""

# reference, mirror, hold cell and buffer with the core's estimated wiring; TEST holds EN_BIAS high while the code is searched
BLOCKS = """\
.include {root}/bench/trim_drivers.spice

vdd vdd 0 {{vsup}}
xtrim vdd trim0 trim1 trim2 trim3 test trim_drivers
vtester itest 0 0.9

xen_bias_sequence en_bias_n 0 0 vdd vdd en_bias_sequence sky130_fd_sc_hd__inv_2
xen_bias en_bias_sequence test 0 0 vdd vdd en_bias sky130_fd_sc_hd__or2_2
xstore store_n 0 0 vdd vdd buf_en sky130_fd_sc_hd__inv_2
xstr str_n 0 0 vdd vdd str sky130_fd_sc_hd__inv_2

xreference vdd 0 en_bias trim0 trim1 trim2 trim3 vbp reference
xmirror vdd 0 en_bias test vbp replica vcasc_in vbn_in itest bias_mirror
vreplica replica vrep 0
xhold vdd 0 str vrep vbuf vhold vcasc_in vcasc vbn_in vbn hold
xbuffer vdd 0 buf_en vhold vbuf vbn vbuf buffer

* two receiver cascode gates on VCASC
xcascode_load1 0 vcasc 0 0 sky130_fd_pr__nfet_01v8_lvt w=4.2 l=1 ad=1.22 as=1.22 pd=8.98 ps=8.98
xcascode_load2 0 vcasc 0 0 sky130_fd_pr__nfet_01v8_lvt w=4.2 l=1 ad=1.22 as=1.22 pd=8.98 ps=8.98

cwire_vbp vbp 0 20f
cwire_vrep vrep 0 20f
cwire_vcasc_in vcasc_in 0 20f
cwire_vbn_in vbn_in 0 20f
cwire_vhold vhold 0 20f
cwire_vbn vbn 0 20f
cwire_vbuf vbuf 0 20f
cwire_vcasc vcasc 0 50f
"""

# a store of 2 us, long enough to settle at every corner, with the buffer on until 250 ns after STR falls
STORE = HEADER + BLOCKS + """\
ven_bias en_bias_n 0 pwl(0 {{vsup}} 200n {{vsup}} 201n 0 3950n 0 3951n {{vsup}})
vstore store_n 0 pwl(0 {{vsup}} 1450n {{vsup}} 1451n 0 3950n 0 3951n {{vsup}})
vstr str_n 0 pwl(0 {{vsup}} 1700n {{vsup}} 1701n 0 3700n 0 3701n {{vsup}})

.include {root}/bench/trim_search.spice

.control
save v(vdd) v(str) v(vhold) v(vbn) v(vcasc) v(vbp) i(vreplica)
tran 1n 4u 0 5n
let half = v(vdd)[0]/2
meas tran str_fall when v(str)=$&half fall=1
let before = str_fall - 2n
let average_from = str_fall - 100n
let opened = str_fall + 200n
meas tran settled find v(vhold) at=$&before
meas tran held find v(vhold) at=$&opened
* meas keeps seven digits, so the step is read from the held node's deviation
let deviation = 1e6*(v(vhold) - settled)
meas tran before_uv find deviation at=$&before
meas tran opened_uv find deviation at=$&opened
meas tran mirror avg i(vreplica) from=$&average_from to=$&before
meas tran bias find v(vbn) at=$&opened
meas tran cascode find v(vcasc) at=$&opened
meas tran reference_gate find v(vbp) at=$&before
let mirror_current_ua = 1e6*mirror
let injection_uv = opened_uv - before_uv
echo "store_voltage_v = $&settled"
echo "held_voltage_v = $&held"
echo "injection_uv = $&injection_uv"
echo "mirror_current_ua = $&mirror_current_ua"
echo "bias_voltage_v = $&bias"
echo "cascode_voltage_v = $&cascode"
echo "reference_gate_v = $&reference_gate"
.endc
.end
"""

# the hold state with the held nodes at their held voltages, first with the reference asleep and then awake
# the reference's gate starts where the store left it, so that the operating point is not its zero-current state
LEAK = HEADER + BLOCKS + """\
ven_bias en_bias_n 0 {{vsup}}
vstore store_n 0 {{vsup}}
vstr str_n 0 {{vsup}}
vheld vhold 0 dc {held} ac 1
vbias vbn 0 {bias}
vcascode vcasc 0 {cascode}
.nodeset v(vbp)={reference_gate}

.control
alterparam trim_code = {code}
reset
op
let leak_current_fa = 1e15*i(vheld)
echo "leak_current_fa = $&leak_current_fa"
ac lin 1 1meg 1meg
let c_hold_pf = 1e12*mag(i(vheld))/(2*pi*1e6)
echo "c_hold_pf = $&c_hold_pf"
alter ven_bias dc = 0
op
let leak_awake_current_fa = 1e15*i(vheld)
let awake_gate = v(vbp)
echo "leak_awake_current_fa = $&leak_awake_current_fa"
echo "awake_reference_gate_v = $&awake_gate"
.endc
.end
"""

# the droop testbench's sequence, whose first EN after the store comes while the store enable is still on
SEQUENCE = """\
.include {root}/bench/core.spice

vdd vdd 0 {{vsup}}
ven_bias en_bias_n 0 pwl(0 {{vsup}} 200n {{vsup}} 201n 0 2950n 0 2951n {{vsup}} 64200n {{vsup}} 64201n 0)
vstore store_n 0 pwl(0 {{vsup}} 1450n {{vsup}} 1451n 0 2950n 0 2951n {{vsup}} 65450n {{vsup}} 65451n 0)
vstr str_n 0 pwl(0 {{vsup}} 1700n {{vsup}} 1701n 0 2700n 0 2701n {{vsup}} 65700n {{vsup}} 65701n 0)
ven en_n 0 pulse({{vsup}} 0 300n 1n 1n 24n 500n)
"""

# pulse ends are read 0.5 ns before EN's 50% fall, as the droop measurement reads them
WAKE = HEADER + SEQUENCE + """\
.control
alterparam trim_code = {code}
reset
save v(vdd) v(str) v(en) v(vtail) v(vcasc) v(xcore.vhold) v(xcore.xgating.share) i(vtail)
tran 1n 3.4u 0 5n
let half = v(vdd)[0]/2
meas tran str_fall when v(str)=$&half fall=1
meas tran on_fall when v(en)=$&half fall=1 td=$&str_fall
let on_end = on_fall - 0.5n
let woken_start = on_fall + 400n
meas tran woken_rise when v(en)=$&half rise=1 td=$&woken_start
meas tran woken_fall when v(en)=$&half fall=1 td=$&woken_start
let woken_end = woken_fall - 0.5n
meas tran share_fall when v(xcore.xgating.share)=$&half fall=1 td=$&woken_start
meas tran line_on find v(vtail) at=$&on_end
meas tran hold_on find v(xcore.vhold) at=$&on_end
meas tran cascode_on find v(vcasc) at=$&on_end
meas tran current_on find i(vtail) at=$&on_end
meas tran current_woken find i(vtail) at=$&woken_end
meas tran precharge find v(vtail) at=$&share_fall
let follower_offset_mv = 1e3*(line_on - hold_on)
let wake_current_ppm = 1e6*(current_woken/current_on - 1)
let precharge_ns = 1e9*(share_fall - woken_rise)
echo "line_on_v = $&line_on"
echo "hold_on_v = $&hold_on"
echo "cascode_on_v = $&cascode_on"
echo "follower_offset_mv = $&follower_offset_mv"
echo "wake_current_ppm = $&wake_current_ppm"
echo "precharge_v = $&precharge"
echo "precharge_ns = $&precharge_ns"
.endc
.end
"""

DROOP = HEADER + SEQUENCE + """\
.control
alterparam trim_code = {code}
reset
save v(en) v(str) i(vtail)
set wr_singlescale
set wr_vecnames
tran 1n 65.8u 0 5n
let en = v(en)
let str = v(str)
let i_tail = i(vtail)
wrdata transistor_droop en str i_tail
.endc
.end
"""

# buffer and gating with EN high into two receiver loads, VHOLD from a source; a unit tail alone for gm/ID
FOLLOWER = HEADER + """\
.include {root}/bench/load.spice

vdd vdd 0 {{vdd}}
vddl vddl 0 {{vdd}}
vcm cm 0 {{vdd - 0.25}}
rcm cm vcm 10k
xhigh 0 0 0 vdd vdd high sky130_fd_sc_hd__inv_2

vhold hold_source 0 dc {held} ac 1 pwl(0 {held} 1u {held} 1.001u {low} 1.5u {low} 1.501u {held})
rhold hold_source vhold 1k
vbias vbn 0 {bias}
vcascode vcasc 0 {cascode}
xbuffer vdd 0 high vhold vbuf vbn vbuf buffer
xgating vdd 0 high vbuf vtail gating
xload1 vddl 0 vtail vcasc vcm tail1_source receiver_load
vtail tail1_source 0 0
xload2 vddl 0 vtail vcasc vcm 0 receiver_load
cwire_vhold vhold 0 20f
cwire_vbuf vbuf 0 20f
cwire_vtail vtail 0 50f

vgate gate 0 {line}
xunit vddl 0 gate vcasc vcm unit_source receiver_load
vunit unit_source 0 0

.control
ac dec 40 1meg 10g
let gain_db = db(v(vtail)) - db(v(vtail)[0])
meas ac bandwidth when gain_db=-3 fall=1
let bandwidth_mhz = bandwidth/1e6
echo "bandwidth_mhz = $&bandwidth_mhz"

tran 0.05n 1.7u 0 0.2n
let slope = deriv(v(vtail))
meas tran slew max slope from=1.5u to=1.6u
let slew_rate_v_per_us = slew/1e6
echo "slew_rate_v_per_us = $&slew_rate_v_per_us"

* the sweep runs past both measured points, because its last step can fall short of its end
dc vgate {line_start} {line_stop} 1m
meas dc current_low find i(vunit) at={line_low}
meas dc current find i(vunit) at={line}
meas dc current_high find i(vunit) at={line_high}
let gm_id_per_v = (ln(current_high) - ln(current_low))/2m
let tail_current_ua = 1e6*current
echo "gm_id_per_v = $&gm_id_per_v"
echo "tail_current_ua = $&tail_current_ua"
.endc
.end
"""


class BenchError(Exception):
    pass


def figures(log, names):
    """{name: value} from the "name = value" lines of a run, each wanted name exactly once."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", log):
        if name not in names:
            continue
        if name in found:
            raise BenchError(f"{name} was printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise BenchError(f"{name} read {value!r}, not a number") from None
        if not math.isfinite(found[name]):
            raise BenchError(f"{name} read {value!r}, not a finite number")
    if missing := [name for name in names if name not in found]:
        raise BenchError(f"no value for {', '.join(missing)}")
    return found


def parameters(store, leak, wake, follower):
    """The model's parameters from the figures of the block runs."""
    return {
        "c_hold_pf": leak["c_hold_pf"],
        "leak_current_fa": leak["leak_current_fa"],
        "leak_awake_current_fa": leak["leak_awake_current_fa"],
        # the step as the switches open, as charge on the held node
        "injection_charge_fc": store["injection_uv"] * leak["c_hold_pf"] * 1e-3,
        "store_voltage_v": store["store_voltage_v"],
        "mirror_current_ua": store["mirror_current_ua"],
        "gm_id_per_v": follower["gm_id_per_v"],
        "line_voltage_v": wake["line_on_v"],
        "tail_current_ua": follower["tail_current_ua"],
        "follower_offset_mv": wake["follower_offset_mv"],
        # the woken EN's current against the first one's, as a gate voltage through the unit tail's gm/ID
        "wake_offset_uv": 1e6 * math.log1p(wake["wake_current_ppm"] * 1e-6) / follower["gm_id_per_v"],
        "precharge_v": wake["precharge_v"],
        "precharge_ns": wake["precharge_ns"],
        "slew_rate_v_per_us": follower["slew_rate_v_per_us"],
        "bandwidth_mhz": follower["bandwidth_mhz"],
    }


def droop_error_pp(model, transistor):
    return abs(model - transistor)


def deck(template, title, **values):
    return template.format(title=title, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                           root=ROOT, **values)


def simulate(name, text, names=()):
    folder = Path(os.environ["SIGNOFF_DIR"])
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode or re.search(r"(?m)^(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small", log):
        raise BenchError(f"ngspice failed in {name}; see {folder / (name + '.log')}")
    try:
        return figures(done.stdout, names)
    except BenchError as error:
        raise BenchError(f"{name}: {error}") from None


def run_model(folder, values, waveform="model_droop"):
    """Runs the model in Icarus on the droop sequence and returns the waveform's path."""
    folder = Path(folder)
    binary = folder / "model_droop.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "pomba_model.sv"),
                               str(ROOT / "bench" / "model_droop.sv")], capture_output=True, text=True)
    if compiled.returncode:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()}")
    arguments = [f"+{name}={value:.9g}" for name, value in values.items()]
    done = subprocess.run(["vvp", "-n", str(binary), f"+waveform={waveform}", *arguments], cwd=folder,
                          capture_output=True, text=True)
    (folder / "model_droop.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?m)^(FATAL|ERROR)", done.stdout + done.stderr):
        raise BenchError(f"the model failed: {(done.stdout + done.stderr).strip()}")
    return folder / waveform


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])

    store = simulate("store", deck(STORE, "model store: reference, mirror, hold cell and buffer through a long store"),
                     ["trim_code", "store_voltage_v", "held_voltage_v", "injection_uv", "mirror_current_ua", "bias_voltage_v",
                      "cascode_voltage_v", "reference_gate_v"])
    code = int(store["trim_code"])
    leak = simulate("leak", deck(LEAK, "model leakage: hold cell in hold with VHOLD at its held voltage",
                                 held=store["held_voltage_v"], bias=store["bias_voltage_v"], cascode=store["cascode_voltage_v"],
                                 reference_gate=store["reference_gate_v"], code=code),
                    ["leak_current_fa", "c_hold_pf", "leak_awake_current_fa", "awake_reference_gate_v"])
    if abs(leak["awake_reference_gate_v"] - store["reference_gate_v"]) > REFERENCE_GATE_SPREAD:
        raise BenchError(f"the reference did not start in the leakage run: its gate is at {leak['awake_reference_gate_v']:.4g} V, "
                         f"{store['reference_gate_v']:.4g} V in the store")
    wake = simulate("wake", deck(WAKE, "model wake: the core through a store, an EN with the buffer on and one that wakes it", code=code),
                    ["line_on_v", "hold_on_v", "cascode_on_v", "follower_offset_mv", "wake_current_ppm", "precharge_v", "precharge_ns"])
    line = wake["line_on_v"]
    follower = simulate("follower", deck(FOLLOWER, "model follower: buffer and gating into the receiver loads, and a unit tail",
                                         held=wake["hold_on_v"], low=wake["hold_on_v"] - SLEW_STEP, bias=store["bias_voltage_v"],
                                         cascode=wake["cascode_on_v"], line=line, line_low=line - 1e-3, line_high=line + 1e-3,
                                         line_start=line - 2e-3, line_stop=line + 2e-3),
                        ["bandwidth_mhz", "slew_rate_v_per_us", "gm_id_per_v", "tail_current_ua"])
    simulate("transistor_droop", deck(DROOP, "model droop run: the core through a store and 123 hold periods", code=code))

    values = parameters(store, leak, wake, follower)
    try:
        transistor = measure.droop(measure.read(folder / "transistor_droop"))
        waves = measure.read(run_model(folder, values))
        model = measure.droop(waves)
        refresh = measure.store(waves)
        wake_up = measure.wake(waves)
    except measure.WaveformError as error:
        raise BenchError(str(error)) from None

    print(f"trim_code = {code}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"transistor_droop_pct = {transistor['droop_pct']:.5g}")
    print(f"droop_pct = {model['droop_pct']:.5g}")
    print(f"droop_error_pp = {droop_error_pp(model['droop_pct'], transistor['droop_pct']):.5g}")
    print(f"refresh_error_pct = {refresh['error_pct']:.4g}")
    print(f"wake_settle_ns = {wake_up['settle_ns']:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FileNotFoundError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
