# ------------------------------------------------------------------------------
# test_model.py    Known-answer tests of the model fit and bench
# ------------------------------------------------------------------------------

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import fit  # noqa: E402
import sim  # noqa: E402

CASES = ROOT / "tests" / "cases"
FREQ = np.logspace(4, 9, 101)
S = 2j * np.pi * FREQ


# ------------------------------------------------------------------------------
# Rational fits
# ------------------------------------------------------------------------------

def test_tia1_fit_returns_the_section():
    z = 41e3 / (1 + 39e-9 * S + 290e-18 * S ** 2)
    result = fit.fit_tia1(FREQ, z)
    assert result["r1"] == pytest.approx(41e3, rel=1e-6)
    assert result["a1"] == pytest.approx(39e-9, rel=1e-6)
    assert result["a2"] == pytest.approx(290e-18, rel=1e-6)
    assert result["error"] < 1e-6


def test_tia1_fit_refuses_an_inverted_transfer():
    z = -41e3 / (1 + 39e-9 * S + 290e-18 * S ** 2)
    with pytest.raises(fit.FitError):
        fit.fit_tia1(FREQ, z)


@pytest.mark.parametrize("loop", [(3e-9, 1.5e-18), (4.0e-9, 3.0e-18)])
def test_tia2_fit_splits_t2_from_the_loop(loop):
    b1, b2 = loop
    z = -124e3 / ((1 + 37e-9 * S) * (1 + b1 * S + b2 * S ** 2))
    result = fit.fit_tia2(FREQ, z, high=1e9)
    assert result["r2"] == pytest.approx(124e3, rel=1e-6)
    assert result["t2"] == pytest.approx(37e-9, rel=1e-6)
    assert result["b1"] == pytest.approx(b1, rel=1e-5)
    assert result["b2"] == pytest.approx(b2, rel=1e-5)
    assert result["delay"] == pytest.approx(37e-9 + b1, rel=1e-6)


def test_tia2_fit_refuses_a_positive_transimpedance():
    z = 124e3 / ((1 + 37e-9 * S) * (1 + 3e-9 * S + 1.5e-18 * S ** 2))
    with pytest.raises(fit.FitError):
        fit.fit_tia2(FREQ, z, high=1e9)


@pytest.mark.parametrize("poles", [(37e-9, 3e-9, 0.5e-9), (0.5e-9, 3e-9, 37e-9)])
def test_split_cubic_takes_the_slowest_real_pole_in_either_order(poles):
    den = np.array([1.0])
    for tau in poles:
        den = np.convolve(den, [1.0, tau])
    t2, b1, b2 = fit.split_cubic(den)
    assert t2 == pytest.approx(37e-9, rel=1e-9)
    assert b1 == pytest.approx(3.5e-9, rel=1e-9)
    assert b2 == pytest.approx(1.5e-18, rel=1e-9)


def test_split_cubic_refuses_a_right_half_plane_pole():
    den = np.convolve(np.convolve([1.0, 37e-9], [1.0, -3e-9]), [1.0, 0.5e-9])
    with pytest.raises(fit.FitError):
        fit.split_cubic(den)


def test_pole_zero_fit_returns_rpz_cpz():
    y = (1 + 100e-9 * S) / 85e3
    result = fit.fit_pole_zero(FREQ, y, 85e3)
    assert result["tz"] == pytest.approx(100e-9, rel=1e-6)
    assert result["cpz"] == pytest.approx(100e-9 / 85e3, rel=1e-6)
    assert result["r_ac"] == pytest.approx(85e3, rel=1e-6)


def test_pole_zero_fit_refuses_a_negative_time_constant():
    y = (1 - 100e-9 * S) / 85e3
    with pytest.raises(fit.FitError):
        fit.fit_pole_zero(FREQ, y, 85e3)


def test_fit_refuses_garbled_data():
    z = 41e3 / (1 + 39e-9 * S)
    z[10] = np.nan
    with pytest.raises(fit.FitError):
        fit.fit_rational(FREQ, z, 0, 2)
    with pytest.raises(fit.FitError):
        fit.fit_rational(FREQ[:-1], z[:50], 0, 2)
    with pytest.raises(fit.FitError):
        fit.band(FREQ, z, 1e3, 2e3)


# ------------------------------------------------------------------------------
# Bench arithmetic
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("icarus", "verilator"), ("verilator", "icarus")])
def test_peak_error_is_the_worst_range_and_simulator(order):
    chain = {"high": 0.050, "low": 0.030}
    model = {order[0]: {"high": 0.051, "low": 0.030},
             order[1]: {"high": 0.050, "low": 0.0285}}
    assert bench.peak_error(chain, model) == pytest.approx(5.0)


def test_peak_error_refuses_a_missing_peak_and_a_dead_chain():
    with pytest.raises(bench.BenchError):
        bench.peak_error({"high": 0.05, "low": 0.03}, {"icarus": {"high": 0.05}})
    with pytest.raises(bench.BenchError):
        bench.peak_error({"high": 0.0}, {"icarus": {"high": 0.05}})


@pytest.mark.parametrize("order", [("icarus", "verilator"), ("verilator", "icarus")])
def test_spread_is_the_largest_difference(order):
    model = {order[0]: {"high": 0.0500, "low": 0.0300},
             order[1]: {"high": 0.0500, "low": 0.0303}}
    assert bench.spread(model) == pytest.approx(0.3 / 30.15 * 100, rel=1e-9)


def test_spread_needs_two_simulators():
    with pytest.raises(bench.BenchError):
        bench.spread({"icarus": {"high": 0.05}})


def sweep_log(r2_scale=1.5, skip=None):
    lines = ["noise"]
    for c in range(16):
        if c != skip:
            lines.append(f"rpz at code {c} is {58e3 + c * 4e3:g} Ohm")
            lines.append(f"r2 at code {c} is {r2_scale * (58e3 + c * 4e3) + (300 if c == 4 else 0):g} Ohm")
    return "\n".join(lines)


def test_string_codes_reads_both_strings():
    text = sweep_log()
    rpz = bench.string_codes(text, "rpz")
    r2 = bench.string_codes(text, "r2")
    assert rpz[0] == 58e3 and rpz[15] == 118e3 and rpz[7] == 86e3
    assert r2[0] == 87e3 and r2[15] == 177e3 and r2[4] == 1.5 * 74e3 + 300


def test_string_codes_refuses_a_missing_code():
    with pytest.raises(bench.BenchError):
        bench.string_codes(sweep_log(skip=9), "rpz")
    with pytest.raises(bench.BenchError):
        bench.string_codes(sweep_log(skip=9), "r2")
    only_rpz = "\n".join(line for line in sweep_log().splitlines() if not line.startswith("r2"))
    with pytest.raises(bench.BenchError):
        bench.string_codes(only_rpz, "r2")


def test_string_codes_refuses_a_doubled_or_negative_value():
    with pytest.raises(bench.BenchError):
        bench.string_codes(sweep_log() + "\nr2 at code 3 is 9e4 Ohm", "r2")
    with pytest.raises(bench.BenchError):
        bench.string_codes(sweep_log().replace("r2 at code 5 is ", "r2 at code 5 is -"), "r2")


def loop(t2, b1, b2):
    """A TIA2 fit's fields for (1 + s t2)(1 + b1 s + b2 s^2)."""
    return {"t2": t2, "b1": b1, "b2": b2, "d1": t2 + b1, "d2": b2 + t2 * b1}


def test_tia2_exponents_of_r2():
    first = loop(5e-9, 50e-9, 1.2e-15)
    second = loop(5e-9, 60e-9, 1.5e-15)
    powers = bench.tia2_exponents(first, second, 100e3, 125e3)
    assert sorted(powers) == ["b1_exponent", "b2_exponent"]
    assert powers["b1_exponent"] == pytest.approx(math.log(1.2) / math.log(1.25), rel=1e-9)
    assert powers["b2_exponent"] == pytest.approx(1.0, rel=1e-9)
    # falling R2 from the other end gives the same powers
    back = bench.tia2_exponents(second, first, 125e3, 100e3)
    assert back["b1_exponent"] == pytest.approx(powers["b1_exponent"], rel=1e-9)
    assert back["b2_exponent"] == pytest.approx(1.0, rel=1e-9)
    # a loop that slows less than R2 against one that slows more
    assert bench.tia2_exponents(first, loop(5e-9, 50e-9, 2.4e-15), 100e3, 200e3) == pytest.approx(
        {"b1_exponent": 0.0, "b2_exponent": 1.0}, rel=1e-9, abs=1e-12)
    with pytest.raises(bench.BenchError):
        bench.tia2_exponents(first, second, 100e3, 100e3)


def test_tia2_exponents_ignore_how_the_second_cubic_was_split():
    first = loop(5e-9, 50e-9, 1.2e-15)
    second = loop(5e-9, 60e-9, 1.5e-15)
    # the same cubic with its slowest real pole taken as t2 instead
    resplit = dict(second, t2=48e-9, b1=17e-9, b2=0.16e-15)
    assert bench.tia2_exponents(first, resplit, 100e3, 125e3) == pytest.approx(
        bench.tia2_exponents(first, second, 100e3, 125e3), rel=1e-9)


def test_tia2_exponents_refuse_a_second_fit_without_moments_or_with_a_bad_loop():
    first = loop(5e-9, 50e-9, 1.2e-15)
    with pytest.raises(KeyError):
        bench.tia2_exponents(first, {"t2": 5e-9, "b1": 60e-9, "b2": 1.5e-15}, 100e3, 125e3)
    with pytest.raises(bench.BenchError):
        bench.tia2_exponents(first, loop(1e-9, 1e-9, 1e-18) | {"d1": 2e-9}, 100e3, 125e3)


def test_r2_table_follows_the_sweep_from_the_fit_code():
    r2_dc = [1.5 * (58e3 + c * 4e3) for c in range(16)]
    table = bench.r2_table(120e3, r2_dc, 9)
    assert table[9] == pytest.approx(120e3, rel=1e-12)
    assert table[0] == pytest.approx(120e3 * 58e3 / 94e3, rel=1e-12)
    assert table[15] == pytest.approx(120e3 * 118e3 / 94e3, rel=1e-12)
    assert bench.r2_table(120e3, r2_dc, 0)[0] == pytest.approx(120e3, rel=1e-12)
    with pytest.raises(bench.BenchError):
        bench.r2_table(0.0, r2_dc, 9)


def test_figures_reads_and_refuses():
    found = bench.figures("gain = 1.5\nnoise\npeak_high = 2e-3\n", ["gain", "peak_high"], "x")
    assert found["gain"] == [1.5] and found["peak_high"] == [2e-3]
    with pytest.raises(bench.BenchError):
        bench.figures("gain = 1.5\n", ["gain", "peak_high"], "x")
    with pytest.raises(bench.BenchError):
        bench.figures("gain = 1.5x\n", ["gain"], "x")


def test_read_columns_refuses_the_wrong_shape(tmp_path):
    path = tmp_path / "ac.txt"
    np.savetxt(path, np.ones((30, 3)))
    assert bench.read_columns(path, 3).shape == (30, 3)
    with pytest.raises(bench.BenchError):
        bench.read_columns(path, 6)
    with pytest.raises(bench.BenchError):
        bench.read_columns(tmp_path / "none.txt", 3)


@pytest.mark.parametrize("fails", [False, True])
def test_ngspice_stops_on_a_failed_measure(tmp_path, fails):
    # the second measure fails and would leave the first one's value
    level = 2.0 if fails else 0.5
    deck = ("* failed measure\nV1 a 0 pwl(0 0 1u 1)\nR1 a 0 1k\n.control\ntran 10n 1u\n"
            "meas tran t_half when v(a)=0.25 rise=1\n"
            f"meas tran t_half when v(a)={level} rise=1\necho t_half = $&t_half\n.endc\n.end\n")
    if fails:
        with pytest.raises(bench.BenchError):
            bench.ngspice(deck, tmp_path, "failed")
    else:
        found = bench.figures(bench.ngspice(deck, tmp_path, "passed"), ["t_half"], "passed")
        assert found["t_half"][0] == pytest.approx(0.5e-6, rel=1e-3)


def test_compose_puts_the_corner_ahead_and_makes_includes_absolute(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("* title\n.include benches/include/channel.sp\nR1 a 0 1k\n.end\n")
    text = bench.compose(deck, "/h.spice", "/n.spice").splitlines()
    assert text[:3] == ["* title", ".include /h.spice", ".include /n.spice"]
    assert text[3] == f".include {ROOT / 'benches/include/channel.sp'}"


# ------------------------------------------------------------------------------
# Parameter file against the model
# ------------------------------------------------------------------------------

def read_file(path):
    values = {}
    for line in path.read_text().splitlines():
        if line and not line.startswith("#"):
            name, value = line.split()
            values[name] = float(value)
    return values


def ideal_params():
    return read_file(CASES / "model_ideal.params")


def analytic_peak(p, q, r1, a1, code):
    taus = [p["td"], a1, p["t2"]]
    tz = p[f"rpz_{code}"] * p["cpz"]
    amplitude = q * r1 * p[f"r2_{code}"] / p[f"rpz_{code}"]

    def value(t):
        total = 0.0
        for k, tk in enumerate(taus):
            den = tk
            for j, tj in enumerate(taus):
                if j != k:
                    den *= 1 - tj / tk
            total += (1 - tz / tk) * math.exp(-t / tk) / den
        return amplitude * total
    return max(value(n * 0.01e-9) for n in range(1, 40000))


def test_written_parameters_drive_the_model(tmp_path):
    p = ideal_params()
    bench.write_params(tmp_path / "params.txt", p, "test", {"high": 7, "low": 7})
    hits, _, _ = sim.model_hits("icarus", tmp_path / "params.txt",
                                [(200.0, 100.0, 0, 7), (2200.0, 100.0, 1, 7)], tmp_path)
    assert hits[0]["peak"] == pytest.approx(
        analytic_peak(p, 100e-15, p["r1_high"], p["a1_high"], 7), rel=2e-3)
    assert hits[1]["peak"] == pytest.approx(
        analytic_peak(p, 100e-15, p["r1_low"], p["a1_low"], 7), rel=2e-3)


def test_write_params_refuses_a_missing_parameter(tmp_path):
    p = ideal_params()
    del p["cpz"]
    with pytest.raises(bench.BenchError):
        bench.write_params(tmp_path / "params.txt", p, "test", {"high": 7, "low": 7})


@pytest.mark.parametrize("edit", ["drop", "duplicate", "unknown", "garble"])
def test_model_refuses_a_bad_parameter_file(tmp_path, edit):
    lines = (CASES / "model_ideal.params").read_text().splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("cpz"))
    if edit == "drop":
        del lines[index]
    elif edit == "duplicate":
        lines.append(lines[index])
    elif edit == "unknown":
        lines.append("cpzz 1e-12")
    else:
        lines[index] = "cpz one-picofarad"
    path = tmp_path / "bad.params"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(sim.SimError):
        sim.model_hits("icarus", path, [(200.0, 100.0, 0, 7)], tmp_path)


def test_hits_output_refuses_garbled_lines(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("hit 0 200.0 100 0 7 0.05\nrise 212.6\n")
    hits, rises, falls = sim.read_hits_output(path)
    assert hits[0]["peak"] == 0.05 and rises == [212.6] and falls == []
    path.write_text("hit 0 200.0 100 0 7 0.05\nrise soon\n")
    with pytest.raises(sim.SimError):
        sim.read_hits_output(path)
    with pytest.raises(sim.SimError):
        sim.read_hits_output(tmp_path / "none.txt")


# ------------------------------------------------------------------------------
# Rise and second-order sections against a convolution
# ------------------------------------------------------------------------------

SHAPED = CASES / "model_shaped.params"


def convolved(p, q, low, code, step=0.005e-9, points=2 ** 17):
    """out less baseline on a grid: detector pulse convolved with the chain's impulse response."""
    r1 = p["r1_low"] if low else p["r1_high"]
    a1 = p["a1_low"] if low else p["a1_high"]
    a2 = p["a2_low"] if low else p["a2_high"]
    rpz = p[f"rpz_{code}"]
    num = np.array([r1 * p[f"r2_{code}"] / rpz * p["cpz"] * rpz, r1 * p[f"r2_{code}"] / rpz])
    ratio = p[f"r2_{code}"] / p["r2_ref"]
    b1, b2 = (p[k] * ratio ** p[f"{k}_exponent"] for k in ("b1", "b2"))
    den = np.polymul(np.polymul([a2, a1, 1.0], [p["t2"], 1.0]), [b2, b1, 1.0])
    poles = np.roots(den)
    derivative = np.polyder(den)
    t = np.arange(points) * step
    impulse = np.zeros(points)
    for pole in poles:
        residue = np.polyval(num, pole) / np.polyval(derivative, pole)
        impulse += (residue * np.exp(pole * t)).real
    peak_current = q / (p["t_rise"] / 2 + p["td"])
    current = np.where(t < p["t_rise"], peak_current * t / p["t_rise"],
                       peak_current * np.exp(-(t - p["t_rise"]) / p["td"]))
    size = 2 * points
    out = np.fft.irfft(np.fft.rfft(impulse, size) * np.fft.rfft(current, size), size)[:points]
    return t, out * step


@pytest.fixture(scope="module", params=sim.SIMULATORS)
def shaped_run(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(f"shaped_{request.param}")
    hits, _, _ = sim.model_hits(request.param, SHAPED,
                                [(200.0, 100.0, 0, 7), (2200.0, 100.0, 1, 3)], folder,
                                wave=folder / "wave.txt")
    return hits, np.loadtxt(folder / "wave.txt", ndmin=2)


@pytest.mark.parametrize("index, low, code", [(0, 0, 7), (1, 1, 3)])
def test_model_matches_the_convolution(shaped_run, index, low, code):
    p = read_file(SHAPED)
    t, want = convolved(p, 100e-15, low, code)
    hits, wave = shaped_run
    assert hits[index]["peak"] == pytest.approx(want.max(), rel=2e-3)

    # shape on the 1 ns wave, the model five ticks late (one a section)
    start = 200.0 + 2000.0 * index
    lag = 5 * p["step"]
    for after in (20.0, 40.0, 80.0, 150.0, 300.0):
        row = np.flatnonzero(np.isclose(wave[:, 0], start + after))
        assert row.size == 1
        got = p["baseline"] - wave[row[0], 1]
        reference = np.interp(after * 1e-9 - lag, t, want)
        assert got == pytest.approx(reference, abs=3e-3 * want.max()), after
