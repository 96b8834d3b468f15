# Two-port of the tank in ngspice

COIL_H = 2.932e-9
COIL_OHMS = 4.4214
AC_POINTS = 161
AC_BAND = (2.0e9, 2.8e9)

# Unit test currents into tank_g and tank_d, of which the control lines switch one on at a time.
TEST_CURRENTS = """* test currents for the tank's two-port
itest_g 0 tank_g dc 0 ac 1
itest_d 0 tank_d dc 0 ac 0"""


def admittance(indent=""):
    """Control lines that leave Y of the circuit at tank_g and tank_d in the vectors y11, y12, y21 and y22."""
    sweep = f"ac lin {AC_POINTS} {AC_BAND[0]:g} {AC_BAND[1]:g}"
    lines = [
        "alter itest_g acmag = 1",
        "alter itest_d acmag = 0",
        sweep,
        "set gate_plot = $curplot",
        "alter itest_g acmag = 0",
        "alter itest_d acmag = 1",
        sweep,
        "let z11 = {$gate_plot}.v(tank_g)",
        "let z21 = {$gate_plot}.v(tank_d)",
        "let z12 = v(tank_g)",
        "let z22 = v(tank_d)",
        "let zdet = z11 * z22 - z12 * z21",
        "let y11 = z22 / zdet",
        "let y12 = -z12 / zdet",
        "let y21 = -z21 / zdet",
        "let y22 = z11 / zdet",
    ]
    return "\n".join(indent + line for line in lines)
