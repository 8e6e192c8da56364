import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from roblen import nodes, study

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "pex" / "dlc6.spice"
TABLE = ROOT / "build" / "couplings" / "dlc6.json"
DESIGN = ROOT / "designs" / "dlc6" / "sizing.json"
CASE = ROOT / "tests" / "cases" / "block" / "node.spice"
SPREAD_LIMIT_MV = 3.0


def extracted():
    # the block is extracted by make extract, which CI runs before the tests; its absence fails
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing: run make build extract"
    return EXTRACTED.read_text()


# NODE CAPACITANCE

def test_node_capacitance_by_hand():
    lines = nodes.elements(CASE.read_text(), "node_case")
    wiring, trim, gate = nodes.node_capacitance(lines, "INP")
    assert wiring == pytest.approx(10e-15)
    assert trim == pytest.approx(25 * 1.5e-15 + 20 * 40e-18)
    assert gate == pytest.approx(10e-6 * study.CGG_F_PER_M)


def test_node_capacitance_refuses_what_it_cannot_read(tmp_path):
    lines = nodes.elements(CASE.read_text(), "node_case")
    with pytest.raises(nodes.NodeError, match="node NX is on no capacitor"):
        nodes.node_capacitance(lines, "NX")
    with pytest.raises(nodes.NodeError, match="cannot read"):
        nodes.node_capacitance(["C1 INP VSS lots"], "INP")
    with pytest.raises(nodes.NodeError, match="cannot read"):
        nodes.node_capacitance(["XC1 INP VSS cap_cmim w=5u"], "INP")
    with pytest.raises(nodes.NodeError, match="no .subckt dlc6"):
        nodes.elements(CASE.read_text(), "dlc6")
    with pytest.raises(nodes.NodeError, match="has no .ends"):
        nodes.elements(".subckt dlc6 A\nC1 A 0 1f\n", "dlc6")


def line_nodes():
    return [(side, position) for side in "PN" for position in range(7)]


@pytest.mark.parametrize("side, position", line_nodes())
def test_extracted_line_node_holds_the_sizing_s_capacitance(side, position):
    """Every interior node carries a section's C and each port half of it, within 5 %."""
    lines = nodes.elements(extracted(), "dlc6")
    section_c = json.loads(DESIGN.read_text())["line"]["c_f"]
    node = f"IN{side}" if position == 0 else f"OUT{side}" if position == 6 else f"N{side}{position}"
    wanted = section_c / 2 if position in (0, 6) else section_c
    assert sum(nodes.node_capacitance(lines, node)) == pytest.approx(wanted, rel=0.05)


# SUPPLY RAILS

def test_sources_of_every_section_lie_within_3_mv_of_the_reference_s_at_fast_hot(tmp_path):
    extracted()
    corner = study.corners()["fast_hot"]
    (tmp_path / "header.spice").write_text(study.header(corner))
    env = dict(os.environ, SIGNOFF_VDD=f"{corner['vdd']:g}", SIGNOFF_TEMP=f"{corner['temp']:g}",
               SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(EXTRACTED), SIGNOFF_CORNER="fast_hot")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "op.py"), "dlc6", "--table", str(TABLE)],
                            cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    offsets = [float(figures[f"source_s{index}_mv"]) for index in range(1, 7)]
    assert float(figures["source_spread_mv"]) == pytest.approx(max(abs(value) for value in offsets))
    assert float(figures["source_spread_mv"]) <= SPREAD_LIMIT_MV
    # the rail carries current, so a section far from both ports sits above the reference
    assert max(offsets) > 0.1
