# Bessel bias of the core from its operating point

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import pierce
import spice_run

TARGET_AMPLITUDE = 0.150


def design(values):
    """Bessel figures at the target amplitude, from core_op's Gmcrit, n_eff, UT and drain current."""
    gm_critical = spice_run.need(values, "gmcrit_ms", "core_op") * 1e-3
    slope = spice_run.need(values, "n_eff", "core_op")
    thermal = spice_run.need(values, "ut_mv", "core_op") * 1e-3
    current = spice_run.need(values, "id_ua", "core_op") * 1e-6
    x = TARGET_AMPLITUDE / (slope * thermal)
    critical = pierce.icrit(gm_critical, slope, thermal)
    wanted = critical * pierce.chi(x)
    return {
        "x_target": x,
        "chi_target": pierce.chi(x),
        "icrit_ua": critical * 1e6,
        "ib_target_ua": wanted * 1e6,
        "ib_offset_pct": 100 * (current - wanted) / wanted,
        "amp_bessel_mv": pierce.amplitude_for_bias(current, gm_critical, slope, thermal) * 1e3,
    }
