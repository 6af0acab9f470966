import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "model" / "model_bench.py"

spec = importlib.util.spec_from_file_location("model_bench", BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


# WAVEFORMS
def write_wrdata(path, names, rows):
    lines = [" ".join(["time"] + names)]
    lines += [" ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def conversion_rows(codes, vdd=1.2, junk=17):
    """Valid pulses at 1, 2 and 3 us. The code changes 5 ns after valid rises and
    again 10 ns after it falls, so only the rising edge read 20 ns late gives codes."""
    starts = [1000e-9 * (k + 1) for k in range(len(codes))]
    marks = {0.0, 3.5e-6 + 1000e-9 * (len(codes) - 3)}
    for start in starts:
        for delta in (-1, 0, 4, 5, 6, 62.4, 62.5, 72.4, 72.5, 200):
            marks.add(start + delta * 1e-9)
    rows = []
    for moment in sorted(marks):
        valid, code = 0.0, 0
        for k, start in enumerate(starts):
            if moment >= start + 5e-9:
                code = codes[k]
            if start <= moment < start + 62.5e-9:
                valid = vdd
            if moment >= start + 72.5e-9:
                code = junk
        bits = [vdd if code >> bit & 1 else 0.0 for bit in range(6)]
        rows.append([moment, 25.0, valid, vdd] + bits)
    return rows


CONVERSION_NAMES = ["v(temperature)", "v(valid)", "v(vdd)"] + [f"v(code{bit})" for bit in range(6)]


def test_conversion_codes_read_after_rising_valid(tmp_path):
    path = write_wrdata(tmp_path / "c.data", CONVERSION_NAMES, conversion_rows([5, 42, 63]))
    assert bench.conversion_codes(bench.read_wrdata(path), count=3) == [5, 42, 63]


def test_conversion_codes_missing_pulse_fails(tmp_path):
    path = write_wrdata(tmp_path / "c.data", CONVERSION_NAMES, conversion_rows([5, 42, 63]))
    with pytest.raises(bench.BenchError):
        bench.conversion_codes(bench.read_wrdata(path), count=4)


def test_garbled_and_missing_waveforms_fail(tmp_path):
    for name in ("model_wrdata_garbled.data", "model_wrdata_short.data"):
        with pytest.raises(bench.BenchError):
            bench.read_wrdata(CASES / name)
    with pytest.raises(bench.BenchError):
        bench.read_wrdata(tmp_path / "absent.data")


def wake_rows(vdd=1.2):
    """0.2 uA from vdd in power-down; after pd falls at 300 ns, 40 uA from vdd and
    20 uA into vref until valid at 1500 ns. vsupply's current is negative."""
    rows = []
    for nanoseconds in [0, 100, 299.9, 300.0, 300.1, 301, 1000, 1499.9, 1500.0, 1500.1, 1600]:
        moment = nanoseconds * 1e-9
        pd = vdd if nanoseconds < 300.05 else 0.0
        active = 300.05 < nanoseconds < 1500.05
        supply = -40e-6 if active else -0.2e-6
        reference = 20e-6 if active else 0.0
        valid = vdd if nanoseconds >= 1500.05 else 0.0
        rows.append([moment, supply, reference, pd, valid, vdd])
    return rows


WAKE_NAMES = ["i(vsupply)", "i(vref_meter)", "v(pd)", "v(valid)", "v(vdd)"]


def test_wake_currents_known_answer(tmp_path):
    path = write_wrdata(tmp_path / "w.data", WAKE_NAMES, wake_rows())
    found = bench.wake_currents(bench.read_wrdata(path))
    assert found["powerdown_current"] == pytest.approx(0.2e-6, rel=1e-3)
    assert found["wake_time"] == pytest.approx(1200e-9, rel=1e-3)
    assert found["wake_charge"] == pytest.approx(60e-6 * 1200e-9, rel=2e-3)


def test_wake_without_pd_edge_fails(tmp_path):
    rows = [row[:3] + [1.2] + row[4:] for row in wake_rows()]
    path = write_wrdata(tmp_path / "w.data", WAKE_NAMES, rows)
    with pytest.raises(bench.BenchError):
        bench.wake_currents(bench.read_wrdata(path))


def test_wake_currents_of_the_supply_alone(tmp_path):
    path = write_wrdata(tmp_path / "w.data", WAKE_NAMES, wake_rows())
    found = bench.wake_currents(bench.read_wrdata(path), pins=("i(vsupply)",))
    assert found["powerdown_current"] == pytest.approx(0.2e-6, rel=1e-3)
    assert found["wake_charge"] == pytest.approx(40e-6 * 1200e-9, rel=2e-3)


def test_wake_currents_missing_pin_fails(tmp_path):
    names = ["i(vsupply)", "v(pd)", "v(valid)", "v(vdd)"]
    rows = [row[:2] + row[3:] for row in wake_rows()]
    path = write_wrdata(tmp_path / "w.data", names, rows)
    with pytest.raises(bench.BenchError):
        bench.wake_currents(bench.read_wrdata(path))


def current_rows(vdd=1.2):
    """valid rises at 1, 2, 3 and 4 us. 10 uA from vdd and 20 uA into vref before 2 us,
    then 30 uA from vdd and 20 uA into vref."""
    rows = []
    for nanoseconds in range(0, 4501, 50):
        moment = nanoseconds * 1e-9
        valid = vdd if nanoseconds % 1000 < 100 and nanoseconds >= 1000 else 0.0
        supply = -10e-6 if nanoseconds < 2000 else -30e-6
        rows.append([moment, supply, 20e-6, valid, vdd])
    return rows


CURRENT_NAMES = ["i(vsupply)", "i(vref_meter)", "v(valid)", "v(vdd)"]


def test_conversion_current_known_answer(tmp_path):
    path = write_wrdata(tmp_path / "c.data", CURRENT_NAMES, current_rows())
    data = bench.read_wrdata(path)
    assert bench.conversion_current(data, first=1) == pytest.approx(30e-6, rel=0.03)
    assert bench.conversion_current(data, first=3) == pytest.approx(50e-6, rel=1e-3)


def test_conversion_current_too_few_pulses_fails(tmp_path):
    path = write_wrdata(tmp_path / "c.data", CURRENT_NAMES, current_rows())
    with pytest.raises(bench.BenchError):
        bench.conversion_current(bench.read_wrdata(path), first=4)


def test_duty_current_known_answer():
    found = bench.duty_current(40e-6, 0.2e-6, 1.19e-6)
    assert found == pytest.approx((40e-6 * 1.19e-6 + 0.2e-6 * (1e-3 - 1.19e-6)) / 1e-3)
    with pytest.raises(bench.BenchError):
        bench.duty_current(40e-6, 0.2e-6, 0.0)


# FIGURES
def test_missing_codes_counts_absent_codes():
    assert bench.missing_codes(range(64)) == 0
    assert bench.missing_codes([c for c in range(64) if c not in (0, 31, 63)]) == 3
    assert bench.missing_codes([7] * 10) == 63


def test_missing_codes_rejects_bad_input():
    for codes in ([], [64], [-1], [3.0]):
        with pytest.raises(bench.BenchError):
            bench.missing_codes(codes)


def test_code_difference_picks_worst_in_both_orders():
    assert bench.max_code_difference([5, 0, 0], [0, 1, 0]) == 5
    assert bench.max_code_difference([0, 0, 1], [0, 1, 6]) == 5
    assert bench.max_code_difference([0, 3], [3, 1]) == 3
    assert bench.max_code_difference([3, 1], [0, 3]) == 3


def test_code_difference_needs_matching_lists():
    with pytest.raises(bench.BenchError):
        bench.max_code_difference([1, 2], [1, 2, 3])
    with pytest.raises(bench.BenchError):
        bench.max_code_difference([], [])


# PARSING
def ladder_print(taps, low, high, subs, reference=0.5):
    lines = [f"vref = {reference}"]
    lines += [f"open_t{k} = {reference * tap}" for k, tap in enumerate(taps)]
    for k in range(8):
        lines.append(f"load{k}_t{k} = {reference * low[k]}")
        lines.append(f"load{k}_t{k + 1} = {reference * high[k]}")
        for i in range(1, 8):
            level = low[k] + subs[i - 1] * (high[k] - low[k])
            lines.append(f"load{k}_s{i} = {reference * level}")
    return "\n".join(lines)


TAPS = [0.1362, 0.1812, 0.2386, 0.3053, 0.3803, 0.5000, 0.5700, 0.6500, 0.8066]
LOW = [tap - 0.001 for tap in TAPS[:8]]
HIGH = [tap + 0.001 for tap in TAPS[1:]]
SUBS = [0.12, 0.25, 0.375, 0.5, 0.625, 0.75, 0.88]


def test_ladder_parameters_known_answer():
    found = bench.ladder_parameters(bench.assignments(ladder_print(TAPS, LOW, HIGH, SUBS)))
    assert found["break_tap4"] == pytest.approx(TAPS[4])
    assert found["segment3_low"] == pytest.approx(LOW[3])
    assert found["segment3_high"] == pytest.approx(HIGH[3])
    assert found["sub_tap1"] == pytest.approx(0.12)
    assert found["sub_tap7"] == pytest.approx(0.88)


def test_ladder_reversed_or_missing_fails():
    with pytest.raises(bench.BenchError):
        bench.ladder_parameters(bench.assignments(ladder_print(TAPS[::-1], LOW, HIGH, SUBS)))
    with pytest.raises(bench.BenchError):
        bench.ladder_parameters(bench.assignments(ladder_print(TAPS, HIGH, LOW, SUBS)))
    with pytest.raises(bench.BenchError):
        bench.ladder_parameters(bench.assignments(ladder_print(TAPS, LOW, HIGH, SUBS[::-1])))
    text = "\n".join(line for line in ladder_print(TAPS, LOW, HIGH, SUBS).splitlines()
                     if not line.startswith("load5_s3"))
    with pytest.raises(bench.BenchError):
        bench.ladder_parameters(bench.assignments(text))


def test_offsets_known_answer_and_sign():
    found = bench.offsets((CASES / "model_offsets.log").read_text())
    assert found["offset_c1_low"] == pytest.approx(2.1875e-3)
    assert found["offset_c5_low"] == pytest.approx(-1.0625e-3)
    assert found["offset_f3_high"] == pytest.approx(0.6875e-3)
    assert found["offset_f2_high"] == pytest.approx(-0.1875e-3)
    assert found["offset_low_level"] == 0.07 and found["offset_high_level"] == 0.40


def test_offsets_missing_one_fails():
    with pytest.raises(bench.BenchError):
        bench.offsets((CASES / "model_offsets_missing.log").read_text())


def test_offset_deck_runs_both_levels_with_renamed_nets():
    text = (ROOT / "benches" / "offset.sp").read_text()
    deck = bench.offset_deck(text, flat=True)
    control = deck[deck.index("\n.control"):]
    assert control.count("let span = 16e-3") == 2 and control.count("stop when v(decided)") == 4
    assert control.index("alterparam vcm = 0.07") < control.index("stop when v(decided)") < control.index("alterparam vcm = 0.4")
    assert deck.count("alterparam held_start = 0") == 2
    assert "xbank.xc1_decide_p" in deck and "xbank.xc1.decide_p" not in deck
    assert "xbank.xc1.decide_p" in bench.offset_deck(text, flat=False)
    with pytest.raises(bench.BenchError):
        bench.offset_deck(text.replace("stop when v(decided)", "* stop when v(decided)"), flat=True)
    with pytest.raises(bench.BenchError):
        bench.offset_deck(text.replace("{vcm}", "{vref}"), flat=True)


def test_model_points_reject_unknown_codes():
    with pytest.raises(bench.BenchError):
        bench.model_points((CASES / "model_ramp_unknown.txt").read_text(), "ramp")
    assert bench.model_points("ramp 0.1 7\nother 1 2\n", "ramp") == [(0.1, 7)]


# MODEL IN ICARUS
@pytest.fixture(scope="module")
def model(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    sources = [str(ROOT / source) for source in bench.MODEL_SOURCES]
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "model.vvp")] + sources, check=True)
    return folder


def run_model(folder, *plusargs):
    return subprocess.run(["vvp", "-n", str(folder / "model.vvp")] + list(plusargs),
                          capture_output=True, text=True)


def convert(folder, temperatures, parameters=None):
    arguments = ["+mode=temperatures", "+temperatures=" + ",".join(str(t) for t in temperatures)]
    if parameters:
        path = folder / "parameters.txt"
        path.write_text("\n".join(f"{name} = {value}" for name, value in parameters.items()) + "\n")
        arguments.append(f"+model_parameters={path}")
    result = run_model(folder, *arguments)
    assert result.returncode == 0, result.stdout + result.stderr
    return [code for _, code in bench.model_points(result.stdout, "conversion")]


def test_model_nominal_codes(model):
    # Codes from the bridge and uniform sub-segments between the 10 C breaks, each
    # input at least 0.3 LSB from a code edge: 1.43, 19.13, 26.41, 37.69, 56.89, 62.55.
    assert convert(model, [2, 24, 33, 47, 71, 78]) == [1, 19, 26, 37, 56, 62]


def test_model_offset_sign(model):
    # C1 needs vhold 0.2 V above t4: 60 C stays in the lower half and reads the top
    # of segment 3. With -0.2 V, 20 C goes to the upper half and reads the bottom of segment 4.
    assert convert(model, [60], {"offset_c1_low": 0.2, "offset_c1_high": 0.2}) == [31]
    assert convert(model, [20], {"offset_c1_low": -0.2, "offset_c1_high": -0.2}) == [32]


def test_model_segment_taps_move_codes(model):
    # Segment 2 of the loaded ladder raised to the top of segment 3 leaves 25 C below it.
    raised = {"segment2_low": 0.3803, "segment2_high": 0.5}
    assert convert(model, [25], raised) == [16]


def test_model_ramp_has_every_code(model):
    result = run_model(model, "+mode=ramp")
    points = bench.model_points(result.stdout, "ramp")
    assert len(points) == 1024
    codes = [code for _, code in points]
    assert codes == sorted(codes)
    assert bench.missing_codes(codes) == 0


def test_model_bad_parameter_files_stop_the_run(model):
    for name in ("model_parameters_garbled.txt", "model_parameters_unknown.txt", "absent.txt"):
        result = run_model(model, "+mode=temperatures", "+temperatures=25",
                           f"+model_parameters={CASES / name}")
        assert result.returncode != 0
        assert "conversion" not in result.stdout


# COMMAND
def test_bench_outside_signoff_fails_without_figures():
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(BENCH)], capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_bench_with_failing_simulation_fails_without_figures(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /nonexistent/nokit.lib mos_tt\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* empty\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_SEED="1")
    result = subprocess.run([sys.executable, str(BENCH)], capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "=" not in result.stdout


# LINEARITY
def ramp_points(moved=None, merged=None, points=20000, low=0.06, high=0.41):
    """A fine ramp through the ideal piecewise-linear converter, with transitions moved
    by the given LSB and codes folded into the next one."""
    moved = moved or {}
    ramp = []
    for i in range(points):
        level = low + i * (high - low) / (points - 1)
        position = bench.ideal_position(level)
        code = 0
        for edge in range(1, bench.CODES):
            if position >= edge + moved.get(edge, 0.0):
                code = edge
        if merged and code in merged:
            code += 1
        ramp.append((level, code))
    return ramp


def test_ideal_transfer_is_linear():
    inl, dnl = bench.linearity(ramp_points())
    assert inl < 0.01 and dnl < 0.01


def test_ideal_position_at_the_breaks():
    assert bench.ideal_position(0.5 * bench.bridge_ratio(0.0)) == pytest.approx(0.0)
    assert bench.ideal_position(0.5 * bench.bridge_ratio(40.0)) == pytest.approx(32.0)
    assert bench.ideal_position(0.5 * bench.bridge_ratio(80.0)) == pytest.approx(64.0)
    middle = 0.25 * (bench.bridge_ratio(70.0) + bench.bridge_ratio(80.0))
    assert bench.ideal_position(middle) == pytest.approx(60.0)


@pytest.mark.parametrize("moved, inl, dnl", [
    ({20: 0.5}, 0.5, 0.5),
    ({20: -0.3, 45: 0.7}, 0.7, 0.7),
    ({20: 0.7, 45: -0.3}, 0.7, 0.7),
    ({50: 0.25, 51: -0.25}, 0.25, 0.5),
    ({50: -0.25, 51: 0.25}, 0.25, 0.5),
])
def test_moved_transitions_give_known_inl_and_dnl(moved, inl, dnl):
    found = bench.linearity(ramp_points(moved=moved))
    assert found[0] == pytest.approx(inl, abs=0.01)
    assert found[1] == pytest.approx(dnl, abs=0.01)


def test_missing_code_gives_dnl_of_minus_one():
    inl, dnl = bench.linearity(ramp_points(merged={30}))
    assert dnl == pytest.approx(1.0, abs=0.01)
    assert inl == pytest.approx(1.0, abs=0.01)


def test_linearity_of_the_model_ramp_resolution():
    # 1024 points over 0.35 V put about ten points in the narrowest code
    inl, dnl = bench.linearity(ramp_points(points=1024))
    assert inl < 0.1 and dnl < 0.15


def test_linearity_rejects_bad_ramps():
    ramp = ramp_points(points=1024)
    for broken in ([], ramp[:1], [(level, 64) for level, _ in ramp],
                   [point for point in ramp if point[1] != 63], ramp[:500] + ramp[501:]):
        with pytest.raises(bench.BenchError):
            bench.linearity(broken)


# SAMPLE-AND-HOLD AND DECISION
def test_hold_parameters_known_answer():
    found = bench.hold_parameters(bench.assignments((CASES / "model_sample_hold.log").read_text()))
    assert found["hold_tau_ns"] == pytest.approx(12.5)
    assert found["hold_pedestal"] == pytest.approx(0.2e-3)
    # a fall of 0.09 mV on average over 860 ns is a rise of -0.1047 mV/us
    assert found["hold_droop"] == pytest.approx(-0.09e-3 / 0.86)


@pytest.mark.parametrize("name", ["model_sample_hold_missing.log", "model_sample_hold_garbled.log"])
def test_hold_parameters_missing_or_garbled_fail(name):
    with pytest.raises(bench.BenchError):
        bench.hold_parameters(bench.assignments((CASES / name).read_text()))


def test_decision_time_known_and_bad():
    assert bench.decision_time(bench.assignments("decision_ns = 2.625\n")) == pytest.approx(2.625)
    for text in ("", "an output decided the wrong way or not within its strobe: no figure\n",
                 "decision_ns = 45\n", "decision_ns = -1\n"):
        with pytest.raises(bench.BenchError):
            bench.decision_time(bench.assignments(text))


def test_hold_deck_drops_the_cells_and_keeps_the_stdcells():
    deck = bench.hold_deck((ROOT / "benches" / "sample_hold.sp").read_text())
    assert "spice/varlin_sample_hold.spice" not in deck
    assert "spice/varlin_comparator_bank.spice" not in deck
    assert "sg13g2_stdcell.spice" in deck
    assert "xsh vin vhold sample vdd vss varlin_sample_hold" in deck


def test_hold_deck_with_another_droop_window_fails():
    text = (ROOT / "benches" / "sample_hold.sp").read_text()
    with pytest.raises(bench.BenchError):
        bench.hold_deck(text.replace("at=995n", "at=990n"))


def test_model_pedestal_moves_codes(model):
    # 41 C reads code 32, and a 10 mV pedestal either way moves it by a code or more.
    assert convert(model, [41]) == [32]
    assert convert(model, [41], {"hold_pedestal": 0.01})[0] > 32
    assert convert(model, [41], {"hold_pedestal": -0.01})[0] < 32


def test_offset_deck_takes_the_bisections_of_a_mismatch_sample():
    text = (ROOT / "benches" / "offset.sp").read_text()
    assert ".param bisections = 6" in bench.offset_deck(text, flat=False)
    deck = bench.offset_deck(text, flat=False, bisections=5)
    assert ".param bisections = 5" in deck and ".param bisections = 6" not in deck
    with pytest.raises(bench.BenchError):
        bench.offset_deck(text.replace(".param bisections = 6", ".param steps = 6"), flat=False, bisections=5)


# Five bisections of the +-8 mV window end on 0.5 mV intervals, so an offset of 1.03 mV
# without hysteresis reads 1.25 mV, the centre of 1.0 to 1.5 mV, where seven read 1.0625.
@pytest.mark.parametrize("bisections, expected", [(5, 1.25), (7, 1.0625)])
def test_fewer_bisections_give_the_coarser_interval(tmp_path, bisections, expected):
    offsets = {"c1": 1.03, "c5": -2.04, "f1": 0.47, "f2": 2.96, "f3": -3.98}
    deck = bench.offset_deck((ROOT / "benches" / "offset.sp").read_text(), flat=False, levels=(0.07,),
                             bisections=bisections)
    lines = deck.splitlines()
    header = [lines[0], f".include {ROOT / 'tests' / 'cases' / 'fake_offset_bank.spice'}",
              ".param vdd = 1.2", ".param vref = 0.5", ".param fake_dead = 0"]
    header += [f".param fake_offset_{name} = {value * 1e-3}" for name, value in offsets.items()]
    header += [f".param fake_hysteresis_{name} = 0" for name in offsets]
    path = tmp_path / "deck.sp"
    path.write_text("\n".join(header + lines[1:]) + "\n")
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    values = {}
    for line in done.stdout.splitlines():
        match = re.match(r"^\s*offset_(c1|c5|f1|f2|f3)_mv\s*=\s*(\S+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    assert values["c1"] == pytest.approx(expected, abs=1e-6)
    for name, value in offsets.items():
        assert values[name] == pytest.approx(value, abs=8.0 / 2 ** bisections + 0.01)
