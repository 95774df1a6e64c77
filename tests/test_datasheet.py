# ------------------------------------------------------------------------------
# test_datasheet.py    Known-answer tests of the datasheet generators
# ------------------------------------------------------------------------------

import importlib.util
import json
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def load(name):
    spec = importlib.util.spec_from_file_location(f"datasheet_{name}", ROOT / "doc" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


plots = load("plots")
tables = load("tables")
CORNERS = ["tt", "ss_cold", "ff_hot"]


# ------------------------------------------------------------------------------
# Case files
# ------------------------------------------------------------------------------

@pytest.fixture
def case(monkeypatch):
    monkeypatch.chdir(ROOT)
    config = tables.load_config("tests/cases/datasheet_config.toml")
    values = tables.parse_values((CASES / "datasheet_values.csv").read_text(), "values.csv")
    table = tables.parse_table((CASES / "datasheet_table.md").read_text(), "table.md")
    return config, values, table


def test_config_rows_included_first(case):
    config, _, _ = case
    assert config["corners"] == CORNERS
    assert [row["name"] for row in config["rows"]] == [
        "gain_high", "psrr_disturbance", "enc", "offset", "power", "time_walk", "model_gain_high", "rpz_monotonic"]


def test_values_known_rows(case):
    _, values, _ = case
    assert len(values) == 20
    assert values[0] == ("gain_high", "tt", 538.911, "mV/pC", "schematic")
    assert values[9] == ("offset", "tt, sigma of 30 samples", 1.9557703823873296, "mV", "schematic")
    assert values[-1] == ("rpz_monotonic", "ff_hot", 3.48407, "kOhm", "configured")


def test_table_known_rows(case):
    _, _, table = case
    assert len(table) == 8
    assert table[1]["Row"] == "Peak disturbance | each range"
    assert table[2]["Worst"] == "" and table[2]["Status"] == "not measured"
    assert table[5]["Status"] == "missed on the schematic (stretch)"


def test_corner_lines(case):
    config, values, table = case
    matched = tables.match_rows(config["rows"], values, table, CORNERS, "case")
    assert tables.corner_lines(matched, CORNERS, True) == [
        ["Peak gain, high range", "400 to 600", "mV/pC", "538.9", "575.8", "418.0", "transistors", "met"],
        ["Peak disturbance | each range", "at most 2.5", "mV", "0.495", "0.399", "0.583", "transistors", "met"],
        ["Equivalent noise charge", "at most 2", "fC", "not measured", "not measured", "not measured",
         ".noise estimate", "not measured"],
        ["Discriminator offset, sigma of samples", "at most 4", "mV", "1.96 (sigma of 30)", "", "",
         "transistors", "met"],
        ["Supply power at rest", "at most 7", "mW", "6.63", "", "", "transistors", "met"],
        ["Time walk", "at most 5", "ns", "32.3", "38.0", "25.1", "transistors", "stretch missed"],
        ["Peak gain of the fitted model", "400 to 600", "mV/pC", "538.6", "576.5", "399.5", "model", "missed"],
        ["Smallest Rpz step", "at least 1", "kOhm", "3.92", "4.09", "3.48", "transistors", "met"],
    ]


def test_crossing_lines(case):
    config, values, table = case
    matched = tables.match_rows(config["rows"], values, table, CORNERS, "case")
    lines = tables.crossing_lines(matched)
    assert lines[0] == ["Peak gain, high range", "400 to 600", "mV/pC", "418.0", "575.8", "ff_hot", "met"]
    assert lines[2] == ["Equivalent noise charge", "at most 2", "fC", "not measured", "not measured", "", "not measured"]
    assert lines[6][-2:] == ["ff_hot", "missed"]


def test_list_table_escapes():
    text = tables.list_table("Case", ["Parameter", "Value"], [["a | b", "1"], ["vdd_", ""], ["*x*", "%"]])
    assert text.splitlines() == [
        ".. list-table:: Case", "   :header-rows: 1", "",
        "   * - Parameter", "     - Value",
        r"   * - a \| b", "     - 1",
        r"   * - vdd\_", "     -",
        r"   * - \*x\*", r"     - \%",
    ]


# ------------------------------------------------------------------------------
# Formatting and judging
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("minimum, maximum, text", [
    (400, 600, "400 to 600"), (None, 2, "at most 2"), (1, None, "at least 1"), (1, 1, "exactly 1"), (None, 0.1, "at most 0.1")])
def test_limit_text(minimum, maximum, text):
    assert tables.limit_text(minimum, maximum) == text


@pytest.mark.parametrize("value, text", [
    (538.911, "538.9"), (0.120035, "0.120"), (1.0, "1"), (0.0, "0"), (1.9557703823873296, "1.96"),
    (0.00767406, "0.00767"), (-12.34, "-12.3")])
def test_format_number(value, text):
    assert tables.format_number(value) == text


@pytest.mark.parametrize("pairs, minimum, maximum, expected", [
    ([(0.3, "a"), (0.5, "b")], None, 2.5, (0.5, "b")),
    ([(0.5, "b"), (0.3, "a")], None, 2.5, (0.5, "b")),
    ([(3.9, "a"), (3.5, "b")], 1, None, (3.5, "b")),
    ([(3.5, "b"), (3.9, "a")], 1, None, (3.5, "b")),
    ([(418.0, "low"), (576.0, "high")], 400, 600, (418.0, "low")),
    ([(576.0, "high"), (418.0, "low")], 400, 600, (418.0, "low")),
    ([(590.0, "high"), (395.0, "low")], 400, 600, (395.0, "low")),
    ([(1.0, "first"), (1.0, "second")], None, 2, (1.0, "first")),
])
def test_worst(pairs, minimum, maximum, expected):
    assert tables.worst(pairs, minimum, maximum) == expected


@pytest.mark.parametrize("text, stretch, word", [
    ("met on the schematic", False, "met"), ("met", False, "met"), ("missed on the schematic", False, "missed"),
    ("missed", False, "missed"), ("not measured", False, "not measured"),
    ("met on the schematic (stretch)", True, "stretch met"), ("missed (stretch)", True, "stretch missed")])
def test_plain_status(text, stretch, word):
    assert tables.plain_status(text, stretch) == word


@pytest.mark.parametrize("text, stretch", [("met (stretch)", False), ("missed", True), ("passed", False), ("", False)])
def test_plain_status_refuses(text, stretch):
    with pytest.raises(tables.DataError):
        tables.plain_status(text, stretch)


@pytest.mark.parametrize("row, source", [
    ({"name": "gain_high", "figure": "pulse.gain_high"}, "transistors"),
    ({"name": "model_gain_low", "figure": "model.gain_low"}, "model"),
    ({"name": "model_simulators", "figure": "model.sim_spread"}, "model"),
    ({"name": "model_agreement", "figure": "model.peak_error"}, "model against transistors"),
    ({"name": "enc", "figure": "noise.enc"}, ".noise estimate"),
    ({"name": "jitter", "figure": "noise.jitter"}, ".noise estimate")])
def test_source_of(row, source):
    assert tables.source_of(row) == source


def test_split_where():
    assert tables.split_where("ss_cold", CORNERS) == ("ss_cold", "")
    assert tables.split_where("tt, sigma of 30 samples", CORNERS) == ("tt", "sigma of 30")
    with pytest.raises(tables.DataError):
        tables.split_where("tt_hot", CORNERS)


def test_netlist_clause():
    heads = {"bias.schematic.spice": "* bias", "sky130_fd_sc_hd__inv_1.schematic.spice": "* sky130_fd_sc_hd__inv_1",
             "tia1.spice": "* tia1, extracted by the project", "tia2.schematic.spice": "* tia2"}
    assert tables.netlist_clause(heads) == (
        "every transistor row simulates tia1 as extracted from its layout, with bias and tia2 from their schematics")
    heads["tia1.spice"] = "* tia1"
    assert tables.netlist_clause(heads).startswith("every transistor row simulates tia1 from the configured netlist")
    with pytest.raises(tables.DataError):
        tables.netlist_clause({})


def test_checks_and_verdict():
    report = {"verdict": "PARTIAL", "not_run": ["drc", "spec"],
              "checks": {"lvs": {"status": "pass", "items": [{"name": "tia1", "text": "103 devices match"}]}}}
    assert tables.check_lines(report, ("drc", "lvs")) == [
        ["DRC", "not run", ""], ["LVS", "passed", "tia1: 103 devices match"]]
    assert tables.verdict_line(report) == "SIGNOFF PARTIAL"
    with pytest.raises(tables.DataError):
        tables.check_lines({"not_run": [], "checks": {}}, ("drc",))
    with pytest.raises(tables.DataError):
        tables.verdict_line({"verdict": "GOOD"})


# ------------------------------------------------------------------------------
# Missing and garbled tables
# ------------------------------------------------------------------------------

def garble(name, old, new):
    text = (CASES / name).read_text()
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("old, new", [
    ("538.911", "538,9x"), ("538.911", "nan"), ("row,where", "row,place"), (",schematic\n", "\n"), (",configured", ",drawn")])
def test_values_garbled(old, new):
    with pytest.raises(tables.DataError):
        tables.parse_values(garble("datasheet_values.csv", old, new), "values.csv")


@pytest.mark.parametrize("old, new", [("| Worst |", "| Best |"), (" | met |\n", " |\n"), ("|---", "|===")])
def test_table_garbled(old, new):
    with pytest.raises(tables.DataError):
        tables.parse_table(garble("datasheet_table.md", old, new), "table.md")


@pytest.mark.parametrize("name, old, new", [
    ("datasheet_table.md", "| 417.96 | mV/pC | ff_hot |", "| 575.81 | mV/pC | ss_cold |"),
    ("datasheet_table.md", "Time walk", "Time walk, 30 to 100 fC"),
    ("datasheet_table.md", "| not measured |", "| met |"),
    ("datasheet_table.md", "| 399.5 | 576.49 | missed on", "| 399.5 | 576.49 | met on"),
    ("datasheet_table.md", "| 417.96 | 575.81 | met on", "| 417.96 | 575.81 | missed on"),
    ("datasheet_values.csv", "power,tt", "powr,tt"),
    ("datasheet_values.csv", "6.6316,mW", "6.6316,W"),
    ("datasheet_values.csv", "time_walk,ss_cold", "time_walk,ss_hot"),
])
def test_rows_disagree(case, name, old, new):
    config, values, table = case
    if name.endswith(".md"):
        table = tables.parse_table(garble(name, old, new), name)
    else:
        values = tables.parse_values(garble(name, old, new), name)
    with pytest.raises(tables.DataError):
        tables.match_rows(config["rows"], values, table, CORNERS, "case")


def test_row_missing_from_table(case):
    config, values, table = case
    with pytest.raises(tables.DataError):
        tables.match_rows(config["rows"], values, table[:-1], CORNERS, "case")


def write_run(folder, report, spec=True):
    folder.mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps(report))
    if spec:
        (folder / "spec").mkdir()
        (folder / "spec" / "values.csv").write_text((CASES / "datasheet_values.csv").read_text())
        (folder / "spec" / "table.md").write_text((CASES / "datasheet_table.md").read_text())


def test_load_run(tmp_path):
    write_run(tmp_path / "straw_fe", {"name": "straw_fe", "verdict": "FAIL", "not_run": []})
    run = tables.load_run(tmp_path, "straw_fe", True)
    assert len(run["values"]) == 20 and len(run["table"]) == 8

    write_run(tmp_path / "tia1", {"name": "tia1", "verdict": "PARTIAL", "not_run": ["spec"]}, spec=False)
    assert tables.load_run(tmp_path, "tia1", False)["table"] is None


def test_load_run_missing(tmp_path):
    with pytest.raises(tables.DataError):
        tables.load_run(tmp_path, "crossings", True)
    write_run(tmp_path / "crossings", {"name": "crossings", "verdict": "FAIL", "not_run": ["spec"]}, spec=False)
    with pytest.raises(tables.DataError):
        tables.load_run(tmp_path, "crossings", True)
    write_run(tmp_path / "tia1", {"name": "tia1", "verdict": "PARTIAL", "not_run": []}, spec=False)
    with pytest.raises(tables.DataError):
        tables.load_run(tmp_path, "tia1", False)
    (tmp_path / "broken").mkdir()
    (tmp_path / "broken" / "report.json").write_text('{"name": "broken", ')
    with pytest.raises(tables.DataError):
        tables.load_run(tmp_path, "broken", True)


# ------------------------------------------------------------------------------
# Waveforms: crossing, slope and jitter
# ------------------------------------------------------------------------------

HIT = 200e-9
STEP = 0.01e-9


def falling_ramp(rate, base=0.65):
    time = np.arange(0, 400e-9, STEP)
    return time, base - rate * np.clip(time - HIT, 0, None)


def square_pulse(depth, tau, base=0.65):
    """out = base - depth ((t - hit) / tau)^2 after the hit, flat from its peak at hit + tau."""
    time = np.arange(0, 400e-9, STEP)
    return time, base - depth * np.clip((time - HIT) / tau, 0, 1) ** 2


def test_crossing_of_a_ramp():
    time, out = falling_ramp(1e6)
    when, slope = plots.crossing(time, out, 0.65 - 0.020, HIT)
    assert when == pytest.approx(HIT + 20e-9, abs=1e-12)
    assert slope == pytest.approx(-1e6, rel=1e-6)


def test_crossing_of_a_curved_edge():
    depth, tau = 0.060, 50e-9
    time, out = square_pulse(depth, tau)
    for threshold in (0.005, 0.020, 0.045):
        when, slope = plots.crossing(time, out, 0.65 - threshold, HIT)
        assert when == pytest.approx(HIT + tau * np.sqrt(threshold / depth), abs=1e-12)
        assert slope == pytest.approx(-2 * np.sqrt(depth * threshold) / tau, rel=1e-4)


def test_jitter_scaling():
    time, out = square_pulse(0.060, 50e-9)
    thresholds = np.array([0.005, 0.020, 0.045, 0.080])
    jitter = plots.jitter_curve(time, out, 0.65, HIT, 400.0, thresholds)
    assert jitter[:3] == pytest.approx([800.0, 400.0, 400.0 * np.sqrt(20 / 45)], rel=1e-3)
    assert np.isnan(jitter[3])


def test_scaled_jitter():
    assert plots.scaled_jitter(400.0, -2e6, -1e6) == pytest.approx(800.0)
    assert plots.scaled_jitter(400.0, -1e6, -2e6) == pytest.approx(200.0)
    with pytest.raises(plots.DataError):
        plots.scaled_jitter(400.0, -1e6, 1e6)
    with pytest.raises(plots.DataError):
        plots.scaled_jitter(400.0, 1e6, -1e6)


def two_dips(first_ns, second_ns):
    """Two 30 mV dips after the hit, the first falling over first_ns, the second over second_ns."""
    corners_ns = [0, 210, 210 + first_ns, 250, 280, 280 + second_ns, 320, 400]
    levels_mv = [0, 0, -30, 0, 0, -30, 0, 0]
    time = np.arange(0, 400e-9, STEP)
    return time, 0.65 + np.interp(time * 1e9, corners_ns, levels_mv) * 1e-3


@pytest.mark.parametrize("first_ns, second_ns", [(30, 2), (2, 30)])
def test_first_crossing(first_ns, second_ns):
    time, out = two_dips(first_ns, second_ns)
    when, slope = plots.crossing(time, out, 0.65 - 0.010, HIT)
    assert when == pytest.approx(210e-9 + first_ns * 1e-9 / 3, abs=1e-12)
    assert slope == pytest.approx(-0.030 / (first_ns * 1e-9), rel=1e-6)


def test_crossing_ignores_a_dip_before_the_hit():
    time, out = two_dips(10, 20)
    when, _ = plots.crossing(time, out, 0.65 - 0.010, 255e-9)
    assert when == pytest.approx(280e-9 + 20e-9 / 3, abs=1e-12)


def test_crossing_refuses():
    time, out = falling_ramp(1e6)
    assert plots.crossing(time, 1.3 - out, 0.65 - 0.020, HIT) is None
    with pytest.raises(plots.DataError):
        plots.crossing(time, out - 0.1, 0.65 - 0.020, HIT)
    with pytest.raises(plots.DataError):
        plots.crossing(time[::-1], out[::-1], 0.65 - 0.020, HIT)
    with pytest.raises(plots.DataError):
        plots.jitter_curve(time, 1.3 - out, 0.65, HIT, 400.0, np.array([0.005]))


def test_baseline():
    time = np.linspace(0, 300e-9, 301)
    out = np.where(time < 199e-9, 0.65, 0.60)
    assert plots.baseline(time, out, 100e-9, 198e-9) == pytest.approx(0.65)
    with pytest.raises(plots.DataError):
        plots.baseline(time, out, 400e-9, 500e-9)
    assert plots.value_at(time, out, 100e-9) == pytest.approx(0.65)
    with pytest.raises(plots.DataError):
        plots.value_at(time, out, 400e-9)


# ------------------------------------------------------------------------------
# Logs and columns
# ------------------------------------------------------------------------------

def test_rpz_log():
    rpz = plots.parse_rpz((CASES / "datasheet_rpz.log").read_text(), "rpz.log")
    assert len(rpz) == 16
    assert rpz[0] == 58525.6 and rpz[7] == 86804.5 and rpz[15] == 119596


@pytest.mark.parametrize("old, new", [
    ("rpz at code 9 is", "rpz at code 9 was"), ("is 82882 Ohm", "is 8288x2 Ohm"), ("code 15 is 119596", "code 16 is 119596")])
def test_rpz_log_garbled(old, new):
    with pytest.raises(plots.DataError):
        plots.parse_rpz(garble("datasheet_rpz.log", old, new), "rpz.log")


def test_figure_lines():
    text = "enc = 0.944525\njitter = 400.662\njitter_low = 533.062\n"
    assert plots.parse_figure(text, "jitter", "run.log") == 400.662
    assert plots.parse_figure("code_high = 7\n", "code_high", "chain.log") == 7
    for bad in ("jitter_low = 533.062\n", "jitter = 400\njitter = 401\n", "jitter = fast\n", ""):
        with pytest.raises(plots.DataError):
            plots.parse_figure(bad, "jitter", "run.log")


def test_columns():
    text = " 1.0e+03  3.1e-07 \n 1.1e+03  3.0e-07 \n"
    assert plots.parse_columns(text, 2, "noise").tolist() == [[1e3, 3.1e-7], [1.1e3, 3.0e-7]]
    for bad in ("", "1.0 2.0 3.0\n", "1.0 nan\n", "1.0 x\n"):
        with pytest.raises(plots.DataError):
            plots.parse_columns(bad, 2, "noise")


def test_missing_file(tmp_path):
    with pytest.raises(plots.DataError):
        plots.read_columns(tmp_path / "noise_out_high.txt", 2)
    with pytest.raises(plots.DataError):
        plots.transistor_pulse(tmp_path, "tt", "high")


# ------------------------------------------------------------------------------
# Committed curves and tables kept when a run is missing


def committed(folder, names):
    folder.mkdir(parents=True, exist_ok=True)
    for index, name in enumerate(names):
        (folder / name).write_bytes(bytes([index]) * 16)
    return {name: (folder / name).read_bytes() for name in names}


def test_plots_keep_curves_without_run(tmp_path):
    out = tmp_path / "plots"
    before = committed(out, plots.PLOTS)
    assert plots.main(["--runs", str(tmp_path / "absent"), "--out", str(out)]) == 1
    assert {name: (out / name).read_bytes() for name in plots.PLOTS} == before


def test_plots_keep_curves_with_partial_run(tmp_path):
    out = tmp_path / "plots"
    before = committed(out, plots.PLOTS)
    runs = tmp_path / "spec"
    (runs / "noise" / "tt").mkdir(parents=True)
    (runs / "noise" / "tt" / "noise_out_high.txt").write_text("1e3 1e-7\n1e4 1e-7\n")
    assert plots.main(["--runs", str(runs), "--out", str(out)]) == 1
    assert {name: (out / name).read_bytes() for name in plots.PLOTS} == before
    assert sorted(path.name for path in out.iterdir()) == sorted(plots.PLOTS)


def test_tables_keep_file_without_run(tmp_path):
    out = tmp_path / "characteristics.rst"
    out.write_text("committed tables\n")
    assert tables.main(["--runs", str(tmp_path / "absent"), "--out", str(out)]) == 1
    assert out.read_text() == "committed tables\n"
