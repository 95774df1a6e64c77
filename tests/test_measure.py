# ------------------------------------------------------------------------------
# test_measure.py    Known-answer tests of the bench measurement scripts
# ------------------------------------------------------------------------------

import math
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$")


def run_case(name, tmp_path, params=None, replace=None, log=False):
    """Run one case deck from the project root and return (exit code, figures),
    with the deck's standard output as a third item if log is set."""
    lines = (CASES / name).read_text().splitlines(keepends=True)
    for key, value in (params or {}).items():
        hits = 0
        for index, line in enumerate(lines):
            if line.startswith(".param"):
                lines[index], count = re.subn(rf"\b{key}=\S+", f"{key}={value}", line)
                hits += count
        assert hits == 1, f"no single parameter {key} in {name}"
    deck = "".join(lines)
    for old, new in (replace or []):
        assert old in deck, f"no line {old!r} in {name}"
        deck = deck.replace(old, new)
    path = tmp_path / name
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=ROOT, capture_output=True,
                            text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    if log:
        return result.returncode, figures, result.stdout
    return result.returncode, figures


def second_order_overshoot(zeta):
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta * zeta))


def alpha(t, start, amplitude, width=30e-9):
    if t <= start:
        return 0.0
    x = (t - start) / width
    return amplitude * x * math.exp(1 - x)


# ------------------------------------------------------------------------------
# hit.ngs
# ------------------------------------------------------------------------------

def test_hit_known_pulse(tmp_path):
    code, fig = run_case("hit_shape.sp", tmp_path)
    assert code == 0
    assert fig["amp"] == pytest.approx(0.05, rel=2e-3)
    assert fig["tpk"] == pytest.approx(230e-9, abs=0.5e-9)
    assert fig["base"] == pytest.approx(0.7, abs=1e-6)

    # late point and tail mean of the same waveform, tail step included
    late = -alpha(430e-9, 200e-9, 0.05) - 1e-3
    assert fig["late"] == pytest.approx(late, rel=0.02)
    steps = 2000
    window = [380e-9 + 250e-9 * k / steps for k in range(steps + 1)]
    tail = sum(-alpha(t, 200e-9, 0.05) - 1e-3 for t in window) / len(window)
    assert fig["tail"] == pytest.approx(tail, rel=0.02)
    assert fig["tail"] < 0 and fig["late"] < 0


@pytest.mark.parametrize("first, second", [(0.03, 0.05), (0.05, 0.03)])
def test_hit_takes_larger_pulse_in_either_order(tmp_path, first, second):
    code, fig = run_case("hit_shape.sp", tmp_path,
                         params={"a1": first, "a2": second, "t2": "470n", "tailstep": 0})
    assert code == 0
    assert fig["amp"] == pytest.approx(0.05, rel=2e-3)
    peak = 230e-9 if first > second else 500e-9
    assert fig["tpk"] == pytest.approx(peak, abs=1e-9)


def test_hit_fails_without_hit_time(tmp_path):
    code, fig = run_case("hit_shape.sp", tmp_path, replace=[("set hit_time = 200n\n", "")])
    assert code != 0
    assert "amp" not in fig


def test_hit_fails_on_short_transient(tmp_path):
    code, fig = run_case("hit_shape.sp", tmp_path,
                         replace=[("tran 0.5n 1100n", "tran 0.5n 900n")])
    assert code != 0
    assert "amp" not in fig


# ------------------------------------------------------------------------------
# edges.ngs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("pulses", [1, 3, 7])
def test_edges_counts_pulses(tmp_path, pulses):
    code, fig = run_case("edges_train.sp", tmp_path, params={"n": pulses})
    assert code == 0
    assert fig["pulses"] == pulses


def test_edges_counts_pulse_high_at_window_start(tmp_path):
    code, fig = run_case("edges_train.sp", tmp_path, params={"first": "90n", "n": 2})
    assert code == 0
    assert fig["pulses"] == 2


def test_edges_fails_on_window_past_transient(tmp_path):
    code, fig = run_case("edges_train.sp", tmp_path,
                         replace=[("set edge_to = 1000n", "set edge_to = 2000n")])
    assert code != 0
    assert "pulses" not in fig


# ------------------------------------------------------------------------------
# pz_search.ngs and pz_apply.ngs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ideal, best", [(6.3, 6), (6.7, 7), (-2, 0), (20, 15), (0.4, 0), (14.6, 15)])
def test_pz_search_finds_nearest_code(tmp_path, ideal, best):
    code, fig = run_case("pz_fake.sp", tmp_path, params={"ideal": ideal})
    assert code == 0
    assert fig["code"] == best


def test_pz_search_fails_without_supply(tmp_path):
    code, fig = run_case("pz_fake.sp", tmp_path, replace=[("set supply = 1.8\n", "")])
    assert code != 0
    assert "code" not in fig


# ------------------------------------------------------------------------------
# rpz_sweep.ngs
# ------------------------------------------------------------------------------

RPZ_CASE = "rpz_ratio_fake.sp"
SWEEP_LINE = re.compile(r"^(rpz|r2) at code (\d+) is (\S+) Ohm$")


def string_steps(weights, unit=4e3):
    values = [unit * sum(w for bit, w in enumerate(weights) if code >> bit & 1) for code in range(16)]
    return min(b - a for a, b in zip(values, values[1:]))


def ratio_figures(ratio, deviations):
    """Mean of R2/Rpz over the codes and its largest deviation in per cent."""
    values = [ratio * (1 + deviations.get(code, 0)) for code in range(16)]
    mean = sum(values) / 16
    return mean, max(abs(v - mean) for v in values) / mean * 100


def deviation_params(first, second):
    (ca, da), (cb, db) = first, second
    return {"ca": ca, "da": da, "cb": cb, "db": db}


def test_rpz_sweep_of_binary_string(tmp_path):
    code, fig = run_case(RPZ_CASE, tmp_path)
    assert code == 0
    assert fig["code0"] == pytest.approx(75e3, rel=1e-3)
    assert fig["code15"] == pytest.approx(135e3, rel=1e-3)
    assert fig["step"] == pytest.approx(4e3, rel=1e-3)


@pytest.mark.parametrize("weights", [(2, 1, 4, 8), (1, 2, 0, 8), (1, 2, 4, 4)])
def test_rpz_sweep_finds_miswired_or_dead_bit(tmp_path, weights):
    params = {f"w{bit}": w for bit, w in enumerate(weights)}
    code, fig = run_case(RPZ_CASE, tmp_path, params=params)
    assert code == 0
    assert fig["step"] == pytest.approx(string_steps(weights), abs=1)
    assert fig["step"] <= 0


@pytest.mark.parametrize("weights", [(0.5, 2, 4, 8), (1, 2, 4, 7.5)])
def test_rpz_sweep_takes_smallest_step_early_or_late(tmp_path, weights):
    params = {f"w{bit}": w for bit, w in enumerate(weights)}
    code, fig = run_case(RPZ_CASE, tmp_path, params=params)
    assert code == 0
    assert fig["step"] == pytest.approx(2e3, rel=1e-3)


def test_rpz_sweep_logs_both_strings_at_every_code(tmp_path):
    code, _, text = run_case(RPZ_CASE, tmp_path, log=True)
    assert code == 0
    found = {}
    for line in text.splitlines():
        match = SWEEP_LINE.match(line.strip())
        if match:
            found[(match.group(1), int(match.group(2)))] = float(match.group(3))
    for c in range(16):
        assert found[("rpz", c)] == pytest.approx(75e3 + 4e3 * c, rel=1e-4)
        assert found[("r2", c)] == pytest.approx(1.5 * (75e3 + 4e3 * c), rel=1e-4)


def test_rpz_sweep_known_ratio_without_deviation(tmp_path):
    code, fig = run_case(RPZ_CASE, tmp_path)
    assert code == 0
    assert fig["ratio"] == pytest.approx(1.5, rel=1e-4)
    assert fig["deviation"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("size", [0.04, -0.04])
def test_rpz_sweep_known_deviation_at_one_code(tmp_path, size):
    code, fig = run_case(RPZ_CASE, tmp_path, params={"ratio": 0.8, "ca": 9, "da": size})
    assert code == 0
    mean, worst = ratio_figures(0.8, {9: size})
    assert fig["ratio"] == pytest.approx(mean, rel=1e-4)
    assert fig["deviation"] == pytest.approx(worst, rel=1e-3)
    assert worst == pytest.approx(3.75 / (1 + size / 16), rel=1e-9)


@pytest.mark.parametrize("first, second", [
    ((3, 0.03), (12, -0.02)),
    ((3, -0.03), (12, 0.02)),
    ((3, 0.02), (12, -0.03)),
    ((3, -0.02), (12, 0.03)),
])
def test_rpz_sweep_takes_worst_deviation_in_either_order(tmp_path, first, second):
    code, fig = run_case(RPZ_CASE, tmp_path, params=deviation_params(first, second))
    assert code == 0
    mean, worst = ratio_figures(1.5, dict([first, second]))
    assert fig["ratio"] == pytest.approx(mean, rel=1e-4)
    assert fig["deviation"] == pytest.approx(worst, rel=1e-3)


FIXED = [("set supply = 1.8\n", "set supply = 1.8\nset rz_fixed = 14\n")]


def test_rpz_sweep_switch_in_units(tmp_path):
    code, fig = run_case(RPZ_CASE, tmp_path, params={"r0": "56k", "rsw": 400}, replace=FIXED)
    assert code == 0
    assert fig["switch"] == pytest.approx(0.1, rel=1e-3)


@pytest.mark.parametrize("bit", [0, 3])
def test_rpz_sweep_takes_largest_switch_early_or_late(tmp_path, bit):
    params = {"r0": "56k", "rsw": 400, "rswk": 800, "kb": bit}
    code, fig = run_case(RPZ_CASE, tmp_path, params=params, replace=FIXED)
    assert code == 0
    assert fig["switch"] == pytest.approx(0.3, rel=1e-3)


def test_rpz_sweep_no_switch_figure_without_fixed_units(tmp_path):
    code, fig = run_case(RPZ_CASE, tmp_path, params={"r0": "56k", "rsw": 400})
    assert code == 0
    assert "switch" not in fig


def test_rpz_sweep_fails_without_supply(tmp_path):
    code, fig = run_case(RPZ_CASE, tmp_path, replace=[("set supply = 1.8\n", "")])
    assert code != 0
    assert "step" not in fig


def test_rpz_sweep_fails_on_open_string(tmp_path):
    code, fig = run_case(RPZ_CASE, tmp_path, params={"r0": "1e15"})
    assert code != 0
    assert "step" not in fig


def test_rpz_sweep_fails_on_open_r2(tmp_path):
    code, fig = run_case(RPZ_CASE, tmp_path, params={"ratio": "1e12"})
    assert code != 0
    assert "ratio" not in fig and "deviation" not in fig


def test_rpz_sweep_fails_without_r2_source(tmp_path):
    code, fig = run_case(RPZ_CASE, tmp_path, replace=[("Vsum   sum 0 0.70", "Vsink  sum 0 0.70")])
    assert code != 0
    assert "ratio" not in fig and "deviation" not in fig


def test_rpz_sweep_fails_on_deck_with_rpz_alone(tmp_path):
    code, fig = run_case("rpz_fake.sp", tmp_path)
    assert code != 0
    assert "step" not in fig


# ------------------------------------------------------------------------------
# threshold.ngs
# ------------------------------------------------------------------------------

def test_threshold_sits_below_vbl(tmp_path):
    code, fig = run_case("vbl_fake.sp", tmp_path, params={"vblv": 0.65})
    assert code == 0
    assert fig["vth"] == pytest.approx(0.63, abs=1e-6)
    assert fig["supply"] == pytest.approx(1.8)


def test_threshold_fails_on_low_vbl(tmp_path):
    code, fig = run_case("vbl_fake.sp", tmp_path, params={"vblv": 0.1})
    assert code != 0
    assert "vth" not in fig


# ------------------------------------------------------------------------------
# headroom.ngs
# ------------------------------------------------------------------------------

def headroom_case(tmp_path, params=None, replace=None):
    code, fig, log = run_case("headroom_fake.sp", tmp_path, params=params, replace=replace,
                              log=True)
    names = dict(re.findall(r"^(vds_at|margin_at) (\S+)$", log, re.M))
    return code, fig, names


def test_headroom_takes_triode_device_in_vds_only(tmp_path):
    code, fig, names = headroom_case(tmp_path)
    assert code == 0
    assert fig["vds_min"] == pytest.approx(0.05, abs=1e-6)
    assert names["vds_at"] == "xmt"
    assert fig["margin_min"] == pytest.approx(0.15 - fig["vdsat_b"], abs=1e-5)
    assert names["margin_at"] == "xmb"


def test_headroom_reads_nfet_as_drain_less_source(tmp_path):
    code, fig, names = headroom_case(tmp_path, params={"vdt": 1.0})
    assert code == 0
    assert fig["vds_min"] == pytest.approx(0.15, abs=1e-6)
    assert names["vds_at"] == "xmb"


def test_headroom_reads_pfet_as_source_less_drain(tmp_path):
    code, fig, names = headroom_case(tmp_path, params={"vdt": 1.0, "vdp": 1.72})
    assert code == 0
    assert fig["vds_min"] == pytest.approx(0.08, abs=1e-6)
    assert names["vds_at"] == "xmp"


def test_headroom_fails_on_missing_device(tmp_path):
    code, fig, _ = headroom_case(tmp_path, replace=[("( xma xmb )", "( xma xmz )")])
    assert code != 0
    assert "vds_min" not in fig


def test_headroom_fails_without_device_type(tmp_path):
    code, fig, _ = headroom_case(tmp_path, replace=[("set hr_saturated = 1\n", "")])
    assert code != 0
    assert "vds_min" not in fig


# ------------------------------------------------------------------------------
# supply.ngs
# ------------------------------------------------------------------------------

def test_supply_adds_known_currents(tmp_path):
    code, fig = run_case("supply_fake.sp", tmp_path)
    assert code == 0
    assert fig["current_n"] == pytest.approx(20e-6, rel=1e-3)
    assert fig["current_np"] == pytest.approx(50e-6, rel=1e-3)
    assert fig["current_all"] == pytest.approx(1.05e-3, rel=1e-3)


def test_supply_keeps_resistor_sign(tmp_path):
    code, fig = run_case("supply_fake.sp", tmp_path, params={"vr": -0.5})
    assert code == 0
    assert fig["current_all"] == pytest.approx(50e-6 - 0.5e-3, rel=1e-3)


def test_supply_fails_on_missing_device(tmp_path):
    code, fig = run_case("supply_fake.sp", tmp_path, replace=[("( xmp )", "( xmq )")])
    assert code != 0
    assert "current_all" not in fig


def test_supply_fails_without_sum(tmp_path):
    code, fig = run_case("supply_fake.sp", tmp_path, replace=[("set su_sum = 0\n", "")])
    assert code != 0
    assert "current_n" not in fig


# ------------------------------------------------------------------------------
# overshoot.ngs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("size", ["10m", "-10m"])
@pytest.mark.parametrize("zeta", [0.5, 0.8])
def test_overshoot_of_second_order_step(tmp_path, size, zeta):
    code, fig = run_case("step_response.sp", tmp_path, params={"dv": size, "zeta": zeta})
    assert code == 0
    assert fig["overshoot"] == pytest.approx(second_order_overshoot(zeta), rel=0.01)


def test_overshoot_zero_for_first_order_step(tmp_path):
    code, fig = run_case("step_response.sp", tmp_path, params={"zeta": 0})
    assert code == 0
    assert fig["overshoot"] == pytest.approx(0, abs=1e-6)


def test_overshoot_fails_without_step(tmp_path):
    code, fig = run_case("step_response.sp", tmp_path, params={"dv": 0})
    assert code != 0
    assert "overshoot" not in fig


# ------------------------------------------------------------------------------
# unshape.ngs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("size", ["10m", "-10m"])
@pytest.mark.parametrize("t2, t2_value", [("20n", 20e-9), ("37n", 37e-9)])
def test_unshape_adds_under_one_percent_to_clean_loop(tmp_path, size, t2, t2_value):
    code, fig = run_case("shaped_loop.sp", tmp_path,
                         params={"dv": size, "t2": t2, "f0": "300meg", "zeta": 1})
    assert code == 0
    assert fig["t2_fit"] == pytest.approx(t2_value, rel=0.01)
    assert 0 <= fig["overshoot"] < 1


@pytest.mark.parametrize("size", ["10m", "-10m"])
def test_unshape_finds_moderate_loop(tmp_path, size):
    code, fig = run_case("shaped_loop.sp", tmp_path,
                         params={"dv": size, "t2": "37n", "f0": "100meg", "zeta": 0.5})
    assert code == 0
    assert fig["overshoot"] == pytest.approx(second_order_overshoot(0.5), rel=0.05)


def test_unshape_finds_ringing_loop_behind_t2(tmp_path):
    # 35 MHz with damping 0.2 behind 20 ns: the plain step shows almost no
    # overshoot, the loop alone 53 %
    code, fig = run_case("shaped_loop.sp", tmp_path)
    assert code == 0
    assert fig["overshoot"] == pytest.approx(second_order_overshoot(0.2), rel=0.2)
    assert fig["t2_fit"] == pytest.approx(20e-9, rel=0.1)


def test_unshape_fails_without_step_time(tmp_path):
    code, fig = run_case("shaped_loop.sp", tmp_path, replace=[("set us_step = 500n\n", "")])
    assert code != 0
    assert "overshoot" not in fig


def test_unshape_fails_without_step(tmp_path):
    code, fig = run_case("shaped_loop.sp", tmp_path, params={"dv": 0})
    assert code != 0
    assert "overshoot" not in fig


def test_unshape_fails_when_never_settled(tmp_path):
    code, fig = run_case("shaped_loop.sp", tmp_path, params={"t2": "2u"})
    assert code != 0
    assert "overshoot" not in fig


# ------------------------------------------------------------------------------
# ringback.ngs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("size", ["10u", "-10u"])
@pytest.mark.parametrize("zeta", [0.3, 0.6])
def test_ringback_of_second_order_node(tmp_path, size, zeta):
    code, fig = run_case("load_step.sp", tmp_path, params={"di": size, "zeta": zeta})
    assert code == 0
    assert fig["ringback"] == pytest.approx(second_order_overshoot(zeta), rel=0.02)
    assert (fig["dip"] < 0) == size.startswith("1")


def test_ringback_zero_when_overdamped(tmp_path):
    code, fig = run_case("load_step.sp", tmp_path, params={"zeta": 1.5})
    assert code == 0
    assert fig["ringback"] == pytest.approx(0, abs=0.1)


def test_ringback_fails_without_step_time(tmp_path):
    code, fig = run_case("load_step.sp", tmp_path, replace=[("set rb_step = 500n\n", "")])
    assert code != 0
    assert "ringback" not in fig


def test_ringback_fails_without_step(tmp_path):
    code, fig = run_case("load_step.sp", tmp_path, params={"di": 0})
    assert code != 0
    assert "ringback" not in fig


# ------------------------------------------------------------------------------
# settle.ngs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("start, end", [(0, 1), (1, 0)])
@pytest.mark.parametrize("tau", ["1u", "2u"])
def test_settle_of_exponential(tmp_path, start, end, tau):
    code, fig = run_case("settling.sp", tmp_path, params={"v0": start, "v1": end, "tau": tau})
    assert code == 0
    tau_s = float(tau[:-1]) * 1e-6
    assert fig["settle_time"] == pytest.approx(tau_s * math.log(1 / 2e-3), rel=0.01)


def test_settle_fails_without_band(tmp_path):
    code, fig = run_case("settling.sp", tmp_path, replace=[("set st_band = 2m\n", "")])
    assert code != 0
    assert "settle_time" not in fig


# ------------------------------------------------------------------------------
# deviation.ngs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("up, down", [("2m", "-5m"), ("5m", "-2m"), ("3m", "-3m")])
def test_deviation_takes_larger_side(tmp_path, up, down):
    code, fig = run_case("ripple.sp", tmp_path, params={"up": up, "down": down})
    assert code == 0
    expected = max(abs(float(up[:-1])), abs(float(down[:-1]))) * 1e-3
    assert fig["deviation"] == pytest.approx(expected, rel=0.01)


def test_deviation_fails_on_window_past_transient(tmp_path):
    code, fig = run_case("ripple.sp", tmp_path, replace=[("set dv_to = 2u", "set dv_to = 3u")])
    assert code != 0
    assert "deviation" not in fig


# ------------------------------------------------------------------------------
# slope.ngs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("rate", [2e6, 5e6])
def test_slope_at_rising_crossing(tmp_path, rate):
    code, fig = run_case("crossing.sp", tmp_path, params={"rate": rate})
    assert code == 0
    assert fig["slope"] == pytest.approx(rate, rel=1e-3)
    assert fig["cross_time"] == pytest.approx(300e-9, abs=0.1e-9)


def test_slope_fails_without_crossing(tmp_path):
    code, fig = run_case("crossing.sp", tmp_path, params={"rate": -2e6})
    assert code != 0
    assert "slope" not in fig


# ------------------------------------------------------------------------------
# train_check.ngs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("lost, doubled, off, errors", [
    (-1, -1, -1, 0),
    (2, -1, -1, 1),
    (-1, 3, -1, 1),
    (-1, -1, 4, 1),
    (0, 1, 2, 3),
    (4, 0, 3, 3),
])
def test_train_check_counts_errors(tmp_path, lost, doubled, off, errors):
    code, fig = run_case("train_fake.sp", tmp_path,
                         params={"lost": lost, "doubled": doubled, "off": off})
    assert code == 0
    assert fig["errors"] == errors


def test_train_check_fails_without_reference(tmp_path):
    code, fig = run_case("train_fake.sp", tmp_path, replace=[("set amp100 = 0.05\n", "")])
    assert code != 0
    assert "errors" not in fig


# ------------------------------------------------------------------------------
# toggle.ngs
# ------------------------------------------------------------------------------

def vth_less_out(t):
    # the ramp of toggle_fake.sp
    if t <= 5e-6:
        vth = 0.69
    elif t <= 65e-6:
        vth = 0.69 + 0.03 * (t - 5e-6) / 60e-6
    else:
        vth = 0.72 - 0.03 * (t - 65e-6) / 60e-6
    return vth - 0.7


@pytest.mark.parametrize("t_on, t_off", [(40e-6, 90e-6), (30e-6, 110e-6)])
def test_toggle_points(tmp_path, t_on, t_off):
    code, fig = run_case("toggle_fake.sp", tmp_path, params={"t_on": t_on, "t_off": t_off})
    assert code == 0
    on = vth_less_out(t_on + 5e-9)
    off = vth_less_out(t_off + 5e-9)
    assert fig["offset"] == pytest.approx((on + off) / 2, abs=2e-6)
    assert fig["hysteresis"] == pytest.approx(on - off, abs=2e-6)


def test_toggle_fails_without_fall(tmp_path):
    code, fig = run_case("toggle_fake.sp", tmp_path, params={"t_off": "200u"})
    assert code != 0
    assert "offset" not in fig


# ------------------------------------------------------------------------------
# layout/merge.py
# ------------------------------------------------------------------------------

def merge_case(tmp_path, text=None):
    source = tmp_path / "in.spice"
    source.write_text(text if text is not None else (CASES / "extracted_fake.spice").read_text())
    merged = tmp_path / "out.spice"
    result = subprocess.run(["python3", str(ROOT / "layout" / "merge.py"), str(source), str(merged), "tia1"],
                            capture_output=True, text=True, timeout=60)
    return result.returncode, merged.read_text() if merged.exists() else ""


def test_merge_joins_parallel_fingers(tmp_path):
    code, text = merge_case(tmp_path)
    assert code == 0
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    fets = [d for d in devices if "nfet" in " ".join(d)]
    assert len(fets) == 2
    short = [d for d in fets if "l=0.35" in d][0]
    assert "w=10" in short and "nf=2" in short
    assert "ad=1.45" in short and "as=1.45" in short
    long = [d for d in fets if "l=0.5" in d][0]
    assert "w=5" in long and "nf=1" in long
    resistors = [d for d in devices if "res_high_po" in " ".join(d)]
    assert len(resistors) == 1 and "m=2" in resistors[0]
    assert sum("cap_mim" in " ".join(d) for d in devices) == 2
    assert "Cw0 pre in 1.5e-14" in text


def test_merge_fails_without_the_cell(tmp_path):
    code, _ = merge_case(tmp_path, (CASES / "extracted_fake.spice").read_text().replace("tia1", "tia2"))
    assert code != 0


def test_merge_fails_on_a_device_without_model(tmp_path):
    text = (CASES / "extracted_fake.spice").read_text().replace("sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5", "nfet w=5 l=0.5")
    code, _ = merge_case(tmp_path, text)
    assert code != 0


# ------------------------------------------------------------------------------
# width.ngs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("width", ["40n", "150n", "300n"])
def test_width_known_pulse(tmp_path, width):
    code, fig = run_case("width_pulse.sp", tmp_path, params={"width": width})
    assert code == 0
    assert fig["width_pulses"] == 1
    assert fig["width"] == pytest.approx(float(width[:-1]) * 1e-9, abs=0.3e-9)


def test_width_zero_without_pulse(tmp_path):
    code, fig = run_case("width_pulse.sp", tmp_path, params={"start": "1200n"})
    assert code == 0
    assert fig["width_pulses"] == 0
    assert fig["width"] == 0


def test_width_fails_on_pulse_high_at_window_start(tmp_path):
    code, fig = run_case("width_pulse.sp", tmp_path, params={"start": "50n"})
    assert code != 0
    assert "width" not in fig


def test_width_fails_on_pulse_still_high_at_window_end(tmp_path):
    code, fig = run_case("width_pulse.sp", tmp_path, params={"start": "900n", "width": "200n"})
    assert code != 0
    assert "width" not in fig


def test_width_fails_without_window(tmp_path):
    code, fig = run_case("width_pulse.sp", tmp_path, replace=[("set width_to = 1000n\n", "")])
    assert code != 0
    assert "width" not in fig
