#!/usr/bin/env python3
import argparse
import filecmp
import math
import os
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_PARAMS = ROOT / "scripts" / "ladder.toml"
DEFAULT_OUT = ROOT / "spice"
KELVIN = 273.15
T_NOMINAL_C = 27.0
GRID_UM = 0.005

BREAK_CELL = "varlin_break_ladder"
SUB_CELL = "varlin_sub_ladder"


class LadderError(Exception):
    pass


# PARAMETERS

def require(table, key, where, kind=float):
    if not isinstance(table, dict) or key not in table:
        raise LadderError(f"missing parameter {where}.{key}")
    value = table[key]
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise LadderError(f"{where}.{key} must be a number, got {value!r}")
        return float(value)
    if kind is int:
        if isinstance(value, bool) or not isinstance(value, int):
            raise LadderError(f"{where}.{key} must be an integer, got {value!r}")
        return value
    if not isinstance(value, kind):
        raise LadderError(f"{where}.{key} has the wrong type: {value!r}")
    return value


def positive(value, name):
    if not value > 0:
        raise LadderError(f"{name} must be positive, got {value}")
    return value


def read_material(materials, name):
    if name not in materials:
        raise LadderError(f"missing parameter materials.{name}")
    table = materials[name]
    where = f"materials.{name}"
    sheets = require(table, "sheet_ohm", where, dict)
    material = {
        "name": name,
        "sheet_ohm": {},
        "width_offset_um": require(table, "width_offset_um", where),
        "end_ohm_um": positive(require(table, "end_ohm_um", where), f"{where}.end_ohm_um"),
    }
    for key in ("tc1", "tc2", "end_tc1", "end_tc2"):
        material[key] = require(table, key, where)
    for sheet in ("typ", "wcs", "bcs"):
        material["sheet_ohm"][sheet] = positive(
            require(sheets, sheet, f"{where}.sheet_ohm"), f"{where}.sheet_ohm.{sheet}")
    return material


def read_params(path):
    try:
        with open(path, "rb") as handle:
            raw = tomllib.load(handle)
    except FileNotFoundError:
        raise LadderError(f"parameter file not found: {path}")
    except tomllib.TOMLDecodeError as error:
        raise LadderError(f"cannot parse {path}: {error}")

    for section in ("bridge", "break_ladder", "sub_ladder", "materials", "corners"):
        if section not in raw:
            raise LadderError(f"missing parameter section [{section}]")

    bridge_table = raw["bridge"]
    bridge = {key: positive(require(bridge_table, key, "bridge"), f"bridge.{key}")
              for key in ("r25_ohm", "beta_k", "rf_ohm", "vref_v")}
    temperatures = require(bridge_table, "temperatures_c", "bridge", list)
    if len(temperatures) < 3:
        raise LadderError("bridge.temperatures_c needs at least three break temperatures")
    for temp in temperatures:
        if isinstance(temp, bool) or not isinstance(temp, (int, float)):
            raise LadderError(f"bridge.temperatures_c holds a non-number: {temp!r}")
        if temp <= -KELVIN:
            raise LadderError(f"bridge.temperatures_c holds {temp} C, below absolute zero")
    for lower, upper in zip(temperatures, temperatures[1:]):
        if not upper > lower:
            raise LadderError(
                f"bridge.temperatures_c must rise from tap to tap ({lower} C is followed by {upper} C)")
    bridge["temperatures_c"] = [float(temp) for temp in temperatures]

    materials = raw["materials"]
    table = raw["break_ladder"]
    ladder = {
        "material": read_material(materials, require(table, "material", "break_ladder", str)),
        "total_ohm": positive(require(table, "total_ohm", "break_ladder"), "break_ladder.total_ohm"),
        "width_um": positive(require(table, "width_um", "break_ladder"), "break_ladder.width_um"),
        "segment_ohm": positive(require(table, "segment_ohm", "break_ladder"), "break_ladder.segment_ohm"),
        "switch_ohm": require(table, "switch_ohm", "break_ladder"),
        "switch_width_um": positive(require(table, "switch_width_um", "break_ladder"),
                                    "break_ladder.switch_width_um"),
        "switch_length_um": positive(require(table, "switch_length_um", "break_ladder"),
                                     "break_ladder.switch_length_um"),
        "switch_fingers": positive(require(table, "switch_fingers", "break_ladder", int),
                                   "break_ladder.switch_fingers"),
    }
    if ladder["switch_ohm"] < 0:
        raise LadderError("break_ladder.switch_ohm must not be negative")

    table = raw["sub_ladder"]
    sub = {
        "material": read_material(materials, require(table, "material", "sub_ladder", str)),
        "units": positive(require(table, "units", "sub_ladder", int), "sub_ladder.units"),
        "total_ohm": positive(require(table, "total_ohm", "sub_ladder"), "sub_ladder.total_ohm"),
        "width_um": positive(require(table, "width_um", "sub_ladder"), "sub_ladder.width_um"),
    }
    if sub["units"] != 8:
        raise LadderError(f"sub_ladder.units must be 8 to give taps s1 to s7, got {sub['units']}")

    corners = {}
    for name, corner in raw["corners"].items():
        sheet = require(corner, "sheet", f"corners.{name}", str)
        if sheet not in ("typ", "wcs", "bcs"):
            raise LadderError(f"corners.{name}.sheet must be typ, wcs or bcs, got {sheet!r}")
        corners[name] = {"sheet": sheet, "temp_c": require(corner, "temp_c", f"corners.{name}")}
    if "tt" not in corners:
        raise LadderError("missing parameter corners.tt")

    return {"bridge": bridge, "break_ladder": ladder, "sub_ladder": sub, "corners": corners}


# BRIDGE

def thermistor_ohm(bridge, temp_c):
    kelvin = temp_c + KELVIN
    return bridge["r25_ohm"] * math.exp(bridge["beta_k"] * (1.0 / kelvin - 1.0 / 298.15))


def bridge_voltage(bridge, temp_c):
    return bridge["vref_v"] * bridge["rf_ohm"] / (thermistor_ohm(bridge, temp_c) + bridge["rf_ohm"])


def tap_voltages(bridge):
    taps = [bridge_voltage(bridge, temp) for temp in bridge["temperatures_c"]]
    for lower, upper in zip(taps, taps[1:]):
        if not upper > lower:
            raise LadderError("bridge taps do not rise with temperature")
    if taps[-1] >= bridge["vref_v"]:
        raise LadderError("top tap is not below vref")
    return taps


# KIT RESISTOR

def resistor_ohm(material, width_um, length_um, sheet="typ", temp_c=T_NOMINAL_C):
    delta = temp_c - T_NOMINAL_C
    body = material["sheet_ohm"][sheet] * length_um / (width_um + material["width_offset_um"])
    body *= 1.0 + material["tc1"] * delta + material["tc2"] * delta ** 2
    ends = 2.0 * material["end_ohm_um"] / width_um
    ends *= 1.0 + material["end_tc1"] * delta + material["end_tc2"] * delta ** 2
    return body + ends


def length_for(material, width_um, ohm):
    body = ohm - 2.0 * material["end_ohm_um"] / width_um
    if body <= 0:
        raise LadderError(
            f"{material['name']} {width_um} um wide cannot make {ohm:.1f} Ohm: its end resistance is larger")
    length = body / material["sheet_ohm"]["typ"] * (width_um + material["width_offset_um"])
    return round(length / GRID_UM) * GRID_UM


# DESIGN

def design_break_ladder(params):
    bridge = params["bridge"]
    ladder = params["break_ladder"]
    taps = tap_voltages(bridge)
    fractions = [tap / bridge["vref_v"] for tap in taps]
    total = ladder["total_ohm"]

    targets = [total * fractions[0] - ladder["switch_ohm"]]
    targets += [total * (upper - lower) for lower, upper in zip(fractions, fractions[1:])]
    targets.append(total * (1.0 - fractions[-1]))

    temps = bridge["temperatures_c"]
    spans = ["ground switch to %g C" % temps[0]]
    spans += ["%g to %g C" % (lower, upper) for lower, upper in zip(temps, temps[1:])]
    spans.append("%g C to vref" % temps[-1])

    tap_names = [f"t{index}" for index in range(len(taps))]
    nodes = ["foot"] + tap_names + ["vref"]

    resistors = []
    for index, target in enumerate(targets):
        if target <= 0:
            raise LadderError(f"R{index} comes out at {target:.1f} Ohm")
        count = max(1, round(target / ladder["segment_ohm"]))
        length = length_for(ladder["material"], ladder["width_um"], target / count)
        resistors.append({
            "name": f"R{index}", "span": spans[index], "bottom": nodes[index], "top": nodes[index + 1],
            "target_ohm": target, "count": count, "width_um": ladder["width_um"], "length_um": length,
        })
    return {"taps": taps, "resistors": resistors}


def design_sub_ladder(params):
    sub = params["sub_ladder"]
    unit = sub["total_ohm"] / sub["units"]
    length = length_for(sub["material"], sub["width_um"], unit)
    return {"unit_ohm": unit, "units": sub["units"], "width_um": sub["width_um"], "length_um": length}


def break_resistances(params, design, sheet="typ", temp_c=T_NOMINAL_C):
    material = params["break_ladder"]["material"]
    values = []
    for resistor in design["resistors"]:
        segment = resistor_ohm(material, resistor["width_um"], resistor["length_um"], sheet, temp_c)
        values.append(resistor["count"] * segment)
    values[0] += params["break_ladder"]["switch_ohm"]
    return values


def sub_resistance(params, sub_design, sheet="typ", temp_c=T_NOMINAL_C):
    material = params["sub_ladder"]["material"]
    unit = resistor_ohm(material, sub_design["width_um"], sub_design["length_um"], sheet, temp_c)
    return sub_design["units"] * unit


# LOADING

def ladder_taps(vref, resistances, loaded_segment=None, load_ohm=None):
    values = list(resistances)
    if loaded_segment is not None:
        index = loaded_segment + 1
        values[index] = values[index] * load_ohm / (values[index] + load_ohm)
    total = sum(values)
    taps = []
    running = 0.0
    for value in values[:-1]:
        running += value
        taps.append(vref * running / total)
    return taps


def fine_shifts(open_taps, loaded_taps, segment, units=8):
    low_shift = loaded_taps[segment] - open_taps[segment]
    high_shift = loaded_taps[segment + 1] - open_taps[segment + 1]
    return [(1 - step / units) * low_shift + (step / units) * high_shift for step in range(1, units)]


def worst_error(errors):
    worst = None
    for entry in errors:
        if worst is None or abs(entry[-1]) > abs(worst[-1]):
            worst = entry
    if worst is None:
        raise LadderError("no segment to judge")
    return worst


def sub_ladder_load(params, design, sub_design, corner):
    bridge = params["bridge"]
    temps = bridge["temperatures_c"]
    resistances = break_resistances(params, design, corner["sheet"], corner["temp_c"])
    load = sub_resistance(params, sub_design, corner["sheet"], corner["temp_c"])
    open_taps = ladder_taps(bridge["vref_v"], resistances)
    errors = []
    for segment in range(len(temps) - 1):
        slope = (design["taps"][segment + 1] - design["taps"][segment]) / (temps[segment + 1] - temps[segment])
        loaded = ladder_taps(bridge["vref_v"], resistances, segment, load)
        for step, shift in enumerate(fine_shifts(open_taps, loaded, segment), start=1):
            errors.append((segment, step, shift / slope))
    return worst_error(errors)


def tap_error_c(params, design, corner):
    bridge = params["bridge"]
    temps = bridge["temperatures_c"]
    resistances = break_resistances(params, design, corner["sheet"], corner["temp_c"])
    taps = ladder_taps(bridge["vref_v"], resistances)
    errors = []
    for index, (tap, ideal) in enumerate(zip(taps, design["taps"])):
        upper = min(index + 1, len(temps) - 1)
        lower = upper - 1
        slope = (design["taps"][upper] - design["taps"][lower]) / (temps[upper] - temps[lower])
        errors.append((index, (tap - ideal) / slope))
    return worst_error(errors)


# NETLISTS

def generated_banner(cell):
    return [f"* {cell}: generated by scripts/ladder.py from scripts/ladder.toml.",
            "* Edit the parameters and run scripts/ladder.py, never this file."]


def break_netlist(params, design):
    ladder = params["break_ladder"]
    material = ladder["material"]["name"]
    taps = " ".join(f"t{index}" for index in range(len(design["taps"])))
    lines = generated_banner(BREAK_CELL) + [""]
    lines.append(f".subckt {BREAK_CELL} vref en {taps} vss")
    lines.append("")
    lines.append("* GROUND SWITCH")
    lines.append(
        "xswitch foot en vss vss sg13_lv_nmos w=%gu l=%gu ng=%d ; %g Ohm on at tt, taken out of R0"
        % (ladder["switch_width_um"], ladder["switch_length_um"], ladder["switch_fingers"], ladder["switch_ohm"]))
    lines.append("")
    lines.append("* STRING")
    lines.append("* Segments share one width and nearly one length, so their end resistance is the")
    lines.append("* same fraction everywhere and the tap ratios hold over corners and temperature.")
    for resistor in design["resistors"]:
        segment_ohm = resistor_ohm(ladder["material"], resistor["width_um"], resistor["length_um"])
        bottom = resistor["bottom"]
        for index in range(resistor["count"]):
            last = index == resistor["count"] - 1
            top = resistor["top"] if last else f"{resistor['name'].lower()}_{index + 1}"
            lines.append(
                "x%s_%d %s %s vss %s w=%gu l=%gu b=0 ; %s %s, %d of %d at %.1f Ohm"
                % (resistor["name"].lower(), index + 1, bottom, top, material, resistor["width_um"],
                   resistor["length_um"], resistor["name"], resistor["span"], index + 1, resistor["count"],
                   segment_ohm))
            bottom = top
    lines.append("")
    lines.append(f".ends {BREAK_CELL}")
    return "\n".join(lines) + "\n"


def sub_netlist(params, sub_design):
    material = params["sub_ladder"]["material"]
    unit_ohm = resistor_ohm(material, sub_design["width_um"], sub_design["length_um"])
    nodes = ["vl"] + [f"s{index}" for index in range(1, sub_design["units"])] + ["vu"]
    lines = generated_banner(SUB_CELL) + [""]
    lines.append(f".subckt {SUB_CELL} vl vu {' '.join(nodes[1:-1])} vss")
    lines.append("")
    ratio = params["sub_ladder"]["total_ohm"] / params["break_ladder"]["total_ohm"]
    lines.append("* UNITS")
    lines.append("* The string is %g times the break ladder to keep its load on a segment small." % ratio)
    lines.append("* s4 is the centre tap (VREF2).")
    for index in range(sub_design["units"]):
        lines.append(
            "xunit%d %s %s vss %s w=%gu l=%gu b=0 ; unit %d of %d at %.0f Ohm"
            % (index + 1, nodes[index], nodes[index + 1], material["name"], sub_design["width_um"],
               sub_design["length_um"], index + 1, sub_design["units"], unit_ohm))
    lines.append("")
    lines.append(f".ends {SUB_CELL}")
    return "\n".join(lines) + "\n"


def build(params):
    design = design_break_ladder(params)
    sub_design = design_sub_ladder(params)
    files = {
        f"{BREAK_CELL}.spice": break_netlist(params, design),
        f"{SUB_CELL}.spice": sub_netlist(params, sub_design),
    }
    return design, sub_design, files


def write_all(files, out_dir):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    staged = []
    try:
        for name, text in files.items():
            handle, temporary = tempfile.mkstemp(prefix=f".{name}.", dir=out_dir)
            with os.fdopen(handle, "w") as stream:
                stream.write(text)
            staged.append((temporary, out_dir / name))
        for temporary, final in staged:
            os.replace(temporary, final)
    finally:
        for temporary, _ in staged:
            if os.path.exists(temporary):
                os.unlink(temporary)


# REPORT

def report(params, design, sub_design):
    print("taps (mV): " + " ".join("%.1f" % (1e3 * tap) for tap in design["taps"]))
    total = sum(break_resistances(params, design))
    print("break ladder = %.0f Ohm, %.2f uA" % (total, 1e6 * params["bridge"]["vref_v"] / total))
    print("sub ladder = %.0f Ohm" % sub_resistance(params, sub_design))
    for name, corner in params["corners"].items():
        tap_index, tap_error = tap_error_c(params, design, corner)
        segment, step, load_error = sub_ladder_load(params, design, sub_design, corner)
        print("%s: tap_error = %.4f C at t%d, sub_ladder_load = %.4f C at segment %d S%d"
              % (name, tap_error, tap_index, abs(load_error), segment, step))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the break and sub ladder netlists from the bridge equation.")
    parser.add_argument("--params", default=str(DEFAULT_PARAMS), help="parameter file (TOML)")
    parser.add_argument("--out", default=str(DEFAULT_OUT), help="folder that holds the netlists")
    parser.add_argument("--check", action="store_true", help="fail if the netlists in --out are not up to date")
    parser.add_argument("--quiet", action="store_true", help="print nothing but errors")
    args = parser.parse_args(argv)

    try:
        params = read_params(args.params)
        design, sub_design, files = build(params)
    except LadderError as error:
        print(f"ladder.py: error: {error}", file=sys.stderr)
        return 2

    if args.check:
        with tempfile.TemporaryDirectory() as scratch:
            write_all(files, scratch)
            stale = [name for name in files
                     if not (Path(args.out) / name).is_file()
                     or not filecmp.cmp(Path(scratch) / name, Path(args.out) / name, shallow=False)]
        if stale:
            print("ladder.py: out of date: " + ", ".join(stale) + " (run scripts/ladder.py)", file=sys.stderr)
            return 1
    else:
        write_all(files, args.out)

    if not args.quiet:
        report(params, design, sub_design)
    return 0


if __name__ == "__main__":
    sys.exit(main())
