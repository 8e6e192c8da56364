import json
import math
import os
import time
from pathlib import Path

import numpy as np
import pytest

from roblen import catalog, cli, sizing, study

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "dlc6" / "sizing.json"
NOMINAL = ["size", "--sections", "6", "--z0", "50", "--bw", "20e9"]


def run(arguments, capsys):
    try:
        code = cli.main(arguments)
    except SystemExit as stop:
        code = stop.code
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def differences(first, second, path="", tolerance=1e-8):
    """The paths at which two JSON values differ, floats by more than a relative tolerance.

    sizing.json keeps ten digits, and a line made again from them moves the last of them."""
    if isinstance(first, float) and isinstance(second, float):
        close = abs(first - second) <= tolerance * max(abs(first), abs(second))
        return [] if close else [f"{path}: {first!r} != {second!r}"]
    if isinstance(first, dict) and isinstance(second, dict):
        found = [f"{path}/{key}" for key in set(first) ^ set(second)]
        for key in set(first) & set(second):
            found += differences(first[key], second[key], f"{path}/{key}")
        return found
    if isinstance(first, list) and isinstance(second, list) and len(first) == len(second):
        return [found for index, (a, b) in enumerate(zip(first, second)) for found in differences(a, b, f"{path}/{index}")]
    return [] if first == second else [f"{path}: {first!r} != {second!r}"]


# REFERENCE EQUATIONS

def test_line_lc_gives_z0_and_the_bragg_frequency():
    l_h, c_f = sizing.line_lc(50.0, 60e9)
    assert math.sqrt(l_h / c_f) == pytest.approx(50.0)
    assert sizing.bragg_hz(l_h, c_f) == pytest.approx(60e9)
    # fc = 1 / (pi sqrt(LC)) by hand: 265.26 pH and 106.10 fF
    assert l_h == pytest.approx(265.258e-12, rel=1e-4)
    assert c_f == pytest.approx(106.103e-15, rel=1e-4)


def test_zpi_rises_toward_the_bragg_frequency():
    assert sizing.z_pi(50.0, 0.0, 60e9) == 50.0
    assert sizing.z_pi(50.0, 36e9, 60e9) == pytest.approx(62.5)
    assert sizing.z_pi(50.0, 60e9, 60e9) == math.inf


def test_compensation_zero_and_pole_by_hand():
    # finding 1 of the design review: k = 0.25, gm = 7 mS, L = 0.57 nH, Z0 = 50 ohm
    value, zero, pole = sizing.compensation(20e9, 0.25, 0.57e-9, 7e-3, 50.0)
    assert pole == pytest.approx(13.96e9, rel=1e-3)
    assert zero == pytest.approx(638.1e9, rel=1e-3)
    assert abs(value) == pytest.approx(0.57, abs=0.01)


def test_optimum_sections_of_equal_and_unequal_losses():
    assert sizing.optimum_sections(0.1, 0.1) == pytest.approx(10.0)
    assert sizing.optimum_sections(0.1, 0.2) == pytest.approx(math.log(2) / 0.1)
    assert sizing.optimum_sections(0.2, 0.1) == pytest.approx(math.log(2) / 0.1)
    with pytest.raises(sizing.SizingError):
        sizing.optimum_sections(0.0, 0.1)


def test_av_of_the_reference():
    assert sizing.gain_av(6, 10e-3, 50.0, 50.0) == pytest.approx(-1.5)


# IDEAL LADDER

def image_s11(frequency, sections, l_h, c_f, port):
    """S11 from the image parameters: Zpi and cos(theta) = 1 - 2 (w / wc)^2 a section."""
    w = 2 * np.pi * frequency
    wc = 2 / np.sqrt(l_h * c_f)
    zpi = np.sqrt(l_h / c_f) / np.sqrt(1 - (w / wc) ** 2)
    theta = np.arccos(1 - 2 * (w / wc) ** 2)
    sine, cosine = np.sin(sections * theta), np.cos(sections * theta)
    return 1j * (zpi / port - port / zpi) * sine / (2 * cosine + 1j * (zpi / port + port / zpi) * sine)


def test_ladder_s11_against_the_image_parameters():
    l_h, c_f = sizing.line_lc(45.0, 40e9)
    frequency = np.array([1e9, 7.3e9, 15e9, 25e9, 33e9])
    s11, s21, s22 = sizing.ladder_s(frequency, 6, l_h, c_f, 50.0)
    assert np.allclose(s11, image_s11(frequency, 6, l_h, c_f, 50.0), atol=1e-9)
    assert np.allclose(np.abs(s11) ** 2 + np.abs(s21) ** 2, 1.0, atol=1e-9)
    assert np.allclose(s11, s22, atol=1e-9)


def test_feed_at_the_output_by_hand():
    l_h, c_f = sizing.line_lc(50.0, 60e9)
    frequency = np.array([1e6])
    _, plain, _ = sizing.ladder_s(frequency, 6, l_h, c_f, 50.0)
    _, fed, _ = sizing.ladder_s(frequency, 6, l_h, c_f, 50.0, feed_ohm=2000.0)
    # a shunt R between 50 ohm ports passes 2 / (2 + 50 / R)
    assert abs(plain[0]) == pytest.approx(1.0, abs=1e-6)
    assert abs(fed[0]) == pytest.approx(2 / (2 + 50 / 2000), abs=1e-6)


def test_ladder_is_matched_where_zpi_meets_the_ports():
    l_h, c_f = sizing.line_lc(45.0, 40e9)
    where = 40e9 * math.sqrt(1 - (45.0 / 50.0) ** 2)
    s11, _, _ = sizing.ladder_s(np.array([where]), 6, l_h, c_f, 50.0)
    assert abs(s11[0]) < 1e-9


def test_ladder_figures_against_the_image_parameters():
    l_h, c_f = sizing.line_lc(50.0, 60e9)
    values = sizing.ladder_figures(6, l_h, c_f, 50.0)
    frequency = np.arange(1, 151) * 0.1e9
    expected = 20 * np.log10(np.max(np.abs(image_s11(frequency, 6, l_h, c_f, 50.0))))
    assert values["s11_15g_db"] == pytest.approx(expected, abs=1e-6)
    band = np.arange(10, 201) * 0.1e9
    through = 10 * np.log10(1 - np.abs(image_s11(band, 6, l_h, c_f, 50.0)) ** 2)
    assert values["ripple_db"] == pytest.approx((through.max() - through.min()) / 2, abs=1e-9)


# DEVICE ESTIMATE

def test_gm_from_the_vgs_table_by_hand():
    # between 60 and 85 uA/um: dI/dVGS = I ln(85/60) / (0.7488 - 0.6977)
    assert sizing.gm_estimate(0.7e-3, 10e-6) == pytest.approx(0.7e-3 * math.log(85 / 60) / 0.0511, rel=1e-6)


@pytest.mark.parametrize("current", [0.09e-3, 5.1e-3])
def test_gm_outside_the_table_is_refused(current):
    with pytest.raises(sizing.SizingError, match="VGS table"):
        sizing.gm_estimate(current, 10e-6)


# REFUSALS

@pytest.mark.parametrize("arguments, named", [
    (["--sections", "0"], "--sections"),
    (["--sections", "-1"], "--sections"),
    (["--sections", "1"], "--sections"),
    (["--sections", "41"], "--sections"),
    (["--sections", "6.5"], "--sections"),
    (["--z0", "0"], "--z0"),
    (["--z0", "-50"], "--z0"),
    (["--z0", "9.99"], "--z0"),
    (["--z0", "200.01"], "--z0"),
    (["--z0", "fifty"], "--z0"),
    (["--bw", "0"], "--bw"),
    (["--bw", "60e9"], "--bw"),
    (["--arrangement", "z"], "--arrangement"),
    (["--fc", "200e9"], "--fc"),
    (["--sections", "-20e9"], "--sections"),
    (["--bw", "-20e9"], "--bw"),
    (["--current", "0"], "--current"),
    (["--current", "lots"], "--current"),
    (["--reference-ohm", "-2414"], "--reference-ohm"),
    (["--decoupling", "0"], "--decoupling"),
])
def test_refusals_name_the_input_and_keep_the_earlier_file(arguments, named, tmp_path, capsys):
    out = tmp_path / "sizing.json"
    out.write_text("earlier\n")
    values = {"--sections": "6", "--z0": "50", "--bw": "20e9"}
    for key, value in zip(arguments[::2], arguments[1::2]):
        values[key] = value
    command = ["size"] + [item for pair in values.items() for item in pair] + ["-o", str(out)]
    code, _, err = run(command, capsys)
    assert code != 0
    assert named in err and len(err.strip().splitlines()) == 1
    assert out.read_text() == "earlier\n"


def test_bias_inputs_reach_the_record(tmp_path, capsys):
    out = tmp_path / "sizing.json"
    code, _, err = run(["size", "--sections", "6", "--z0", "50", "--bw", "20e9", "--current", "0.918e-3",
                        "--reference-ohm", "2414", "--decoupling", "0.2e-12", "-o", str(out)], capsys)
    assert code == 0, err
    line = json.loads(out.read_text())["line"]
    assert (line["current_a"], line["reference_ohm"], line["decoupling_f"]) == (0.918e-3, 2414.0, 0.2e-12)
    assert sizing.line_from(json.loads(out.read_text())).reference_ohm() == 2414.0


def test_sections_just_inside_the_limits_are_sized(tmp_path, capsys):
    # two sections cannot carry the last section's current at 60 GHz, so they take the arrangement with it
    for count, arrangement in (("2", "c_input"), ("40", sizing.DEFAULT_ARRANGEMENT)):
        code, _, err = run(["size", "--sections", count, "--z0", "50", "--bw", "20e9", "--arrangement", arrangement,
                            "-o", str(tmp_path / f"{count}.json")], capsys)
        assert code == 0, err


def test_bandwidth_and_bragg_frequency_just_past_their_limits_are_refused():
    chosen = sizing.DEFAULT_ARRANGEMENT
    highest = sizing.highest_bragg_hz(chosen, 6, 50.0)
    assert sizing.feasible(chosen, 6, 50.0, highest * 0.999)
    assert not sizing.feasible(chosen, 6, 50.0, highest * 1.001)
    with pytest.raises(sizing.SizingError, match="--bw .* highest Bragg frequency"):
        sizing.size(6, 50.0, highest * 1.001, chosen, fc=highest)
    with pytest.raises(sizing.SizingError, match="--fc .* highest Bragg frequency"):
        sizing.size(6, 50.0, 20e9, chosen, fc=highest * 1.001)
    with pytest.raises(sizing.SizingError, match="--bw .* line's Bragg frequency"):
        sizing.size(6, 50.0, 55e9 * 1.001, chosen, fc=55e9)
    sizing.size(6, 50.0, 55e9 * 0.999, chosen, fc=55e9)


# THE NOMINAL COMMAND

def test_nominal_command_prints_and_writes_in_under_ten_seconds(tmp_path, capsys):
    out = tmp_path / "sizing.json"
    start = time.monotonic()
    code, printed, err = run(NOMINAL + ["-o", str(out)], capsys)
    assert code == 0, err
    assert time.monotonic() - start < 10
    for text in ("L pH", "Ls pH", "Ct in", "XSP1-XLP2", "Zpi", "Ac =", "|S11| to 15 GHz", "ripple"):
        assert text in printed
    data = sizing.load(out)
    assert out.read_text().splitlines()[0].startswith('{"generator": "generated by roblen size')
    assert data["inputs"] == {"sections": 6, "z0_ohm": 50.0, "bw_hz": 20e9, "fc_hz": sizing.DEFAULT_FC_HZ,
                              "arrangement": sizing.DEFAULT_ARRANGEMENT}


def test_sizing_round_trips(tmp_path, capsys):
    out = tmp_path / "sizing.json"
    assert run(NOMINAL + ["-o", str(out)], capsys)[0] == 0
    data = sizing.load(out)
    line = sizing.line_from(data)
    again = sizing.record(line, 50.0, 20e9, sizing.DEFAULT_FC_HZ)
    assert differences(json.loads(json.dumps(again)), data) == []


def test_every_key_carries_its_unit(tmp_path, capsys):
    out = tmp_path / "sizing.json"
    assert run(NOMINAL + ["-o", str(out)], capsys)[0] == 0
    units = ("_h", "_f", "_m", "_ohm", "_hz", "_a", "_s", "_um", "_np", "_rad_s")
    plain = {"generator", "inputs", "sections", "arrangement", "name", "about", "placement", "drain_reversed",
             "last_drain", "line", "index", "couplings", "a", "b", "k", "reference", "ladder", "sweep", "instance",
             "from_net", "to_net", "line_winding", "drain_winding", "path_um", "av_at_bw", "ac_at_bw", "n_opt",
             "k_across", "gate_w_m", "reference_ratio", "s11_15g_db", "s22_15g_db", "ripple_db"}

    def keys(value):
        if isinstance(value, dict):
            for key, inner in value.items():
                yield key
                yield from keys(inner)
        elif isinstance(value, list):
            for inner in value:
                yield from keys(inner)

    for key in keys(json.loads(out.read_text())):
        assert key in plain or key.endswith(units) or key.endswith("_db"), key


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("", "not valid JSON"),
    ("{\"generator\": \"something else\"}", "not written by roblen size"),
    ("[1, 2", "not valid JSON"),
])
def test_missing_or_garbled_sizing_is_refused(tmp_path, text, message):
    path = tmp_path / "sizing.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(sizing.SizingError, match=message):
        sizing.load(path)


def test_sizing_of_an_unknown_arrangement_is_refused(tmp_path, capsys):
    out = tmp_path / "sizing.json"
    assert run(NOMINAL + ["-o", str(out)], capsys)[0] == 0
    data = json.loads(out.read_text())
    data["arrangement"]["name"] = "z"
    with pytest.raises(sizing.SizingError, match="unknown"):
        sizing.line_from(data)
    data = json.loads(out.read_text())
    data["line"]["arm_m"] = "long"
    with pytest.raises(sizing.SizingError, match="arm_m"):
        sizing.line_from(data)


def test_output_that_is_a_folder_is_refused(tmp_path, capsys):
    code, _, err = run(NOMINAL + ["-o", str(tmp_path)], capsys)
    assert code == 1 and "is a folder" in err


# THE SWEEP

def test_sweep_fails_cleanly_when_ngspice_fails_and_keeps_the_earlier_file(tmp_path, capsys, monkeypatch):
    out = tmp_path / "sizing.json"
    out.write_text("earlier\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    code, _, err = run(NOMINAL + ["-o", str(out), "--sweep", "--work", str(tmp_path / "work")], capsys)
    assert code == 1
    assert "ngspice sweep" in err and len(err.strip().splitlines()) == 1
    assert out.read_text() == "earlier\n"


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="the sweep needs the kit")
def test_nominal_sweep_in_under_two_minutes(tmp_path, capsys):
    out = tmp_path / "sizing.json"
    start = time.monotonic()
    code, printed, err = run(NOMINAL + ["-o", str(out), "--sweep", "--jobs", "2", "--work", str(tmp_path / "w")],
                             capsys)
    assert code == 0, err
    assert time.monotonic() - start < 120
    assert "couplings zeroed" in printed and "W halved" in printed and "VDDC at 0 V" in printed
    result = sizing.load(out)["sweep"]
    assert result["rt_ohm"] in sizing.SWEEP_RT_OHM
    assert set(result["candidates"]) == {f"rt{value:g}" for value in sizing.SWEEP_RT_OHM}


# THE DESIGN

def test_committed_design_is_the_command_s_output(capsys, tmp_path):
    design = sizing.load(DESIGN)
    inputs = design["inputs"]
    again = sizing.record(sizing.line_from(design), inputs["z0_ohm"], inputs["bw_hz"], inputs["fc_hz"])
    again["sweep"] = design["sweep"]
    assert differences(json.loads(json.dumps(again)), design) == []


def test_committed_design_is_the_chosen_arrangement_of_the_study():
    design = sizing.load(DESIGN)
    assert design["inputs"]["arrangement"] == sizing.DEFAULT_ARRANGEMENT
    assert design["inputs"]["fc_hz"] == sizing.DEFAULT_FC_HZ


def test_catalogue_holds_the_design_s_sections():
    design = sizing.load(DESIGN)
    cells = {cell.name: cell for cell in catalog.cells()}
    section = cells["lcsection_c"]
    assert section.placement == design["arrangement"]["placement"]
    assert section.w_device == pytest.approx(design["sections"][0]["w_m"], abs=1e-12)
    assert section.winding_length == pytest.approx(design["line"]["arm_m"], abs=1e-9)
    assert section.winding_span == pytest.approx(design["line"]["span_m"], abs=1e-9)
    assert section.winding_gap == pytest.approx(design["arrangement"]["line_gap_m"], abs=1e-9)
    assert section.pitch == pytest.approx(design["line"]["pitch_m"], abs=1e-9)
    assert section.drain == (design["sections"][-1]["drain_winding"] is not None)


def test_catalogue_holds_the_design_s_winding_pair():
    design = sizing.load(DESIGN)
    cells = {cell.name: cell for cell in catalog.cells()}
    pair = cells["ind_pair_c"]
    assert pair.length == pytest.approx(design["line"]["arm_m"], abs=1e-9)
    assert pair.span == pytest.approx(design["line"]["span_m"], abs=1e-9)
    assert pair.gap == pytest.approx(design["arrangement"]["next_gap_m"], abs=1e-9)


def test_a_design_that_moved_is_caught():
    design = sizing.load(DESIGN)
    moved = json.loads(json.dumps(design))
    moved["line"]["c_f"] *= 1 + 1e-6
    inputs = design["inputs"]
    again = sizing.record(sizing.line_from(moved), inputs["z0_ohm"], inputs["bw_hz"], inputs["fc_hz"])
    again["sweep"] = design["sweep"]
    assert any(path.startswith("/line/c_f") for path in differences(json.loads(json.dumps(again)), design))
