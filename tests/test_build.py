import json
import shutil

import pytest

from roblen import build, cli, extract
from roblen.cells.guardring import GuardRing
from roblen.cells.inductor import CoupledInductor


def files(folder):
    return {str(path.relative_to(folder)): path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """guardring and diffpair built once, since the diffpair's PCells take seconds."""
    out = tmp_path_factory.mktemp("build") / "out"
    assert cli.main(["build", "--out", str(out), "--only", "guardring", "diffpair"]) == 0
    return out


# REFUSALS
def test_unknown_kit_is_refused(tmp_path, capsys):
    out = tmp_path / "out"
    assert build.main(["--out", str(out), "--kit", "nokit"]) != 0
    assert "nokit" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("names", [["nosuchcell"], ["guardring", "nosuchcell"]])
def test_unknown_cell_is_refused(tmp_path, capsys, names):
    out = tmp_path / "out"
    assert cli.main(["build", "--out", str(out), "--only", *names]) != 0
    assert "nosuchcell" in capsys.readouterr().err
    assert not out.exists()


def test_garbled_option_is_refused(tmp_path):
    with pytest.raises(SystemExit) as caught:
        build.main(["--out", str(tmp_path), "--onyl", "guardring"])
    assert caught.value.code == 2


# VIEWS
def test_chosen_cells_get_gds_spice_and_lef(built):
    assert sorted(files(built)) == [
        "gds/diffpair.gds", "gds/guardring.gds",
        "lef/diffpair.lef", "lef/guardring.lef",
        "spice/diffpair.spice", "spice/guardring.spice",
    ]
    assert not (built / "windings").exists() and not (built / "couplings").exists()
    assert [path.name for path in built.iterdir() if path.name.startswith(".")] == []
    assert (built / "spice" / "guardring.spice").read_text().splitlines()[1] == ".subckt guardring VSS"


def test_winding_cell_gets_windings_and_couplings(tmp_path):
    assert build.main(["--out", str(tmp_path), "--only", "ind_hairpin"]) == 0
    assert sorted(files(tmp_path)) == [
        "couplings/ind_hairpin.json", "gds/ind_hairpin.gds", "lef/ind_hairpin.lef",
        "spice/ind_hairpin.spice", "windings/ind_hairpin.json",
    ]

    couplings = tmp_path / "couplings" / "ind_hairpin.json"
    first = couplings.read_text().splitlines()[0]
    assert '"generator"' in first and "roblen build (roblen.coupling)" in first
    assert json.loads(couplings.read_text())["cell"] == "ind_hairpin"

    # the windings file is the list that roblen extract reads
    windings = extract.load_windings(tmp_path / "windings" / "ind_hairpin.json")
    assert [winding.instance for winding in windings] == ["XL1"]


# FAILED BUILD
def test_failed_build_leaves_earlier_views(built, tmp_path, monkeypatch, capsys):
    out = tmp_path / "out"
    shutil.copytree(built, out)
    before = files(out)

    # guardring is drawn before ind_hairpin, so its changed views must not reach out
    original = GuardRing.write_views

    def changed(self, folder):
        original(self, folder)
        with open(folder / "spice" / f"{self.name}.spice", "a") as spice:
            spice.write("* changed\n")

    def broken(self, folder):
        (folder / "gds").mkdir(parents=True, exist_ok=True)
        (folder / "gds" / f"{self.name}.gds").write_bytes(b"\x00\x06")
        raise OSError("disk full")

    monkeypatch.setattr(GuardRing, "write_views", changed)
    monkeypatch.setattr(CoupledInductor, "write_views", broken)
    assert build.main(["--out", str(out), "--only", "guardring", "ind_hairpin"]) != 0
    assert "ind_hairpin: disk full" in capsys.readouterr().err

    assert files(out) == before
    assert sorted(path.name for path in out.iterdir()) == ["gds", "lef", "spice"]
