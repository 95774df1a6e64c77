#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bench.py    Model bench: fit at the corner, compare peaks
# ------------------------------------------------------------------------------
# Runs as a signoff command bench from the project's root, with SIGNOFF_DIR,
# SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_CORNER set.

import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import fit  # noqa: E402
import sim  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$")
STRING_LINE = re.compile(r"^(rpz|r2) at code (\d+) is (\S+) Ohm$")
TD = 100e-9
T_RISE = 6e-9
STEP = 0.1e-9
CHARGE = 100.0


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

def spiceinit(folder):
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        f"set ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")


def compose(deck, header, netlist):
    """The deck behind the corner's header and cells, with includes made absolute."""
    lines = deck.read_text().splitlines()
    body = []
    for line in lines[1:]:
        if line.lower().startswith(".include benches/"):
            line = f".include {ROOT / line.split(None, 1)[1]}"
        body.append(line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def ngspice(deck, folder, name, timeout=1800):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                            text=True, timeout=timeout)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice on {name}.sp exited with {result.returncode}, see {log}")
    # A failed measure keeps the value of an earlier run, so it stops the bench.
    for line in result.stdout.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "simulation(s) aborted" not in line:
            raise BenchError(f"ngspice on {name}.sp: {line.strip()}")
        if line.strip().startswith("meas") and line.strip().endswith("failed!"):
            raise BenchError(f"ngspice on {name}.sp: {line.strip()}")
    return result.stdout


def figures(text, names, source):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found.setdefault(match.group(1), []).append(float(match.group(2)))
            except ValueError:
                raise BenchError(f"{source}: unreadable figure {line.strip()!r}")
    missing = [n for n in names if n not in found]
    if missing:
        raise BenchError(f"{source}: no line for {', '.join(missing)}")
    return found


def read_columns(path, columns):
    """Rows of an ngspice wrdata file, each the scale and value pairs of its vectors."""
    if not path.is_file():
        raise BenchError(f"no data file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != columns or data.shape[0] < 20:
        raise BenchError(f"{path}: {data.shape} values, {columns} columns expected")
    return data


def string_codes(text, string):
    """Resistance of one string (rpz or r2) at the 16 codes, from the rpz bench's log."""
    values = {}
    for line in text.splitlines():
        match = STRING_LINE.match(line.strip())
        if match and match.group(1) == string:
            code = int(match.group(2))
            if code in values:
                raise BenchError(f"{string} given twice at code {code}")
            values[code] = float(match.group(3))
    if sorted(values) != list(range(16)):
        raise BenchError(f"{string} read at codes {sorted(values)}, all 16 expected")
    if min(values.values()) <= 0:
        raise BenchError(f"{string} is not positive at every code")
    return [values[c] for c in range(16)]


def tia2_exponents(first, second, r2_first, r2_second):
    """Powers of R2 that TIA2's fitted loop, b1 and b2, follow between two codes.

    The split of a cubic into t2 and the loop can jump between codes, where a
    complex pair turns into three real poles, so the second fit's b1 and b2 are
    taken with the first fit's t2 from its moments d1 = t2 + b1 and
    d2 = b2 + t2 b1. A power keeps the loop's terms positive at every code.
    """
    if abs(r2_second - r2_first) < 1e-3 * r2_first or min(r2_first, r2_second) <= 0:
        raise BenchError(f"R2 differs too little between the two TIA2 fits ({r2_first:g}, {r2_second:g} Ohm)")
    t2 = first["t2"]
    b1 = second["d1"] - t2
    b2 = second["d2"] - t2 * b1
    if b1 <= 0 or b2 <= 0 or first["b1"] <= 0 or first["b2"] <= 0:
        raise BenchError(f"TIA2 fits give b1 {first['b1']:g} and {b1:g} s, b2 {first['b2']:g} and {b2:g} s^2")
    ratio = np.log(r2_second / r2_first)
    return {"b1_exponent": float(np.log(b1 / first["b1"]) / ratio),
            "b2_exponent": float(np.log(b2 / first["b2"]) / ratio)}


def r2_table(r2_fit, r2_dc, code):
    """R2 at each code: the fitted value at the fit's code, scaled by the DC sweep."""
    if not r2_fit > 0:
        raise BenchError(f"fitted R2 is {r2_fit:g} Ohm")
    return [r2_fit * value / r2_dc[code] for value in r2_dc]


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def fit_corner(folder, chain, rpz, r2):
    params = {"step": STEP, "td": TD, "t_rise": T_RISE}
    codes = {r: int(chain[f"code_{r}"][0]) for r in ("high", "low")}
    errors = {}

    # columns: frequency, re and im of pre, frequency, re and im of out
    transfer = {}
    for r in ("high", "low"):
        data = read_columns(folder / f"ac_{r}.txt", 6)
        transfer[r] = (data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5])
        tia1 = fit.fit_tia1(transfer[r][0], transfer[r][1])
        params[f"r1_{r}"] = tia1["r1"]
        params[f"a1_{r}"] = tia1["a1"]
        params[f"a2_{r}"] = tia1["a2"]
        errors[f"tia1_{r}"] = tia1["error"]

    # TIA2 from the current drawn at pzo, the pole-zero pair from the rest
    # of the anode's transfer, both at the high range's code. A second TIA2
    # fit three codes away gives its time constants' change with R2.
    data = read_columns(folder / "ac_pzo.txt", 3)
    second = read_columns(folder / "ac_pzo_second.txt", 3)
    freq, pre, out = transfer["high"]
    if not (np.allclose(data[:, 0], freq) and np.allclose(second[:, 0], freq)):
        raise BenchError("the AC runs differ in frequency")
    z2 = -(data[:, 1] + 1j * data[:, 2])
    tia2 = fit.fit_tia2(freq, z2)
    tia2_second = fit.fit_tia2(freq, -(second[:, 1] + 1j * second[:, 2]))
    pole_zero = fit.fit_pole_zero(freq, out / pre / z2, rpz[codes["high"]])
    for key in ("t2", "b1", "b2"):
        params[key] = tia2[key]
    params["cpz"] = pole_zero["cpz"]
    errors["tia2"] = tia2["error"]
    errors["pole_zero"] = pole_zero["error"]
    errors["tia2_delay"] = tia2["delay"]
    errors["tz"] = pole_zero["tz"]

    # R2 is fitted at the high range's code and follows the DC sweep at the
    # others, so that the fit's small loop terms stay in every code.
    r2_fitted = r2_table(tia2["r2"], r2, codes["high"])
    for code in range(16):
        params[f"rpz_{code}"] = rpz[code]
        params[f"r2_{code}"] = r2_fitted[code]
    code_second = int(chain["code_second"][0])
    if not 0 <= code_second < 16 or abs(code_second - codes["high"]) != 3:
        raise BenchError(f"second TIA2 fit at code {code_second}, three from {codes['high']} expected")
    params["r2_ref"] = r2_fitted[codes["high"]]
    params.update(tia2_exponents(tia2, tia2_second, r2_fitted[codes["high"]], r2_fitted[code_second]))
    errors["tia2_second"] = tia2_second["error"]
    params["baseline"] = chain["baseline_high"][0]
    params["vbl"] = chain["vbl"][0]
    params["cmp_offset"] = chain["cmp_offset"][0]
    params["cmp_hysteresis"] = chain["cmp_hysteresis"][0]
    params["cmp_delay"] = float(np.mean([chain["delay_high"][0], chain["delay_low"][0]]))
    if params["cmp_delay"] <= 0:
        raise BenchError(f"discriminator delay {params['cmp_delay']:g} s is not positive")
    return params, codes, errors


ORDER = ["step", "td", "t_rise", "r1_high", "a1_high", "a2_high", "r1_low", "a1_low", "a2_low"] \
    + [f"rpz_{c}" for c in range(16)] + [f"r2_{c}" for c in range(16)] \
    + ["cpz", "r2_ref", "t2", "b1", "b2", "b1_exponent", "b2_exponent", "baseline", "vbl",
       "cmp_offset", "cmp_hysteresis", "cmp_delay"]


def write_params(path, params, corner, codes):
    if sorted(params) != sorted(ORDER):
        raise BenchError(f"parameter set differs from the model's: {sorted(set(params) ^ set(ORDER))}")
    lines = [f"# straw_fe model parameters at {corner}. Generated by model/bench.py from the",
             "# transistor chain at that corner; make params copies the last run's here.",
             f"# trimmed codes: high {codes['high']}, low {codes['low']}", ""]
    lines += [f"{name:<16}{params[name]:.9g}" for name in ORDER]
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def peak_error(chain_peaks, model_peaks):
    """Largest deviation of a model peak from the transistor peak, in per cent."""
    worst = None
    for key, reference in chain_peaks.items():
        if not reference > 0:
            raise BenchError(f"transistor peak {key} is {reference:g} V")
        for simulator, peaks in model_peaks.items():
            if key not in peaks:
                raise BenchError(f"{simulator} gave no peak {key}")
            error = abs(peaks[key] - reference) / reference * 100
            worst = error if worst is None else max(worst, error)
    if worst is None:
        raise BenchError("no peak to compare")
    return worst


def spread(model_peaks):
    """Largest difference between the simulators' peaks, in per cent."""
    keys = None
    worst = 0.0
    for peaks in model_peaks.values():
        keys = set(peaks) if keys is None else keys & set(peaks)
    if not keys or len(model_peaks) < 2:
        raise BenchError("fewer than two simulators to compare")
    for key in keys:
        values = [p[key] for p in model_peaks.values()]
        worst = max(worst, (max(values) - min(values)) / abs(np.mean(values)) * 100)
    return worst


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run under signoff")
    spiceinit(folder)

    # transistor chain and the string at each code
    text = ngspice(compose(ROOT / "model" / "chain.sp", header, netlist), folder, "chain")
    chain = figures(text, ["cmp_offset", "cmp_hysteresis", "code_high", "peak_high",
                           "baseline_high", "delay_high", "code_low", "peak_low",
                           "baseline_low", "delay_low", "vbl", "code_second"], "chain.sp")
    strings = ngspice(compose(ROOT / "benches" / "rpz.sp", header, netlist), folder, "rpz")
    rpz, r2 = string_codes(strings, "rpz"), string_codes(strings, "r2")

    params, codes, errors = fit_corner(folder, chain, rpz, r2)
    write_params(folder / "params.txt", params, corner, codes)

    # model in both simulators, the same hits
    hits = [(200.0, CHARGE, 0, codes["high"]), (2200.0, CHARGE, 1, codes["low"])]
    model_peaks = {}
    for simulator in sim.SIMULATORS:
        found, _, _ = sim.model_hits(simulator, folder / "params.txt", hits, folder / "model",
                                     wave=folder / f"wave_{simulator}.txt")
        model_peaks[simulator] = {"high": found[0]["peak"], "low": found[1]["peak"]}
    chain_peaks = {"high": chain["peak_high"][0], "low": chain["peak_low"][0]}

    print(f"code_high = {codes['high']}")
    print(f"code_low = {codes['low']}")
    for r in ("high", "low"):
        print(f"peak_{r} = {chain_peaks[r] * 1e3:.4f}")
        for simulator in sim.SIMULATORS:
            print(f"model_{r}_{simulator} = {model_peaks[simulator][r] * 1e3:.4f}")
        print(f"tau1_{r} = {params[f'a1_{r}'] * 1e9:.4f}")
        print(f"fit_tia1_{r} = {errors[f'tia1_{r}']:.3f}")
    print(f"fit_tia2 = {errors['tia2']:.3f}")
    print(f"fit_tia2_second = {errors['tia2_second']:.3f}")
    print(f"fit_pole_zero = {errors['pole_zero']:.3f}")
    print(f"t2 = {params['t2'] * 1e9:.4f}")
    print(f"tia2_delay = {errors['tia2_delay'] * 1e9:.4f}")
    print(f"tz = {errors['tz'] * 1e9:.4f}")
    for r in ("high", "low"):
        print(f"gain_{r} = {model_peaks['icarus'][r] / (CHARGE * 1e-15) * 1e-9:.3f}")
    print(f"sim_spread = {spread(model_peaks):.5f}")
    print(f"peak_error = {peak_error(chain_peaks, model_peaks):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError, sim.SimError, subprocess.TimeoutExpired, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
