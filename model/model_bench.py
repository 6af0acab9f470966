#!/usr/bin/env python3
import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"

TEMPERATURES = [5.0 * k for k in range(17)]
COMPARATORS = ["c1", "c5", "f1", "f2", "f3"]
OFFSET_LEVELS = (0.07, 0.40)
MISMATCH_BISECTIONS = 5        # to 0.5 mV over the first 16 mV window
CODES = 64
VALID_TO_READ = 20e-9          # code read 20 ns after valid, as in the conversion bench
HOLD_LEVELS = ("low", "mid", "high")
DROOP_MARKS = ("at=135n", "at=995n")     # droop read from 10 ns after the hold edge to the next track
POWERDOWN_WINDOW = (112.5e-9, 237.5e-9)   # two clock periods in power-down, before pd falls
DUTY_PERIOD = 1e-3

# BRIDGE
R25 = 10e3
BETA = 3950.0
R_FIXED = 5.3e3
MODEL_VREF = 0.5               # the model testbench's reference

MODEL_SOURCES = [
    "model/varlin_bridge.sv",
    "model/varlin_analog.sv",
    "model/varlin_model.sv",
    "model/varlin_model_tb.sv",
    "rtl/varlin_sequencer.sv",
    "rtl/varlin_control.sv",
    "rtl/varlin_logic.sv",
]

QUOTES = "\"'"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


# DECKS
def spiceinit(folder):
    lines = [
        "set num_threads=1",
        "set ng_nomodcheck",
        "set norefvalue",
        "set numdgt=10",
    ]
    lines += [f"osdi {OSDI / name}" for name in
              ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def absolute(path):
    path = Path(path)
    return path if path.is_absolute() else ROOT / path


def inline_includes(text):
    """Project includes are copied in, because d_cosim's library path holds $ROOT,
    which only signoff's own decks have replaced."""
    lines = []
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if not match:
            lines.append(line)
            continue
        path = absolute(match.group(1).strip(QUOTES))
        if not path.is_file():
            raise BenchError(f"missing include {match.group(1)}")
        for inner in path.read_text().replace("$ROOT", str(ROOT)).splitlines():
            nested = re.match(r"\s*\.include\s+(\S+)\s*$", inner, re.IGNORECASE)
            if nested:
                inner = f".include {absolute(nested.group(1).strip(QUOTES))}"
            lines.append(inner)
    return "\n".join(lines)


def compose(text, header, netlist):
    lines = text.splitlines()
    if not lines:
        raise BenchError("empty deck")
    body = inline_includes("\n".join(lines[1:]))
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", body]) + "\n"


def without_cells(text, cells):
    """A bench deck with its includes of the listed cells dropped, since the netlist
    that signoff writes holds them, extracted where they are drawn."""
    kept = []
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and Path(match.group(1).strip(QUOTES)).stem in cells:
            continue
        kept.append(line)
    return "\n".join(kept) + "\n"


def hold_deck(text):
    """The sample-and-hold bench's deck, checked for the droop window that
    hold_parameters assumes."""
    for mark in DROOP_MARKS:
        if mark not in text:
            raise BenchError(f"the sample-and-hold bench no longer reads its droop {mark}")
    return without_cells(text, ("varlin_sample_hold", "varlin_comparator_bank"))


def flattened(netlist_text):
    """True where the bank is extracted flat, so that the inner net xc1.decide_p of
    the schematic is named xc1_decide_p."""
    if re.search(r"^\s*x\S*\s.*\bvarlin_comparator\s*$", netlist_text, re.IGNORECASE | re.MULTILINE):
        return False
    if "xc1_decide_p" in netlist_text:
        return True
    raise BenchError("the netlist holds neither the bank's comparators nor its extracted nets")


def offset_deck(text, flat, levels=OFFSET_LEVELS, bisections=None):
    """The offset bench's circuit with its bisection run once at each level, in one
    ngspice run, so that both levels see the same mismatch draw. Inner nets of the
    bank are renamed as signoff renames them in its own decks. bisections, where given,
    replaces the bench's own count of bisections of the first window."""
    if bisections is not None:
        text, count = re.subn(r"(?m)^\.param bisections = \d+$", f".param bisections = {int(bisections)}", text)
        if count != 1:
            raise BenchError("the offset bench no longer sets its bisections")
    if flat:
        text = re.sub(r"\bxbank\.(x\w+)\.(\w+)", r"xbank.\1_\2", text)
    start = text.find("\n.control")
    end = text.find("\n.endc", start)
    if start < 0 or end < 0:
        raise BenchError("the offset bench has no control section")
    circuit = text[:start]
    search = text[start + len("\n.control"):end]
    if not re.search(r"(?m)^vref_source .*\{vcm\}", circuit) or "level" not in search:
        raise BenchError("the offset bench no longer drives vref_source from level")
    if not re.search(r"(?m)^stop when v\(decided\)", search):
        raise BenchError("the offset bench's search no longer sets its stop after a reset")

    control = [".control"]
    for level in levels:
        # The search resets the circuit before its high-start steps, which would undo an
        # alter, so the level is a parameter of the circuit. The search sets its own stop,
        # which the reset here drops.
        control += [
            f"alterparam vcm = {level}",
            "alterparam held_start = 0",
            "reset",
            "setplot const",
            f"let level = {level}",
            f'echo "model_offset_level = {level}"',
            search.strip("\n"),
        ]
    control.append(".endc")
    return circuit + "\n" + "\n".join(control) + "\n\n.end\n"


# SIMULATION
class Runner:
    def __init__(self, folder, log):
        self.folder = folder
        self.log = log

    def cpu(self):
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    def ngspice(self, name, deck):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        spiceinit(folder)
        (folder / "run.sp").write_text(deck)
        before = self.cpu()
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                                capture_output=True, text=True)
        output = result.stdout + result.stderr
        (folder / "run.log").write_text(output)
        self.note(f"{name}: {self.cpu() - before:.1f} CPU-s")
        check_simulation(output, result.returncode, name)
        return output, folder

    def command(self, name, arguments):
        before = self.cpu()
        result = subprocess.run(arguments, cwd=self.folder, capture_output=True, text=True)
        output = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(output)
        self.note(f"{name}: {self.cpu() - before:.1f} CPU-s")
        if result.returncode != 0:
            raise BenchError(f"{name} failed:\n{output[-2000:]}")
        return output

    def note(self, text):
        with open(self.log, "a") as handle:
            handle.write(text + "\n")


FATAL = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"could not find|unknown subckt|singular matrix", re.IGNORECASE | re.MULTILINE)


def check_simulation(output, returncode, name):
    if returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {returncode}:\n{output[-2000:]}")
    match = FATAL.search(output)
    if match:
        line = output[output.rfind("\n", 0, match.start()) + 1:output.find("\n", match.end())]
        raise BenchError(f"{name}: {line.strip()}")


# PARSING
def assignments(text):
    """Every 'name = number' line, the last value of each name."""
    found = {}
    for line in text.splitlines():
        match = re.match(rf"^\s*([\w.()#\[\]]+)\s*=\s*({NUMBER})\s*$", line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def ladder_parameters(values):
    """Model taps as fractions of vref: the open ladder, each segment's ends with the
    sub ladder across it, and the sub ladder's own ratios averaged over the segments."""
    def voltage(node):
        if node not in values:
            raise BenchError(f"ladder run printed no {node}")
        return values[node]

    reference = voltage("vref")
    if reference <= 0:
        raise BenchError("ladder run has no reference")
    parameters = {}
    open_taps = [voltage(f"open_t{k}") / reference for k in range(9)]
    for k, tap in enumerate(open_taps):
        parameters[f"break_tap{k}"] = tap
    ratios = [[] for _ in range(8)]
    for k in range(8):
        low = voltage(f"load{k}_t{k}")
        high = voltage(f"load{k}_t{k + 1}")
        if high <= low:
            raise BenchError(f"segment {k} has its ends reversed")
        parameters[f"segment{k}_low"] = low / reference
        parameters[f"segment{k}_high"] = high / reference
        for i in range(1, 8):
            ratios[i].append((voltage(f"load{k}_s{i}") - low) / (high - low))
    for i in range(1, 8):
        parameters[f"sub_tap{i}"] = sum(ratios[i]) / len(ratios[i])
    order = open_taps + [parameters[f"sub_tap{i}"] for i in range(1, 8)]
    if any(b <= a for a, b in zip(open_taps, open_taps[1:])) or not 0 < open_taps[0] < open_taps[-1] < 1:
        raise BenchError("open break taps are not in order")
    subs = [0.0] + [parameters[f"sub_tap{i}"] for i in range(1, 8)] + [1.0]
    if any(b <= a for a, b in zip(subs, subs[1:])):
        raise BenchError("sub-ladder ratios are not in order")
    if any(math.isnan(value) for value in order):
        raise BenchError("ladder run gave nan")
    return parameters


def offsets(text, levels=OFFSET_LEVELS):
    """Offsets in volts from the doubled offset bench, each comparator at each level."""
    found = {}
    level = None
    for line in text.splitlines():
        match = re.match(rf"^\s*model_offset_level\s*=\s*({NUMBER})\s*$", line)
        if match:
            level = float(match.group(1))
            continue
        match = re.match(rf"^\s*offset_(c1|c5|f1|f2|f3)_mv\s*=\s*({NUMBER})\s*$", line)
        if match and level is not None:
            found[(level, match.group(1))] = 1e-3 * float(match.group(2))
    parameters = {"offset_low_level": levels[0], "offset_high_level": levels[1]}
    for name in COMPARATORS:
        for level, side in zip(levels, ("low", "high")):
            key = (level, name)
            if key not in found:
                raise BenchError(f"no offset of {name} at {level} V")
            parameters[f"offset_{name}_{side}"] = found[key]
    return parameters


def hold_parameters(values):
    """Tracking time constant, pedestal and droop rate of the sample-and-hold bench.
    The model takes one pedestal and one droop rate for every level, so the signed
    values at the three levels are averaged. The bench prints droop as the fall of
    vhold, and the model wants its rise in V/us."""
    def value(name):
        if name not in values:
            raise BenchError(f"the sample-and-hold run printed no {name}")
        found = values[name]
        if math.isnan(found) or math.isinf(found):
            raise BenchError(f"the sample-and-hold run gave {found} for {name}")
        return found

    tau = value("tau_ns")
    if not 0 < tau < 100:
        raise BenchError(f"hold time constant of {tau} ns")
    pedestal = sum(value(f"pedestal_{level}_mv") for level in HOLD_LEVELS) / len(HOLD_LEVELS)
    droop = sum(value(f"droop_{level}_mv") for level in HOLD_LEVELS) / len(HOLD_LEVELS)
    start, end = (float(mark[3:-1]) for mark in DROOP_MARKS)
    return {"hold_tau_ns": tau, "hold_pedestal": 1e-3 * pedestal,
            "hold_droop": -1e-3 * droop / (1e-3 * (end - start))}


def decision_time(values):
    """Worst decision time of the bank's five comparators, in ns."""
    found = values.get("decision_ns")
    if found is None:
        raise BenchError("the decision run printed no decision time")
    if not 0 < found < 31.25:
        raise BenchError(f"decision time of {found} ns, outside half a clock period")
    return found


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no {path.name}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise BenchError(f"{path.name} holds no waveform")
    names = [name.lower() for name in lines[0]]
    columns = {name: [] for name in names}
    for row in lines[1:]:
        if len(row) != len(names):
            raise BenchError(f"{path.name} has a short row")
        try:
            values = [float(value) for value in row]
        except ValueError:
            raise BenchError(f"{path.name} has a garbled row")
        for name, value in zip(names, values):
            columns[name].append(value)
    if "time" not in columns:
        raise BenchError(f"{path.name} has no time column")
    times = columns["time"]
    if any(b < a for a, b in zip(times, times[1:])):
        raise BenchError(f"{path.name} goes back in time")
    return columns


def column(data, name):
    if name not in data:
        raise BenchError(f"waveform has no {name}")
    return data[name]


def crossings(times, values, level, rising=True):
    found = []
    for k in range(1, len(times)):
        a, b = values[k - 1], values[k]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            found.append(times[k - 1] + (level - a) / (b - a) * (times[k] - times[k - 1]))
    return found


def value_at(times, values, moment):
    if not times[0] <= moment <= times[-1]:
        raise BenchError(f"{moment:.4g} s lies outside the waveform")
    for k in range(1, len(times)):
        if times[k] >= moment:
            span = times[k] - times[k - 1]
            if span == 0:
                return values[k]
            return values[k - 1] + (values[k] - values[k - 1]) * (moment - times[k - 1]) / span
    return values[-1]


def integral(times, values, start, end):
    """Trapezoidal integral from start to end, with the ends interpolated."""
    if not times[0] <= start < end <= times[-1]:
        raise BenchError("integration window lies outside the waveform")
    points = [(start, value_at(times, values, start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < end]
    points.append((end, value_at(times, values, end)))
    return sum(0.5 * (v0 + v1) * (t1 - t0) for (t0, v0), (t1, v1) in zip(points, points[1:]))


def conversion_codes(data, count=len(TEMPERATURES)):
    """Code after each of the first count valid pulses."""
    times = column(data, "time")
    half = 0.5 * column(data, "v(vdd)")[0]
    edges = crossings(times, column(data, "v(valid)"), half)
    if len(edges) < count:
        raise BenchError(f"{len(edges)} valid pulses where {count} were due")
    codes = []
    for edge in edges[:count]:
        moment = edge + VALID_TO_READ
        code = 0
        for bit in range(6):
            if value_at(times, column(data, f"v(code{bit})"), moment) > half:
                code += 1 << bit
        codes.append(code)
    return codes


def wake_currents(data, pins=("i(vsupply)", "i(vref_meter)")):
    """Power-down current and the charge from pd falling to the first valid code, from
    the listed pins together. vsupply's current is negative and vref_meter's positive."""
    times = column(data, "time")
    drawn = [0.0] * len(times)
    for pin in pins:
        sign = -1.0 if pin == "i(vsupply)" else 1.0
        drawn = [total + sign * value for total, value in zip(drawn, column(data, pin))]
    half = 0.5 * column(data, "v(vdd)")[0]
    falls = crossings(times, column(data, "v(pd)"), half, rising=False)
    if not falls:
        raise BenchError("pd never falls")
    start = falls[0]
    valids = [t for t in crossings(times, column(data, "v(valid)"), half) if t > start]
    if not valids:
        raise BenchError("no valid code after pd falls")
    low, high = POWERDOWN_WINDOW
    if high > start:
        raise BenchError("the power-down window runs past pd falling")
    powerdown = integral(times, drawn, low, high) / (high - low)
    charge = integral(times, drawn, start, valids[0])
    return {"powerdown_current": powerdown, "wake_charge": charge, "wake_time": valids[0] - start}


def conversion_current(data, first=8):
    """Average current from the vdd and vref pins over one whole conversion, from the
    rise of valid number first to the next one."""
    times = column(data, "time")
    supply = column(data, "i(vsupply)")
    reference = column(data, "i(vref_meter)")
    drawn = [r - s for r, s in zip(reference, supply)]
    half = 0.5 * column(data, "v(vdd)")[0]
    edges = crossings(times, column(data, "v(valid)"), half)
    if len(edges) < first + 1:
        raise BenchError(f"{len(edges)} valid pulses where {first + 1} were due")
    start, end = edges[first - 1], edges[first]
    return integral(times, drawn, start, end) / (end - start)


def model_points(text, kind):
    """(input, code) pairs that the model's testbench printed for one kind of run."""
    points = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != kind:
            continue
        if len(fields) != 3:
            raise BenchError(f"garbled model line: {line}")
        try:
            level = float(fields[1])
            code = int(fields[2])
        except ValueError:
            raise BenchError(f"model gave no code: {line}")
        if not 0 <= code < CODES:
            raise BenchError(f"model code out of range: {line}")
        points.append((level, code))
    return points


# FIGURES
def missing_codes(codes):
    codes = list(codes)
    if not codes:
        raise BenchError("no codes")
    for code in codes:
        if not isinstance(code, int) or not 0 <= code < CODES:
            raise BenchError(f"not a code: {code}")
    return CODES - len(set(codes))


def bridge_ratio(temperature):
    thermistor = R25 * math.exp(BETA * (1.0 / (temperature + 273.15) - 1.0 / 298.15))
    return R_FIXED / (thermistor + R_FIXED)


def ideal_position(level, reference=MODEL_VREF):
    """Input level in codes of the ideal piecewise-linear converter: breaks at the bridge
    outputs of 0, 10 .. 80 C and eight equal codes between each pair."""
    breaks = [reference * bridge_ratio(10.0 * k) for k in range(9)]
    k = 0
    while k < 7 and level >= breaks[k + 1]:
        k += 1
    return 8 * k + 8 * (level - breaks[k]) / (breaks[k + 1] - breaks[k])


def linearity(points, reference=MODEL_VREF):
    """Largest INL and DNL magnitudes in LSB of a ramp's (input, code) points against the
    ideal piecewise-linear converter. Each code's count of points sets its width, so the
    transition into code c lies where the points below c end, and the LSB is that of the
    segment the transition falls in."""
    points = sorted(points)
    if len(points) < 2:
        raise BenchError("too few ramp points")
    levels = [level for level, _ in points]
    step = (levels[-1] - levels[0]) / (len(levels) - 1)
    if step <= 0 or any(abs(b - a - step) > 0.02 * step for a, b in zip(levels, levels[1:])):
        raise BenchError("ramp points are not evenly spaced")
    counts = [0] * CODES
    for _, code in points:
        if not isinstance(code, int) or not 0 <= code < CODES:
            raise BenchError(f"not a code: {code}")
        counts[code] += 1
    if counts[0] == 0 or counts[-1] == 0:
        raise BenchError("the ramp does not reach both end codes")

    # Transitions from the cumulative count, the first point standing for half a step.
    start = levels[0] - 0.5 * step
    transitions = {}
    below = 0
    for code in range(1, CODES):
        below += counts[code - 1]
        transitions[code] = ideal_position(start + below * step, reference)
    inl = [transitions[code] - code for code in range(1, CODES)]
    dnl = [transitions[code + 1] - transitions[code] - 1 for code in range(1, CODES - 1)]
    return max(abs(value) for value in inl), max(abs(value) for value in dnl)


def max_code_difference(model, circuit):
    if len(model) != len(circuit) or not model:
        raise BenchError(f"{len(model)} model codes against {len(circuit)} from the circuit")
    return max(abs(a - b) for a, b in zip(model, circuit))


def duty_current(active_current, powerdown_current, wake_time, period=DUTY_PERIOD):
    if not 0 < wake_time < period:
        raise BenchError("wake time outside the period")
    return (active_current * wake_time + powerdown_current * (period - wake_time)) / period


def write_parameters(path, parameters):
    lines = [f"{name} = {value:.9g}" for name, value in parameters.items()]
    Path(path).write_text("# Generated by model/model_bench.py from block simulations.\n"
                          + "\n".join(lines) + "\n")


def write_table(path, heading, rows):
    Path(path).write_text(heading + "\n" + "\n".join(",".join(str(v) for v in row) for row in rows) + "\n")


# BENCH
def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
            Path(os.environ["SIGNOFF_NETLIST"]), bool(os.environ.get("SIGNOFF_SEED")))


def compile_model(runner):
    sources = [str(ROOT / source) for source in MODEL_SOURCES]
    runner.command("iverilog", ["iverilog", "-g2012", "-o", "varlin_model.vvp"] + sources)


def run_model(runner, name, plusargs):
    return runner.command(name, ["vvp", "-n", "varlin_model.vvp"] + plusargs)


def main():
    parser = argparse.ArgumentParser(
        description="Model bench of VARLIN: block simulations set the model's parameters, then the model runs in Icarus.")
    parser.parse_args()
    folder, header, netlist, mismatch = environment()
    log = folder / "model_bench.log"
    log.write_text("")
    runner = Runner(folder, log)
    started = time.time()

    # LADDERS
    output, _ = runner.ngspice("ladders", compose((ROOT / "model/ladders.sp").read_text(), header, netlist))
    parameters = ladder_parameters(assignments(output))

    # COMPARATOR OFFSETS
    # A mismatch sample feeds missing_codes alone, so its search stops at 0.5 mV, a
    # seventh of the smallest LSB, one bisection short of the offset bench's 250 uV.
    deck = offset_deck((ROOT / "benches/offset.sp").read_text(), flattened(netlist.read_text()),
                       bisections=MISMATCH_BISECTIONS if mismatch else None)
    output, _ = runner.ngspice("offsets", compose(deck, header, netlist))
    parameters.update(offsets(output))

    # SAMPLE-AND-HOLD AND DECISION TIME
    # The decks of the sample_hold and decision benches, so that the model holds and
    # decides as those rows measure. A mismatch sample skips both and keeps the model's
    # own values: the pedestal and droop move all five comparators' edges together and
    # the decision time only delays a result that the control reads a cycle later, so
    # neither changes the sample's missing codes or DNL, while the two runs (36 to 43
    # CPU-seconds) would more than double the sample's 28.
    if not mismatch:
        deck = hold_deck((ROOT / "benches/sample_hold.sp").read_text())
        output, _ = runner.ngspice("sample_hold", compose(deck, header, netlist))
        parameters.update(hold_parameters(assignments(output)))
        deck = without_cells((ROOT / "benches/decision.sp").read_text(), ("varlin_comparator_bank",))
        output, _ = runner.ngspice("decision", compose(deck, header, netlist))
        parameters["decision_ns"] = decision_time(assignments(output))

    # CIRCUIT RUNS AT NOMINAL AND TYPICAL
    # A mismatch sample needs the offsets alone, and the rows that compare with the
    # circuit and give the duty-cycled current hold at typical only.
    circuit_codes = None
    typical = not mismatch and os.environ.get("SIGNOFF_CORNER") == "tt"
    if typical:
        _, run = runner.ngspice("conversions", compose((ROOT / "model/conversions.sp").read_text(), header, netlist))
        data = read_wrdata(run / "conversions.data")
        circuit_codes = conversion_codes(data)
        analog_current = conversion_current(data)

        # The control's share comes from its routed netlist alone, and the analog core's
        # from the conversions above. The core draws its conversion current over the
        # whole wake, though its ladder is off in the first three cycles, so the figure
        # errs high.
        _, run = runner.ngspice("control_wake", compose((ROOT / "model/control_wake.sp").read_text(), header, netlist))
        control = wake_currents(read_wrdata(run / "wake.data"), pins=("i(vsupply)",))
        output, _ = runner.ngspice("analog_powerdown",
                                   compose((ROOT / "model/analog_powerdown.sp").read_text(), header, netlist))
        analog_powerdown = assignments(output).get("analog_powerdown")
        if analog_powerdown is None:
            raise BenchError("the analog power-down run printed no current")

        parameters["active_current"] = control["wake_charge"] / control["wake_time"] + analog_current
        parameters["powerdown_current"] = control["powerdown_current"] + analog_powerdown
        runner.note("control: {:.4g} C in {:.4g} s, power-down {:.4g} A; analog: {:.4g} A converting, "
                    "{:.4g} A in power-down".format(control["wake_charge"], control["wake_time"],
                                                   control["powerdown_current"], analog_current, analog_powerdown))

    write_parameters(folder / "model_parameters.txt", parameters)
    plusarg = f"+model_parameters={folder / 'model_parameters.txt'}"

    # MODEL
    compile_model(runner)
    ramp = model_points(run_model(runner, "model_ramp", ["+mode=ramp", plusarg]), "ramp")
    if len(ramp) != 1024:
        raise BenchError(f"ramp gave {len(ramp)} points")
    write_table(folder / "model_ramp.csv", "vin_v,code", ramp)
    figures = {"missing_codes": missing_codes(code for _, code in ramp)}
    figures["inl_lsb"], figures["dnl_lsb"] = linearity(ramp)

    if typical:
        listed = "+temperatures=" + ",".join(f"{t:g}" for t in TEMPERATURES)
        converted = model_points(run_model(runner, "model_temperatures", ["+mode=temperatures", listed, plusarg]),
                                 "conversion")
        if [t for t, _ in converted] != TEMPERATURES:
            raise BenchError("model converted other temperatures than listed")
        model_codes = [code for _, code in converted]
        write_table(folder / "model_conversions.csv", "temperature_c,circuit_code,model_code",
                    zip(TEMPERATURES, circuit_codes, model_codes))
        figures["max_diff_lsb"] = max_code_difference(model_codes, circuit_codes)

        duty = assignments(run_model(runner, "model_duty", ["+mode=duty", plusarg]))
        if "duty_current_ua" not in duty or "wake_ns" not in duty:
            raise BenchError("the model's duty run printed no current")
        figures["duty_current_ua"] = duty["duty_current_ua"]

    # Offsets go beside the count, so that a sample shows the mismatch it drew.
    for name in COMPARATORS:
        for side in ("low", "high"):
            figures[f"offset_{name}_{side}_mv"] = 1e3 * parameters[f"offset_{name}_{side}"]

    runner.note(f"wall {time.time() - started:.1f} s, CPU {runner.cpu():.1f} s")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
