# EXTBlock step tests

import subprocess
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "extblock.py"

# a resistor body on PolyRes with a GatPoly head at each end, and a gate elsewhere
DRAW = """
import pya
layout = pya.Layout()
layout.dbu = 0.001
cell = layout.create_cell("res")
cell.shapes(layout.layer(128, 0)).insert(pya.Box(0, 0, 500, 10000))
cell.shapes(layout.layer(5, 0)).insert(pya.Box(0, -430, 500, 0))
cell.shapes(layout.layer(5, 0)).insert(pya.Box(0, 10000, 500, 10430))
cell.shapes(layout.layer(5, 0)).insert(pya.Box(3000, 0, 3130, 1000))
layout.write(gds)
"""

READ = """
import pya
layout = pya.Layout()
layout.read(gds)
cover = pya.Region(layout.top_cell().begin_shapes_rec(layout.layer(111, 0))).merged()
print("shapes", cover.count())
print("bbox", cover.bbox().left, cover.bbox().bottom, cover.bbox().right, cover.bbox().top)
"""


@pytest.fixture(autouse=True)
def need_klayout():
    # KLayout is a tool of the flow, so a machine without it fails the test rather than skipping it
    assert subprocess.run(["klayout", "-v"], capture_output=True).returncode == 0


def klayout(tmp_path, code, **values):
    script = tmp_path / "step.py"
    script.write_text(code)
    options = [item for key, value in values.items() for item in ("-rd", f"{key}={value}")]
    return subprocess.run(["klayout", "-b", "-r", str(script), *options], capture_output=True, text=True)


def extblock(*options):
    return subprocess.run(["klayout", "-b", "-r", str(SCRIPT), *options], capture_output=True, text=True)


def test_body_and_heads_are_covered(tmp_path):
    print("extblock: one resistor and one gate")
    gds = tmp_path / "res.gds"
    assert klayout(tmp_path, DRAW, gds=gds).returncode == 0
    run = extblock("-rd", f"gds={gds}")
    assert run.returncode == 0, run.stderr
    assert "1 resistor bodies" in run.stdout
    read = klayout(tmp_path, READ, gds=gds)
    assert "shapes 1" in read.stdout
    # 0.18 um around the body and both heads, and the gate left out
    assert "bbox -180 -610 680 10610" in read.stdout


def test_missing_input_fails(tmp_path):
    print("extblock: no GDS named, and a GDS that does not exist")
    assert extblock().returncode != 0
    assert extblock("-rd", f"gds={tmp_path / 'none.gds'}").returncode != 0


def test_garbled_input_fails(tmp_path):
    print("extblock: a file that is no GDS")
    gds = tmp_path / "garbled.gds"
    gds.write_text("not a stream file\n")
    assert extblock("-rd", f"gds={gds}").returncode != 0
