import argparse
import math
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy import optimize

from quetia import rawfile

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/quetia.toml"
CROSSED = "crossed/quetia_crossed.toml"


class InputError(RuntimeError):
    pass


# CORNERS
# The five corners of the specification, then the crossings of process, supply, temperature and
# passives in CROSSED. R_MIX follows the transistors and R and C follow the passives, so the
# network is sized over all fifteen.
LOCKED = ("tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold")
CROSSINGS = ("sf_cold", "sf_hot", "fs_cold", "fs_hot", "ff_hot_low_supply", "ss_cold_high_supply",
             "ss_passives_low_cold", "ss_passives_low_hot", "ff_passives_high_cold", "ff_passives_high_hot")

# PASSIVES
# One res_high_po strip of w 2.85 um at l 4 and 12 um (ohm) and one 20 um cap_mim_m3_1 square (fF),
# from the operating-point resistance and the 1 MHz AC current of single devices under each
# corner's header from signoff sim. Resistance is linear in length at every corner, so a strip's
# value between those lengths is interpolated. Each strip carries its own heads.
PASSIVES = {
    "tt": (598.83, 1510.0, 812.04),
    "ss_cold": (661.96, 1665.9, 913.99),
    "ss_hot": (696.00, 1764.0, 913.99),
    "ff_hot": (528.85, 1334.6, 715.92),
    "ff_cold": (503.16, 1260.6, 715.92),
    "sf_cold": (585.03, 1470.3, 812.04),
    "sf_hot": (615.05, 1556.8, 812.04),
    "fs_cold": (585.03, 1470.3, 812.04),
    "fs_hot": (615.05, 1556.8, 812.04),
    "ff_hot_low_supply": (528.85, 1334.6, 715.92),
    "ss_cold_high_supply": (661.96, 1665.9, 913.99),
    "ss_passives_low_cold": (499.33, 1250.9, 715.92),
    "ss_passives_low_hot": (524.82, 1324.4, 715.92),
    "ff_passives_high_cold": (667.04, 1678.7, 913.99),
    "ff_passives_high_hot": (701.35, 1777.7, 913.99),
}


def strip_resistance(corner, length):
    short, long, _ = PASSIVES[corner]
    return short + (long - short) * (length - 4.0) / 8.0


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
# R_IN and R_F are drawn from one unit strip, so their ratio holds at every corner. Two strips of
# 4.01 um give R_F 1.2 kohm, and one gives R_IN 600 ohm, whose noise the amplifier input sees.
# C_SWITCH is the mixer's switch and wire capacitance on each X node, as the TIA benches load it.
STRIP_WIDTH = 2.85  # um
STRIP_LENGTH = 4.01  # um
R_F_STRIPS = 2
R_IN_STRIPS = 1
R_STRIP = strip_resistance("tt", STRIP_LENGTH)
R_F = R_F_STRIPS * R_STRIP
C_SWITCH = 1.0e-12
C_GROUND = 1.0e-12  # largest grounded part of C_IN on each side, for the common mode

# relative to tt, for the strip above
RES_CAP = {name: (strip_resistance(name, STRIP_LENGTH) / R_STRIP, PASSIVES[name][2] / PASSIVES["tt"][2])
           for name in PASSIVES}

# Both keep a margin on 8.8 MHz and 0.8 dB for the rounding of MIM units and for model error.
TARGET_BANDWIDTH = 9.0e6
TARGET_PEAKING = 0.7

# KIT DEVICES AT TT
MIM_AREA = 2.0e-15  # F/um2
MIM_DW = 0.15  # um added to each side
MIM_SIDE_MAX = 30.0  # um, largest unit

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


def input_array(capacitance):
    """C_IN per side as units across X_P and X_N plus one unit from each X to VSS: (across, side).

    One unit size serves both parts, so the grounded part is one unit, no larger than C_GROUND.
    Seen from one side, each unit across counts twice for the differential signal.
    """
    across = math.ceil((capacitance / C_GROUND - 1) / 2)
    unit = capacitance / (2 * across + 1)
    side = math.sqrt(unit / MIM_AREA) - MIM_DW
    return across, round(side * 10) / 10


def mim_area(count, side):
    return count * (side + MIM_DW) ** 2


def drawn(network):
    """The network as drawn, with its MIM units and resistor strips."""
    count_f, side_f = mim_array(network.c_f)
    across, side_in = input_array(network.c_in)
    built = Network(r_f=network.r_f, r_in=network.r_in,
                    c_in=(2 * across + 1) * mim_capacitance(side_in),
                    c_f=count_f * mim_capacitance(side_f))
    area = 2 * mim_area(count_f, side_f) + mim_area(across + 2, side_in)
    strip = f"res_high_po w {STRIP_WIDTH} l {STRIP_LENGTH}"
    layout = {
        "R_F": f"{round(network.r_f / R_STRIP)} x {strip} in series",
        "R_IN": f"{round(network.r_in / R_STRIP)} x {strip} in series",
        "C_F": f"cap_mim_m3_1 {count_f} x {side_f} um square",
        "C_IN across X_P and X_N": f"cap_mim_m3_1 {across} x {side_in} um square",
        "C_IN from each X to VSS": f"cap_mim_m3_1 1 x {side_in} um square",
        "MIM area, one TIA": f"{area:.0f} um2",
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


def corner_curves(draw, frequency, corners, network_curve, formula_curve, formula_name):
    """The network with A(s), solid, and its formula, dashed, one colour a corner."""
    colours = ("black", "tab:purple", "tab:blue", "tab:orange", "tab:red")
    for (name, corner), colour in zip(corners.items(), colours):
        draw(frequency, network_curve(corner), color=colour, label=f"network with A(s), {name}")
        draw(frequency, formula_curve(corner), color=colour, linestyle="--", label=f"{formula_name}, {name}")


def plot_input_impedance(network, corners, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.logspace(4, 9, 300)
    figure, axis = plt.subplots(figsize=(6.0, 4.0), dpi=100)
    corner_curves(
        axis.loglog, frequency, corners,
        lambda corner: np.abs(input_impedance_network(frequency, network, corner)),
        lambda corner: np.abs(input_impedance_formula(frequency, network, corner)),
        "equation (9)",
    )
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


# TRANSFER

def transimpedance_formula(frequency, network, corner):
    """The second-order response with R_MIX at X and an ideal amplifier, OUT over the current into X."""
    net = at_corner(network, corner)
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    c_in = net.c_in + C_SWITCH
    damping = s * net.c_f * (net.r_f + net.r_in + net.r_f * net.r_in / corner.r_mix)
    return -net.r_f / (1 + damping + s**2 * net.r_in * c_in * net.r_f * net.c_f)


def measured_transfer(path):
    """Frequency and differential transimpedance of tia_ac's Q-leading run, 1 A into the pair."""
    try:
        plot = rawfile.read_plot(path, "ac")
    except rawfile.RawFileError as error:
        raise InputError(str(error)) from None
    if plot.variables[0] != "frequency" or "v(outi_p)" not in plot or "v(outi_n)" not in plot:
        raise InputError(f"{path}: no frequency, v(outi_p) and v(outi_n)")
    return np.abs(plot.scale), plot["v(outi_p)"] - plot["v(outi_n)"]


def plot_transfer(network, corners, path, measured):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.logspace(4, 9, 300)
    figure, axis = plt.subplots(figsize=(6.0, 4.0), dpi=100)
    # the half circuit carries 1 A into X_P and out of X_N, so the differential output is twice OUT
    corner_curves(
        axis.semilogx, frequency, corners,
        lambda corner: 20 * np.log10(2 * np.abs(transimpedance(frequency, network, corner, +1))),
        lambda corner: 20 * np.log10(2 * np.abs(transimpedance_formula(frequency, network, corner))),
        "second-order formula",
    )
    measured_frequency, response = measured
    shown = slice(None, None, 10)
    axis.semilogx(measured_frequency[shown], 20 * np.log10(np.abs(response[shown])), linestyle="none",
                  marker="o", markersize=2.5, color="black", label="tia_ac, extracted TIA, tt")
    axis.set_xlim(1e5, 3e8)
    axis.set_ylim(35, 72)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|v(OUT_P) - v(OUT_N)| / i(X) (dB ohm)")
    axis.set_title("Rauch TIA transimpedance, Q leading, mixer source in place", fontsize=10)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=6, ncol=2, loc="lower left")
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


def config_for(corner):
    return CONFIG if corner in LOCKED else CROSSED


def run_bench(bench, corner):
    command = ["signoff", "sim", config_for(corner), bench, "--corner", corner,
               "--out", f"build/sizing/{bench}_{corner}"]
    try:
        completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise InputError(f"{' '.join(command)}: {error}") from None
    if completed.returncode != 0:
        raise InputError(f"{' '.join(command)} exited with {completed.returncode}\n"
                         f"{completed.stdout}{completed.stderr}")
    return parse_summary(completed.stdout, bench, corner)


def bench_figures(run, bench, corner, names, log):
    values = require(run(bench, corner), names, bench, corner)
    read = ", ".join(f"{name} {value:g}" for name, value in zip(names, values))
    log.append(f"  signoff sim {config_for(corner)} {bench} --corner {corner}: {read}")
    return values


def measured_corner(name, rmix, giq, run):
    """One corner from mixer_rmix and ota_open there, with --rmix and --giq in place of the former."""
    log = []
    if name in rmix and name in giq:
        r_mix, g_iq_ms = rmix[name], giq[name]
    else:
        r_mix, g_iq_ms = bench_figures(run, "mixer_rmix", name, ("r_mix_ohm", "g_iq_ms"), log)
    if name in rmix or name in giq:
        r_mix, g_iq_ms = rmix.get(name, r_mix), giq.get(name, g_iq_ms)
        log.append(f"  command line at {name}: r_mix_ohm {r_mix:g}, g_iq_ms {g_iq_ms:g}")
    a0, f_gbw, f_p2, f_u, c_input = bench_figures(
        run, "ota_open", name, ("a0", "f_gbw_mhz", "f_p2_mhz", "f_u_mhz", "c_input_ff"), log)
    res, cap = RES_CAP[name]
    corner = Corner(res=res, cap=cap, r_mix=r_mix, g_iq=-g_iq_ms * 1e-3, a0=a0, f_gbw=f_gbw * 1e6,
                    f_p2=f_p2 * 1e6, f_u=f_u * 1e6, c_gate=c_input * 1e-15)
    return corner, log


def measured_corners(names, rmix, giq, run=None, jobs=1):
    """Each corner from its own benches, jobs corners at a time, printed in the order of names."""
    run = run or run_bench
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda name: measured_corner(name, rmix, giq, run), names))
    corners = {}
    for name, (corner, log) in zip(names, results):
        print("\n".join(log))
        corners[name] = corner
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
    parser.add_argument("--r-in-strips", type=int, default=R_IN_STRIPS, choices=range(1, 5),
                        help="R_IN as this many unit strips in series")
    parser.add_argument("--jobs", type=int, default=2, choices=range(1, 5), help="corners simulated at a time")
    parser.add_argument("--plot", metavar="PATH", help="write the input impedance plot as PNG")
    parser.add_argument("--transfer-plot", metavar="PATH",
                        help="write the transimpedance plot as PNG, with tia_ac's extracted TIA at tt")
    args = parser.parse_args(argv)

    print("inputs:")
    try:
        corners = measured_corners(LOCKED + CROSSINGS, args.rmix, args.giq, jobs=args.jobs)
    except InputError as error:
        raise SystemExit(f"python -m quetia.rauch: {error}") from None
    print()

    sized, layout = drawn(size_network(corners, R_F, args.r_in_strips * R_STRIP))
    print(f"targets: bandwidth {TARGET_BANDWIDTH / 1e6:.1f} MHz and peaking {TARGET_PEAKING:.1f} dB"
          " at the worst corner")
    for part, text in layout.items():
        print(f"  {part:24s} {text}")
    print()
    print(f"{'corner':22s} R_MIX  g_iq   R_F    R_IN   C_IN   C_F    zeta  f_n    f_3dB(6)  bw     peaking  f_u   LG_flat")
    print(f"{'':22s} ohm    mS     ohm    ohm    pF     pF           MHz    MHz       MHz    dB       MHz")
    for name, corner in corners.items():
        net = at_corner(sized, corner)
        zeta, f_n = damping_and_natural_frequency(sized, corner)
        bandwidth, peaking = figures(sized, corner)
        print(f"{name:22s} {corner.r_mix:5.0f}  {corner.g_iq * 1e3:5.2f}  {net.r_f:5.0f}  {net.r_in:5.0f}"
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
        print(f"  {name:22s} " + "   ".join(cells))

    if args.plot:
        plot_input_impedance(sized, {name: corners[name] for name in LOCKED}, args.plot)
        print(f"wrote {args.plot}")
    if args.transfer_plot:
        try:
            run_bench("tia_ac", "tt")
            measured = measured_transfer(ROOT / "build/sizing/tia_ac_tt/spec/tia_ac/tt/tia_ac_lead.raw")
        except InputError as error:
            raise SystemExit(f"python -m quetia.rauch: {error}") from None
        plot_transfer(sized, {name: corners[name] for name in LOCKED}, args.transfer_plot, measured)
        print(f"wrote {args.transfer_plot}")


if __name__ == "__main__":
    main()
