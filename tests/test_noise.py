import math
import sys
from pathlib import Path

import pytest

import benchtools
from benchtools import run_bench

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "benches"
COUPLINGS = ROOT / "tests" / "cases" / "couplings"

sys.path.insert(0, str(ROOT / "benches"))
import noise  # noqa: E402
from common import BenchError  # noqa: E402

PAD = CASES / "pad.spice"
PAD_TABLE = CASES / "pad.json"
PAD_LOSS = 4.0  # power ratio of a pad with a voltage ratio of 2
TOLERANCE_DB = 0.01


def pad_figure_db(temp_c):
    """Noise figure of the matched pad at temp_c over a source at 290 K."""
    return 10 * math.log10(1 + (PAD_LOSS - 1) * (temp_c + 273.15) / 290.0)


# FIGURE

def test_figure_from_both_source_shares():
    assert noise.noise_figure_db(1e-9, 3e-10, 4e-10) == pytest.approx(20 * math.log10(2), abs=1e-12)


@pytest.mark.parametrize("sources", [(3e-10, 4e-10), (4e-10, 3e-10)])
def test_unequal_sources_in_both_orders(sources):
    assert noise.noise_figure_db(1e-9, *sources) == pytest.approx(20 * math.log10(2), abs=1e-12)


@pytest.mark.parametrize("position", [0, 1, 2])
@pytest.mark.parametrize("value, message", [
    (0.0, "must be above zero"),
    (-0.0, "must be above zero"),
    (-math.ulp(0.0), "must be above zero"),
    (-1e-9, "must be above zero"),
    (float("nan"), "not a finite number"),
    (float("inf"), "not a finite number"),
    (float("-inf"), "not a finite number"),
    (None, "is missing"),
    ("1e-9", "not a number"),
    (True, "not a number"),
])
def test_bad_density_refused(position, value, message):
    values = [1e-9, 3e-10, 4e-10]
    values[position] = value
    with pytest.raises(BenchError, match=message):
        noise.noise_figure_db(*values)


@pytest.mark.parametrize("values", [
    (1e-300, 6e-301, 8e-301),
    (1e-9, math.ulp(0.0), 1e-9),
    (1e-9, 1e-9, math.ulp(0.0)),
    (1.7e308, 1e-9, 1e-9),
    (1.7e308, 1.2e308, 1.2e308),
])
def test_densities_just_inside_the_limits_accepted(values):
    assert math.isfinite(noise.noise_figure_db(*values))


@pytest.mark.parametrize("figure_db, accepted", [(-0.9e-6, True), (-1.1e-6, False)])
def test_total_below_the_source_share(figure_db, accepted):
    total = math.hypot(3e-10, 4e-10) * 10 ** (figure_db / 20)
    if accepted:
        assert noise.noise_figure_db(total, 3e-10, 4e-10) == pytest.approx(figure_db, abs=1e-9)
    else:
        with pytest.raises(BenchError, match="below the source's share"):
            noise.noise_figure_db(total, 3e-10, 4e-10)


# NGSPICE OUTPUT

SPECTRA = """ frequency         onoise_spectrum   onoise_rsrc_p     onoise_rsrc_n
 9.0000000000e+09  7.1580438940e-10  2.2371524054e-10  2.2371524054e-10
 1.0000000000e+10  7.1580438940e-10  2.2371524054e-10  2.2371524054e-10
 1.1000000000e+10  7.1580438940e-10  2.2371524054e-10  2.2371524054e-10
"""
TEN_GHZ = " 1.0000000000e+10  7.1580438940e-10  2.2371524054e-10  2.2371524054e-10"


def spectra(tmp_path, text):
    path = tmp_path / noise.SPECTRA
    path.write_text(text)
    return path


def test_densities_read_at_ten_gigahertz(tmp_path):
    total, source_p, source_n = noise.densities(spectra(tmp_path, SPECTRA))
    assert (total, source_p, source_n) == (7.1580438940e-10, 2.2371524054e-10, 2.2371524054e-10)
    assert noise.noise_figure_db(total, source_p, source_n) == pytest.approx(pad_figure_db(125), abs=1e-6)


@pytest.mark.parametrize("frequency, rows", [("1.0000000005e+10", 1), ("1.0000000020e+10", 0)])
def test_frequency_just_inside_and_past_the_match(tmp_path, frequency, rows):
    path = spectra(tmp_path, SPECTRA.replace("1.0000000000e+10", frequency))
    if rows:
        assert noise.densities(path)[0] == 7.1580438940e-10
    else:
        with pytest.raises(BenchError, match="0 rows at 1e\\+10 Hz"):
            noise.densities(path)


@pytest.mark.parametrize("text, message", [
    (SPECTRA.replace("   onoise_rsrc_n", ""), "holds the vectors frequency onoise_spectrum onoise_rsrc_p,"),
    (SPECTRA.replace("onoise_rsrc_n", "onoise_rload_n"), "holds the vectors"),
    (SPECTRA.split("\n", 1)[1], "holds the vectors 9.0000000000e"),
    (SPECTRA.replace(TEN_GHZ, TEN_GHZ.rsplit(" ", 1)[0]), "line 3 has 3 columns, not 4"),
    (SPECTRA.replace(TEN_GHZ, TEN_GHZ + "  1.0e-10"), "line 3 has 5 columns, not 4"),
    (SPECTRA.replace("7.1580438940e-10", "nan", 1), "not a finite number"),
    (SPECTRA.replace(TEN_GHZ, TEN_GHZ.replace("2.2371524054e-10", "2.2371524054e-10V", 1)), "cannot parse"),
    (SPECTRA.replace(TEN_GHZ, "Warning: onoise_rsrc_n not available"), "cannot parse noise_spectra.txt line 3"),
    (SPECTRA.replace(TEN_GHZ + "\n", ""), "0 rows at 1e\\+10 Hz"),
    (SPECTRA + TEN_GHZ + "\n", "2 rows at 1e\\+10 Hz"),
    ("\n\n", "is empty"),
])
def test_garbled_spectra_refused(tmp_path, text, message):
    with pytest.raises(BenchError, match=message):
        noise.densities(spectra(tmp_path, text))


def test_missing_spectra_refused(tmp_path):
    with pytest.raises(BenchError, match="ngspice wrote no"):
        noise.densities(tmp_path / noise.SPECTRA)


def test_zero_density_in_the_spectra_refused(tmp_path):
    total, source_p, source_n = noise.densities(spectra(tmp_path, SPECTRA.replace(
        TEN_GHZ, TEN_GHZ.replace("2.2371524054e-10", "0.0000000000e+00", 1))))
    with pytest.raises(BenchError, match="rsrc_p = 0.0 V/sqrt\\(Hz\\) must be above zero"):
        noise.noise_figure_db(total, source_p, source_n)


TEMPERATURES = """circuit_temp_c = 1.2500000000e+02
source_p_temp_c = 1.6850000000e+01
source_n_temp_c = 1.6850000000e+01
"""


def test_temperatures_accepted():
    noise.check_temperatures(TEMPERATURES, Path("noise.log"), 125.0)


@pytest.mark.parametrize("offset, accepted", [(0.9e-6, True), (1.1e-6, False), (-1.1e-6, False)])
def test_corner_temperature_just_inside_and_past_the_tolerance(offset, accepted):
    if accepted:
        noise.check_temperatures(TEMPERATURES, Path("noise.log"), 125.0 + offset)
    else:
        with pytest.raises(BenchError, match="ngspice ran at 125 C, not at SIGNOFF_TEMP"):
            noise.check_temperatures(TEMPERATURES, Path("noise.log"), 125.0 + offset)


@pytest.mark.parametrize("side", ["p", "n"])
@pytest.mark.parametrize("value, accepted", [
    ("1.6850000900e+01", True),
    ("1.6850001100e+01", False),
    ("1.6849998900e+01", False),
    ("4.3850000000e+01", False),  # what temp=16.85 gives
])
def test_source_temperature_just_inside_and_past_the_tolerance(side, value, accepted):
    output = TEMPERATURES.replace(f"source_{side}_temp_c = 1.6850000000e+01", f"source_{side}_temp_c = {value}")
    if accepted:
        noise.check_temperatures(output, Path("noise.log"), 125.0)
    else:
        with pytest.raises(BenchError, match=f"rsrc_{side} is at .* not at 16.85 C"):
            noise.check_temperatures(output, Path("noise.log"), 125.0)


@pytest.mark.parametrize("output, message", [
    (TEMPERATURES.replace("source_n_temp_c = 1.6850000000e+01\n", ""), "vector source_n_temp_c is missing"),
    (TEMPERATURES.replace("circuit_temp_c = 1.2500000000e+02", "circuit_temp_c = nan"), "not a finite number"),
    (TEMPERATURES.replace("1.6850000000e+01", "16.85 C", 1), "cannot parse"),
    ("", "vector circuit_temp_c is missing"),
])
def test_garbled_temperatures_refused(output, message):
    with pytest.raises(BenchError, match=message):
        noise.check_temperatures(output, Path("noise.log"), 125.0)


# MATCHED PAD

def test_pad_at_290_k_has_its_loss_as_noise_figure(tmp_path):
    result, figures = run_bench(tmp_path, "noise", "pad", PAD, PAD_TABLE, "--vg", "0.6", temp=16.85)
    assert result.returncode == 0, result.stderr
    assert figures["nf_db"] == pytest.approx(10 * math.log10(PAD_LOSS), abs=TOLERANCE_DB)


def test_hot_pad_over_a_source_at_290_k(tmp_path):
    # A source that followed the corner would read the loss again, 1.07 dB lower.
    assert pad_figure_db(125) - 10 * math.log10(PAD_LOSS) > 100 * TOLERANCE_DB
    result, figures = run_bench(tmp_path, "noise", "pad", PAD, PAD_TABLE, "--vg", "0.6", temp=125)
    assert result.returncode == 0, result.stderr
    assert figures["nf_db"] == pytest.approx(pad_figure_db(125), abs=TOLERANCE_DB)
    deck = (tmp_path / "run" / "noise.sp").read_text()
    assert "rsrc_p src_p blk_inp 50 dtemp=-108.15\n" in deck
    assert "rload_p load_p 0 50 noisy=0\n" in deck


def test_lossless_line_adds_no_noise(tmp_path):
    result, figures = run_bench(tmp_path, "noise", "lcsection", COUPLINGS / "ladder.spice",
                                COUPLINGS / "ladder.json", "--vg", "0.6")
    assert result.returncode == 0, result.stderr
    assert figures["nf_db"] == pytest.approx(0.0, abs=1e-5)
    assert "K2 l.xdut.xc.l1 l.xdut.xd.l1 0.3" in (tmp_path / "run" / "noise.sp").read_text()


def test_section_with_kit_devices(tmp_path):
    result, figures = run_bench(tmp_path, "noise", "lcsection", COUPLINGS / "lcsection_extracted.spice",
                                COUPLINGS / "lcsection.json", "--vg", "0.6", kit=True)
    assert result.returncode == 0, result.stderr
    assert 0.01 < figures["nf_db"] < 10


# REFUSALS

def test_header_at_another_temperature_refused(tmp_path, monkeypatch):
    written = benchtools.header
    monkeypatch.setattr(benchtools, "header",
                        lambda folder, kit=False, temp=27: written(folder, kit, temp, extra=(".temp 60",)))
    result, figures = run_bench(tmp_path, "noise", "pad", PAD, PAD_TABLE, "--vg", "0.6", temp=125)
    assert result.returncode != 0
    assert "noise bench: ngspice ran at 60 C, not at SIGNOFF_TEMP = 125 C" in result.stderr
    assert not figures


def test_table_of_another_cell_refused(tmp_path):
    result, figures = run_bench(tmp_path, "noise", "pad", PAD, COUPLINGS / "ladder.json", "--vg", "0.6")
    assert result.returncode != 0
    assert "table is for cell lcsection, not pad" in result.stderr
    assert not figures


def test_missing_table_refused(tmp_path):
    result, figures = run_bench(tmp_path, "noise", "pad", PAD, tmp_path / "pad.json", "--vg", "0.6")
    assert result.returncode != 0
    assert "pad.json is missing" in result.stderr
    assert not figures


def test_ngspice_failure_refused(tmp_path):
    # The kit's nfet is not in the header, so ngspice cannot build the circuit.
    result, figures = run_bench(tmp_path, "noise", "lcsection", COUPLINGS / "lcsection_extracted.spice",
                                COUPLINGS / "lcsection.json", "--vg", "0.6")
    assert result.returncode != 0
    assert "noise bench: ngspice failed on noise.sp" in result.stderr
    assert not figures
    assert not (tmp_path / "run" / noise.SPECTRA).exists()


def test_pad_without_a_feed_refused(tmp_path):
    result, figures = run_bench(tmp_path, "noise", "pad", PAD, PAD_TABLE)
    assert result.returncode != 0
    assert "pad has no VDD pin" in result.stderr
    assert not figures


# SPECTRUM

def test_spectrum_gives_the_noise_figure_at_every_frequency(tmp_path):
    text = SPECTRA.replace(TEN_GHZ, " 1.0000000000e+10  1.4316087788e-09  2.2371524054e-10  2.2371524054e-10")
    rows = noise.spectrum(spectra(tmp_path, text))
    assert [frequency for frequency, _ in rows] == [9e9, 10e9, 11e9]
    assert rows[0][1] == pytest.approx(pad_figure_db(125), abs=1e-6)
    assert rows[1][1] == pytest.approx(pad_figure_db(125) + 20 * math.log10(2), abs=1e-6)


@pytest.mark.parametrize("text, message", [
    (SPECTRA.replace(TEN_GHZ, " 1.0000000000e+10  7.1580438940e-10  2.2371524054e-10"), "line 3 has 3 columns"),
    (SPECTRA.replace("onoise_rsrc_n", "onoise_rload_n"), "does not begin with the vectors"),
    (SPECTRA.replace(TEN_GHZ, " 1.0000000000e+10  nan  2.2371524054e-10  2.2371524054e-10"), "line 3"),
    (SPECTRA.splitlines()[0] + "\n", "holds no frequency"),
    ("", "does not begin with the vectors"),
])
def test_garbled_spectrum_fails(tmp_path, text, message):
    with pytest.raises(noise.BenchError, match=message):
        noise.spectrum(spectra(tmp_path, text))


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(noise.BenchError, match="wrote no"):
        noise.spectrum(tmp_path / noise.SPECTRA)


def test_pad_spectrum_holds_the_ten_gigahertz_figure(tmp_path):
    """The datasheet's sweep on the matched pad: its loss at every point, and the bench's figure at 10 GHz."""
    result, figures = run_bench(tmp_path, "noise", "pad", PAD, PAD_TABLE, "--vg", "0.6", "--spectrum")
    assert result.returncode == 0, result.stderr
    rows = [line.split() for line in (tmp_path / "run" / noise.CURVE).read_text().splitlines()[1:]]
    assert len(rows) == noise.SPECTRUM_POINTS
    values = {float(frequency): float(value) for frequency, value in rows}
    assert values[10e9] == pytest.approx(figures["nf_db"], abs=1e-5)
    assert max(values.values()) - min(values.values()) < 1e-3
