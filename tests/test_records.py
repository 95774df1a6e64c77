# ------------------------------------------------------------------------------
# test_records.py    Known-answer tests of the model records
# ------------------------------------------------------------------------------

import math
import pathlib
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import records  # noqa: E402
import sim      # noqa: E402

IDEAL = ROOT / "tests" / "cases" / "model_ideal.params"
SCRIPT = ROOT / "model" / "records.py"


def read_params(path):
    values = {}
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split()
        if fields and not fields[0].startswith("#"):
            values[fields[0]] = float(fields[1])
    return values


def impulse(params, low_gain, code, t):
    """out less its baseline (V) for 1 fC at t = 0 (s), in the known-answer case."""
    suffix = "low" if low_gain else "high"
    poles = [params["td"], params[f"a1_{suffix}"], params["t2"]]
    rpz = params[f"rpz_{code}"]
    amplitude = 1e-15 * params[f"r1_{suffix}"] * params[f"r2_{code}"] / rpz
    zero = rpz * params["cpz"]
    t = numpy.asarray(t, dtype=float)
    total = numpy.zeros_like(t)
    for k, tk in enumerate(poles):
        denominator = tk
        for j, tj in enumerate(poles):
            if j != k:
                denominator *= 1 - tj / tk
        total += (1 - zero / tk) * numpy.exp(-numpy.clip(t, 0, None) / tk) / denominator
    return numpy.where(t > 0, amplitude * total, 0.0)


def write_output(path, hits, edges):
    lines = [f"hit {n} {t:.4f} {q:.6g} {low} {code} {peak:.9g}"
             for n, (t, q, low, code, peak) in enumerate(hits)]
    lines += [f"{kind} {t:.4f}" for kind, t in edges]
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Line fit
# ------------------------------------------------------------------------------

def test_line_fit_gain():
    fit = records.line_fit([100, 200, 400], [0.05, 0.10, 0.20])
    assert fit["gain"] == pytest.approx(500.0, rel=1e-12)
    assert fit["inl"] == pytest.approx(0.0, abs=1e-9)


# deviations orthogonal to the charges leave the slope at exactly 500 mV/pC
@pytest.mark.parametrize("deviations, inl, worst, sign", [
    ([2, 2, 2, -3], 100 * 3 / 197, 400, -1),
    ([-2, -2, -2, 3], 100 * 3 / 203, 400, 1),
    ([3, 0, 1, -1.5], 100 * 3 / 198.5, 100, 1),
    ([-3, 0, -1, 1.5], 100 * 3 / 201.5, 100, -1),
])
def test_line_fit_worst(deviations, inl, worst, sign):
    charges = [100, 200, 300, 400]
    peaks = [0.5e-3 * q + 1e-3 * d for q, d in zip(charges, deviations)]
    fit = records.line_fit(charges, peaks)
    assert fit["gain"] == pytest.approx(500.0, rel=1e-9)
    assert fit["inl"] == pytest.approx(inl, rel=1e-6)
    assert fit["worst"] == worst
    assert fit["deviation"] == pytest.approx(sign * inl, rel=1e-6)


def test_line_fit_full_scale_is_largest_charge():
    charges = [400, 300, 200, 100]
    peaks = [0.5e-3 * q + 1e-3 * d for q, d in zip(charges, [-3, 2, 2, 2])]
    fit = records.line_fit(charges, peaks)
    assert fit["inl"] == pytest.approx(100 * 3 / 197, rel=1e-6)
    assert fit["worst"] == 400


@pytest.mark.parametrize("charges, peaks", [
    ([100, 200], [0.05]),
    ([], []),
    ([100, 200], [0.05, float("nan")]),
    ([100, "two hundred"], [0.05, 0.10]),
    ([0, 200], [0.0, 0.10]),
    ([100, 200], [0.05, -0.10]),
    ([[100, 200]], [[0.05, 0.10]]),
])
def test_line_fit_rejects(charges, peaks):
    with pytest.raises(ValueError):
        records.line_fit(charges, peaks)


# ------------------------------------------------------------------------------
# Matching rises to hits
# ------------------------------------------------------------------------------

def test_match_rises_known():
    hits = [1000, 2000, 3000, 4000, 5000, 6000, 7000]
    rises = [500.0,              # before every hit: extra
             1000.0,             # at the window's start: detected
             2059.99,            # just inside: detected
             3060.0,             # at the window's end: hit missed, rise extra
             4010.0, 4030.0,     # two in one window: the second is extra
             6001.0, 7001.0]     # 5000 has none: missed
    score = records.match_rises(hits, rises, window=60.0)
    assert score == {"hits": 7, "detected": 5, "missed": 2, "extra": 3,
                     "errors": 5, "error_rate": pytest.approx(5 / 7), "missed_at": [2, 4]}


def test_match_rises_overlapping_windows():
    # one rise is never credited to two hits
    score = records.match_rises([1000, 1030], [1040.0], window=60.0)
    assert (score["missed"], score["extra"], score["missed_at"]) == (1, 0, [1])
    score = records.match_rises([1000, 1030], [1065.0], window=60.0)
    assert (score["missed"], score["extra"], score["missed_at"]) == (1, 0, [0])
    score = records.match_rises([1000, 1100], [1030.0, 1095.0], window=60.0)
    assert (score["missed"], score["extra"]) == (1, 1)
    assert records.match_rises([0, 5], [12.0], window=60.0)["missed"] == 1
    assert records.match_rises([0, 5], [12.0, 20.0], window=60.0)["errors"] == 0


def test_match_rises_no_rise():
    score = records.match_rises([1000, 2000, 3000], [])
    assert (score["missed"], score["extra"], score["error_rate"]) == (3, 0, 1.0)


@pytest.mark.parametrize("hits, rises, window", [
    ([], [1.0], 60.0),
    ([2000, 1000], [1001.0], 60.0),
    ([1000, 1000], [1001.0], 60.0),
    ([1000, 2000], [2001.0, 1001.0], 60.0),
    ([1000, 2000], ["rise"], 60.0),
    ([1000, float("inf")], [1001.0], 60.0),
    ([1000, 2000], [1001.0], 0.0),
])
def test_match_rises_rejects(hits, rises, window):
    with pytest.raises(ValueError):
        records.match_rises(hits, rises, window)


# ------------------------------------------------------------------------------
# Poisson train
# ------------------------------------------------------------------------------

def test_poisson_train_statistics():
    times, charges = records.poisson_train(10000, 1)
    intervals = numpy.diff(times)
    assert times.size == charges.size == 10000
    assert times[0] == 2000.0
    assert numpy.all(intervals > 0)

    # 1 us mean, exponential: 1 - 1/e of the intervals below the mean
    assert intervals.mean() == pytest.approx(1000.0, rel=0.04)
    assert numpy.mean(intervals < 1000.0) == pytest.approx(1 - math.exp(-1), abs=0.02)

    # log-uniform over 30 to 300 fC: a uniform draw would put 26 % below 100 fC
    assert charges.min() >= 30.0 and charges.max() <= 300.0
    assert numpy.mean(charges < 100.0) == pytest.approx(math.log(100 / 30) / math.log(10),
                                                        abs=0.02)
    assert numpy.median(charges) == pytest.approx(math.sqrt(30 * 300), rel=0.05)


def test_poisson_train_seed():
    times, charges = records.poisson_train(100, 1)
    again, again_charges = records.poisson_train(100, 1)
    other, other_charges = records.poisson_train(100, 2)
    assert numpy.array_equal(times, again) and numpy.array_equal(charges, again_charges)
    assert not numpy.array_equal(times, other)
    assert not numpy.array_equal(charges, other_charges)


@pytest.mark.parametrize("count, seed, rate, spread", [
    (0, 1, 1e6, (30, 300)),
    (10.0, 1, 1e6, (30, 300)),
    (10, -1, 1e6, (30, 300)),
    (10, "1", 1e6, (30, 300)),
    (10, 1, 0.0, (30, 300)),
    (10, 1, 1e6, (300, 30)),
    (10, 1, 1e6, (0, 300)),
    (100, 1, 1e12, (30, 300)),
])
def test_poisson_train_rejects(count, seed, rate, spread):
    with pytest.raises(ValueError):
        records.poisson_train(count, seed, rate=rate, spread=spread)


def test_poisson_cases():
    cases = records.poisson_cases(50, 1, {"high": 9, "low": 9})
    times, spread = records.poisson_train(50, 1)
    assert [name for name, _, _ in cases] == [
        "high_10mV_100fC", "high_10mV_30to300fC", "high_20mV_100fC", "high_20mV_30to300fC",
        "low_10mV_100fC", "low_10mV_30to300fC", "low_20mV_100fC", "low_20mV_30to300fC"]
    for name, threshold, sent in cases:
        assert threshold == (0.010 if "_10mV_" in name else 0.020)
        assert [t for t, _, _, _ in sent] == list(times)
        want = [100.0] * 50 if name.endswith("_100fC") else list(spread)
        assert [q for _, q, _, _ in sent] == want
        assert {low for _, _, low, _ in sent} == {1 if name.startswith("low") else 0}
        assert {code for _, _, _, code in sent} == {9}
    for name, _, sent in records.poisson_cases(5, 1, {"high": 7, "low": 6}):
        assert {code for _, _, _, code in sent} == {7 if name.startswith("high") else 6}


# ------------------------------------------------------------------------------
# Scoring the model's output
# ------------------------------------------------------------------------------

SENT = [(2000.0, 100.0, 0, 7), (3000.0, 100.0, 0, 7), (4000.0, 200.0, 0, 7)]


def test_score_poisson_takes_rises(tmp_path):
    hits = [(t, q, low, code, 0.05) for t, q, low, code in SENT]
    edges = [("rise", 2012.0), ("fall", 2080.0), ("rise", 3012.0), ("fall", 3080.0),
             ("rise", 4070.0), ("fall", 4130.0)]
    output = sim.read_hits_output(write_output(tmp_path / "model.txt", hits, edges))
    score = records.score_poisson(SENT, output, window=60.0)
    assert (score["missed"], score["extra"]) == (1, 1)
    score = records.score_poisson(SENT, output)
    assert (score["missed"], score["extra"]) == (0, 0)


@pytest.mark.parametrize("reach, below", [(150.0, 1), (250.0, 2), (50.0, 0)])
def test_score_poisson_splits_missed_hits(tmp_path, reach, below):
    hits = [(t, q, low, code, 0.05) for t, q, low, code in SENT]
    edges = [("rise", 3012.0), ("fall", 3080.0)]
    output = sim.read_hits_output(write_output(tmp_path / "model.txt", hits, edges))
    score = records.score_poisson(SENT, output, reach=reach)
    assert score["missed_at"] == [0, 2]
    assert score["below"] == below
    assert score["pileup_rate"] == pytest.approx((2 - below) / 3)


def test_threshold_charge_known():
    params = {"baseline": 0.650, "vbl": 0.647, "cmp_offset": -0.001, "cmp_hysteresis": 0.002}
    # 20 + 3 - 1 + 1 = 23 mV at 0.5 mV/fC
    assert records.threshold_charge(params, 0.020, 0.5e-3) == pytest.approx(46.0)
    params["cmp_offset"] = 0.001
    assert records.threshold_charge(params, 0.020, 0.5e-3) == pytest.approx(50.0)
    with pytest.raises(ValueError):
        records.threshold_charge(params, 0.020, 0.0)


def test_read_params_codes(tmp_path):
    path = tmp_path / "p.params"
    path.write_text("# trimmed codes: high 7, low 6\nbaseline 0.65\nvbl 0.647\n"
                    "cmp_offset -0.001\ncmp_hysteresis 0.002\n")
    values, codes = records.read_params(path)
    assert codes == {"high": 7, "low": 6} and values["vbl"] == 0.647
    path.write_text("# trimmed codes: high seven, low 6\nbaseline 0.65\n")
    with pytest.raises(ValueError):
        records.read_params(path)
    path.write_text("baseline 0.65\nvbl 0.647\ncmp_offset -0.001\n")
    with pytest.raises(ValueError):
        records.read_params(path)


def test_score_linearity(tmp_path):
    hits = [(t, q, low, code, 0.5e-3 * q) for t, q, low, code in SENT]
    output = sim.read_hits_output(write_output(tmp_path / "model.txt", hits, []))
    fit = records.score_linearity(SENT, output)
    assert fit["gain"] == pytest.approx(500.0, rel=1e-6)
    assert fit["peaks"] == [(100.0, 0.05), (100.0, 0.05), (200.0, 0.1)]


@pytest.mark.parametrize("change", ["count", "time", "charge", "range", "code"])
def test_score_rejects_other_hits(tmp_path, change):
    hits = [[t, q, low, code, 0.05] for t, q, low, code in SENT]
    if change == "count":
        hits.pop()
    else:
        position = ["time", "charge", "range", "code"].index(change)
        hits[1][position] += 1
    output = sim.read_hits_output(write_output(tmp_path / "model.txt", hits, []))
    with pytest.raises(ValueError):
        records.score_poisson(SENT, output)
    with pytest.raises(ValueError):
        records.score_linearity(SENT, output)


def test_garbled_output_raises(tmp_path):
    path = tmp_path / "model.txt"
    path.write_text("hit 0 2000.0000 100 0 7 0.05\nrise two\n")
    with pytest.raises(sim.SimError):
        sim.read_hits_output(path)


# ------------------------------------------------------------------------------
# Command line, before any build
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("arguments", [
    ["linearity", "--params", "no_such.params"],
    ["poisson", "--params", "no_such.params"],
    ["linearity", "--code", "16"],
    ["linearity", "--code", "seven"],
    ["poisson", "--seed", "-1"],
    ["poisson", "--jobs", "5"],
    ["noise"],
])
def test_command_line_rejects(tmp_path, arguments):
    result = subprocess.run([sys.executable, str(SCRIPT)] + arguments + ["--out", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stderr.strip()
    assert not (tmp_path / "linearity.txt").exists()
    assert not (tmp_path / "poisson.txt").exists()


# ------------------------------------------------------------------------------
# Verilator model on the known-answer parameters
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def command(tmp_path_factory):
    return records.build_model(tmp_path_factory.mktemp("records") / "verilator")


def test_linearity_gain_matches_analytic(command, tmp_path):
    params = read_params(IDEAL)
    fits = records.run_linearity(command, IDEAL, {"high": 7, "low": 7}, tmp_path,
                                 charges=(50, 100, 200, 400))
    grid = numpy.arange(1, 40000) * 0.01e-9
    for range_name, low in (("high", 0), ("low", 1)):
        want = impulse(params, low, 7, grid).max() * 1e3 / 1e-3
        assert fits[range_name]["gain"] == pytest.approx(want, rel=0.01), range_name
        assert fits[range_name]["inl"] < 0.1


def test_linearity_garbled_params(command, tmp_path):
    garbled = tmp_path / "garbled.params"
    garbled.write_text(IDEAL.read_text().replace("r2_7            93500", "r2_7 ninety-three"))
    assert "r2_7 ninety-three" in garbled.read_text()
    with pytest.raises(sim.SimError):
        records.run_linearity(command, garbled, {"high": 7, "low": 7}, tmp_path / "run")


def predicted_rises(params, times, charges, low_gain, threshold):
    """disc_out rises (ns) of the analytic out with the model's comparator."""
    step = 0.1
    grid = numpy.arange(0.0, times[-1] + 2000.0, step)
    shaped = numpy.zeros_like(grid)
    for t, q in zip(times, charges):
        first = int(t / step)
        shaped[first:] += q * impulse(params, low_gain, 7, (grid[first:] - t) * 1e-9)
    excess = shaped - (params["baseline"] - params["vbl"] + threshold)
    fire = params["cmp_offset"] + params["cmp_hysteresis"] / 2
    release = params["cmp_offset"] - params["cmp_hysteresis"] / 2
    rises, decision = [], False
    for index in numpy.flatnonzero((excess > fire) | (excess < release)):
        if not decision and excess[index] > fire:
            decision = True
            rises.append(grid[index] + params["cmp_delay"] * 1e9)
        elif decision and excess[index] < release:
            decision = False
    return rises


def test_poisson_short_train_matches_analytic(command, tmp_path):
    params = read_params(IDEAL)
    count = 20
    times, spread = records.poisson_train(count, 1)
    scores = records.run_poisson(command, IDEAL, {"high": 7, "low": 7}, 1, tmp_path, count=count)
    assert len(scores) == 8
    for name, score in scores.items():
        range_name, threshold, charge_set = name.split("_")
        charges = numpy.full(count, 100.0) if charge_set == "100fC" else spread
        rises = predicted_rises(params, times, charges, range_name == "low",
                                float(threshold[:-2]) * 1e-3)
        want = records.match_rises(times, rises)
        assert {key: score[key] for key in want} == want, name
