#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py    Writes the datasheet's curves from the sign-off runs
# ------------------------------------------------------------------------------

import argparse
import os
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

CORNERS       = ("tt", "ss_cold", "ff_hot")
RUNS          = Path("build/signoff/straw_fe/spec")
OUT           = Path("doc/plots")
HIT_S         = 200e-9
BASELINE_S    = (100e-9, 198e-9)
MODEL_HITS_NS = {"high": 200.0, "low": 2200.0}
MODEL_REST_NS = 100.0
WINDOW_NS     = (-50.0, 600.0)
RPZ_CODES     = 16
JITTER_REF_V  = 0.020
THRESHOLDS_V  = np.arange(5, 51) * 1e-3
SIZE_IN       = (5.0, 3.2)
DPI           = 100
STYLE         = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


class DataError(Exception):
    pass


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def parse_columns(text, columns, name):
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != columns:
            raise DataError(f"{name}, line {number}: {len(words)} columns where {columns} were expected")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise DataError(f"{name}, line {number}: not a number in {line.strip()!r}") from None
    if not rows:
        raise DataError(f"{name} holds no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise DataError(f"{name} holds a value that is not finite")
    return table


def parse_figure(text, key, name):
    pattern = re.compile(rf"^\s*{re.escape(key)}\s*=\s*(\S+)\s*$")
    found = set()
    for line in text.splitlines():
        match = pattern.match(line)
        if match:
            try:
                found.add(float(match.group(1)))
            except ValueError:
                raise DataError(f"{name}: {key} is not a number in {line.strip()!r}") from None
    if not found:
        raise DataError(f"{name} has no line '{key} = VALUE'")
    if len(found) > 1:
        raise DataError(f"{name} gives {key} more than one value: {sorted(found)}")
    return found.pop()


def parse_rpz(text, name):
    pattern = re.compile(r"^\s*rpz at code (\d+) is (\S+) Ohm\s*$")
    values = {}
    for line in text.splitlines():
        match = pattern.match(line)
        if not match:
            continue
        code = int(match.group(1))
        try:
            value = float(match.group(2))
        except ValueError:
            raise DataError(f"{name}: Rpz is not a number in {line.strip()!r}") from None
        if code >= RPZ_CODES or not np.isfinite(value):
            raise DataError(f"{name}: unexpected line {line.strip()!r}")
        if code in values and values[code] != value:
            raise DataError(f"{name} gives code {code} two values")
        values[code] = value
    missing = [code for code in range(RPZ_CODES) if code not in values]
    if missing:
        raise DataError(f"{name} has no Rpz for code {', '.join(map(str, missing))}")
    return np.array([values[code] for code in range(RPZ_CODES)])


# ------------------------------------------------------------------------------
# Waveform measures
# ------------------------------------------------------------------------------

def baseline(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise DataError(f"no sample between {start:g} and {stop:g} s for the baseline")
    return float(value[inside].mean())


def covers(time, start, stop, name):
    if time[0] > start or time[-1] < stop:
        raise DataError(f"{name} runs from {time[0]:g} to {time[-1]:g}, short of {start:g} to {stop:g}")


def value_at(time, value, when):
    if not time[0] <= when <= time[-1]:
        raise DataError(f"time {when:g} lies outside the waveform ({time[0]:g} to {time[-1]:g})")
    return float(np.interp(when, time, value))


def crossing(time, value, level, after):
    """First fall of value below level after the given time, as (time, slope), or None."""
    if np.any(np.diff(time) <= 0):
        raise DataError("the time column does not increase")
    below = np.nonzero((time > after) & (value < level))[0]
    if not below.size:
        return None
    index = below[0]
    if index == 0 or value[index - 1] < level:
        raise DataError(f"the waveform is already below {level:g} at {after:g}")
    fraction = (value[index - 1] - level) / (value[index - 1] - value[index])
    when = time[index - 1] + fraction * (time[index] - time[index - 1])
    slope = np.gradient(value, time)
    return when, float(slope[index - 1] + fraction * (slope[index] - slope[index - 1]))


def scaled_jitter(jitter_ref, slope_ref, slope):
    if slope_ref >= 0 or slope >= 0:
        raise DataError(f"a leading edge that does not fall (slopes {slope_ref:g} and {slope:g} V/s)")
    return jitter_ref * slope_ref / slope


def jitter_curve(time, out, base, hit, jitter_ref, thresholds):
    """Jitter at each threshold, NaN where the pulse never reaches it."""
    reference = crossing(time, out, base - JITTER_REF_V, hit)
    if reference is None:
        raise DataError(f"out never falls {JITTER_REF_V * 1e3:g} mV below its baseline")
    jitter = np.full(len(thresholds), np.nan)
    for index, threshold in enumerate(thresholds):
        found = crossing(time, out, base - threshold, hit)
        if found is not None:
            jitter[index] = scaled_jitter(jitter_ref, reference[1], found[1])
    return jitter


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}") from None


def read_columns(path, columns):
    return parse_columns(read_text(path), columns, str(path))


def transistor_pulse(runs, corner, range_name):
    """Time (s) and out (V) of the chain's tran run, and out's baseline."""
    table = read_columns(runs / "model" / corner / f"tran_{range_name}.txt", 6)
    time, out = table[:, 0], table[:, 1]
    covers(time, 0.0, HIT_S + WINDOW_NS[1] * 1e-9, f"tran_{range_name}.txt at {corner}")
    return time, out, baseline(time, out, *BASELINE_S)


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def figure(title):
    # matplotlib is loaded only to draw, so that the parsers can be tested
    # where it is not installed
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    axes.set_title(title, fontsize=9)
    axes.tick_params(labelsize=8)
    axes.grid(True, which="major", linewidth=0.4, alpha=0.5)
    return fig, axes


def save(fig, axes, path, legend="best"):
    import matplotlib.pyplot as plt
    axes.legend(fontsize=7, loc=legend, framealpha=0.85)
    fig.tight_layout()
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)


def pulse_response(runs, path):
    curves = {}
    for corner in CORNERS:
        for range_name in ("high", "low"):
            time, out, base = transistor_pulse(runs, corner, range_name)
            curves[corner, range_name] = ((time - HIT_S) * 1e9, (out - base) * 1e3)
    wave = read_columns(runs / "model" / "tt" / "wave_icarus.txt", 3)
    model_time, model_out = wave[:, 0], wave[:, 1]
    covers(model_time, MODEL_REST_NS, MODEL_HITS_NS["low"] + WINDOW_NS[1], "wave_icarus.txt at tt")
    model_base = value_at(model_time, model_out, MODEL_REST_NS)

    fig, axes = figure("Pulse response to a 100 fC hit, tt, with ss_cold and ff_hot thin")
    for corner in CORNERS[1:]:
        for range_name in ("high", "low"):
            time, value = curves[corner, range_name]
            label = f"{corner}, transistors" if range_name == "high" else None
            axes.plot(time, value, color=STYLE[corner], linewidth=0.6, alpha=0.7, label=label)
    for range_name, shade in (("high", "black"), ("low", "dimgray")):
        time, value = curves["tt", range_name]
        axes.plot(time, value, color=shade, linewidth=1.4, label=f"tt, transistors, {range_name} range")
        axes.plot(model_time - MODEL_HITS_NS[range_name], (model_out - model_base) * 1e3, "--",
                  color="tab:orange", linewidth=1.2, label="tt, model" if range_name == "high" else None)
    axes.set_xlim(*WINDOW_NS)
    axes.set_xlabel("Time from the hit (ns)", fontsize=8)
    axes.set_ylabel("out less its baseline (mV)", fontsize=8)
    save(fig, axes, path, "lower right")


def noise_spectrum(runs, path):
    spectra = {corner: read_columns(runs / "noise" / corner / "noise_out_high.txt", 2) for corner in CORNERS}

    fig, axes = figure("Output noise density of out, high range, tt, ss_cold and ff_hot\n"
                       "(.noise estimate)")
    for corner, table in spectra.items():
        axes.loglog(table[:, 0], table[:, 1] * 1e9, color=STYLE[corner], linewidth=1.2, label=corner)
    axes.set_xlim(1e3, 1e9)
    axes.grid(True, which="minor", linewidth=0.3, alpha=0.2)
    axes.set_xlabel("Frequency (Hz)", fontsize=8)
    axes.set_ylabel("Noise density (nV/\u221aHz)", fontsize=8)
    save(fig, axes, path)


def rpz_code(runs, path):
    values, trimmed = {}, {}
    for corner in CORNERS:
        run_log = runs / "rpz" / corner / "run.log"
        values[corner] = parse_rpz(read_text(run_log), str(run_log)) / 1e3
        chain_log = runs / "model" / corner / "chain.log"
        code = parse_figure(read_text(chain_log), "code_high", str(chain_log))
        if code != int(code) or not 0 <= code < RPZ_CODES:
            raise DataError(f"{chain_log}: code_high = {code:g} is not a code")
        trimmed[corner] = int(code)

    fig, axes = figure("Rpz against the pole-zero code, tt, ss_cold and ff_hot")
    codes = np.arange(RPZ_CODES)
    for corner in CORNERS:
        code = trimmed[corner]
        axes.plot(codes, values[corner], "o-", color=STYLE[corner], markersize=3, linewidth=1.0,
                  label=f"{corner}, high range trimmed to {code}")
        axes.plot(code, values[corner][code], "s", markersize=9, markerfacecolor="none",
                  markeredgecolor=STYLE[corner], markeredgewidth=1.4)
    axes.plot([], [], "s", markersize=7, markerfacecolor="none", markeredgecolor="black",
              label="trimmed code, high range")
    axes.set_xticks(codes)
    axes.set_xlabel("Pole-zero code", fontsize=8)
    axes.set_ylabel("Rpz (kOhm)", fontsize=8)
    save(fig, axes, path, "upper left")


def jitter_threshold(runs, path):
    curves, peaks = {}, {}
    for corner in CORNERS:
        run_log = runs / "noise" / corner / "run.log"
        jitter_ref = parse_figure(read_text(run_log), "jitter", str(run_log))
        time, out, base = transistor_pulse(runs, corner, "high")
        curves[corner] = jitter_curve(time, out, base, HIT_S, jitter_ref, THRESHOLDS_V)
        peaks[corner] = (base - out[time > HIT_S].min()) * 1e3

    fig, axes = figure("Jitter, 100 fC hit, high range, tt, ss_cold and ff_hot\n"
                       "(.noise estimate at 20 mV, scaled by the slope of out)")
    for corner in CORNERS:
        reached = ~np.isnan(curves[corner])
        label = corner
        if not reached.all():
            label += f" (peak {peaks[corner]:.0f} mV)"
        axes.semilogy(THRESHOLDS_V[reached] * 1e3, curves[corner][reached], color=STYLE[corner],
                      linewidth=1.2, label=label)
    axes.axvline(JITTER_REF_V * 1e3, color="gray", linestyle=":", linewidth=0.8)
    from matplotlib.ticker import ScalarFormatter
    axes.yaxis.set_major_formatter(ScalarFormatter())
    axes.yaxis.set_minor_formatter(ScalarFormatter())
    axes.set_xlim(THRESHOLDS_V[0] * 1e3, THRESHOLDS_V[-1] * 1e3)
    axes.set_xlabel("Threshold below the baseline (mV)", fontsize=8)
    axes.set_ylabel("Jitter (ps)", fontsize=8)
    save(fig, axes, path, "upper left")


PLOTS = {
    "pulse_response.png":   pulse_response,
    "noise_spectrum.png":   noise_spectrum,
    "rpz_code.png":         rpz_code,
    "jitter_threshold.png": jitter_threshold,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws the datasheet's curves from a straw_fe sign-off run.")
    parser.add_argument("--runs", type=Path, default=RUNS, help=f"spec folder of the run (default {RUNS})")
    parser.add_argument("--out", type=Path, default=OUT, help=f"folder for the PNG files (default {OUT})")
    args = parser.parse_args(argv)
    if not args.runs.is_dir():
        print(f"plots.py: no run folder {args.runs}; run `signoff run signoff/straw_fe.toml` first. "
              "The committed curves are left as they are.", file=sys.stderr)
        return 1

    # Each curve is drawn into a staging folder, and the committed curves are
    # replaced only once every one of them was drawn from this run.
    args.out.mkdir(parents=True, exist_ok=True)
    failed = []
    with tempfile.TemporaryDirectory(dir=args.out) as staging:
        for name, draw in PLOTS.items():
            try:
                draw(args.runs, Path(staging) / name)
            except DataError as error:
                failed.append(name)
                print(f"plots.py: {name} not drawn: {error}", file=sys.stderr)
        if failed:
            print(f"plots.py: {len(failed)} of {len(PLOTS)} curves could not be drawn ({', '.join(failed)}), "
                  "so none was replaced", file=sys.stderr)
            return 1
        for name in PLOTS:
            os.replace(Path(staging) / name, args.out / name)
            print(f"plots.py: wrote {args.out / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
