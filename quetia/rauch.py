import argparse
import math
import subprocess
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy import optimize

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/quetia.toml"


class InputError(RuntimeError):
    pass


# CORNERS
# res_high_po (w 2.85 um, as R_F and R_IN are drawn) and cap_mim_m3_1 (24 and 29.5 um squares)
# relative to tt, read from the operating-point resistance and the 1 MHz AC current of single
# devices under each corner's header from signoff sim. The two resistor lengths and the two
# capacitor sizes agreed within 0.2%. At ss_hot res_high_po rises 12.5% by process and the rest by
# its temperature coefficient.
RES_CAP = {
    "tt": (1.000, 1.000),
    "ss_cold": (1.104, 1.123),
    "ss_hot": (1.167, 1.123),
    "ff_hot": (0.884, 0.884),
    "ff_cold": (0.836, 0.884),
}


@dataclass(frozen=True)
class Corner:
    res: float
    cap: float
    r_mix: float  # self resistance of the mixer source, per side
    g_iq: float  # I-to-Q conductance as the TIA benches set it, minus mixer_rmix's g_iq_ms
    a0: float
    f_gbw: float  # gain-bandwidth product, from the gain at 10 MHz
    f_p2: float  # second pole that gives the phase at unity gain
    f_u: float  # unity-gain frequency, which sets LG_flat
    c_gate: float  # input capacitance of the amplifier with its Miller part, per side


# FIXED PARTS
# C_SWITCH is the mixer's switch and wire capacitance on each X node, as the TIA benches load it.
R_F = 1200.0
R_IN = 1000.0
C_SWITCH = 1.0e-12
C_GROUND = 1.0e-12  # grounded part of C_IN on each side, for the common mode

# Both keep a margin on 8.8 MHz and 0.8 dB for the rounding of MIM units and for model error.
TARGET_BANDWIDTH = 9.0e6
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
    """Voltages of X, the amplifier input and OUT for 1 A into X, by nodal analysis."""
    net = at_corner(network, corner)
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    g_in = 1 / net.r_in
    g_f = 1 / net.r_f
    matrix = np.zeros((len(s), 3, 3), dtype=complex)
    matrix[:, 0, 0] = source_admittance + s * (net.c_in + C_SWITCH) + g_in + g_f
    matrix[:, 0, 1] = -g_in
    matrix[:, 0, 2] = -g_f
    matrix[:, 1, 0] = -g_in
    matrix[:, 1, 1] = g_in + s * (corner.c_gate + net.c_f)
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


def bandwidth_and_peaking(frequency, response, drop=3.0):
    """First frequency where the response falls drop dB below its first point, and its rise above it.

    The TIA benches take the bandwidth at exactly 3 dB down; the half-power point is 3.01 dB.
    """
    relative = 20 * np.log10(np.abs(response) / np.abs(response[0]))
    below = np.nonzero(relative < -drop)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError(f"the response does not fall by {drop} dB within the sweep")
    k = below[0]
    bandwidth = np.interp(-drop, [relative[k], relative[k - 1]], [frequency[k], frequency[k - 1]])
    return float(bandwidth), max(0.0, float(relative.max()))


def worst_case(results):
    """Lowest bandwidth and highest peaking of (bandwidth, peaking) pairs, each taken on its own."""
    return min(r[0] for r in results), max(r[1] for r in results)


def figures(network, corner):
    """Worse bandwidth and worse peaking of the two sidebands."""
    return worst_case([bandwidth_and_peaking(FREQUENCY, transimpedance(FREQUENCY, network, corner, sideband))
                       for sideband in (+1, -1)])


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
    """C_IN and C_F at tt that give the bandwidth and peaking targets at the worst corners."""
    def error(log_caps):
        network = Network(r_f=r_f, r_in=r_in, c_in=math.exp(log_caps[0]), c_f=math.exp(log_caps[1]))
        bandwidth, peaking = worst_case([figures(network, corner) for corner in corners.values()])
        return [math.log(bandwidth / TARGET_BANDWIDTH), peaking - TARGET_PEAKING]

    # start from zeta 0.8 and f_n 15 MHz at tt
    omega_n = 2 * math.pi * 15e6
    r_mix = min(corner.r_mix for corner in corners.values())
    c_x = (1 / r_in + 1 / r_f + 1 / r_mix) / (2 * 0.8 * omega_n)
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
    """Equation (9) of the reference article with the amplifier's A(s)."""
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
    colours = ("black", "tab:purple", "tab:blue", "tab:orange", "tab:red")
    for (name, corner), colour in zip(corners.items(), colours):
        axis.loglog(frequency, np.abs(input_impedance_network(frequency, network, corner)),
                    color=colour, label=f"network with A(s), {name}")
        axis.loglog(frequency, np.abs(input_impedance_formula(frequency, network, corner)),
                    color=colour, linestyle="--", label=f"equation (9), {name}")
    bottom, top = axis.get_ylim()
    axis.set_ylim(bottom, top * 8)  # room for the legend above the curves
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|Z_in| (ohm)")
    axis.set_title("Rauch TIA input impedance, one side", fontsize=10)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=6, ncol=2, loc="upper left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# INPUTS FROM THE BENCHES

def parse_summary(text, bench, corner):
    """Figures from the line 'BENCH CORNER: name=value, ...' that signoff sim prints."""
    prefix = f"{bench} {corner}:"
    lines = [line for line in text.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise InputError(f"{bench} at {corner}: expected one line starting '{prefix}', found {len(lines)}")
    values = {}
    for item in lines[0][len(prefix):].split(","):
        name, equals, value = item.strip().partition("=")
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not equals or not name.isidentifier() or name in values or not math.isfinite(number):
            raise InputError(f"{bench} at {corner}: cannot read '{item.strip()}'")
        values[name] = number
    return values


def require(values, names, bench, corner):
    missing = [name for name in names if name not in values]
    if missing:
        raise InputError(f"{bench} at {corner} printed no {', '.join(missing)}")
    return [values[name] for name in names]


def run_bench(bench, corner):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    try:
        completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise InputError(f"{' '.join(command)}: {error}") from None
    if completed.returncode != 0:
        raise InputError(f"{' '.join(command)} exited with {completed.returncode}\n"
                         f"{completed.stdout}{completed.stderr}")
    return parse_summary(completed.stdout, bench, corner)


def bench_figures(run, bench, corner, names):
    values = require(run(bench, corner), names, bench, corner)
    read = ", ".join(f"{name} {value:g}" for name, value in zip(names, values))
    print(f"  signoff sim {CONFIG} {bench} --corner {corner}: {read}")
    return values


def measured_corners(names, rmix, giq, run=None):
    """Each corner from mixer_rmix and ota_open at that corner, with --rmix and --giq in place of the former."""
    run = run or run_bench
    corners = {}
    for name in names:
        if name in rmix and name in giq:
            r_mix, g_iq_ms = rmix[name], giq[name]
        else:
            r_mix, g_iq_ms = bench_figures(run, "mixer_rmix", name, ("r_mix_ohm", "g_iq_ms"))
        if name in rmix or name in giq:
            r_mix, g_iq_ms = rmix.get(name, r_mix), giq.get(name, g_iq_ms)
            print(f"  command line at {name}: r_mix_ohm {r_mix:g}, g_iq_ms {g_iq_ms:g}")
        a0, f_gbw, f_p2, f_u, c_input = bench_figures(
            run, "ota_open", name, ("a0", "f_gbw_mhz", "f_p2_mhz", "f_u_mhz", "c_input_ff"))
        res, cap = RES_CAP[name]
        corners[name] = Corner(res=res, cap=cap, r_mix=r_mix, g_iq=-g_iq_ms * 1e-3, a0=a0, f_gbw=f_gbw * 1e6,
                               f_p2=f_p2 * 1e6, f_u=f_u * 1e6, c_gate=c_input * 1e-15)
    return corners


# COMMAND LINE

def per_corner(text, low, high):
    values = {}
    for item in text.split(","):
        name, equals, value = item.strip().partition("=")
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if name not in RES_CAP or not equals or name in values or not low <= number <= high:
            raise argparse.ArgumentTypeError(
                f"expected CORNER=VALUE with CORNER one of {', '.join(RES_CAP)} and VALUE from {low:g} to {high:g},"
                f" each corner once: {item}")
        values[name] = number
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m quetia.rauch")
    parser.add_argument("--rmix", type=lambda text: per_corner(text, 10.0, 1e5), default={},
                        help="R_MIX per side in ohm in place of mixer_rmix's, as tt=532,ss_hot=722")
    parser.add_argument("--giq", type=lambda text: per_corner(text, -100.0, 100.0), default={},
                        help="g_iq_ms in mS with mixer_rmix's sign in place of its own, as tt=-0.50")
    parser.add_argument("--r-in", type=float, default=R_IN, help="R_IN at tt in ohm")
    parser.add_argument("--plot", metavar="PATH", help="write the input impedance plot as PNG")
    args = parser.parse_args(argv)

    print("inputs:")
    try:
        corners = measured_corners(RES_CAP, args.rmix, args.giq)
    except InputError as error:
        raise SystemExit(f"python -m quetia.rauch: {error}") from None
    print()

    sized, layout = drawn(size_network(corners, R_F, args.r_in))
    print(f"targets: bandwidth {TARGET_BANDWIDTH / 1e6:.1f} MHz and peaking {TARGET_PEAKING:.1f} dB"
          " at the worst corner")
    for part, text in layout.items():
        print(f"  {part:24s} {text}")
    print()
    print("corner   R_MIX  g_iq   R_F    R_IN   C_IN   C_F    zeta  f_n    f_3dB(6)  bw     peaking  f_u   LG_flat")
    print("         ohm    mS     ohm    ohm    pF     pF           MHz    MHz       MHz    dB       MHz")
    for name, corner in corners.items():
        net = at_corner(sized, corner)
        zeta, f_n = damping_and_natural_frequency(sized, corner)
        bandwidth, peaking = figures(sized, corner)
        print(f"{name:8s} {corner.r_mix:5.0f}  {corner.g_iq * 1e3:5.2f}  {net.r_f:5.0f}  {net.r_in:5.0f}"
              f"  {(net.c_in + C_SWITCH) * 1e12:5.2f}  {net.c_f * 1e12:5.3f}  {zeta:4.2f}  {f_n / 1e6:5.2f}"
              f"  {ideal_bandwidth(zeta, f_n) / 1e6:7.2f}   {bandwidth / 1e6:5.2f}  {peaking:5.2f}"
              f"    {corner.f_u / 1e6:4.0f}  {flat_loop_gain(sized, corner):5.2f}")
    print()
    print("C_IN is per side of the half circuit, with the 1 pF on X. f_3dB(6) is equation (6) alone;")
    print("bw and peaking are the worse sideband with the mixer's I-to-Q term and the amplifier's A(s).")
    print()
    print("R_MIX sensitivity, bw MHz / peaking dB:")
    for name, corner in corners.items():
        cells = []
        for scale in (0.85, 1.0, 1.15):
            bandwidth, peaking = figures(sized, replace(corner, r_mix=scale * corner.r_mix))
            cells.append(f"{scale * corner.r_mix:4.0f} ohm {bandwidth / 1e6:5.2f} / {peaking:4.2f}")
        print(f"  {name:8s} " + "   ".join(cells))

    if args.plot:
        plot_input_impedance(sized, corners, args.plot)
        print(f"wrote {args.plot}")


if __name__ == "__main__":
    main()
