#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# integration.py    Writes doc/integration.rst from the sign-off run
# ------------------------------------------------------------------------------

import argparse
import datetime
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

RUNS       = Path("build/signoff/straw_fe")
BENCHES    = Path("build/integration")
OUT        = Path("doc/integration.rst")
CORNERS    = ("tt", "ss_cold", "ff_hot")
CHARGES    = (30, 50, 100, 200, 500, 1000)
THRESHOLDS = (1.0, 1.5, 2.0, 2.5, 3.0, 4.0)
VTH_LEVELS = (300, 400, 500, 600, 700, 800, 900, 1000, 1100)
FIGURE     = re.compile(r"^([a-z0-9_]+) = (\S+)\s*$")
RATE_FLOOR = 1e-3
BLOCKS     = ("tia1", "tia2", "thbuf", "disc", "bias", "rail")
DEVICE     = re.compile(r"sky130_fd_pr__(nfet|pfet|res|cap)\w*")


class DataError(Exception):
    pass


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def parse_figures(text, name):
    """Every 'name = value' line of a run log, each name once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        key, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise DataError(f"{name}: {key} is not a number in {line.strip()!r}") from None
        if not math.isfinite(number):
            raise DataError(f"{name}: {key} is not finite")
        if key in found and found[key] != number:
            raise DataError(f"{name} gives {key} two values")
        found[key] = number
    return found


def need(figures, key, name):
    if key not in figures:
        raise DataError(f"{name} has no line '{key} = VALUE'")
    return figures[key]


def parse_spectrum(text, name):
    """Two columns, frequency (Hz) and noise density (V/sqrt(Hz))."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise DataError(f"{name}, line {number}: {len(words)} columns where 2 were expected")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise DataError(f"{name}, line {number}: not a number in {line.strip()!r}") from None
    if len(rows) < 10:
        raise DataError(f"{name} holds fewer than ten points")
    table = np.array(rows)
    if not np.all(np.isfinite(table)) or np.any(table[:, 1] < 0) or np.any(np.diff(table[:, 0]) <= 0):
        raise DataError(f"{name}: frequencies must rise and densities be finite and positive")
    return table[:, 0], table[:, 1]


# ------------------------------------------------------------------------------
# Noise hits
# ------------------------------------------------------------------------------

def integrate(y, x):
    return float(np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2)


def noise_moments(freq, density):
    """rms (V) and Rice's zero-crossing rate nu0 (Hz) of a noise density."""
    power = density ** 2
    total = integrate(power, freq)
    if total <= 0:
        raise DataError("the noise spectrum holds no power")
    return math.sqrt(total), math.sqrt(integrate(power * freq ** 2, freq) / total)


def noise_hit_rate(sigma, nu0, level):
    """Mean rate (Hz) at which Gaussian noise of rms sigma crosses a level
    (Rice), one direction."""
    if sigma <= 0 or nu0 <= 0 or level < 0:
        raise DataError(f"no noise-hit rate for sigma {sigma:g}, nu0 {nu0:g}, level {level:g}")
    return nu0 * math.exp(-level ** 2 / (2 * sigma ** 2))


# ------------------------------------------------------------------------------
# Area
# ------------------------------------------------------------------------------

def device_area(text, name):
    """Sum of the devices' footprints in a netlist (um2), times m: a MOSFET of
    nf fingers (W/nf + 0.8) by (nf (L + 0.6) + 0.6) for its diffusion and
    contacts, a resistor (W + 1) by (L + 2) for its heads, a MIM unit
    (W + 1.2) by (L + 1.2) for its spacing."""
    total = 0.0
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("$")[0].split()
        if not words or not words[0].upper().startswith("X"):
            continue
        kinds = [DEVICE.fullmatch(word).group(1) for word in words if DEVICE.fullmatch(word)]
        if not kinds:
            continue
        values = {}
        for word in words:
            key, equals, value = word.partition("=")
            if equals:
                try:
                    values[key.lower()] = float(value)
                except ValueError:
                    raise DataError(f"{name}, line {number}: {word!r} is not a number") from None
        if "w" not in values or "l" not in values:
            raise DataError(f"{name}, line {number}: a device without w and l")
        width, length, fingers = values["w"], values["l"], values.get("nf", 1.0)
        if kinds[0] in ("nfet", "pfet"):
            area = (width / fingers + 0.8) * (fingers * (length + 0.6) + 0.6)
        elif kinds[0] == "res":
            area = (width + 1.0) * (length + 2.0)
        else:
            area = (width + 1.2) * (length + 1.2)
        total += area * values.get("m", 1.0)
    if total <= 0:
        raise DataError(f"{name} holds no device")
    return total


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def rate_text(rate):
    if rate < RATE_FLOOR:
        return f"under {RATE_FLOOR:g}"
    if rate >= 1e4:
        return f"{rate / 1e3:.0f} k"
    return f"{rate:.3g}"


def list_table(title, header, lines, widths):
    out = [f"{title}", "", ".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + lines:
        out.append(f"   * - {row[0]}")
        out.extend(f"     - {cell}" for cell in row[1:])
    return out + [""]


def pick(data, bench, corner, key):
    return need(data[bench, corner], key, f"{bench} run at {corner}")


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}") from None


def load(runs, benches):
    report_path = runs / "report.json"
    try:
        report = json.loads(read_text(report_path))
    except ValueError as error:
        raise DataError(f"cannot read {report_path}: {error}") from None
    if report.get("verdict") not in ("PASS", "OPEN", "PARTIAL", "FAIL", "ERROR"):
        raise DataError(f"{report_path} has the unknown verdict {report.get('verdict')!r}")
    stamp = datetime.datetime.fromtimestamp(report_path.stat().st_mtime, datetime.timezone.utc)
    data = {"report": report, "stamp": f"{stamp:%Y-%m-%d %H:%M} UTC"}
    for corner in CORNERS:
        for folder, bench in ((benches, "pins"), (benches, "tot"), (benches, "hitrate"), (runs, "pulse"),
                              (runs, "bias")):
            path = folder / "spec" / bench / corner / "run.log"
            data[bench, corner] = parse_figures(read_text(path), str(path))
        path = runs / "spec" / "noise" / corner / "noise_out_high.txt"
        data["spectrum", corner] = parse_spectrum(read_text(path), str(path))
        path = runs / "spec" / "model" / corner / "params.txt"
        params = {}
        for line in read_text(path).splitlines():
            words = line.split()
            if len(words) == 2 and not line.startswith("#"):
                params[words[0]] = words[1]
        for key in ("cmp_hysteresis", "cmp_delay", "cmp_offset"):
            if key not in params:
                raise DataError(f"{path} has no {key}")
            data["model", corner, key] = float(params[key])
    return data


def area_lines(ip, drawn):
    """Each block's device area and its estimated drawn area at tia1's ratio."""
    areas = {block: device_area(read_text(ip / f"{block}.spice"), f"{block}.spice") for block in BLOCKS}
    ratio = drawn / areas["tia1"]
    lines = [[block, f"{areas[block]:,.0f}", f"{drawn:,.0f} (drawn)" if block == "tia1" else f"{areas[block] * ratio:,.0f}"]
             for block in BLOCKS]
    total = drawn + sum(areas[block] * ratio for block in BLOCKS if block != "tia1")
    return lines + [["channel", f"{sum(areas.values()):,.0f}", f"{total:,.0f}"]], ratio


def document(runs, benches=BENCHES, ip=Path("ip"), tia1_report=Path("build/signoff/tia1/report.json")):
    data = load(runs, benches)
    stamp, verdict = data["stamp"], data["report"]["verdict"]
    text = [".. Generated by doc/integration.py from build/signoff/straw_fe. Do not edit by hand, "
            "run python3 doc/integration.py again.", "",
            f"The figures below come from the straw_fe sign-off run (report of {stamp}, SIGNOFF {verdict}) "
            "and from the benches of doc/integration.toml (make integration), with tia1 extracted and the "
            "other blocks from their schematics.", ""]

    pins = [[f"{label} (V)"] + [f"{pick(data, 'pins', c, key):.3f}" for c in CORNERS]
            for label, key in (("in at rest", "in_dc"), ("out at rest", "out_dc"), ("vbl", "vbl_dc"),
                               ("vdd_fe, TIA1's regulated supply", "vdd_fe_dc"))]
    pins += [["Switching point of low_gain, pz0 (V)"]
             + [f"{pick(data, 'pins', c, 'low_gain_switch'):.2f}, {pick(data, 'pins', c, 'pz0_switch'):.2f}" for c in CORNERS]]
    pins += [[f"{label} (us)"] + [f"{pick(data, 'pins', c, key):.2f}" for c in CORNERS]
             for label, key in (("vthb settled to 0.1 mV after a 10 mV step of vth", "vth_settle"),
                                ("out settled to 0.1 mV after low_gain rises", "low_gain_settle"),
                                ("out settled to 0.1 mV after the code steps by one", "code_settle"))]
    text += list_table("The pins' DC levels and settling times are listed below (pins bench).",
                       ["Figure", "tt", "ss_cold", "ff_hot"], pins, [40, 15, 15, 15])

    offsets = [[f"{level}"] + [f"{pick(data, 'pins', c, f'vthb_offset_{level}'):.2f}" for c in CORNERS]
               for level in VTH_LEVELS]
    text += list_table("The threshold buffer's output less vth over the range of vth is listed below, "
                       "in mV (pins bench, DC sweep).", ["vth (mV)", "tt", "ss_cold", "ff_hot"], offsets,
                       [20, 15, 15, 15])

    tot = []
    for range_name in ("high", "low"):
        for charge in CHARGES:
            cells = []
            for corner in CORNERS:
                figures = data["tot", corner]
                pulses = need(figures, f"pulses_{range_name}_{charge}", f"tot run at {corner}")
                width = need(figures, f"tot_{range_name}_{charge}", f"tot run at {corner}")
                cells.append("no pulse" if pulses == 0 else f"{width:.0f}" if pulses == 1
                             else f"{width:.0f} ({pulses:.0f} pulses)")
            tot.append([range_name, f"{charge}"] + cells)
    text += list_table("The discriminator's pulse width at a 10 mV threshold against the hit's charge is "
                       "listed below, in ns, at the trimmed code of each range (tot bench).",
                       ["Range", "Charge (fC)", "tt", "ss_cold", "ff_hot"], tot, [12, 14, 15, 15, 15])

    moments = {c: noise_moments(*data["spectrum", c]) for c in CORNERS}
    gains = {c: need(data["pulse", c], "gain_high", f"pulse run at {c}") for c in CORNERS}
    guide = [["Noise at out, rms (mV)"] + [f"{moments[c][0] * 1e3:.3f}" for c in CORNERS],
             ["Zero-crossing rate of the noise (MHz)"] + [f"{moments[c][1] / 1e6:.2f}" for c in CORNERS]]
    for level in THRESHOLDS:
        guide.append([f"{level:g} mV"] + [f"{rate_text(noise_hit_rate(moments[c][0], moments[c][1], level * 1e-3))} "
                                           f"({level / gains[c] * 1e3:.1f} fC)" for c in CORNERS])
    guide.append(["Comparator hysteresis (mV)"] + [f"{data['model', c, 'cmp_hysteresis'] * 1e3:.2f}" for c in CORNERS])
    guide.append(["Comparator delay (ns)"] + [f"{data['model', c, 'cmp_delay'] * 1e9:.1f}" for c in CORNERS])
    text += list_table("The rate of noise hits in the high range against the threshold below the baseline "
                       "is listed below in Hz, with the threshold in fC at the corner's gain in parentheses. "
                       "It is Rice's rate for Gaussian noise, estimated from the .noise spectrum of out "
                       "(noise bench), and the comparator's hysteresis and delay are the model bench's fit.",
                       ["Threshold", "tt", "ss_cold", "ff_hot"], guide, [30, 20, 20, 20])

    power = [[label] + [f"{pick(data, 'bias', c, key) - (pick(data, 'bias', c, 'current_tia1') if key == 'current_rail' else 0):.3f}"
                        for c in CORNERS]
             for label, key in (("TIA1 (mA)", "current_tia1"),
                                ("Rail with the bias cell's vdd_fe branches (mA)", "current_rail"),
                                ("Bias cell on vdd (mA)", "current_bias"), ("TIA2 (mA)", "current_tia2"),
                                ("Threshold buffer (mA)", "current_thbuf"), ("Discriminator (mA)", "current_disc"),
                                ("Total from vdd (mA)", "current_total"))]
    power.append(["Supply power at rest (mW)"] + [f"{pick(data, 'bias', c, 'power'):.2f}" for c in CORNERS])
    power.append(["Supply power with 100 fC hits at 1 MHz (mW)"]
                 + [f"{pick(data, 'hitrate', c, 'power_hits'):.2f}" for c in CORNERS])
    text += list_table("The supply current of each block at rest (bias bench) and the supply power with a "
                       "regular 1 MHz train of 100 fC hits (hitrate bench) are listed below.",
                       ["Block", "tt", "ss_cold", "ff_hot"], power, [40, 15, 15, 15])

    try:
        drawn = float(json.loads(read_text(tia1_report))["figures"]["tia1.area_um2"])
    except (ValueError, KeyError, TypeError):
        raise DataError(f"{tia1_report} gives no tia1.area_um2") from None
    lines, ratio = area_lines(ip, drawn)
    text += list_table(f"The channel's area is estimated below in um2. Each block's device footprint (MOSFETs "
                       f"with their diffusion, resistors with their heads, MIM units with their spacing, from "
                       f"its netlist) is scaled by the ratio of tia1's drawn area to its own footprint, "
                       f"{ratio:.2f}, and tia1 is given as drawn (tia1 sign-off run).",
                       ["Block", "Device footprint", "Estimated area"], lines, [20, 20, 20])
    return "\n".join(text).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the datasheet's integration tables from a straw_fe sign-off run.")
    parser.add_argument("--runs", type=Path, default=RUNS, help=f"sign-off run folder (default {RUNS})")
    parser.add_argument("--benches", type=Path, default=BENCHES,
                        help=f"run folder of doc/integration.toml (default {BENCHES})")
    parser.add_argument("--out", type=Path, default=OUT, help=f"output file (default {OUT})")
    parser.add_argument("--ip", type=Path, default=Path("ip"), help="folder of the block netlists (default ip)")
    parser.add_argument("--tia1", type=Path, default=Path("build/signoff/tia1/report.json"),
                        help="report of the tia1 sign-off run, for the drawn area")
    args = parser.parse_args(argv)
    try:
        text = document(args.runs, args.benches, args.ip, args.tia1)
    except DataError as error:
        print(f"integration.py: {error}; {args.out} is left as it is", file=sys.stderr)
        return 1
    args.out.write_text(text)
    print(f"integration.py: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
