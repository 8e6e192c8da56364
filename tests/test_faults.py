import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from roblen import catalog, units

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
DESIGN = ROOT / "designs" / "dlc6" / "sizing.json"
PATCHES = ("line_open", "rt_shorted", "w_halved")

# run in a folder holding a patched copy of the package, so that the patch is what gets imported
SCHEMATICS = """
import json, sys
from roblen import catalog
line = catalog.block(sys.argv[1])
print(json.dumps({"dlc6": line.spice(), "dlc6_two": catalog.pair_of_sections(line).spice()}))
"""


def patched_files(name):
    return re.findall(r"^\+\+\+ b/(\S+)", (FAULTS / f"{name}.patch").read_text(), re.MULTILINE)


def apply(name, folder, dry_run=False):
    command = ["patch", "-p1", "--batch", "--forward", "-i", str(FAULTS / f"{name}.patch")]
    if dry_run:
        command.append("--dry-run")
    return subprocess.run(command, cwd=folder, capture_output=True, text=True)


def instances(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def others(text):
    return [line for line in text.splitlines() if not line.startswith("X")]


def value(line, key, unit):
    found = dict(token.split("=", 1) for token in line.split() if "=" in token)
    return units.parse(key, found[key], unit)


@pytest.fixture(scope="module")
def clean():
    line = catalog.block(DESIGN)
    return {"dlc6": line.spice(), "dlc6_two": catalog.pair_of_sections(line).spice()}


@pytest.fixture(scope="module")
def patched(tmp_path_factory):
    made = {}

    def schematics(name):
        if name not in made:
            folder = tmp_path_factory.mktemp(name)
            shutil.copytree(ROOT / "roblen", folder / "roblen", ignore=shutil.ignore_patterns("__pycache__"))
            result = apply(name, folder)
            assert result.returncode == 0, result.stdout + result.stderr
            result = subprocess.run([sys.executable, "-c", SCHEMATICS, str(DESIGN)], cwd=folder,
                                    env=dict(os.environ, PYTHONPATH=str(folder)), capture_output=True, text=True,
                                    timeout=120)
            assert result.returncode == 0, result.stderr
            made[name] = json.loads(result.stdout)
        return made[name]

    return schematics


# PATCHES
@pytest.mark.parametrize("name", PATCHES)
def test_patch_begins_as_a_deliberate_test_bug(name):
    first = (FAULTS / f"{name}.patch").read_text().splitlines()[0]
    assert first.startswith("# Deliberate test bug: this patch breaks the generator on purpose")


@pytest.mark.parametrize("name", PATCHES)
def test_patch_applies_cleanly(name, tmp_path):
    files = patched_files(name)
    assert files == ["roblen/cells/line.py"]
    for path in files:
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, tmp_path / path)
    result = apply(name, tmp_path, dry_run=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "fuzz" not in result.stdout.lower(), result.stdout


# SCHEMATICS
def test_line_open_parts_section_3_p_from_section_4(clean, patched):
    after = patched("line_open")
    before_lines, after_lines = instances(clean["dlc6"]), instances(after["dlc6"])
    assert after_lines.keys() == before_lines.keys()
    assert others(after["dlc6"]) == others(clean["dlc6"])
    assert {name for name in before_lines if after_lines[name] != before_lines[name]} == {"XS3PL1", "XCS3C1P1"}

    assert after_lines["XCS3C1P1"] == before_lines["XCS3C1P1"].replace(" NP3 ", " NP3_OPEN ")
    assert after_lines["XS3PL1"].split()[1:4] == ["NP2", "NP3_OPEN", "VSS"]
    assert before_lines["XS3PL1"].split()[1:4] == ["NP2", "NP3", "VSS"]
    on_node = {name for name, line in after_lines.items() if " NP3 " in line}
    assert "XS4PL1" in on_node and all("S4" in name for name in on_node)

    # the winding's model loses the strap's inductance and resistance
    for key, unit in (("lval", "H"), ("rval", "ohm")):
        assert value(after_lines["XS3PL1"], key, unit) < value(before_lines["XS3PL1"], key, unit)
    assert after["dlc6_two"] == clean["dlc6_two"]


def test_rt_shorted_ties_section_3_p_termination_to_vddc(clean, patched):
    after = patched("rt_shorted")
    assert re.search(r"\bTP3\b", clean["dlc6"])
    assert after["dlc6"] == re.sub(r"\bTP3\b", "VDDC", clean["dlc6"])
    assert instances(after["dlc6"])["XRS3RP1"].split()[1:5] == ["VDDC", "VDDC", "VSS", "rppd"]
    assert after["dlc6_two"] == clean["dlc6_two"]


def test_w_halved_halves_every_line_device_with_the_same_fingers(clean, patched):
    after = patched("w_halved")
    for cell in ("dlc6", "dlc6_two"):
        before_lines, after_lines = instances(clean[cell]), instances(after[cell])
        devices = [name for name in before_lines if re.fullmatch(r"XMS\d+D\d[AB]", name)]
        assert devices
        for name in devices:
            assert value(after_lines[name], "w", "m") == pytest.approx(value(before_lines[name], "w", "m") / 2)
            assert int(value(after_lines[name], "ng", None)) == int(value(before_lines[name], "ng", None))
        assert {name for name in before_lines if after_lines[name] != before_lines[name]} == set(devices)
