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
import waveform

sys.path.insert(0, str(ROOT / "model"))
import pierce

RUN = ROOT / "build/signoff/pavpierce/spec/osc"
MODEL_RUN = ROOT / "build/signoff/pavpierce/spec/model"
SWEEP_RUN = ROOT / "build/signoff/pavpierce.sim.model/spec/model/tt"
DAC_CODES = range(4, 16)
OUT = ROOT / "doc/plots"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def finish(figure, axes, xlabel, ylabel, title, name, legend_size=8):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=legend_size)
    figure.tight_layout()
    figure.savefig(OUT / name)


def sweep(corner):
    values = spice_run.read_values((RUN / corner / "command.log").read_text())
    return [spice_run.need(values, f"f_small_code{code}_mhz", corner) for code in range(8)]


def bank_tuning():
    print("plots: bank tuning")
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for corner in CORNERS:
        axes.plot(range(8), sweep(corner), marker="o", label=corner)
    axes.axhspan(2400 * 0.99, 2400 * 1.01, color="0.85", label="2.40 GHz, 1 %")
    finish(figure, axes, "bank code", "small-signal f0 (MHz)", "Bank tuning, osc small-signal pass (extracted)", "bank_tuning.png")


def start_up():
    print("plots: start-up envelope at tt")
    data = spice_run.read_table(RUN / "tt/transient.txt", ["v(tank_g)", "v(tank_d)", "v(osc_en)", "v(lo)", "i(vsupply)"])
    values = spice_run.read_values((RUN / "tt/command.log").read_text())
    period = 1e-6 / spice_run.need(values, "f0_mhz", "tt")
    final = spice_run.need(values, "amp_gate_mv", "tt")
    time = data["time"]
    start = waveform.crossings(time, data["v(osc_en)"], 0.5, "rise")
    if len(start) == 0:
        raise spice_run.SimulationError("osc_en never rises in the tt transient")
    envelope = waveform.cycles(time, data["v(tank_g)"], float(start[0]), min(float(time[-1]), float(start[0]) + 40e-9), period)
    figure, (gate, level, lo) = plt.subplots(3, 1, sharex=True, figsize=(5, 5.2), dpi=100)
    gate.plot(time * 1e9, data["v(tank_g)"], linewidth=0.3)
    gate.set_ylabel("tank_g (V)")
    gate.set_title("Start-up at tt, osc transient (extracted)")
    level.plot([centre * 1e9 for centre, _ in envelope], [swing / 2 * 1e3 for _, swing in envelope],
               label="half peak-to-peak per cycle")
    level.axhline(0.9 * final, color="C3", linewidth=0.8, linestyle="--", label="90 % of the final amplitude")
    level.set_ylabel("envelope (mV)")
    level.legend(fontsize=7, loc="lower right")
    lo.plot(time * 1e9, data["v(lo)"], linewidth=0.4)
    lo.set_ylabel("lo (V)")
    lo.set_xlabel("time (ns)")
    lo.set_xlim(0, 45)
    for axes in (gate, level, lo):
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "startup_tt.png")


def model_values(folder):
    path = folder / "command.log"
    if not path.is_file():
        raise OSError(f"{path} is missing: run signoff, and make amplitude-sweep for the transistor sweep")
    return spice_run.read_values(path.read_text())


def amplitude_per_code():
    print("plots: gate amplitude against DAC code at tt")
    main = model_values(MODEL_RUN / "tt")
    sweep = model_values(SWEEP_RUN)
    model = [spice_run.need(main, f"amp_model_code{code}_mv", "model") for code in DAC_CODES]
    transistors = {code: value for code in DAC_CODES
                   if (value := sweep.get(f"amp_tran_code{code}_mv")) is not None}
    transistors[8] = spice_run.need(main, "amp_tran_mv", "model")
    if len(transistors) < 3:
        raise spice_run.SimulationError("the amplitude sweep holds fewer than two transistor codes besides 8")
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    axes.plot(list(DAC_CODES), model, marker="o", label="model, M1's own Id(Vg, Vd) surface")
    codes = sorted(transistors)
    axes.plot(codes, [transistors[code] for code in codes], marker="s", linestyle="none", label="transistors (transient)")
    axes.axhspan(100, 300, color="0.9", label="100 to 300 mV")
    finish(figure, axes, "DAC code", "peak gate amplitude (mV)", "Gate amplitude at tt, model bench (extracted)",
           "amplitude_code.png")


def phase_noise():
    print("plots: phase noise against offset")
    offsets = [10 ** (5 + step / 10) for step in range(21)]
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for corner in CORNERS:
        values = model_values(MODEL_RUN / corner)

        def need(name):
            return spice_run.need(values, name, corner)

        kelvin = need("ut_mv") * 1e-3 * pierce.CHARGE / pierce.BOLTZMANN
        curve = [pierce.phase_noise(need("amp_model_mv") * 1e-3, offset, need("f0_model_mhz") * 1e6, need("q_eff"),
                                    need("c1_ff") * 1e-15, need("c2_ff") * 1e-15, need("c3_ff") * 1e-15,
                                    need("gamma_eq"), kelvin) for offset in offsets]
        axes.semilogx(offsets, curve, label=f"{corner}, {need('pn_1mhz_dbc'):.1f} at 1 MHz")
    axes.plot([1e6], [-108], marker="x", color="k", linestyle="none", label="-108 dBc/Hz at 1 MHz")
    axes.grid(True, which="minor", alpha=0.15)
    finish(figure, axes, "offset (Hz)", "phase noise (dBc/Hz)", "Phase noise, model (estimate from ngspice .noise)",
           "phase_noise.png", legend_size=7)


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
    amplitude_per_code()
    phase_noise()
    layout()


if __name__ == "__main__":
    try:
        main()
    except (OSError, spice_run.SimulationError, waveform.MeasureError) as error:
        print(f"plots: failed: {error}", file=sys.stderr)
        sys.exit(1)
