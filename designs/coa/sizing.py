"""Size the COA on SKY130 from its budgets and gm/ID tables, and write designs/coa/sky130.toml."""

import argparse
import cmath
import math
import os
import re
import subprocess
import sys
import tomllib

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path[:0] = [HERE, ROOT]

import schematic  # noqa: E402
import topology  # noqa: E402

from finmatch import spice  # noqa: E402
from finmatch.kit import get_kit  # noqa: E402

KIT = "sky130"
LIMITS = os.path.join(ROOT, "signoff", "coa_sky130.limits.toml")
SIZES = os.path.join(HERE, "sky130.toml")
REPORT = os.path.join(ROOT, "doc", "coa_sizing_sky130.md")
BENCHES = os.path.join(ROOT, "benches", "coa")

# BUDGETS, amperes
REFERENCE = 10e-6
IB1 = 25e-6
COPY_RATIO = 0.5                 # k, copy current over IB1
GAIN_CURRENT = 5e-6              # each of M15 and M16
FOLD_CURRENT = 5e-6
OUTPUT_RATIO = 1                 # lambda3 and lambda4
CM_CURRENT = 2.5e-6              # each fixed source and each controlled sink at A and B
AMPLIFIER_CURRENT = 2.5e-6       # tail of the auxiliary and of the common-mode amplifier
BIAS_CURRENT = 5e-6              # each bias branch

# BIAS LEVELS, volts
CASCODE_DROP = 0.25              # vdd to the source of every PMOS cascode
INPUT_LEVEL = 0.18               # V(inp), M2's drain and the NMOS cascodes' sources
TAIL_LEVEL = 0.26                # the gain pair's common source node
T1_LEVEL = TAIL_LEVEL / 2        # the regulated tail's lower node; the string halves TAIL_LEVEL

# TARGETS
PM_TARGET = 60.0                 # the estimate at every corner; the ac bench row is 55
# The block after RC extraction read up to 8.3 degrees under its schematic with
# 18 units a side, from the wiring capacitance of the fold and output mirror
# nodes (doc/coa_sky130.md), so the capacitor is sized to hold both.
EXTRACTION_LOSS = 8.3
FLOOR_LIMIT = 0.5                # |Aid| above the nulling zero, 2 lambda3 gm15 Rz
HEADROOM = 0.050                 # volts above each device's saturation voltage
HEADROOM_CORNERS = [
    {"name": "ss_cold", "process": "ss", "temp": -40, "vdd": 1.62},
    {"name": "ss_cold_res_high", "process": "ss", "temp": -40, "vdd": 1.62, "res": "high", "cap": "high"},
]
MIM_UNIT = 10000                 # nm, side of one square MiM unit
MIM_DENSITY = 2.0                # fF/um2
MAX_MIM_UNITS = 40
# Every resistor is the p+ poly body. The 2 kOhm/sq body's model turns its
# resistance negative once about 9 V per um of length stands across it, and a
# Newton step that lands there runs away or overflows the model's expression.
RESISTOR_KIND = "res_p"
RZ_KIND = RESISTOR_KIND
RZ_WIDTH = 2850                  # nm, the nulling resistor's body
RZ_SEGMENTS = 2                  # in series, so that both resistors form one ABBA string
TAIL_UNITS = 1                   # MiM units at the tail amplifier's output, vt2
FINGER_GRID = 10                 # nm

# FAMILIES
# Devices that mirror or track each other share a family: one kind, one
# length, one finger width and one current per finger. The finger width is
# chosen for the family's gm/ID at tt, and the tables are swept at the
# family's working Vds. The copies' PMOS mirror and the output mirrors are
# long and in strong inversion, because the product of their side-to-side
# mismatches sets the CMRR under mismatch. The output mirrors have 1.5 times
# the gate area that the first CMRR budget gave them, for about 1.8 dB more in
# the low tail of that product. Their poles fall to 19 to 30 MHz in the
# estimate, four or more times the crossover of the 32-unit compensation.
FAMILIES = {
    "nsource": ("nmos", 2000, 1.25e-6, 20, 0.20),
    "psource": ("pmos", 2000, 1.25e-6, 12, 0.30),
    "pcascode": ("pmos", 500, 1.25e-6, 16, 0.60),
    "ncommongate": ("nmos", 2000, 1.25e-6, 16, 0.40),
    "ncascode": ("nmos", 2000, 1.25e-6, 20, 0.60),
    "ninput": ("nmos", 1000, 1.25e-6, 21, 0.20),
    "pmirror": ("pmos", 2000, 1.25e-6, 15, 0.30),
    "ngain": ("nmos", 500, 1.25e-6, 21, 0.60),
    "ntail": ("nmos", 500, 2.5e-6, 19, 0.15),
    "nfold": ("nmos", 3660, 1.25e-6, 12, 0.60),
    "pout": ("pmos", 2440, 1.25e-6, 12, 0.60),
    "pamplifier": ("pmos", 1000, 0.15625e-6, 17, 0.60),
    "nload": ("nmos", 1000, 1.25e-6, 20, 0.60),
}


def currents():
    """Current of every size key, each derived from the budgets above."""
    copy = COPY_RATIO * IB1
    return {
        "m1": ("ncommongate", IB1), "m2": ("ninput", IB1),
        "ib1": ("psource", IB1), "ib1c": ("pcascode", IB1),
        "copy": ("ninput", copy), "copyc": ("ncascode", copy),
        "pmirror": ("pmirror", copy), "pmirrorc": ("pcascode", copy),
        "cmsource": ("psource", CM_CURRENT), "cmsourcec": ("pcascode", CM_CURRENT),
        "cmsink": ("nload", CM_CURRENT), "cmsinkc": ("ncascode", CM_CURRENT),
        "gain": ("ngain", GAIN_CURRENT),
        "foldsource": ("psource", GAIN_CURRENT + FOLD_CURRENT), "fold": ("pcascode", FOLD_CURRENT),
        "ndiode": ("nfold", FOLD_CURRENT), "outn": ("nfold", OUTPUT_RATIO * FOLD_CURRENT),
        "outp": ("pout", OUTPUT_RATIO * FOLD_CURRENT),
        "tail": ("nsource", 2 * GAIN_CURRENT), "tailc": ("ntail", 2 * GAIN_CURRENT),
        "auxin": ("pamplifier", AMPLIFIER_CURRENT / 2), "auxtail": ("psource", AMPLIFIER_CURRENT),
        "auxload": ("nload", AMPLIFIER_CURRENT / 2),
        "cmin": ("pamplifier", AMPLIFIER_CURRENT / 2), "cmtail": ("psource", AMPLIFIER_CURRENT),
        "cmload": ("nload", AMPLIFIER_CURRENT / 2),
        "biasn": ("nsource", BIAS_CURRENT), "biasp": ("psource", BIAS_CURRENT),
        "biaspc": ("pcascode", BIAS_CURRENT), "biascp": ("pcascode", BIAS_CURRENT),
        "biascg": ("ncommongate", BIAS_CURRENT),
    }


def branch_table():
    """Supply current by branch at nominal currents."""
    copy = COPY_RATIO * IB1
    return [
        ("input buffers, 2 x IB1", 2 * IB1),
        ("signal copies, 4 k IB1", 4 * copy),
        ("common-mode sources and amplifier", 2 * CM_CURRENT + AMPLIFIER_CURRENT),
        ("gain-stage sources (tail and folds)", 2 * (GAIN_CURRENT + FOLD_CURRENT)),
        ("tail's auxiliary amplifier", AMPLIFIER_CURRENT),
        ("output PMOS diodes and mirrors", 4 * OUTPUT_RATIO * FOLD_CURRENT),
        ("reference", REFERENCE),
        ("bias branches (PMOS reference, vcasp, vbcg, string)", 4 * BIAS_CURRENT),
    ]


# GM/ID TABLES

SWEEP_WIDTH = 4          # um


def run_ngspice(deck, folder, name):
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    # ngspice bounds its iterations by count and stops on too small a time step; no wall-clock limit is set
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0 or "Error" in result.stdout + result.stderr:
        raise RuntimeError(f"ngspice failed on {path}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return result.stdout


def sweep(kit, corner, kind, points, folder):
    """Sweep Vgs at a fixed Vds for each length and drain voltage, and write one CSV each."""
    model = kit.model(kind)
    sign = 1 if kind == "nmos" else -1
    lines, saves = [], []
    for index, (length, drain) in enumerate(points):
        lines.append(f"X{index} d{index} g 0 0 {model} w={SWEEP_WIDTH} l={length / 1000:g} nf=1")
        lines.append(f"VD{index} d{index} 0 {sign * drain}")
        device = f"@m.x{index}.m{model}"
        saves += [f"{device}[{p}]" for p in ("id", "gm", "gds", "gmbs", "vdsat", "cgg", "cgs")]
    deck = (f"gm/ID sweep {kind} {corner['name']}\n{spice.corner_header(kit, corner)}"
            + "\n".join(lines)
            + "\nVG g 0 0\n.control\nset num_threads=1\n"
            + f"save {' '.join(saves)}\ndc VG 0 {sign * 1.8} {sign * 0.005}\n"
            + f"wrdata {kind}.txt {' '.join(saves)}\n.endc\n.end\n")
    run_ngspice(deck, folder, f"sweep_{kind}")
    data = np.loadtxt(os.path.join(folder, f"{kind}.txt"))
    tables = {}
    for index, (length, drain) in enumerate(points):
        columns = data[:, [1 + 2 * (7 * index + k) for k in range(7)]]
        current, gm, gds, gmbs, vdsat, cgg, cgs = np.abs(columns.T)
        vgs = np.abs(data[:, 0])
        keep = current > 1e-12
        table = np.column_stack([vgs, current / SWEEP_WIDTH, gm / current, gds / current,
                                 gmbs / current, vdsat, cgg / SWEEP_WIDTH, cgs / SWEEP_WIDTH])[keep]
        np.savetxt(os.path.join(folder, f"{kind}_l{length}_vds{drain:g}.csv"), table, delimiter=",",
                   header="vgs,id_per_um,gm_id,gds_id,gmbs_id,vdsat,cgg_per_um,cgs_per_um", comments="")
        tables[(length, drain)] = table
    return tables


class Tables:
    """gm/ID tables at each corner, looked up by current density."""

    COLUMNS = {"vgs": 0, "gm_id": 2, "gds_id": 3, "gmbs_id": 4, "vdsat": 5, "cgg_per_um": 6, "cgs_per_um": 7}

    def __init__(self, kit, corners, out):
        self.data = {}
        points = {}
        for kind, length, _, _, drain in FAMILIES.values():
            points.setdefault(kind, set()).add((length, drain))
        for corner in corners:
            folder = os.path.join(out, "gmid", KIT, corner["name"])
            for kind, values in points.items():
                for (length, drain), table in sweep(kit, corner, kind, sorted(values), folder).items():
                    self.data[(corner["name"], kind, length, drain)] = table

    def at(self, corner, family, density, what):
        kind, length, _, _, drain = FAMILIES[family]
        table = self.data[(corner, kind, length, drain)]
        order = np.argsort(table[:, 1])
        log_density = np.log(table[order, 1])
        if not log_density[0] <= math.log(density) <= log_density[-1]:
            raise ValueError(f"{density:.3g} A/um lies outside the {family} table at {corner}")
        return float(np.interp(math.log(density), log_density, table[order, self.COLUMNS[what]]))

    def density_for(self, corner, family, gm_id):
        """Greatest current density at which gm/ID still reaches the target."""
        kind, length, _, _, drain = FAMILIES[family]
        table = self.data[(corner, kind, length, drain)]
        reached = table[table[:, 2] >= gm_id]
        if not len(reached):
            raise ValueError(f"{family} ({kind}, l = {length} nm) never reaches gm/ID {gm_id} at {corner}")
        return float(reached[:, 1].max())


# SIZES

def finger_widths(tables):
    widths = {}
    for family, (_, _, finger_current, gm_id, _) in FAMILIES.items():
        density = tables.density_for("tt", family, gm_id)
        width = finger_current / density * 1e3
        widths[family] = int(round(width / FINGER_GRID)) * FINGER_GRID
    return widths


def resistor_length(kit, resistance, width, out, kind="res"):
    """Length of a poly resistor of the given resistance at tt, from two lengths of the model."""
    model = kit.passive(kind, width)
    probes = (5000, 20000)
    deck = ["resistor length", spice.header(kit, "tt", 27, 1.8)]
    for index, length in enumerate(probes):
        deck.append(f"V{index} a{index} 0 0.1\nX{index} a{index} 0 0 {model} l={length / 1000:g}")
    deck.append(".control\nset num_threads=1\nop\n"
                + "\n".join(f'echo "R{index} = $&i(v{index})"' for index in range(len(probes)))
                + "\n.endc\n.end\n")
    output = run_ngspice("\n".join(deck), os.path.join(out, "gmid", KIT), "resistor")
    values = [0.1 / -float(re.search(rf"^R{index} = (\S+)", output, re.M).group(1))
              for index in range(len(probes))]
    slope = (values[1] - values[0]) / (probes[1] - probes[0])
    length = probes[0] + (resistance - values[0]) / slope
    return int(round(length / FINGER_GRID)) * FINGER_GRID


def resistor_figures(kit, width, length, corner, out, kind="res"):
    """Resistance and parasitic capacitance of one poly resistor at a corner, as the kit's model simulates it."""
    model = kit.passive(kind, width)
    deck = (f"resistor at {corner['name']}\n{spice.corner_header(kit, corner)}"
            f"VR a 0 0.1\nXR a 0 0 {model} l={length / 1000:g}\n"
            f"VC b 0 0 ac 1\nXC b b 0 {model} l={length / 1000:g}\n"
            ".control\nset num_threads=1\nop\n"
            'let resistance = 0.1 / -i(vr)\necho "resistance = $&resistance"\n'
            "ac lin 1 1meg 1meg\n"
            'let capacitance = -imag(i(vc)) / (2 * pi * 1e6)\necho "capacitance = $&capacitance"\n'
            ".endc\n.end\n")
    folder = os.path.join(out, "gmid", KIT, corner["name"])
    found = spice.figures(run_ngspice(deck, folder, f"{kind}_{width}_{length}"), ("resistance", "capacitance"))
    return found["resistance"], found["capacitance"]


def floor_corner(corners):
    """ff_cold with the high resistor corner: gm15 at its highest and the resistor at its largest."""
    cold = next(corner for corner in corners if corner["name"] == "ff_cold")
    return dict(cold, name="ff_cold_res_high", res="high")


def floor_gain(gm15):
    """|Aid| per ohm of nulling resistance above the zero."""
    return (2 * COPY_RATIO) * gm15 * OUTPUT_RATIO * (1 + OUTPUT_RATIO)


def nulling_resistor(kit, corner, gm15, out):
    """Segment length of the longest nulling resistor whose floor holds FLOOR_LIMIT at the floor corner.

    Where ngspice leaves the kind's temperature coefficients out of the kit's
    model, the body is lengthened by the temperature factor at the corner.
    """
    factor = kit.resistor_factor(corner["temp"], RZ_KIND)
    bound = FLOOR_LIMIT / floor_gain(gm15)

    def at_corner(length):
        scaled = schematic.scaled_length(length, factor, FINGER_GRID)
        return RZ_SEGMENTS * resistor_figures(kit, RZ_WIDTH, scaled, corner, out, RZ_KIND)[0]

    probes = (1000, 4000)
    values = [at_corner(length) for length in probes]
    slope = (values[1] - values[0]) / (probes[1] - probes[0])
    shortest = kit.rule("res.min_length")
    length = max(shortest, int((probes[0] + (bound - values[0]) / slope) // FINGER_GRID) * FINGER_GRID)
    while at_corner(length) > bound:
        if length == shortest:
            raise ValueError(f"the floor bound of {bound:.0f} Ohm needs segments under the kit's shortest")
        length -= FINGER_GRID
    while at_corner(length + FINGER_GRID) <= bound:
        length += FINGER_GRID
    return length


def transistor_sizes(widths):
    sizes = {}
    for key, (family, current) in currents().items():
        kind, length, finger_current, _, _ = FAMILIES[family]
        fingers = current / finger_current
        if abs(fingers - round(fingers)) > 1e-6 or round(fingers) < 1:
            raise ValueError(f"{key}: {current * 1e6:g} uA is no whole number of {family} fingers")
        sizes[key] = {"kind": kind, "w": widths[family], "l": length, "fingers": int(round(fingers)),
                      "family": family}
    return sizes


# SMALL-SIGNAL ESTIMATES

class Device:
    """gm, output conductance and gate capacitance of one size key at one corner."""

    def __init__(self, tables, corner, size, current):
        family = size["family"]
        density = FAMILIES[family][2] / (size["w"] / 1000)
        self.gm = tables.at(corner, family, density, "gm_id") * current
        self.gds = tables.at(corner, family, density, "gds_id") * current
        self.gmbs = tables.at(corner, family, density, "gmbs_id") * current
        width = size["w"] / 1000 * size["fingers"]
        self.cgg = tables.at(corner, family, density, "cgg_per_um") * width
        self.cgs = tables.at(corner, family, density, "cgs_per_um") * width


def cascode_conductance(bottom, cascode):
    """Output conductance of a source under its cascode, each with gm, gds and gmbs."""
    return bottom.gds * cascode.gds / (bottom.gds + cascode.gds + cascode.gm + cascode.gmbs)


def estimates(tables, sizes, corner, capacitance, nulling=0.0, stray=0.0):
    """Eq. 4 gain, the loop expression for Rin, and the pole list at one corner.

    capacitance and nulling are the compensation branch at A, and stray the
    nulling resistor's own capacitance, half of which is taken at A.
    """
    amps = currents()
    dev = {key: Device(tables, corner, sizes[key], amps[key][1]) for key in amps}

    # high-impedance node A
    conductance = (cascode_conductance(dev["pmirror"], dev["pmirrorc"])
                   + cascode_conductance(dev["copy"], dev["copyc"])
                   + cascode_conductance(dev["cmsource"], dev["cmsourcec"])
                   + cascode_conductance(dev["cmsink"], dev["cmsinkc"]))
    resistance_a = 1 / conductance
    gain = (2 * COPY_RATIO) * resistance_a * dev["gain"].gm * OUTPUT_RATIO * (1 + OUTPUT_RATIO)
    capacitance_a = dev["gain"].cgg + stray / 2

    # input follower, per side
    source = cascode_conductance(dev["ib1"], dev["ib1c"])
    load = 1 / (dev["m1"].gds + source)
    rin = 2 / ((dev["m1"].gm + dev["m1"].gmbs) * dev["m2"].gm * load)

    # poles above A; the copy's PMOS diode and the output PMOS diode carry half
    # of their signal, so each is a pole with a zero at twice its frequency.
    # Both copies work under a cascode, so its source is a whole pole.
    two_pi = 2 * math.pi
    gate_x1 = dev["m2"].cgg + 2 * dev["copy"].cgg
    input_node = dev["m1"].cgs + dev["m2"].cgs
    poles = [
        ("input follower loop, gm2 / C(x1)", dev["m2"].gm / (two_pi * gate_x1), False),
        ("input node, (gm1 + gmb1) / C(in)", (dev["m1"].gm + dev["m1"].gmbs) / (two_pi * input_node), False),
        ("PMOS diode of the copies", dev["pmirror"].gm / (two_pi * 2 * dev["pmirror"].cgg), True),
        ("copies' cascode source", (dev["copyc"].gm + dev["copyc"].gmbs) / (two_pi * dev["copyc"].cgs), False),
        ("gain-stage drain, fold source", dev["fold"].gm / (two_pi * dev["fold"].cgs), False),
        ("NMOS diode of the fold", dev["ndiode"].gm / (two_pi * (dev["ndiode"].cgg + 2 * dev["outn"].cgg)), False),
        ("output PMOS diode", dev["outp"].gm / (two_pi * 2 * dev["outp"].cgg), True),
    ]
    return {"resistance_a": resistance_a, "gain": gain, "rin": rin, "capacitance": capacitance,
            "nulling": nulling, "capacitance_a": capacitance_a, "poles": poles, "gm15": dev["gain"].gm}


def dominant(estimate):
    return 1 / (2 * math.pi * (estimate["resistance_a"] + estimate["nulling"])
                * (estimate["capacitance"] + estimate["capacitance_a"]))


def zero(estimate):
    if not estimate["nulling"]:
        return math.inf
    return 1 / (2 * math.pi * estimate["nulling"] * estimate["capacitance"])


def floor(estimate):
    """|Aid| between the zero and the parasitic poles."""
    resistance, nulling = estimate["resistance_a"], estimate["nulling"]
    return estimate["gain"] * nulling / (resistance + nulling)


def node(estimate, frequency):
    """Impedance at A over R_A: R_A, A's own capacitance and the series RC branch in parallel."""
    s = 2j * math.pi * frequency
    branch = s * estimate["capacitance"] / (1 + s * estimate["nulling"] * estimate["capacitance"])
    return 1 / (1 + estimate["resistance_a"] * (s * estimate["capacitance_a"] + branch))


def response(estimate, frequency):
    s = 2j * math.pi * frequency
    value = estimate["gain"] * node(estimate, frequency)
    for _, pole, doublet in estimate["poles"]:
        term = 1 / (1 + s / (2 * math.pi * pole))
        value *= (1 + term) / 2 if doublet else term
    return value


def margin(estimate, steps=200):
    """Unity-gain frequency and phase margin of the estimate, by bisection in log frequency.

    Without a crossing from 1 kHz to 10 GHz there is no margin, as on the ac bench.
    """
    low, high = math.log(1e3), math.log(1e10)
    if abs(response(estimate, math.exp(low))) < 1 or abs(response(estimate, math.exp(high))) >= 1:
        return None, None
    for _ in range(steps):
        middle = (low + high) / 2
        if abs(response(estimate, math.exp(middle))) > 1:
            low = middle
        else:
            high = middle
    unity = math.exp(low)
    phase = math.degrees(cmath.phase(node(estimate, unity)))
    for _, pole, doublet in estimate["poles"]:
        phase -= math.degrees(math.atan(unity / pole))
        if doublet:
            phase += math.degrees(math.atan(unity / (2 * pole)))
    return unity, 180 + phase


def worst_margin(results):
    """The corner with the least estimated margin, and that margin."""
    margins = {name: margin(result)[1] for name, result in results.items()}
    if any(value is None for value in margins.values()):
        return next(name for name, value in margins.items() if value is None), -math.inf
    name = min(margins, key=margins.get)
    return name, margins[name]


MIM_UNIT_FARADS = MIM_DENSITY * (MIM_UNIT / 1000) ** 2 * 1e-15


def cases(tables, sizes, corners, units, nulling):
    """Estimates of every corner with the resistor as simulated, and once more with its temperature factor
    where ngspice leaves that out.

    nulling maps each corner to (resistance as simulated, with the factor, stray capacitance).
    """
    results = {}
    for corner in corners:
        simulated, real, stray = nulling[corner["name"]]
        capacitance = units * MIM_UNIT_FARADS
        results[corner["name"]] = estimates(tables, sizes, corner["name"], capacitance, simulated, stray)
        if real != simulated:
            results[f"{corner['name']}, temperature factor"] = estimates(tables, sizes, corner["name"],
                                                                         capacitance, real, stray)
    return results


def square_array(units):
    """Both sides' units fill the MiM array's square."""
    return math.isqrt(2 * units) ** 2 == 2 * units


def compensation(tables, sizes, corners, nulling):
    """MiM units per side: the fewest that put every case's estimated margin at the target with the
    extraction's loss, and fill a square."""
    for units in range(1, MAX_MIM_UNITS + 1):
        if not square_array(units):
            continue
        if worst_margin(cases(tables, sizes, corners, units, nulling))[1] >= PM_TARGET + EXTRACTION_LOSS:
            return units
    raise RuntimeError(f"no compensation up to {MAX_MIM_UNITS} MiM units reaches {PM_TARGET + EXTRACTION_LOSS:g} "
                       "degrees")


# HEADROOM

def bench_deck(kit, corner, netlist, bench, seed=None, after_op=(), before_end=()):
    """A COA bench at a corner, with lines added after its op and before the end of its control section."""
    title, body = spice.read_deck(os.path.join(BENCHES, f"{bench}.sp"))
    lines = body.split("\n")
    if "set num_threads=1" not in lines:
        raise ValueError(f"{bench}.sp does not set one thread")
    for marker, extra in (("op", after_op), (".endc", before_end)):
        if marker not in lines:
            raise ValueError(f"{bench}.sp has no '{marker}' line")
        index = lines.index(marker) + (marker == "op")
        lines[index:index] = list(extra)
    return (f"{title}\n{spice.corner_header(kit, corner, seed)}"
            f".include \"{os.path.abspath(netlist)}\"\n" + "\n".join(lines))


def headroom(kit, sizes, out):
    """Every transistor's margin over its saturation voltage at each headroom corner.

    A poly resistor whose temperature coefficients ngspice leaves out of the
    kit's model is lengthened by its temperature factor.
    """
    devices = [device for device in topology.devices() if device.kind in ("nmos", "pmos")]
    probes = []
    for device in devices:
        probe = f"@m.xdut.x{device.name}f0.m{kit.model(device.kind)}"
        probes.append(f'echo "{device.name} $&{probe}[id] $&{probe}[vds] $&{probe}[vdsat]"')
    table = {}
    for corner in HEADROOM_CORNERS:
        folder = os.path.join(out, "gmid", KIT, corner["name"])
        scaled = schematic.resistors_at(kit, sizes, corner["temp"], FINGER_GRID)
        os.makedirs(folder, exist_ok=True)
        netlist = os.path.join(folder, "coa.spice")
        with open(netlist, "w") as handle:
            handle.write(schematic.subcircuit(kit, scaled))
        deck = bench_deck(kit, corner, netlist, "op", after_op=probes)
        output = run_ngspice(deck, folder, "headroom")
        for device in devices:
            match = re.search(rf"^{device.name} (\S+) (\S+) (\S+)$", output, re.M)
            if not match:
                raise RuntimeError(f"no operating point for {device.name} at {corner['name']}")
            current, vds, vdsat = (abs(float(value)) for value in match.groups())
            table.setdefault(device.name, (device, []))[1].append(
                (current * sizes[device.size]["fingers"], vds, vdsat, vds - vdsat))
    return [(device, points) for device, points in table.values()]


# REPORT

def write_sizes(path, sizes, resistors, units):
    lines = ["# Generated by designs/coa/sizing.py from the budgets and gm/ID tables in it; edit that, not this file.",
             "# Transistor widths are per finger in nm; every finger is one instance in the schematic.", ""]
    for key in sorted(sizes):
        size = sizes[key]
        lines += [f"[{key}]  # {size['family']}", f'kind = "{size["kind"]}"', f"w = {size['w']}",
                  f"l = {size['l']}", f"fingers = {size['fingers']}", ""]
    for key, (kind, width, length, segments) in sorted(resistors.items()):
        lines += [f"[{key}]", f'kind = "{kind}"', f"w = {width}", f"l = {length}", f"segments = {segments}", ""]
    lines += ["[cc]", 'kind = "cap"', f"w = {MIM_UNIT}", f"l = {MIM_UNIT}", f"units = {units}", ""]
    lines += ["[ct]", 'kind = "cap"', f"w = {MIM_UNIT}", f"l = {MIM_UNIT}", f"units = {TAIL_UNITS}", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def nulling_values(kit, corners, length, out):
    """(resistance as simulated, with the temperature factor, stray capacitance) of Rz at each corner."""
    values = {}
    for corner in corners:
        resistance, stray = resistor_figures(kit, RZ_WIDTH, length, corner, out, RZ_KIND)
        scaled = schematic.scaled_length(length, kit.resistor_factor(corner["temp"], RZ_KIND), FINGER_GRID)
        real = resistor_figures(kit, RZ_WIDTH, scaled, corner, out, RZ_KIND)[0]
        values[corner["name"]] = (RZ_SEGMENTS * resistance, RZ_SEGMENTS * real, RZ_SEGMENTS * stray)
    return values


def report(kit, corners, results, units, rz, floor_case, rows):
    factor = kit.resistor_factor(-40, RZ_KIND)
    cold_note = (f" with the body lengthened by {factor:.3f}, the temperature factor that ngspice leaves out"
                 if RZ_KIND in kit.dropped_tc else ", with the temperature coefficients that ngspice applies to "
                 "this model")
    out = ["# COA on SKY130: sizing estimates and headroom", "",
           "Generated by `designs/coa/sizing.py`, which sizes the block from its budgets and the gm/ID tables "
           "it sweeps with ngspice. The estimates below come from those tables and are compared with the "
           "benches in `doc/coa_sky130.md`.", "",
           "## Supply current by branch", "", "| branch | current (uA) |", "|---|---|"]
    table = branch_table()
    out += [f"| {name} | {value * 1e6:.1f} |" for name, value in table]
    out += [f"| total | {sum(value for _, value in table) * 1e6:.1f} |", ""]
    tt = results["tt"]
    out += [f"Copy ratio k = {COPY_RATIO}, so lambda1 + alpha gm11/gm2 = 2k = {2 * COPY_RATIO:g}.", "",
            "## Compensation", "",
            f"A and B each carry {units} MiM units of {MIM_UNIT / 1000:g} x {MIM_UNIT / 1000:g} um "
            f"({tt['capacitance'] * 1e12:.2f} pF) in series with a nulling resistor Rz of {RZ_SEGMENTS} "
            f"`{kit.passive(RZ_KIND, RZ_WIDTH)}` segments, {RZ_WIDTH / 1000:g} um wide and {rz / 1000:g} um long "
            f"({tt['nulling'] / 1e3:.2f} kOhm at tt, zero at {zero(tt) / 1e6:.1f} MHz). The output of the "
            f"tail's auxiliary amplifier carries {TAIL_UNITS} unit to vss.", "",
            f"Rz is the longest resistor whose gain floor, 2 lambda3 gm15 Rz, stays at or under {FLOOR_LIMIT:g} "
            f"at {floor_case['name']} (ff transistors, -40 C, 1.98 V, high resistor corner){cold_note}. "
            f"There it reads {floor_case['nulling'] / 1e3:.2f} kOhm and the floor {floor(floor_case):.4f}. "
            f"The capacitor is the fewest units that hold {PM_TARGET + EXTRACTION_LOSS:g} degrees in every case "
            f"below, {PM_TARGET:g} for the schematic and {EXTRACTION_LOSS:g} for the wiring that RC extraction adds"
            + (", each corner taken once with Rz as simulated and once with the temperature factor." if
               RZ_KIND in kit.dropped_tc else "."), "",
            "| case | Rz (kOhm) | zero (MHz) | floor | unity gain (MHz) | margin (deg) |",
            "|---|---|---|---|---|---|"]
    for name, result in list(results.items()) + [(floor_case["name"], floor_case)]:
        unity, phase = margin(result)
        out.append(f"| {name} | {result['nulling'] / 1e3:.2f} | {zero(result) / 1e6:.1f} | {floor(result):.4f} "
                   f"| {unity / 1e6:.2f} | {phase:.1f} |" if unity else
                   f"| {name} | {result['nulling'] / 1e3:.2f} | {zero(result) / 1e6:.1f} | {floor(result):.4f} "
                   "| none | none |")
    out += ["", "## Gain, input resistance and margin, estimated", "",
            "| corner | R_A (MOhm) | gm15 (uS) | Aid, Eq. 4 (dB) | Rin, loop (Ohm) | pole at A (kHz) "
            "| unity gain (MHz) | margin (deg) |", "|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        result = results[corner["name"]]
        unity, phase = margin(result)
        out.append(f"| {corner['name']} | {result['resistance_a'] / 1e6:.1f} | {result['gm15'] * 1e6:.0f} "
                   f"| {20 * math.log10(result['gain']):.1f} | {result['rin']:.1f} "
                   f"| {dominant(result) / 1e3:.2f} | {unity / 1e6:.2f} | {phase:.1f} |")
    out += ["", "## Poles above A", "", "| pole | " + " | ".join(c["name"] for c in corners) + " |",
            "|---" * (len(corners) + 1) + "|"]
    for index, (name, _, doublet) in enumerate(results[corners[0]["name"]]["poles"]):
        label = name + (" (zero at twice)" if doublet else "")
        out.append(f"| {label} | " + " | ".join(f"{results[c['name']]['poles'][index][1] / 1e6:.0f} MHz"
                                                  for c in corners) + " |")
    first, second = HEADROOM_CORNERS
    out += ["", f"## Headroom at ss, {first['temp']} C, {first['vdd']} V", "",
            f"Every transistor must sit {HEADROOM * 1e3:.0f} mV or more above the saturation voltage that "
            "the model reports. Finger 0 of each device is read. "
            + (f"The poly resistors are lengthened by {kit.resistor_factor(first['temp'], RESISTOR_KIND):.3f}, "
               f"their temperature factor at {first['temp']} C, which ngspice leaves out of the kit's model. "
               if RESISTOR_KIND in kit.dropped_tc else
               "The poly resistors carry the temperature coefficients that ngspice applies to their model. ")
            + "The last column repeats the run with the high resistor and capacitor corner.", "",
            "| device | role | current (uA) | Vds (V) | Vdsat (V) | margin (mV) | margin, high resistors (mV) |",
            "|---|---|---|---|---|---|---|"]
    for device, points in rows:
        (current, vds, vdsat, spare), (_, _, _, spare_high) = points
        out.append(f"| {device.name} | {device.role} | {current * 1e6:.2f} | {vds:.3f} | {vdsat:.3f} "
                   f"| {spare * 1e3:.0f} | {spare_high * 1e3:.0f} |")
    return "\n".join(out) + "\n"


def short_of_headroom(rows, limit=HEADROOM):
    """(device, corner, margin) of every point under the limit."""
    return [(device, corner["name"], point[3]) for device, points in rows
            for corner, point in zip(HEADROOM_CORNERS, points) if point[3] < limit]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build")
    parser.add_argument("--sizes", default=SIZES)
    parser.add_argument("--report", default=REPORT)
    args = parser.parse_args(argv)

    kit = get_kit(KIT)
    with open(LIMITS, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    tables = Tables(kit, corners, args.out)

    widths = finger_widths(tables)
    sizes = transistor_sizes(widths)
    cold = floor_corner(corners)
    rz = nulling_resistor(kit, cold, Device(tables, "ff_cold", sizes["gain"], GAIN_CURRENT).gm, args.out)
    resistors = {
        "rcasp": (RESISTOR_KIND, 350, resistor_length(kit, CASCODE_DROP / BIAS_CURRENT, 350, args.out,
                                                      RESISTOR_KIND), 1),
        "rcg": (RESISTOR_KIND, 350, resistor_length(kit, INPUT_LEVEL / BIAS_CURRENT, 350, args.out, RESISTOR_KIND), 1),
        "rref": (RESISTOR_KIND, 350, resistor_length(kit, T1_LEVEL / BIAS_CURRENT, 350, args.out, RESISTOR_KIND), 1),
        "rz": (RZ_KIND, RZ_WIDTH, rz, RZ_SEGMENTS),
    }
    nulling = nulling_values(kit, corners + [cold], rz, args.out)
    units = compensation(tables, sizes, corners, nulling)
    write_sizes(args.sizes, sizes, resistors, units)

    results = cases(tables, sizes, corners, units, nulling)
    _, real, stray = nulling[cold["name"]]
    floor_case = dict(estimates(tables, sizes, "ff_cold", units * MIM_UNIT_FARADS, real, stray), name=cold["name"])
    sized = schematic.read_sizes(args.sizes)
    rows = headroom(kit, sized, args.out)
    text = report(kit, corners, results, units, rz, floor_case, rows)
    with open(args.report, "w") as handle:
        handle.write(text)
    print(text)

    short = short_of_headroom(rows)
    for device, corner, spare in short:
        print(f"headroom: {device.name} has {spare * 1e3:.0f} mV over Vdsat at {corner}")
    return 1 if short else 0


if __name__ == "__main__":
    sys.exit(main())
