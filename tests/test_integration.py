# ------------------------------------------------------------------------------
# test_integration.py    Known-answer tests of the integration tables
# ------------------------------------------------------------------------------

import importlib.util
import json
import math
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("datasheet_integration", ROOT / "doc" / "integration.py")
integration = importlib.util.module_from_spec(spec)
spec.loader.exec_module(integration)


def flat_spectrum(density, band, points=200001):
    freq = np.linspace(1.0, band, points)
    return freq, np.full_like(freq, density)


# ------------------------------------------------------------------------------
# Noise moments and Rice's rate
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("band", [1e6, 2e6, 1e7])
def test_moments_of_flat_band(band):
    sigma, nu0 = integration.noise_moments(*flat_spectrum(1e-7, band))
    assert sigma == pytest.approx(1e-7 * math.sqrt(band), rel=1e-3)
    assert nu0 == pytest.approx(band / math.sqrt(3), rel=1e-3)


def test_moments_weigh_the_high_band():
    freq = np.linspace(1.0, 2e6, 200001)
    low = np.where(freq <= 1e6, 1e-7, 0.0)
    high = np.where(freq > 1e6, 1e-7, 0.0)
    assert integration.noise_moments(freq, high)[1] > 2 * integration.noise_moments(freq, low)[1]


def test_rate_known_values():
    assert integration.noise_hit_rate(1e-3, 1e6, 2e-3) == pytest.approx(1e6 * math.exp(-2), rel=1e-9)
    assert integration.noise_hit_rate(1e-3, 1e6, 0) == pytest.approx(1e6)
    assert integration.noise_hit_rate(0.5e-3, 1e6, 2e-3) == pytest.approx(1e6 * math.exp(-8), rel=1e-9)


@pytest.mark.parametrize("sigma, nu0, level", [(0, 1e6, 1e-3), (1e-3, 0, 1e-3), (-1e-3, 1e6, 1e-3), (1e-3, 1e6, -1e-3)])
def test_rate_refuses_bad_input(sigma, nu0, level):
    with pytest.raises(integration.DataError):
        integration.noise_hit_rate(sigma, nu0, level)


def test_moments_refuse_silent_spectrum():
    freq = np.linspace(1.0, 1e6, 100)
    with pytest.raises(integration.DataError):
        integration.noise_moments(freq, np.zeros_like(freq))


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def test_figures_read_and_checked():
    figures = integration.parse_figures("in_dc = 0.635\nnoise\nout_dc = 0.636\nin_dc = 0.635\n", "log")
    assert figures == {"in_dc": 0.635, "out_dc": 0.636}
    with pytest.raises(integration.DataError):
        integration.parse_figures("in_dc = 0.635\nin_dc = 0.7\n", "log")
    with pytest.raises(integration.DataError):
        integration.parse_figures("in_dc = nan\n", "log")
    with pytest.raises(integration.DataError):
        integration.need({}, "in_dc", "log")


@pytest.mark.parametrize("text", ["1 2\n" * 3, "1 2 3\n" * 20, "1 x\n" * 20,
                                  "".join(f"{20 - k} 1e-9\n" for k in range(20)),
                                  "".join(f"{k + 1} -1e-9\n" for k in range(20))])
def test_spectrum_refuses_garbled(text):
    with pytest.raises(integration.DataError):
        integration.parse_spectrum(text, "spectrum")


# ------------------------------------------------------------------------------
# Document from a run folder
# ------------------------------------------------------------------------------

def fake_run(folder, gains=(500.0, 520.0, 480.0)):
    (folder / "report.json").write_text(json.dumps({"name": "straw_fe", "verdict": "OPEN"}))
    (folder / "tia1.json").write_text(json.dumps({"name": "tia1", "figures": {"tia1.area_um2": 70000}}))
    for corner, gain in zip(integration.CORNERS, gains):
        pins = {"in_dc": 0.635, "out_dc": 0.636, "vbl_dc": 0.634, "vdd_fe_dc": 1.652, "low_gain_switch": 0.81,
                "pz0_switch": 0.82, "vth_settle": 2.1, "low_gain_settle": 3.2, "code_settle": 4.3}
        pins.update({f"vthb_offset_{level}": 0.5 for level in integration.VTH_LEVELS})
        tot = {}
        for range_name in ("high", "low"):
            for charge in integration.CHARGES:
                tot[f"pulses_{range_name}_{charge}"] = 0 if charge == 30 and range_name == "low" else 1
                tot[f"tot_{range_name}_{charge}"] = 0 if charge == 30 and range_name == "low" else charge * 0.5 + 40
        bias = {"current_tia1": 2.9, "current_rail": 3.1, "current_bias": 0.17, "current_tia2": 0.25,
                "current_thbuf": 0.04, "current_disc": 0.19, "current_total": 3.75, "power": 6.75}
        logs = {"pins": pins, "tot": tot, "pulse": {"gain_high": gain}, "bias": bias,
                "hitrate": {"power_idle": 6.75, "power_hits": 6.74}}
        for bench, figures in logs.items():
            path = folder / "spec" / bench / corner
            path.mkdir(parents=True)
            (path / "run.log").write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))
        noise = folder / "spec" / "noise" / corner
        noise.mkdir(parents=True)
        freq, density = flat_spectrum(0.5e-3 / math.sqrt(3e6), 3e6, 3001)
        (noise / "noise_out_high.txt").write_text("".join(f"{f} {d}\n" for f, d in zip(freq, density)))
        model = folder / "spec" / "model" / corner
        model.mkdir(parents=True)
        (model / "params.txt").write_text("# fit\ncmp_hysteresis  0.0024\ncmp_delay       1.25e-08\ncmp_offset      -0.0008\n")


def test_document_from_known_run(tmp_path):
    fake_run(tmp_path)
    text = integration.document(tmp_path, tmp_path, ROOT / "ip", tmp_path / "tia1.json")
    assert "SIGNOFF OPEN" in text
    assert "     - 0.500" in text                      # rms noise of 0.5 mV
    assert "     - 1.73" in text                       # nu0 of a 3 MHz flat band, 3 / sqrt(3)
    assert "     - 90" in text and "     - 540" in text  # widths of 100 and 1000 fC
    assert "no pulse" in text
    # 2 mV is 4 sigma, 1.73 MHz exp(-8) = 581 Hz, and 4.0 fC at 500 mV/pC
    assert "581 (4.0 fC)" in text
    assert "2.40" in text and "12.5" in text
    assert "70,000 (drawn)" in text
    assert "     - 0.200" in text                      # the rail less TIA1
    assert "     - 6.74" in text and "     - 6.75" in text


def test_document_fails_without_tia1_area(tmp_path):
    fake_run(tmp_path)
    (tmp_path / "tia1.json").write_text(json.dumps({"name": "tia1", "figures": {}}))
    with pytest.raises(integration.DataError):
        integration.document(tmp_path, tmp_path, ROOT / "ip", tmp_path / "tia1.json")


def test_document_uses_each_corner_gain(tmp_path):
    fake_run(tmp_path, gains=(500.0, 250.0, 1000.0))
    text = integration.document(tmp_path, tmp_path, ROOT / "ip", tmp_path / "tia1.json")
    assert "(4.0 fC)" in text and "(8.0 fC)" in text and "(2.0 fC)" in text


def test_missing_run_leaves_output(tmp_path):
    fake_run(tmp_path)
    (tmp_path / "spec" / "tot" / "ss_cold" / "run.log").unlink()
    out = tmp_path / "integration.rst"
    out.write_text("committed\n")
    assert integration.main(["--runs", str(tmp_path), "--benches", str(tmp_path), "--out", str(out), "--ip", str(ROOT / "ip"),
                             "--tia1", str(tmp_path / "tia1.json")]) == 1
    assert out.read_text() == "committed\n"


def test_missing_figure_fails(tmp_path):
    fake_run(tmp_path)
    log = tmp_path / "spec" / "pins" / "ff_hot" / "run.log"
    log.write_text(log.read_text().replace("code_settle = 4.3\n", ""))
    with pytest.raises(integration.DataError):
        integration.document(tmp_path, tmp_path, ROOT / "ip", tmp_path / "tia1.json")


# ------------------------------------------------------------------------------
# Area
# ------------------------------------------------------------------------------

NETLIST = """* block
.subckt block a b vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1 as=1 $ two fingers of 5
XR1 a b vss sky130_fd_pr__res_high_po w=1.41 l=10 m=3
XC1 a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=2
.ends block
"""


def test_device_area_known_netlist():
    mos = (5 + 0.8) * (2 * 1.6 + 0.6)
    res = 3 * 2.41 * 12
    cap = 2 * 11.2 * 11.2
    assert integration.device_area(NETLIST, "block") == pytest.approx(mos + res + cap, rel=1e-9)


def test_device_area_counts_m():
    doubled = NETLIST.replace("w=10 l=1 nf=2", "w=10 l=1 nf=2 m=2")
    extra = (5 + 0.8) * (2 * 1.6 + 0.6)
    assert integration.device_area(doubled, "block") == pytest.approx(
        integration.device_area(NETLIST, "block") + extra, rel=1e-9)


@pytest.mark.parametrize("text", ["* nothing\n", NETLIST.replace("l=10 m=3", "m=3"), NETLIST.replace("w=10 l=10", "w=ten l=10")])
def test_device_area_refuses_garbled(text):
    with pytest.raises(integration.DataError):
        integration.device_area(text, "block")


def test_area_scaled_by_tia1_ratio(tmp_path):
    for block in integration.BLOCKS:
        (tmp_path / f"{block}.spice").write_text(NETLIST if block != "rail" else NETLIST.replace("m=2", "m=20"))
    footprint = integration.device_area(NETLIST, "block")
    lines, ratio = integration.area_lines(tmp_path, 3 * footprint)
    assert ratio == pytest.approx(3)
    table = {line[0]: line for line in lines}
    assert table["tia1"][2].endswith("(drawn)")
    assert float(table["tia2"][2].replace(",", "")) == pytest.approx(3 * footprint, abs=1)
    rail = integration.device_area(NETLIST.replace("m=2", "m=20"), "rail")
    assert float(table["rail"][2].replace(",", "")) == pytest.approx(3 * rail, abs=1)
