import json

import pytest

from roblen import catalog, cli, coupling


@pytest.fixture(scope="session")
def drawn(tmp_path_factory):
    """Builds a catalogue cell and extracts it through roblen extract, once per cell for the session."""
    built = {}

    def build(name):
        if name not in built:
            folder = tmp_path_factory.mktemp(name)
            cell = next(cell for cell in catalog.cells() if cell.name == name)
            cell.write_views(folder)
            records = folder / f"{name}.windings.json"
            records.write_text(json.dumps(cell.windings()))
            code = cli.main(["extract", "--gds", str(folder / "gds" / f"{name}.gds"), "--cell", name,
                             "--windings", str(records), "--schematic", str(folder / "spice" / f"{name}.spice"),
                             "--out", str(folder / "cut.spice"), "--work", str(folder / "cut")])
            assert code == 0
            built[name] = folder
        return built[name]

    return build


@pytest.fixture(scope="session")
def extracted_section(drawn):
    """The extracted netlist of lcsection and its coupling table."""
    folder = drawn("lcsection")
    cell = next(cell for cell in catalog.cells() if cell.name == "lcsection")
    table = folder / "lcsection.couplings.json"
    coupling.write(table, "lcsection", cell.windings())
    return folder / "cut.spice", table
