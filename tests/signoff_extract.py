"""Extraction of a test cell with signoff"""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def extract_cell(cell, folder):
    """Extract the cell drawn as folder/CELL.gds against folder/CELL.spice; return the extracted netlist's text

    signoff writes the netlist under build/extracted/, which is removed again so
    that no test cell stays among the project's own extractions.
    """
    config = Path(folder) / "check.toml"
    config.write_text(f"""include = "{ROOT / 'signoff' / 'frontend.limits.toml'}"
name = "{cell}"
[library]
cells = ["{cell}"]
layout = "{folder}/{{cell}}.gds"
schematic = "{folder}/{{cell}}.spice"
""")
    run = subprocess.run(["signoff", "extract", str(config), cell], cwd=ROOT, capture_output=True, text=True,
                         timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    extracted = ROOT / "build" / "extracted" / f"{cell}.spice"
    text = extracted.read_text()
    extracted.unlink()
    return text
