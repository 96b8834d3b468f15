#!/usr/bin/env python3
# Datasheet plots from a signoff run

import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spice_run

RUN = ROOT / "build/signoff/pavpierce/spec/osc"
OUT = ROOT / "doc/plots"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def sweep(corner):
    values = spice_run.read_values((RUN / corner / "command.log").read_text())
    return [spice_run.need(values, f"f_small_code{code}_mhz", corner) for code in range(8)]


def bank_tuning():
    print("plots: bank tuning")
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for corner in CORNERS:
        axes.plot(range(8), sweep(corner), marker="o", label=corner)
    axes.axhspan(2400 * 0.99, 2400 * 1.01, color="0.85", label="2.40 GHz, 1 %")
    axes.set_xlabel("bank code")
    axes.set_ylabel("small-signal f0 (MHz)")
    axes.set_title("Bank tuning, osc small-signal pass (extracted)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "bank_tuning.png")


def start_up():
    print("plots: start-up at tt")
    data = spice_run.read_table(RUN / "tt/transient.txt", ["v(tank_g)", "v(tank_d)", "v(osc_en)", "v(lo)", "i(vsupply)"])
    time = data["time"] * 1e9
    figure, (gate, lo) = plt.subplots(2, 1, sharex=True, figsize=(5, 4), dpi=100)
    gate.plot(time, data["v(tank_g)"], linewidth=0.4)
    gate.plot(time, data["v(osc_en)"] * 0.5, linewidth=0.8, label="osc_en / 2")
    gate.set_ylabel("tank_g (V)")
    gate.set_title("Start-up at tt, osc transient (extracted)")
    gate.legend(fontsize=8, loc="lower right")
    lo.plot(time, data["v(lo)"], linewidth=0.4)
    lo.set_ylabel("lo (V)")
    lo.set_xlabel("time (ns)")
    lo.set_xlim(0, 60)
    for axes in (gate, lo):
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "startup_tt.png")


def layout():
    print("plots: osc_core layout")
    import klayout.lay as lay

    gds = ROOT / "build/gds/osc_core.gds"
    if not gds.is_file():
        raise OSError(f"{gds} is missing; run make layouts")
    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(OUT / "osc_core_layout.png"), 520, 980)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    bank_tuning()
    start_up()
    layout()


if __name__ == "__main__":
    try:
        main()
    except (OSError, spice_run.SimulationError) as error:
        print(f"plots: failed: {error}", file=sys.stderr)
        sys.exit(1)
