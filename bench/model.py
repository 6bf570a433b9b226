#!/usr/bin/env python3
"""Model testbench: block runs for the real-number model's parameters, a transistor droop run, and the model on the same sequence."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

import spice_run
from spice_run import BenchError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402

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
# the waveform gives the transistors' wake-up, so the run is stepped as finely as the wake testbench
WAKE = HEADER + SEQUENCE + """\
.control
alterparam trim_code = {code}
reset
save v(vdd) v(str) v(en) v(vtail) v(vcasc) v(xcore.vhold) i(vtail)
set wr_singlescale
set wr_vecnames
tran 0.1n 3.4u 0 0.2n
let half = v(vdd)[0]/2
meas tran str_fall when v(str)=$&half fall=1
meas tran on_fall when v(en)=$&half fall=1 td=$&str_fall
let on_end = on_fall - 0.5n
let woken_start = on_fall + 400n
meas tran woken_fall when v(en)=$&half fall=1 td=$&woken_start
let woken_end = woken_fall - 0.5n
meas tran line_on find v(vtail) at=$&on_end
meas tran hold_on find v(xcore.vhold) at=$&on_end
meas tran cascode_on find v(vcasc) at=$&on_end
meas tran current_on find i(vtail) at=$&on_end
meas tran current_woken find i(vtail) at=$&woken_end
let follower_offset_mv = 1e3*(line_on - hold_on)
let wake_current_ppm = 1e6*(current_woken/current_on - 1)
echo "line_on_v = $&line_on"
echo "hold_on_v = $&hold_on"
echo "cascode_on_v = $&cascode_on"
echo "follower_offset_mv = $&follower_offset_mv"
echo "wake_current_ppm = $&wake_current_ppm"
let en = v(en)
let str = v(str)
let i_tail = i(vtail)
wrdata transistor_wake en str i_tail
.endc
.end
"""

# reltol as in the droop testbench, which the default of 1e-3 leaves drifting by several microvolts a period
DROOP = HEADER + SEQUENCE + """\
.option reltol=1e-4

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

# buffer and gating woken by EN into two receiver loads, the held nodes from sources; a unit tail alone for gm/ID
# EN and BUF_EN come through kit cells, as in the core's testbenches. The second EN is the one fitted, because the
# first starts from the operating point, whose idle buffer wakes more than a nanosecond later than after a period of hold.
EDGE = HEADER + """\
.include {root}/bench/load.spice

vdd vdd 0 {{vdd}}
vddl vddl 0 {{vdd}}
vcm cm 0 {{vdd - 0.25}}
rcm cm vcm 10k

ven en_n 0 pulse({{vdd}} 0 20n 1n 1n 24n 500n)
xen en_n 0 0 vdd vdd en sky130_fd_sc_hd__inv_2
xbuf_en en 0 0 0 vdd vdd buf_en sky130_fd_sc_hd__or2_2

vhold vhold 0 {held}
vbias vbn 0 {bias}
vcascode vcasc 0 {cascode}
xbuffer vdd 0 buf_en vhold vbuf vbn vbuf buffer
xgating vdd 0 en vbuf vtail gating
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
save v(en) v(xgating.share) v(vtail) i(vtail) i(vunit)
set wr_singlescale
set wr_vecnames
tran 0.01n 550n 0 0.05n
let en = v(en)
let share = v(xgating.share)
let line = v(vtail)
let i_tail = i(vtail)
wrdata edge en share line i_tail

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

# a swing of the line counts once it leaves its final value by this fraction of its largest excursion after the share
SWING_FRACTION = 0.05

# the line's settling is fitted where it lies between these fractions of its excursion
SETTLING_BAND = (0.03, 0.3)

# the tail is fitted where the line lies within this fraction of its excursion, where its last 2% of current is decided
TAIL_FIT_FRACTION = 0.1

# the pulse must end this many of the line's time constants after its excursion, or its end is no final value
SETTLED_TIME_CONSTANTS = 5

# the tail's lag is searched on this grid, in ns, and the fit resamples the edge at 10 ps
TAIL_LAGS_NS = numpy.arange(0.05, 5.0001, 0.05)
FIT_STEP = 10e-12


def edge_times(waves):
    """The last whole EN pulse's rise and end, and the share's fall inside it."""
    time = waves["time"]
    whole = measure.pulses(time, waves["en"])
    if not whole:
        raise BenchError("no whole EN pulse in the edge run")
    rise, end = whole[-1]
    shares = [fall for fall in measure.edges(time, waves["share"], rising=False) if rise < fall < end]
    if not shares:
        raise BenchError("the share does not end inside the EN pulse")
    return rise, end, shares[0]


def line_settling(waves):
    """The line at the share's end, its excursion after it, when it starts to settle from there and with what time constant.

    The excursion is the farthest point of the line's last swing to one side of its final value, after the share. The settling
    starts where the exponential fitted to its approach meets the excursion, which is how late the buffer takes the line over.
    """
    time, line = waves["time"], waves["line"]
    rise, end, share_fall = edge_times(waves)
    final = measure.sample(time, line, end)
    after = numpy.flatnonzero((time >= share_fall) & (time <= end))
    away = line[after] - final
    swing = after[numpy.abs(away) > SWING_FRACTION * numpy.max(numpy.abs(away))]
    sides = numpy.flatnonzero(numpy.diff(numpy.sign(line[swing] - final)))
    last = swing[sides[-1] + 1:] if len(sides) else after
    peak = last[numpy.argmax(numpy.abs(line[last] - final))]
    excursion = line[peak] - final
    error = numpy.abs(line - final)
    low, high = SETTLING_BAND
    band = (time >= time[peak]) & (time <= end) & (error >= low * abs(excursion)) & (error <= high * abs(excursion))
    if numpy.count_nonzero(band) < 5:
        raise BenchError(f"the line does not settle from its {excursion * 1e3:.3g} mV excursion before the pulse ends")
    slope, intercept = numpy.polyfit(time[band], numpy.log(error[band]), 1)
    if not slope < 0:
        raise BenchError("the line moves away from its final value after its excursion")
    if end - time[peak] < SETTLED_TIME_CONSTANTS / -slope:
        raise BenchError(f"the line still settles with {-1e9 / slope:.3g} ns as the pulse ends")
    recovery = max((math.log(abs(excursion)) - intercept) / slope, time[peak])
    return {"precharge_v": measure.sample(time, line, share_fall), "precharge_ns": (share_fall - rise) * 1e9,
            "excursion_mv": excursion * 1e3, "excursion_ns": (time[peak] - rise) * 1e9, "recovery_ns": (recovery - rise) * 1e9,
            "line_time_constant_ns": -1e9 / slope}


def lagged(values, lag, step):
    """values through a first-order lag, sample by sample, as the model steps it."""
    decay = math.exp(-step / lag)
    out = numpy.empty_like(values)
    out[0] = values[0]
    for index in range(1, len(values)):
        out[index] = values[index] + (out[index - 1] - values[index]) * decay
    return out


def tail_response(waves, gm_id_per_v, settling):
    """Lag of the tail's channel behind its gate and the channel charge per volt that its source carries.

    The model gives the current as the unit tail's at the lagged gate voltage, plus that charge's flow through the source.
    """
    rise, end, _ = edge_times(waves)
    time = numpy.arange(rise, end, FIT_STEP)
    line = numpy.interp(time, waves["time"], waves["line"])
    current = numpy.interp(time, waves["time"], waves["i_tail"])
    near = numpy.abs(line - line[-1]) <= TAIL_FIT_FRACTION * abs(settling["excursion_mv"]) * 1e-3
    fitted = (time >= rise + settling["excursion_ns"] * 1e-9) & near
    if numpy.count_nonzero(fitted) < 10:
        raise BenchError("the line comes near its final value too late to fit the tail")
    best = None
    for lag_ns in TAIL_LAGS_NS:
        gate = lagged(line, lag_ns * 1e-9, FIT_STEP)
        flow = (line - gate) / (lag_ns * 1e-9)
        rest = current - current[-1] * numpy.exp(gm_id_per_v * (gate - line[-1]))
        charge = numpy.sum(rest[fitted] * flow[fitted]) / numpy.sum(flow[fitted] ** 2)
        error = numpy.sum((rest[fitted] - charge * flow[fitted]) ** 2)
        if best is None or error < best[0]:
            best = (error, lag_ns, charge)
    if best[1] in (TAIL_LAGS_NS[0], TAIL_LAGS_NS[-1]):
        raise BenchError(f"the tail's lag fits best at {best[1]:.3g} ns, the end of the range searched")
    return {"tail_lag_ns": best[1], "tail_charge_pf": best[2] * 1e12}


def parameters(store, leak, wake, edge, settling, response):
    """The model's parameters from the figures of the block runs."""
    return {
        "c_hold_pf": leak["c_hold_pf"],
        "leak_current_fa": leak["leak_current_fa"],
        "leak_awake_current_fa": leak["leak_awake_current_fa"],
        # the step as the switches open, as charge on the held node
        "injection_charge_fc": store["injection_uv"] * leak["c_hold_pf"] * 1e-3,
        "store_voltage_v": store["store_voltage_v"],
        "mirror_current_ua": store["mirror_current_ua"],
        "gm_id_per_v": edge["gm_id_per_v"],
        "line_voltage_v": wake["line_on_v"],
        "tail_current_ua": edge["tail_current_ua"],
        "follower_offset_mv": wake["follower_offset_mv"],
        # the woken EN's current against the first one's, as a gate voltage through the unit tail's gm/ID
        "wake_offset_uv": 1e6 * math.log1p(wake["wake_current_ppm"] * 1e-6) / edge["gm_id_per_v"],
        "precharge_v": settling["precharge_v"],
        "precharge_ns": settling["precharge_ns"],
        "excursion_mv": settling["excursion_mv"],
        "excursion_ns": settling["excursion_ns"],
        "recovery_ns": settling["recovery_ns"],
        "line_time_constant_ns": settling["line_time_constant_ns"],
        "tail_lag_ns": response["tail_lag_ns"],
        "tail_charge_pf": response["tail_charge_pf"],
    }


def droop_error_pp(model, transistor):
    return abs(model - transistor)


def wake_error_ns(model, transistor):
    return abs(model - transistor)


def deck(template, title, **values):
    return template.format(title=title, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                           root=ROOT, **values)


def simulate(name, text, names=()):
    log = spice_run.run(name, text)
    try:
        return spice_run.figures(log, names)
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


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--blocks", action="store_true", help="the block runs and the model alone, without the transistor droop run")
    blocks_only = parser.parse_args(argv).blocks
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
                    ["line_on_v", "hold_on_v", "cascode_on_v", "follower_offset_mv", "wake_current_ppm"])
    line = wake["line_on_v"]
    edge = simulate("edge", deck(EDGE, "model edge: buffer and gating woken by EN into the receiver loads, and a unit tail",
                                 held=wake["hold_on_v"], bias=store["bias_voltage_v"], cascode=wake["cascode_on_v"], line=line,
                                 line_low=line - 1e-3, line_high=line + 1e-3, line_start=line - 2e-3, line_stop=line + 2e-3),
                    ["gm_id_per_v", "tail_current_ua"])
    if not blocks_only:
        simulate("transistor_droop", deck(DROOP, "model droop run: the core through a store and 123 hold periods", code=code))

    try:
        edge_waves = measure.read(folder / "edge")
        settling = line_settling(edge_waves)
        response = tail_response(edge_waves, edge["gm_id_per_v"], settling)
        values = parameters(store, leak, wake, edge, settling, response)
        transistor = None if blocks_only else measure.droop(measure.read(folder / "transistor_droop"))
        transistor_wake = measure.wake(measure.read(folder / "transistor_wake"))
        waves = measure.read(run_model(folder, values))
        model = measure.droop(waves)
        refresh = measure.store(waves)
        wake_up = measure.wake(waves)
    except measure.WaveformError as error:
        raise BenchError(str(error)) from None

    print(f"trim_code = {code}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    # the held node's larger leakage of the two, asleep and awake, from the transistors' operating points
    print(f"leak_max_fa = {max(leak['leak_current_fa'], leak['leak_awake_current_fa']):.5g}")
    print(f"droop_pct = {model['droop_pct']:.5g}")
    if transistor:
        print(f"transistor_droop_pct = {transistor['droop_pct']:.5g}")
        print(f"droop_error_pp = {droop_error_pp(model['droop_pct'], transistor['droop_pct']):.5g}")
    print(f"refresh_error_pct = {refresh['error_pct']:.4g}")
    print(f"transistor_wake_ns = {transistor_wake['settle_ns']:.4g}")
    print(f"wake_settle_ns = {wake_up['settle_ns']:.4g}")
    print(f"wake_error_ns = {wake_error_ns(wake_up['settle_ns'], transistor_wake['settle_ns']):.4g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, FileNotFoundError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
