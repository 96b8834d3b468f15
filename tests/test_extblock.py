# EXTBlock added over the rppd resistors of a GDS

import json
import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts/extblock.py"
# KLayout's Python is the one that layout.sh runs the script with
PYTHON = os.environ.get("PYTHON_EXE", "python3")

# a resistor cell (body on PolyRes, heads on GatPoly), a cell with none, and a top that places both
WRITE = """
import sys, klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
resistor = layout.create_cell("resistor")
resistor.shapes(layout.layer(128, 0)).insert(db.Box(-250, -10000, 250, 10000))
resistor.shapes(layout.layer(5, 0)).insert(db.Box(-250, 10000, 250, 10430))
resistor.shapes(layout.layer(5, 0)).insert(db.Box(-250, -10430, 250, -10000))
plain = layout.create_cell("plain")
plain.shapes(layout.layer(5, 0)).insert(db.Box(0, 0, 130, 1000))
top = layout.create_cell("top")
top.insert(db.CellInstArray(resistor.cell_index(), db.Trans(0, 0)))
top.insert(db.CellInstArray(plain.cell_index(), db.Trans(5000, 0)))
layout.write(sys.argv[1])
"""

# the EXTBlock boxes of each cell, in um
READ = """
import sys, json, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
found = {}
block = layout.find_layer(111, 0)
for cell in layout.each_cell():
    boxes = [] if block is None else [s.bbox().to_dtype(layout.dbu) for s in cell.shapes(block).each()]
    found[cell.name] = [[b.left, b.bottom, b.right, b.top] for b in boxes]
print(json.dumps(found))
"""


def run(*arguments):
    return subprocess.run([PYTHON, *arguments], capture_output=True, text=True)


def test_extblock_encloses_each_resistor(tmp_path):
    print("extblock: one rppd cell and one plain cell")
    source, target = tmp_path / "in.gds", tmp_path / "out.gds"
    assert run("-c", WRITE, str(source)).returncode == 0
    done = run(str(SCRIPT), str(source), str(target))
    assert done.returncode == 0, done.stderr
    assert "1 resistor cells" in done.stdout
    found = json.loads(run("-c", READ, str(target)).stdout)
    assert found["plain"] == [] and found["top"] == []
    # body and heads grown by 0.18 um: 0.86 um wide, 21.22 um long
    [[left, bottom, right, top]] = found["resistor"]
    assert abs(left + 0.43) < 1e-6 and abs(right - 0.43) < 1e-6
    assert abs(bottom + 10.61) < 1e-6 and abs(top - 10.61) < 1e-6


def test_extblock_fails_on_missing_or_garbled_input(tmp_path):
    print("extblock: a missing and a garbled GDS must fail")
    missing = run(str(SCRIPT), str(tmp_path / "none.gds"), str(tmp_path / "out.gds"))
    assert missing.returncode != 0
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file at all")
    failed = run(str(SCRIPT), str(garbled), str(tmp_path / "out.gds"))
    assert failed.returncode != 0
    assert not (tmp_path / "out.gds").exists()


def test_extblock_fails_on_a_resistor_body_without_heads(tmp_path):
    print("extblock: a PolyRes body with no GatPoly head must fail")
    source = tmp_path / "headless.gds"
    headless = WRITE.replace("resistor.shapes(layout.layer(5, 0))", "resistor.shapes(layout.layer(6, 0))")
    assert run("-c", headless, str(source)).returncode == 0
    failed = run(str(SCRIPT), str(source), str(tmp_path / "out.gds"))
    assert failed.returncode != 0
    assert "no poly head" in failed.stderr
