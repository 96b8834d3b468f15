# Junction areas of every MOS in the leaf netlists

import os
import re
from pathlib import Path

import pytest

import spice_run

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
CELLS = ["pierce_core", "cap_bank", "bias_dac", "lo_buffer"]
DEVICE = re.compile(r"^(X\S+)\s+(\S+\s+){4}(sg13_lv_[np]mos)\s+(.*)$", re.I | re.M)


def devices():
    found = []
    for cell in CELLS:
        path = ROOT / "build/spice" / f"{cell}.spice"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing: run make netlists")
        found += [(cell, match[1], match[3], match[4]) for match in DEVICE.finditer(path.read_text())]
    return found


def test_every_mos_gets_junction_areas(tmp_path):
    print("junctions: every MOS of the four leaves, from the kit's own computation")
    found = devices()
    assert len(found) > 40
    assert not [name for _, name, _, values in found if re.search(r"\b(as|ad|ps|pd)=", values)]
    models = sorted((KIT / "osdi").glob("*.osdi"))
    assert models, f"no OSDI models in {KIT / 'osdi'}"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi '{path}'\n" for path in models))
    lines = ["* junction areas", f".lib {KIT}/models/cornerMOSlv.lib mos_tt", "vbias node 0 0.5"]
    probes = []
    for number, (cell, name, model, values) in enumerate(found):
        lines.append(f"x{number} node node 0 0 {model} {values}")
        probes += [(f"{cell}.{name}", part, f"@n.x{number}.n{model}[{part}]") for part in ("as", "ad", "ps", "pd")]
    lines += [".control", "op", *(f"let j{index} = {probe}" for index, (_, _, probe) in enumerate(probes)),
              *(f"print j{index}" for index in range(len(probes))), ".endc", ".end", ""]
    deck = tmp_path / "junctions.sp"
    deck.write_text("\n".join(lines))
    values = spice_run.read_values(spice_run.run(deck, tmp_path / "junctions.log"))
    empty = [f"{device} {part}" for index, (device, part, _) in enumerate(probes)
             if not spice_run.need(values, f"j{index}", "junctions") > 0]
    assert not empty, f"no junction area or perimeter: {empty[:5]}"
