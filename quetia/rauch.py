import argparse
import math
from dataclasses import dataclass, replace

import numpy as np
from scipy import optimize


# CORNERS
# res and cap are res_high_po (w 2.85 um, as R_F and R_IN are drawn) and cap_mim_m3_1 (24 and
# 29.5 um squares) relative to tt, read from single-device runs of the kit's models at each
# corner. At ss_hot res_high_po rises 12.5% by process and the rest by its temperature
# coefficient. The OTA figures are from the open-loop gain of quetia_tia_ota loaded by its network,
# 2 pF and 20 kohm: A0, the gain-bandwidth product read at 10 MHz, the second pole that gives the
# phase at unity gain, and the unity-gain frequency itself, which sets LG_flat.

@dataclass(frozen=True)
class Corner:
    res: float
    cap: float
    r_mix: float
    g_iq: float
    a0: float
    f_gbw: float
    f_p2: float
    f_u: float


CORNERS = {
    "tt": Corner(res=1.000, cap=1.000, r_mix=450.0, g_iq=1.0e-3, a0=127.0, f_gbw=306e6, f_p2=295e6, f_u=224e6),
    "ss_hot": Corner(res=1.167, cap=1.122, r_mix=450.0, g_iq=1.0e-3, a0=122.0, f_gbw=253e6, f_p2=292e6, f_u=194e6),
    "ff_cold": Corner(res=0.836, cap=0.884, r_mix=450.0, g_iq=1.0e-3, a0=137.0, f_gbw=388e6, f_p2=309e6, f_u=269e6),
}

# FIXED PARTS
# C_SWITCH is the mixer's switch and wire capacitance on each X node and C_GATE the input
# pair's gate capacitance with its Miller part at the OTA input; neither follows the MIM corner.
R_F = 1200.0
R_IN = 1000.0
C_SWITCH = 1.0e-12
C_GATE = 0.30e-12
C_GROUND = 1.0e-12  # grounded part of C_IN on each side, for the common mode

# Both keep a margin on 8.8 MHz and 0.8 dB for the rounding of MIM units and for model error.
TARGET_BW_SS_HOT = 9.0e6
TARGET_PEAKING = 0.7

# KIT DEVICES AT TT
MIM_AREA = 2.0e-15  # F/um2
MIM_DW = 0.15  # um added to each side
MIM_SIDE_MAX = 30.0  # um, largest unit
RES_WIDTH = 2.85  # um
RES_PER_UM = 113.9  # ohm per um of length at that width
RES_ENDS = 143.2  # ohm of heads and end effects

FREQUENCY = np.logspace(4, 9, 2001)


@dataclass(frozen=True)
class Network:
    r_f: float
    r_in: float
    c_in: float  # MIM part of C_IN on each side of the differential half circuit
    c_f: float


def open_loop_gain(s, corner):
    omega_p1 = 2 * math.pi * corner.f_gbw / corner.a0
    return corner.a0 / ((1 + s / omega_p1) * (1 + s / (2 * math.pi * corner.f_p2)))


def at_corner(network, corner):
    return Network(r_f=network.r_f * corner.res, r_in=network.r_in * corner.res,
                   c_in=network.c_in * corner.cap, c_f=network.c_f * corner.cap)


# HALF CIRCUIT

def solve_half_circuit(frequency, network, corner, source_admittance):
    """Voltages of X, the OTA input and OUT for 1 A into X, by nodal analysis."""
    net = at_corner(network, corner)
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    g_in = 1 / net.r_in
    g_f = 1 / net.r_f
    matrix = np.zeros((len(s), 3, 3), dtype=complex)
    matrix[:, 0, 0] = source_admittance + s * (net.c_in + C_SWITCH) + g_in + g_f
    matrix[:, 0, 1] = -g_in
    matrix[:, 0, 2] = -g_f
    matrix[:, 1, 0] = -g_in
    matrix[:, 1, 1] = g_in + s * (C_GATE + net.c_f)
    matrix[:, 1, 2] = -s * net.c_f
    matrix[:, 2, 1] = open_loop_gain(s, corner)
    matrix[:, 2, 2] = 1.0
    rhs = np.zeros((len(s), 3, 1), dtype=complex)
    rhs[:, 0, 0] = 1.0
    return np.linalg.solve(matrix, rhs)[..., 0]


def transimpedance(frequency, network, corner, sideband):
    """OUT over the current into X for one sideband.

    Driven in quadrature, the Q pair's voltage is +-j times the I pair's, so the mixer's self and
    I-to-Q terms act on each side as one complex admittance, 1/R_MIX +- j g_iq.
    """
    admittance = 1 / corner.r_mix + 1j * sideband * corner.g_iq
    return solve_half_circuit(frequency, network, corner, admittance)[:, 2]


def bandwidth_and_peaking(frequency, response):
    relative = 20 * np.log10(np.abs(response) / np.abs(response[0]))
    below = np.nonzero(relative < -3.0)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("the response does not fall by 3 dB within the sweep")
    k = below[0]
    bandwidth = np.interp(-3.0, [relative[k], relative[k - 1]], [frequency[k], frequency[k - 1]])
    return bandwidth, max(0.0, float(relative.max()))


def figures(network, corner):
    """Worse bandwidth and worse peaking of the two sidebands."""
    results = [bandwidth_and_peaking(FREQUENCY, transimpedance(FREQUENCY, network, corner, sideband))
               for sideband in (+1, -1)]
    return min(r[0] for r in results), max(r[1] for r in results)


# RAUCH EQUATIONS
# Equations (4) to (6) and (12) of "A Sub-7-GHz Linear Receiver for 5G Local Area Base Station
# Applications" (Section II), with R_MIX at X and without taking R_F much larger than R_IN.

def damping_and_natural_frequency(network, corner):
    net = at_corner(network, corner)
    omega_n = 1 / math.sqrt(net.r_in * (net.c_in + C_SWITCH) * net.r_f * net.c_f)
    zeta = 0.5 * omega_n * net.c_f * (net.r_f + net.r_in + net.r_f * net.r_in / corner.r_mix)
    return zeta, omega_n / (2 * math.pi)


def ideal_bandwidth(zeta, f_n):
    return f_n * math.sqrt(1 - 2 * zeta**2 + math.sqrt((2 * zeta**2 - 1) ** 2 + 1))


def flat_loop_gain(network, corner):
    net = at_corner(network, corner)
    zeta, f_n = damping_and_natural_frequency(network, corner)
    noise_gain = 1 + net.r_f / corner.r_mix + net.r_f / net.r_in
    return 2 * zeta * (corner.f_u / f_n) / noise_gain


# SIZING

def size_network(corners, r_f, r_in):
    """C_IN and C_F at tt that give the ss_hot bandwidth and the worst peaking targets."""
    def error(log_caps):
        network = Network(r_f=r_f, r_in=r_in, c_in=math.exp(log_caps[0]), c_f=math.exp(log_caps[1]))
        bandwidth, _ = figures(network, corners["ss_hot"])
        peaking = max(figures(network, corner)[1] for corner in corners.values())
        return [math.log(bandwidth / TARGET_BW_SS_HOT), peaking - TARGET_PEAKING]

    # start from zeta 0.8 and f_n 20 MHz at tt
    omega_n = 2 * math.pi * 20e6
    c_x = (1 / r_in + 1 / r_f + 1 / corners["tt"].r_mix) / (2 * 0.8 * omega_n)
    c_f = 1 / (omega_n**2 * r_in * c_x * r_f)
    log_caps, _, status, message = optimize.fsolve(
        error, [math.log(c_x - C_SWITCH), math.log(c_f)], full_output=True)
    if status != 1:
        raise RuntimeError(f"sizing did not converge: {message}")
    return Network(r_f=r_f, r_in=r_in, c_in=math.exp(log_caps[0]), c_f=math.exp(log_caps[1]))


def mim_capacitance(side):
    return MIM_AREA * (side + MIM_DW) ** 2


def mim_array(capacitance):
    """Equal square units no larger than MIM_SIDE_MAX, in half-micron steps: (count, side)."""
    count = math.ceil(capacitance / mim_capacitance(MIM_SIDE_MAX))
    side = math.sqrt(capacitance / count / MIM_AREA) - MIM_DW
    return count, round(side * 2) / 2


def resistor_length(resistance):
    return round((resistance - RES_ENDS) / RES_PER_UM, 2)


def drawn(network):
    """The network as drawn, with its MIM units and resistor lengths."""
    count_f, side_f = mim_array(network.c_f)
    count_in, side_in = mim_array((network.c_in - C_GROUND) / 2)
    side_ground = round((math.sqrt(C_GROUND / MIM_AREA) - MIM_DW) * 10) / 10
    built = Network(r_f=network.r_f, r_in=network.r_in,
                    c_in=2 * count_in * mim_capacitance(side_in) + mim_capacitance(side_ground),
                    c_f=count_f * mim_capacitance(side_f))
    layout = {
        "R_F": f"res_high_po w {RES_WIDTH} l {resistor_length(network.r_f)}",
        "R_IN": f"res_high_po w {RES_WIDTH} l {resistor_length(network.r_in)}",
        "C_F": f"cap_mim_m3_1 {count_f} x {side_f} um square",
        "C_IN across X_P and X_N": f"cap_mim_m3_1 {count_in} x {side_in} um square",
        "C_IN from each X to VSS": f"cap_mim_m3_1 {side_ground} um square",
    }
    return built, layout


# INPUT IMPEDANCE

def input_impedance_network(frequency, network, corner):
    """V(X) over the current into X with no source on X, from the nodal solution."""
    return solve_half_circuit(frequency, network, corner, 0.0)[:, 0]


def input_impedance_formula(frequency, network, corner):
    """Equation (9) of the reference article with the OTA's A(s)."""
    net = at_corner(network, corner)
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    gain = open_loop_gain(s, corner)
    c_in = net.c_in + C_SWITCH
    numerator = s * gain * net.c_f * net.r_in + 1
    denominator = s**2 * net.r_in * c_in * net.r_f * net.c_f + s * (net.r_in + net.r_f) * net.c_f + 1
    return net.r_f / gain * numerator / denominator


def plot_input_impedance(network, corners, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.logspace(4, 9, 300)
    figure, axis = plt.subplots(figsize=(6.0, 3.6), dpi=90)
    for (name, corner), colour in zip(corners.items(), ("black", "tab:blue", "tab:red")):
        axis.loglog(frequency, np.abs(input_impedance_network(frequency, network, corner)),
                    color=colour, label=f"network with A(s), {name}")
        axis.loglog(frequency, np.abs(input_impedance_formula(frequency, network, corner)),
                    color=colour, linestyle="--", label=f"equation (9), {name}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|Z_in| (ohm)")
    axis.set_title("Rauch TIA input impedance, one side", fontsize=10)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, loc="lower center")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# COMMAND LINE

def per_corner(text, scale):
    values = {}
    for item in text.split(","):
        name, _, value = item.partition("=")
        if name not in CORNERS or not value:
            raise argparse.ArgumentTypeError(f"expected CORNER=VALUE with CORNER one of {', '.join(CORNERS)}: {item}")
        values[name] = float(value) * scale
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m quetia.rauch")
    parser.add_argument("--rmix", type=lambda text: per_corner(text, 1.0), default={},
                        help="R_MIX per side in ohm, as tt=450,ss_hot=450,ff_cold=450")
    parser.add_argument("--giq", type=lambda text: per_corner(text, 1e-3), default={},
                        help="I-to-Q conductance in mS, as tt=1.0,ss_hot=1.0,ff_cold=1.0")
    parser.add_argument("--r-in", type=float, default=R_IN, help="R_IN at tt in ohm")
    parser.add_argument("--plot", default="doc/tia_input_impedance.png")
    args = parser.parse_args(argv)

    corners = {name: replace(corner, r_mix=args.rmix.get(name, corner.r_mix), g_iq=args.giq.get(name, corner.g_iq))
               for name, corner in CORNERS.items()}
    placeholders = [name for name in corners if name not in args.rmix or name not in args.giq]
    if placeholders:
        print(f"note: R_MIX and g_iq at {', '.join(placeholders)} are placeholders (450 ohm, 1.0 mS)"
              " until mixer_rmix measures them")

    sized, layout = drawn(size_network(corners, R_F, args.r_in))
    print(f"targets: bandwidth {TARGET_BW_SS_HOT / 1e6:.1f} MHz at ss_hot, peaking {TARGET_PEAKING:.1f} dB"
          " at the worst corner")
    for part, text in layout.items():
        print(f"  {part:24s} {text}")
    print()
    print("corner   R_MIX  g_iq  R_F    R_IN   C_IN   C_F    zeta  f_n    f_3dB(6)  bw     peaking  f_u   LG_flat")
    print("         ohm    mS    ohm    ohm    pF     pF           MHz    MHz       MHz    dB       MHz")
    for name, corner in corners.items():
        net = at_corner(sized, corner)
        zeta, f_n = damping_and_natural_frequency(sized, corner)
        bandwidth, peaking = figures(sized, corner)
        print(f"{name:8s} {corner.r_mix:5.0f}  {corner.g_iq * 1e3:4.2f}  {net.r_f:5.0f}  {net.r_in:5.0f}"
              f"  {(net.c_in + C_SWITCH) * 1e12:5.2f}  {net.c_f * 1e12:5.3f}  {zeta:4.2f}  {f_n / 1e6:5.2f}"
              f"  {ideal_bandwidth(zeta, f_n) / 1e6:7.2f}   {bandwidth / 1e6:5.2f}  {peaking:5.2f}"
              f"    {corner.f_u / 1e6:4.0f}  {flat_loop_gain(sized, corner):5.2f}")
    print()
    print("C_IN is per side of the half circuit, with the 1 pF on X. f_3dB(6) is equation (6) alone;")
    print("bw and peaking are the worse sideband with the mixer's I-to-Q term and the OTA's A(s).")
    print()
    print("R_MIX sensitivity, bw MHz / peaking dB:")
    for name, corner in corners.items():
        cells = []
        for r_mix in (400.0, 450.0, 500.0):
            bandwidth, peaking = figures(sized, replace(corner, r_mix=r_mix))
            cells.append(f"{r_mix:.0f} ohm {bandwidth / 1e6:5.2f} / {peaking:4.2f}")
        print(f"  {name:8s} " + "   ".join(cells))

    plot_input_impedance(sized, corners, args.plot)
    print(f"wrote {args.plot}")


if __name__ == "__main__":
    main()
