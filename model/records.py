#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# records.py    Long linearity and Poisson records of the model
# ------------------------------------------------------------------------------

import argparse
import concurrent.futures
import math
import pathlib
import subprocess
import sys
import time

import numpy

import sim

ROOT = sim.ROOT
RECORDS = ROOT / "build" / "records"
DEFAULT_PARAMS = ROOT / "model" / "params" / "tt.params"
SIMULATOR = "verilator"

RANGES = (("high", 0), ("low", 1))
FIRST_HIT = 2000.0                                          # ns

LINEARITY_CHARGES = (10, 20, 50, 100, 150, 200, 300, 400)   # fC
LINEARITY_SPACING = 2000.0                                  # ns

POISSON_COUNT = 10000
POISSON_RATE = 1e6                                          # Hz
POISSON_THRESHOLDS = (0.010, 0.020)                         # V below vbl
POISSON_CHARGE = 100.0                                      # fC
POISSON_SPREAD = (30.0, 300.0)                              # fC, log-uniform
DEFAULT_SEED = 1
# a low-range hit near the threshold fires close to its peak, about 60 ns
# after the hit with the comparator's delay, so the window leaves margin
WINDOW = 100.0                                              # ns
MAX_JOBS = 4

# hits.sv drives each hit as a 1 ps pulse on a 1 ps grid, so two hits closer
# than 2 ps could merge into one edge
SHORTEST_INTERVAL = 0.002                                   # ns


# ------------------------------------------------------------------------------
# Record arithmetic
# ------------------------------------------------------------------------------

def _vector(values, name):
    try:
        array = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not a list of numbers ({error})") from None
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name}: need a non-empty list")
    if not numpy.all(numpy.isfinite(array)):
        raise ValueError(f"{name}: not finite")
    return array


def line_fit(charges, peaks):
    """Gain of a line through the origin (mV/pC, from fC and V) and the worst
    deviation from it in per cent of the peak at the largest charge."""
    charges = _vector(charges, "charges")
    peaks = _vector(peaks, "peaks")
    if charges.size != peaks.size:
        raise ValueError(f"{charges.size} charges against {peaks.size} peaks")
    if numpy.any(charges <= 0):
        raise ValueError("charges must be positive")

    slope = float(numpy.dot(charges, peaks) / numpy.dot(charges, charges))
    full_scale = float(peaks[numpy.argmax(charges)])
    if full_scale <= 0:
        raise ValueError(f"peak at the largest charge is {full_scale} V")

    deviations = peaks - slope * charges
    worst = int(numpy.argmax(numpy.abs(deviations)))
    return {"gain": slope * 1e6,
            "inl": 100.0 * abs(float(deviations[worst])) / full_scale,
            "worst": float(charges[worst]),
            "deviation": 100.0 * float(deviations[worst]) / full_scale}


def match_rises(hit_times, rises, window=WINDOW):
    """Match every disc_out rise to at most one hit whose [t, t + window) holds it.

    Rises are taken in time order by the earliest unmatched hit that holds
    them, which gives a largest matching because every window has the same
    length. Hits left over are missed and rises left over are extra.
    """
    hit_times = _vector(hit_times, "hit times")
    rises = _vector(rises, "rises") if len(rises) else numpy.zeros(0)
    if not window > 0:
        raise ValueError(f"window {window} ns")
    if numpy.any(numpy.diff(hit_times) <= 0):
        raise ValueError("hit times must rise")
    if numpy.any(numpy.diff(rises) < 0):
        raise ValueError("rises out of order")

    count = hit_times.size
    matched = numpy.zeros(count, dtype=bool)
    first = 0
    extra = 0
    for rise in rises:
        while first < count and hit_times[first] + window <= rise:
            first += 1
        index = first
        while index < count and hit_times[index] <= rise and matched[index]:
            index += 1
        if index < count and hit_times[index] <= rise:
            matched[index] = True
        else:
            extra += 1

    missed = int(count - numpy.count_nonzero(matched))
    errors = missed + extra
    return {"hits": int(count), "detected": int(count) - missed, "missed": missed,
            "extra": extra, "errors": errors, "error_rate": errors / count,
            "missed_at": [int(k) for k in numpy.flatnonzero(~matched)]}


def poisson_train(count, seed, rate=POISSON_RATE, first=FIRST_HIT, spread=POISSON_SPREAD):
    """Hit times (ns) with exponential intervals, and charges (fC) drawn
    log-uniformly over spread from the same generator after the times."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ValueError(f"hit count {count!r}")
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise ValueError(f"seed {seed!r}")
    if not (isinstance(rate, (int, float)) and math.isfinite(rate) and rate > 0):
        raise ValueError(f"rate {rate!r}")
    low, high = spread
    if not (0 < low < high and math.isfinite(high)):
        raise ValueError(f"charge spread {spread!r}")

    generator = numpy.random.default_rng(seed)
    intervals = generator.exponential(1e9 / rate, count - 1)
    charges = numpy.exp(generator.uniform(math.log(low), math.log(high), count))
    times = first + numpy.concatenate(([0.0], numpy.cumsum(intervals)))

    if count > 1 and intervals.min() < SHORTEST_INTERVAL:
        shortest = int(numpy.argmin(intervals))
        raise ValueError(f"hits {shortest} and {shortest + 1} of seed {seed} lie "
                         f"{intervals[shortest] * 1e3:.3f} ps apart, below the driver's "
                         f"{SHORTEST_INTERVAL * 1e3:.0f} ps")
    return times, charges


def check_hits(sent, hits):
    """Compare the model's hit lines with the list that was sent."""
    if len(hits) != len(sent):
        raise ValueError(f"model reported {len(hits)} hits of {len(sent)}")
    for number, ((t, q, low, code), hit) in enumerate(zip(sent, hits)):
        if (abs(hit["time"] - t) > 1e-3 or abs(hit["charge"] - q) > 1e-5 * abs(q)
                or hit["low_gain"] != low or hit["code"] != code):
            raise ValueError(f"hit {number}: model reported {hit}, sent {(t, q, low, code)}")


def score_linearity(sent, output):
    """Line fit of one range from the model's (hits, rises, falls)."""
    hits, _, _ = output
    check_hits(sent, hits)
    fit = line_fit([q for _, q, _, _ in sent], [h["peak"] for h in hits])
    fit["peaks"] = [(h["charge"], h["peak"]) for h in hits]
    return fit


def score_poisson(sent, output, window=WINDOW, reach=None):
    """Error counts of one train from the model's (hits, rises, falls).

    reach, the smallest charge (fC) that crosses the threshold on its own,
    splits the missed hits into those below it and those lost to pile-up.
    """
    hits, rises, _ = output
    check_hits(sent, hits)
    score = match_rises([t for t, _, _, _ in sent], rises, window)
    if reach is not None:
        if not reach > 0:
            raise ValueError(f"threshold charge {reach} fC")
        below = sum(1 for k in score["missed_at"] if sent[k][1] < reach)
        score["below"] = below
        score["pileup_rate"] = (score["missed"] - below + score["extra"]) / score["hits"]
    return score


def threshold_charge(params, threshold, gain):
    """Charge (fC) whose isolated peak just fires the comparator.

    gain is the model's isolated peak per charge (V/fC) in the range. out
    sits baseline - vbl above the pin that vth is set from, and the
    comparator fires at its offset plus half its hysteresis.
    """
    if not gain > 0:
        raise ValueError(f"gain {gain} V/fC")
    level = (threshold + params["baseline"] - params["vbl"] + params["cmp_offset"]
             + params["cmp_hysteresis"] / 2)
    if not level > 0:
        raise ValueError(f"effective threshold {level} V")
    return level / gain


def read_params(path):
    """name: value of a model parameter file, with its trimmed codes if it holds them."""
    values, codes = {}, {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if line.startswith("# trimmed codes:"):
            try:
                for part in line.split(":", 1)[1].split(","):
                    name, code = part.split()
                    codes[name] = int(code)
            except ValueError:
                raise ValueError(f"{path}:{number}: unreadable code line {line!r}") from None
            continue
        if not fields or fields[0].startswith("#"):
            continue
        try:
            name, value = fields
            values[name] = float(value)
        except ValueError:
            raise ValueError(f"{path}:{number}: unreadable line {line!r}") from None
    for name in ("baseline", "vbl", "cmp_offset", "cmp_hysteresis"):
        if name not in values:
            raise ValueError(f"{path}: no {name}")
    return values, codes


# ------------------------------------------------------------------------------
# Hit lists
# ------------------------------------------------------------------------------

def linearity_list(low, code, charges=LINEARITY_CHARGES):
    return [(FIRST_HIT + k * LINEARITY_SPACING, float(q), low, code)
            for k, q in enumerate(charges)]


def poisson_cases(count, seed, codes):
    """(name, threshold, hit list) of every Poisson case, codes keyed by range."""
    times, spread = poisson_train(count, seed)
    charge_sets = (("100fC", numpy.full(count, POISSON_CHARGE)), ("30to300fC", spread))
    cases = []
    for range_name, low in RANGES:
        for threshold in POISSON_THRESHOLDS:
            for set_name, charges in charge_sets:
                name = f"{range_name}_{threshold * 1e3:.0f}mV_{set_name}"
                sent = [(float(t), float(q), low, codes[range_name])
                        for t, q in zip(times, charges)]
                cases.append((name, threshold, sent))
    return cases


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def check_inputs(params, codes):
    params = pathlib.Path(params)
    if not params.is_file():
        raise ValueError(f"no parameter file {params}")
    if sorted(codes) != sorted(name for name, _ in RANGES):
        raise ValueError(f"pole-zero codes {codes!r}, one for each range expected")
    for code in codes.values():
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 15:
            raise ValueError(f"pole-zero code {code!r}, expected 0 to 15")
    return params


def build_model(workdir):
    return sim.build(SIMULATOR, "hits", [sim.MODEL, ROOT / "model" / "hits.sv"], workdir)


def run_linearity(command, params, codes, workdir, charges=LINEARITY_CHARGES):
    """Fit of each range, keyed by range name."""
    params = check_inputs(params, codes)
    fits = {}
    for range_name, low in RANGES:
        sent = linearity_list(low, codes[range_name], charges)
        output = sim.model_hits(SIMULATOR, params, sent, pathlib.Path(workdir) / range_name,
                                command=command)
        fits[range_name] = score_linearity(sent, output)
    return fits


def isolated_gains(command, params, codes, workdir):
    """Peak per charge (V/fC) of one 100 fC hit in each range."""
    gains = {}
    for range_name, low in RANGES:
        sent = [(FIRST_HIT, POISSON_CHARGE, low, codes[range_name])]
        hits, _, _ = sim.model_hits(SIMULATOR, params, sent,
                                    pathlib.Path(workdir) / f"gain_{range_name}",
                                    command=command)
        check_hits(sent, hits)
        gains[range_name] = hits[0]["peak"] / POISSON_CHARGE
    return gains


def check_jobs(jobs):
    if isinstance(jobs, bool) or not isinstance(jobs, int) or not 1 <= jobs <= MAX_JOBS:
        raise ValueError(f"{jobs!r} jobs, expected 1 to {MAX_JOBS}")


def run_poisson(command, params, codes, seed, workdir, count=POISSON_COUNT, jobs=MAX_JOBS):
    """Error counts of every case, keyed by case name, in case order."""
    params = check_inputs(params, codes)
    check_jobs(jobs)
    values, _ = read_params(params)
    gains = isolated_gains(command, params, codes, workdir)
    cases = poisson_cases(count, seed, codes)

    def one_case(case):
        name, threshold, sent = case
        output = sim.model_hits(SIMULATOR, params, sent, pathlib.Path(workdir) / name,
                                threshold=threshold, command=command)
        reach = threshold_charge(values, threshold, gains[name.split("_")[0]])
        return score_poisson(sent, output, reach=reach)

    scores, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(one_case, case): case[0] for case in cases}
        for future in concurrent.futures.as_completed(futures):
            try:
                scores[futures[future]] = future.result()
            except (ValueError, OSError, sim.SimError, subprocess.SubprocessError) as error:
                failures.append(f"{futures[future]}: {error}")
    if failures:
        raise sim.SimError("\n".join(sorted(failures)))
    return {name: scores[name] for name, _, _ in cases}


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

def shown(path):
    path = pathlib.Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def code_text(codes):
    return ", ".join(f"code {codes[name]} in the {name} range" for name, _ in RANGES)


def linearity_report(params, codes, fits):
    lines = [f"# linearity    {shown(params)}, {code_text(codes)}",
             "# peak  range  charge_fC    peak_mV"]
    for range_name, fit in fits.items():
        for charge, peak in fit["peaks"]:
            lines.append(f"peak    {range_name:<5}  {charge:9.0f}  {peak * 1e3:9.3f}")
    lines.append("# fit   range  gain_mV_per_pC  inl_percent  worst_fC")
    for range_name, fit in fits.items():
        lines.append(f"fit     {range_name:<5}  {fit['gain']:14.2f}  {fit['inl']:11.3f}"
                     f"  {fit['worst']:8.0f}")
    return "\n".join(lines) + "\n"


def poisson_report(params, codes, seed, count, scores):
    lines = [f"# poisson    {shown(params)}, {code_text(codes)}, seed {seed}, {count} hits at "
             f"{POISSON_RATE / 1e6:g} MHz, window {WINDOW:g} ns",
             "# below: missed hits whose charge cannot cross the threshold on its own",
             "# case                 hits  missed   below   extra  error_rate  pileup_rate"]
    for name, score in scores.items():
        lines.append(f"{name:<19}  {score['hits']:6d}  {score['missed']:6d}  "
                     f"{score['below']:6d}  {score['extra']:6d}  {score['error_rate']:10.5f}"
                     f"  {score['pileup_rate']:11.5f}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Long records of the straw_fe model")
    parser.add_argument("record", choices=("linearity", "poisson"))
    parser.add_argument("--params", default=str(DEFAULT_PARAMS), help="model parameter file")
    parser.add_argument("--code", type=int, default=None,
                        help="pole-zero code of both ranges, in place of the file's trimmed codes")
    parser.add_argument("--seed", type=int, default=DEFAULT_SEED, help="Poisson seed")
    parser.add_argument("--count", type=int, default=POISSON_COUNT, help="Poisson hits")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help="parallel Poisson runs")
    parser.add_argument("--out", default=str(RECORDS), help="results folder")
    args = parser.parse_args(argv)

    out = pathlib.Path(args.out)
    result = out / f"{args.record}.txt"
    start = time.monotonic()
    try:
        result.unlink(missing_ok=True)
        if not pathlib.Path(args.params).is_file():
            raise ValueError(f"no parameter file {args.params}")
        _, codes = read_params(args.params)
        if args.code is not None:
            codes = {name: args.code for name, _ in RANGES}
        params = check_inputs(args.params, codes)

        # train checked ahead of the build
        if args.record == "poisson":
            check_jobs(args.jobs)
            poisson_train(args.count, args.seed)

        workdir = out / args.record
        command = build_model(workdir / SIMULATOR)
        if args.record == "linearity":
            fits = run_linearity(command, params, codes, workdir)
            report = linearity_report(params, codes, fits)
        else:
            scores = run_poisson(command, params, codes, args.seed, workdir,
                                 args.count, args.jobs)
            report = poisson_report(params, codes, args.seed, args.count, scores)
        result.write_text(report)
    except (ValueError, OSError, sim.SimError, subprocess.SubprocessError) as error:
        print(f"records.py {args.record}: {error}", file=sys.stderr)
        return 1

    print(report, end="")
    print(f"# written to {shown(result)} in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
