import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
VENV_PYTHON = "build/venv/bin/python "
MAKE = "make "  # a recipe finds the project environment first, as the next test holds


def make(*arguments):
    run = subprocess.run(["make", "-C", str(ROOT), "--no-print-directory", *arguments],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    return run.stdout


def test_every_signoff_command_runs_the_project_environment():
    config = tomllib.loads((ROOT / "signoff" / "dlc6.toml").read_text())
    commands = [bench["command"] for bench in config.get("bench", []) if "command" in bench]
    commands += [fault[key] for fault in config.get("fault", []) for key in ("build", "command") if key in fault]
    assert commands
    for command in commands:
        assert command.startswith((VENV_PYTHON, MAKE)), command


def test_recipes_find_the_project_environment_first():
    path = make("-s", "--eval", "show-path: ; @echo \"$$PATH\"", "show-path").strip()
    assert path.split(":")[0] == str(ROOT / "build" / "venv" / "bin")


@pytest.mark.parametrize("target", ["build", "extract", "views", "test", "signoff", "coupling", "study", "sizing"])
def test_no_recipe_runs_a_bare_python(target):
    for line in make("-n", "-B", target).splitlines():
        assert not re.match(r"\s*python3?(\.\d+)?\s", line), line


def test_setup_makes_the_environment_from_the_system_python():
    # an activated environment must not make the new one from itself
    lines = make("-n", "-B", "setup").splitlines()
    assert "python3.11 -m venv build/venv" in lines[0]
    assert "build/venv/bin" not in lines[0].split("python3.11")[0]
    assert lines[1].startswith("build/venv/bin/python -m pip install")
