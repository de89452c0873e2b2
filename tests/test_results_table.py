# ----------------------------------------------------------------------------
# test_results_table.py   schematic copy of the filter's configuration
# ----------------------------------------------------------------------------
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import results_table  # noqa: E402


def test_schematic_copy_drops_every_layout():
    # The copy must sit under the project, because its include path is relative
    folder = ROOT / "build" / "test_results_table"
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / "schematic.toml"
    results_table.write_schematic_config(config)

    shared = config.with_name("schematic.shared.toml").read_text()
    assert not re.search(r"^layout\s*=", shared, re.MULTILINE)
    data = tomllib.loads(shared)
    drawn = {cell["name"] for cell in data.get("cell", [])}
    original = tomllib.loads((ROOT / results_table.SHARED).read_text())
    laid_out = {cell["name"] for cell in original["cell"] if "layout" in cell}
    assert laid_out, "the shared configuration lists no drawn cell"
    # cells that also name their own schematic keep it, the rest drop out
    for cell in original["cell"]:
        if "schematic" in cell:
            assert cell["name"] in drawn
    assert data["library"]["cells"] == original["library"]["cells"]

    text = config.read_text()
    assert str(config.with_name("schematic.shared.toml").relative_to(ROOT)) in text
    assert results_table.SHARED not in text
