"""Eqs. 3, 4 and 6 of the COA paper and the CMRR mismatch term at the schematic's operating point, against the benches."""

import argparse
import concurrent.futures
import datetime
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import time
import tomllib
import types

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path[:0] = [HERE, ROOT]

import sizing  # noqa: E402
import topology  # noqa: E402

from finmatch import spice  # noqa: E402
from finmatch.kit import get_kit  # noqa: E402

KIT = "sky130"
LIMITS = os.path.join(ROOT, "signoff", "coa_sky130.limits.toml")
NETLIST = os.path.join(ROOT, "build", "spice", KIT, "coa.spice")
REPORT = os.path.join(ROOT, "doc", "coa_equations.md")

SEEDS = range(1, 31)
WORKERS = 3                      # ngspice runs at once, one thread each
LOOP_TARGET = 45.0               # degrees, every internal loop at every corner
GAIN_TOLERANCE = 1.0             # dB, prediction against bench
RESISTANCE_TOLERANCE = 0.20      # relative, prediction against bench

TAG = "opq"
QUANTITIES = ("gm", "gds", "gmbs", "id", "vds")

# DEVICES READ AT THE OPERATING POINT
SIDED = ("m1", "m2", "mib", "mibc", "mcd", "mpd", "mpm", "mpmc", "mcx", "mcxc", "mcf", "mcfc",
         "mcs", "mcsc", "mnd", "mon", "moc", "mqd", "mop")
SHARED = ("m15", "m16", "mt1", "mt2", "mtb", "mtm")
DEVICES = tuple(f"{name}{side}" for side in topology.SIDES for name in SIDED) + SHARED

# BRANCHES AT THE HIGH-IMPEDANCE NODE, (current source, cascode) for node A;
# the cross copy at A belongs to the opposite side
NODE_BRANCHES = (("mpm", "mpmc", "own"), ("mcx", "mcxc", "other"), ("mcf", "mcfc", "own"),
                 ("mcs", "mcsc", "own"))

PAIR = {"p": "m15", "n": "m16"}


# OPERATING POINT

def finger_counts(netlist_text):
    """Fingers of every device, from its X<device>F<n> instances."""
    counts = {}
    for match in re.finditer(r"^X(\w+?)F(\d+)\s", netlist_text, re.M | re.I):
        device, finger = match.group(1).lower(), int(match.group(2))
        counts.setdefault(device, set()).add(finger)
    for device, fingers in counts.items():
        if fingers != set(range(len(fingers))):
            raise ValueError(f"{device} has fingers {sorted(fingers)}, not 0 to {len(fingers) - 1}")
    return {device: len(fingers) for device, fingers in counts.items()}


def probe_lines(kit, fingers, devices=DEVICES):
    kinds = {device.name: device.kind for device in topology.devices()}
    lines = []
    for device in devices:
        if device not in fingers:
            raise KeyError(f"{device} has no instance in the netlist")
        model = kit.model(kinds[device])
        for finger in range(fingers[device]):
            path = f"@m.xdut.x{device}f{finger}.m{model}"
            values = " ".join(f"$&{path}[{quantity}]" for quantity in QUANTITIES)
            lines.append(f'echo "{TAG} {device} {finger} {values}"')
    return lines


def number(text, what):
    if not spice.NUMBER.fullmatch(text) or not math.isfinite(float(text)):
        raise ValueError(f"{what} has no number: {text!r}")
    return float(text)


def parse_operating_point(output, fingers, devices=DEVICES):
    """gm, gds, gmbs and the drain current's magnitude summed over each device's fingers, and the mean |Vds|."""
    seen = {}
    for line in output.splitlines():
        fields = line.split()
        if not fields or fields[0] != TAG:
            continue
        if len(fields) != 3 + len(QUANTITIES):
            raise ValueError(f"unparsed operating-point line: {line.strip()!r}")
        device, finger = fields[1], fields[2]
        if device not in fingers or not finger.isdigit() or int(finger) >= fingers[device]:
            raise ValueError(f"operating-point line for an unknown finger: {line.strip()!r}")
        key = (device, int(finger))
        if key in seen:
            raise ValueError(f"{device} finger {finger} is printed twice")
        seen[key] = [number(text, f"{device} finger {finger} {quantity}")
                     for quantity, text in zip(QUANTITIES, fields[3:])]
    point = {}
    for device in devices:
        missing = [finger for finger in range(fingers.get(device, 0)) if (device, finger) not in seen]
        if device not in fingers or missing:
            raise ValueError(f"no operating point for {device}" + (f" fingers {missing}" if missing else ""))
        values = [seen[(device, finger)] for finger in range(fingers[device])]
        totals = {quantity: sum(row[index] for row in values) for index, quantity in enumerate(QUANTITIES)}
        totals["id"] = sum(abs(row[QUANTITIES.index("id")]) for row in values)
        totals["vds"] = sum(abs(row[QUANTITIES.index("vds")]) for row in values) / len(values)
        point[device] = totals
    return point


# EXPRESSIONS

def cascode_conductance(op, bottom, cascode):
    """Output conductance of a cascoded source at the operating point."""
    return sizing.cascode_conductance(types.SimpleNamespace(**op[bottom]), types.SimpleNamespace(**op[cascode]))


def node_resistance(op, side):
    """The paper's ro13 || ro14: the four cascoded branches that meet at A (side p) or B (side n)."""
    other = topology.OTHER[side]
    conductance = sum(cascode_conductance(op, f"{bottom}{side if owner == 'own' else other}",
                                          f"{cascode}{side if owner == 'own' else other}")
                      for bottom, cascode, owner in NODE_BRANCHES)
    return 1 / conductance


def tail_resistance(op):
    """R_SS of the regulated tail: mt2 over mt1, with the auxiliary amplifier's gain on mt2's gate."""
    r1, r2 = 1 / op["mt1"]["gds"], 1 / op["mt2"]["gds"]
    boost = op["mtb"]["gm"] / (op["mtb"]["gds"] + op["mtm"]["gds"])
    return r1 + r2 + (op["mt2"]["gm"] * (1 + boost) + op["mt2"]["gmbs"]) * r1 * r2


def paper_terms(op, side):
    """The symbols of Eqs. 4 to 6 for node A (side p) or B (side n)."""
    other = topology.OTHER[side]
    gm = {device: values["gm"] for device, values in op.items()}
    return {
        "lambda1": gm[f"mcx{other}"] / gm[f"m2{other}"],
        "lambda2": gm[f"mpm{side}"] / gm[f"mpd{side}"],
        "alpha": 1.0,
        "gm11": gm[f"mcd{side}"],
        "gm2": gm[f"m2{side}"],
        "r_node": node_resistance(op, side),
        "gm15": gm[PAIR[side]],
        "lambda3": gm[f"mon{side}"] / gm[f"mnd{side}"],
        "lambda4": gm[f"mop{side}"] / gm[f"mqd{side}"],
        "r_ss": tail_resistance(op),
    }


def input_factor(terms, sign=1):
    return terms["lambda1"] + sign * terms["lambda2"] * terms["alpha"] * terms["gm11"] / terms["gm2"]


def output_factor(terms, sign=1):
    return terms["lambda3"] + sign * terms["lambda3"] * terms["lambda4"]


def eq4(terms):
    return input_factor(terms) * terms["r_node"] * terms["gm15"] * output_factor(terms)


def eq6(terms):
    """Magnitude of Eq. 6; infinite where a denominator is exactly zero."""
    tail = 1 + 2 * terms["gm15"] * terms["r_ss"]
    low_in, low_out = input_factor(terms, -1), output_factor(terms, -1)
    if low_in == 0 or low_out == 0:
        return math.inf
    return abs(input_factor(terms) / low_in * tail * output_factor(terms) / low_out)


def eq3(op, side):
    return 1 / op[f"m1{side}"]["gm"] - 1 / op[f"m2{side}"]["gm"]


def rin_loop(op, side):
    """Rin per side of the M1 and M2 loop, 1/((gm1 + gmb1) gm2 (ro1 || r_src))."""
    m1, m2 = op[f"m1{side}"], op[f"m2{side}"]
    source = cascode_conductance(op, f"mib{side}", f"mibc{side}")
    return (m1["gds"] + source) / ((m1["gm"] + m1["gmbs"]) * m2["gm"])


def differential(per_side, op):
    """Differential input resistance: the drive current flows through both inputs in series."""
    return sum(per_side(op, side) for side in topology.SIDES)


# MISMATCH TERM

def copy_gain(op, side, what="id"):
    """Signal from one input into A minus B, per unit input: own path into the own node plus cross path out of the other."""
    value = {device: values[what] for device, values in op.items()}
    own = value[f"mcd{side}"] / value[f"m2{side}"] * value[f"mpm{side}"] / value[f"mpd{side}"]
    cross = value[f"mcx{side}"] / value[f"m2{side}"]
    return own + cross


def output_gain(op, side, what="id"):
    """Gain into one output from the fold diodes: the own NMOS mirror plus the other side's PMOS mirror."""
    value = {device: values[what] for device, values in op.items()}
    other = topology.OTHER[side]
    own = value[f"mon{side}"] / value[f"mnd{side}"]
    cross = value[f"moc{other}"] / value[f"mnd{other}"] * value[f"mop{other}"] / value[f"mqd{other}"]
    return own + cross


def relative_difference(positive, negative):
    return (positive - negative) / ((positive + negative) / 2)


def mismatch(op, what="id"):
    """x, y and the CMRR they predict, 4/|x y|."""
    x = relative_difference(copy_gain(op, "p", what), copy_gain(op, "n", what))
    y = relative_difference(output_gain(op, "p", what), output_gain(op, "n", what))
    product = abs(x * y)
    return {"x": x, "y": y, "cmrr": math.inf if product == 0 else 4 / product,
            "conversion": math.inf if x == 0 else 1 / abs(x)}


def db(value):
    return 20 * math.log10(value) if value != math.inf else math.inf


def summary(values):
    """Worst (least) and mean of a list of figures in dB."""
    if not values:
        raise ValueError("no samples to summarise")
    if any(not isinstance(value, (int, float)) or math.isnan(value) for value in values):
        raise ValueError(f"a sample has no number: {values!r}")
    return {"worst": min(values), "mean": sum(values) / len(values)}


# EXTRA FIGURES
# The ac bench's gain at 10 Hz stands for DC, well above the servo's crossover
# and well below the pole at A. The common-mode voltage at A and B shows what the
# common-mode loop there leaves of the paper's common-mode chain.
AC_EXTRA = ("meas ac gain_10 FIND aid_gain AT=10",
            'echo "aid_10hz_db = $&gain_10"',
            'echo "aid_phase_1k_deg = $&phase_1k"')
CM_EXTRA = ("let node_common = mag((v(xdut.a) + v(xdut.b)) / 2 / common_in)",
            'echo "a_cm_ohm = $&node_common"')

AC_FIGURES = ("aid_db", "rin_ohm", "aid_10hz_db", "aid_phase_1k_deg")
CM_FIGURES = ("cmrr_db", "cmrr_dc_db", "a_cm_ohm")
SAMPLE_FIGURES = ("cmrr_db", "cmrr_dc_db", "servo_ua")


def jobs(kit, corners, netlist, fingers, seeds, out):
    probes = probe_lines(kit, fingers)
    table = []
    for corner in corners:
        folder = os.path.join(out, corner["name"])
        def deck(bench, **extra):
            return sizing.bench_deck(kit, corner, netlist, bench, **extra)
        table.append(((corner["name"], "op"), deck("op", after_op=probes), os.path.join(folder, "op")))
        table.append(((corner["name"], "ac"), deck("ac", before_end=AC_EXTRA), os.path.join(folder, "ac")))
        table.append(((corner["name"], "cm"), deck("cm", before_end=CM_EXTRA), os.path.join(folder, "cm")))
        for seed in seeds:
            table.append(((corner["name"], seed), deck("cm", seed=seed, after_op=probes),
                          os.path.join(folder, f"cm_seed{seed}")))
    return table


def run(deck, folder):
    output = sizing.run_ngspice(deck, folder, "bench")
    with open(os.path.join(folder, "bench.log"), "w") as handle:
        handle.write(output)
    return output


def simulate(table, workers):
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {key: pool.submit(run, deck, folder) for key, deck, folder in table}
        return {key: future.result() for key, future in futures.items()}


# LOOPS

LOOP_KEYS = ("loop", "corner", "crossover_hz", "margin_deg", "gain_db")


def loop_margins(kit, corners, netlist, out):
    """Rows of designs/coa/loops.py, checked: every key, a number in each figure, every loop at every corner."""
    try:
        import loops
    except ModuleNotFoundError as error:
        raise RuntimeError(f"the internal loop margins cannot be read: {error}") from None
    rows = loops.margins(kit, corners, netlist, out)
    if not rows:
        raise ValueError("loops.margins returned no rows")
    for row in rows:
        if missing := [key for key in LOOP_KEYS if key not in row]:
            raise ValueError(f"loop row {row!r} has no {', '.join(missing)}")
        for key in LOOP_KEYS[2:]:
            if not isinstance(row[key], (int, float)) or not math.isfinite(row[key]):
                raise ValueError(f"loop {row['loop']} at {row['corner']}: {key} has no number ({row[key]!r})")
    names = {row["loop"] for row in rows}
    wanted = {(loop, corner["name"]) for loop in names for corner in corners}
    if missing := sorted(wanted - {(row["loop"], row["corner"]) for row in rows}):
        raise ValueError(f"loop margins missing for {missing}")
    return rows


def loops_section(rows):
    out = ["## Internal loops", "",
           f"The design target is {LOOP_TARGET:.0f} degrees of phase margin for each internal loop at every "
           "corner. The margins come from `designs/coa/loops.py` on the same schematic.", "",
           "| loop | corner | crossover (MHz) | margin (deg) | `gain_db` |", "|---|---|---|---|---|"]
    for row in rows:
        out.append(f"| {row['loop']} | {row['corner']} | {row['crossover_hz'] / 1e6:.2f} "
                   f"| {row['margin_deg']:.1f} | {row['gain_db']:.1f} |")
    short = [row for row in rows if row["margin_deg"] < LOOP_TARGET]
    out.append("")
    if short:
        out.append("Under the target: " + ", ".join(f"{row['loop']} at {row['corner']} "
                                                     f"({row['margin_deg']:.2f} degrees)" for row in short) + ".")
    else:
        out.append("Every loop meets the target at every corner.")
    return out, short


# EVALUATION

def evaluate(outputs, fingers, corners, seeds):
    """Every expression and bench figure of every corner."""
    results = {}
    for corner in corners:
        name = corner["name"]
        op = parse_operating_point(outputs[(name, "op")], fingers)
        terms = {side: paper_terms(op, side) for side in topology.SIDES}
        samples = []
        for seed in seeds:
            output = outputs[(name, seed)]
            sample = parse_operating_point(output, fingers)
            samples.append({"seed": seed, "current": mismatch(sample, "id"), "gm": mismatch(sample, "gm"),
                            **spice.figures(output, SAMPLE_FIGURES)})
        results[name] = {
            "op": op, "terms": terms,
            "eq4": sum(eq4(values) for values in terms.values()) / len(terms),
            "eq6": eq6(terms["p"]),
            "eq3": differential(eq3, op),
            "loop": differential(rin_loop, op),
            "ac": spice.figures(outputs[(name, "ac")], AC_FIGURES),
            "cm": spice.figures(outputs[(name, "cm")], CM_FIGURES),
            "samples": samples,
        }
    return results


def compare(samples, what):
    """Worst and mean of the predicted and simulated CMRR (or conversion) over the samples, in dB."""
    predicted_key, bench_key = {"cmrr": ("cmrr", "cmrr_db"), "conversion": ("conversion", "cmrr_dc_db")}[what]
    return {source: summary([db(sample[source][predicted_key]) for sample in samples])
            for source in ("current", "gm")} | {"bench": summary([sample[bench_key] for sample in samples])}


def missed(predicted, simulated, in_db=True):
    if in_db:
        return abs(predicted - simulated) > GAIN_TOLERANCE
    return abs(predicted / simulated - 1) > RESISTANCE_TOLERANCE


# REASONS

def gain_reason(name, result):
    ac, value = result["ac"], db(result["eq4"])
    out = []
    if missed(value, ac["aid_db"]):
        phase = math.radians(-ac["aid_phase_1k_deg"])
        pole = 1e3 / math.tan(phase) if phase > 0 else math.inf
        loss = -20 * math.log10(math.cos(phase))
        out.append(f"At {name}, Eq. 4 is a DC gain. The bench's phase at 1 kHz, {ac['aid_phase_1k_deg']:.1f} degrees, "
                   f"puts the pole at A near {pole / 1e3:.2f} kHz, and that pole takes {loss:.2f} dB off the gain "
                   f"at 1 kHz. Against the bench's gain at 10 Hz Eq. 4 is {value - ac['aid_10hz_db']:+.2f} dB off.")
    if missed(value, ac["aid_10hz_db"]):
        out.append(f"At {name}, Eq. 4 also misses the bench's gain at 10 Hz by more than {GAIN_TOLERANCE:g} dB, "
                   "which this study does not explain.")
    return out


def resistance_reason(name, result):
    op, bench = result["op"], result["ac"]["rin_ohm"]
    m1, m2 = op["m1p"], op["m2p"]
    source = cascode_conductance(op, "mibp", "mibcp")
    loop_gain = m2["gm"] / (m1["gds"] + source)
    out = []
    if missed(result["eq3"], bench, in_db=False):
        out.append(f"At {name}, Eq. 3 reads {result['eq3'] / bench:.1f} times the bench. It leaves out the gain of "
                   f"the M1 and M2 loop, gm2 (ro1 || r_src) = {loop_gain:.0f}, by which the loop divides "
                   f"1/(gm1 + gmb1). It also vanishes where gm1 = gm2 (here gm1/gm2 = {m1['gm'] / m2['gm']:.2f}), "
                   "so its ratio to the bench says nothing about this circuit.")
    if missed(result["loop"], bench, in_db=False):
        out.append(f"At {name}, the loop expression misses the bench by more than "
                   f"{RESISTANCE_TOLERANCE:.0%}, which this study does not explain.")
    return out


def cmrr_reason(name, result):
    terms, cm = result["terms"]["p"], result["cm"]
    value = db(result["eq6"])
    if not missed(value, cm["cmrr_db"]):
        return []
    low_in, low_out = input_factor(terms, -1), output_factor(terms, -1)
    chain = abs(low_in) * terms["r_node"]
    vds = {device: result["op"][device]["vds"] for device in ("mcdp", "mcxp", "mqdp", "mopp")}
    return [f"At {name}, Eq. 6 gives {format_db(value)} dB against {cm['cmrr_db']:.1f} dB. Its denominators are "
            f"differences of gains that are equal by design, lambda1 - lambda2 alpha gm11/gm2 = {low_in:+.4f} and "
            f"lambda3 - lambda3 lambda4 = {low_out:+.4f}. The devices of each pair work at these drain voltages: "
            f"the own copy mcdp at {vds['mcdp']:.2f} V and the cross copy mcxp at {vds['mcxp']:.2f} V, the "
            f"output PMOS diode mqdp at {vds['mqdp']:.2f} V and its mirror mopp at {vds['mopp']:.2f} V. A small "
            "error in either difference moves Eq. 6 by many dB. "
            "The common-mode loop at A and B, which Eq. 5 leaves out, also absorbs the common-mode current "
            f"that the copies leave: the bench's common-mode voltage at A at 1 kHz is {cm['a_cm_ohm']:.0f} Ohm "
            "times the common-mode input, where the paper's chain gives "
            f"|lambda1 - lambda2 alpha gm11/gm2| R_A = {chain / 1e6:.2f} MOhm "
            f"({db(chain / cm['a_cm_ohm']):.0f} dB more)."]


def span(values, spec):
    low, high = f"{min(values):{spec}}", f"{max(values):{spec}}"
    return low if low == high else f"{low} to {high}"


def mismatch_reason(name, result, floor=3.0):
    samples = result["samples"]
    compared = compare(samples, "cmrr")
    current, gm, bench = compared["current"], compared["gm"], compared["bench"]
    out = []
    usable = [s for s in samples if s["current"]["x"] and s["current"]["y"]]
    if usable and (missed(current["worst"], bench["worst"]) or missed(current["mean"], bench["mean"])):
        x_share = statistics.median([abs(s["gm"]["x"] / s["current"]["x"]) for s in usable])
        y_share = statistics.median([abs(s["gm"]["y"] / s["current"]["y"]) for s in usable])
        out.append(f"At {name}, x and y come from DC currents. A threshold mismatch moves a device's gm by a "
                   "smaller share than its current, half as much in strong inversion, and the same sums taken "
                   f"from gm give x "
                   f"{x_share:.2f} and y {y_share:.2f} times the current-based values (median over the samples). "
                   f"With gm the worst sample reads {gm['worst']:.1f} dB and the mean {gm['mean']:.1f} dB, "
                   f"{gm['worst'] - bench['worst']:+.1f} and {gm['mean'] - bench['mean']:+.1f} dB from the bench.")
    if missed(gm["worst"], bench["worst"]):
        worst = min(samples, key=lambda s: s["cmrr_db"])
        predicted = db(worst["gm"]["cmrr"])
        least = sorted(samples, key=lambda s: abs(s["gm"]["x"]))[:3]
        floor_text = span([s["cmrr_db"] for s in least], ".1f")
        if worst["cmrr_db"] < predicted:
            extra = -db(10 ** (-worst["cmrr_db"] / 20) - 10 ** (-predicted / 20))
            out.append(f"At {name}, the worst sample (seed {worst['seed']}) reads {predicted - worst['cmrr_db']:.1f} dB "
                       "under its prediction from gm. A path that the term leaves out would account for that if it "
                       f"gave {extra:.0f} dB of CMRR on its own and added in phase, and the three samples with the "
                       f"least |x| from gm read {floor_text} dB on the bench.")
        else:
            out.append(f"At {name}, the worst sample (seed {worst['seed']}) reads "
                       f"{worst['cmrr_db'] - predicted:.1f} dB over its prediction from gm, which a path that the "
                       f"term leaves out gives where it subtracts. The three samples with the least |x| from gm "
                       f"read {floor_text} dB on the bench.")
    conversion = compare(samples, "conversion")
    if missed(conversion["current"]["worst"], conversion["bench"]["worst"]):
        out.append(f"At {name}, the conversion 1/|x| from currents misses `cmrr_dc_db` at the worst sample for the "
                   f"same reason. From gm it reads {conversion['gm']['worst']:.1f} dB against "
                   f"{conversion['bench']['worst']:.1f} dB.")
    above = [s for s in samples if db(s["gm"]["cmrr"]) - s["cmrr_db"] > floor]
    if above:
        seeds = ("seed " if len(above) == 1 else "seeds ") + ", ".join(str(s["seed"]) for s in above)
        gaps = span([db(s["gm"]["cmrr"]) - s["cmrr_db"] for s in above], ".1f")
        xs = span([abs(s["gm"]["x"]) for s in above], ".4f")
        conversion = span([s["cmrr_dc_db"] for s in above], ".1f")
        low_in = input_factor(result["terms"]["p"], -1) / input_factor(result["terms"]["p"])
        out.append(f"At {name}, the bench reads {gaps} dB under the prediction from gm in {seeds}, where |x| "
                   f"from gm is {xs} and `cmrr_dc_db` reads {conversion} dB. The term leaves out every other "
                   "path from a common-mode input to a differential signal, and where x nearly vanishes those paths remain. "
                   f"One of them is the common-mode current that the copies leave at A and B, {abs(low_in):.1%} "
                   "of the input at the nominal operating point, which any side-to-side difference at A and B or "
                   "in M15 and M16 turns into a differential signal.")
    return out


# REPORT

PAPER = ('"An Ultra High CMRR Low Voltage Low Power Fully Differential Current Operational Amplifier (COA)", '
         'section 2, "The Proposed COA Structure and Performance"')


def format_db(value):
    return "inf" if value == math.inf else f"{value:.1f}"


def provenance():
    """HEAD's commit, the paths that differ from it, and the date."""
    def git(*arguments):
        result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise RuntimeError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
        return result.stdout
    changed = [line[3:] for line in git("status", "--porcelain").splitlines() if line.strip()]
    return {"commit": git("rev-parse", "HEAD").strip(), "changed": changed,
            "date": datetime.datetime.now().astimezone().strftime("%Y-%m-%d %H:%M %Z")}


def mapping_rows(results, corners):
    def row(symbol, paper, ours, key, scale=1.0, spec=".4f"):
        values = " | ".join(f"{results[c['name']]['terms']['p'][key] * scale:{spec}}" for c in corners)
        return f"| {symbol} | {paper} | {ours} | {values} |"

    def device(symbol, paper, ours, name, scale=1e6):
        values = " | ".join(f"{results[c['name']]['op'][name]['gm'] * scale:.1f}" for c in corners)
        return f"| {symbol} | {paper} | {ours} | {values} |"

    def source(corner):
        op = results[corner["name"]]["op"]
        return f"{1 / cascode_conductance(op, 'mibp', 'mibcp') / 1e6:.0f}"

    header = " | ".join(c["name"] for c in corners)
    return [f"| symbol | paper | here, for node A | {header} |", "|---" * (3 + len(corners)) + "|",
            row("lambda1", "current gain of the M3, M12 mirror", "cross copy of side n into A, gm(mcxn)/gm(m2n)",
                "lambda1"),
            row("lambda2", "current gain of the M7, M8 mirror", "PMOS mirror of the own copy, gm(mpmp)/gm(mpdp)",
                "lambda2"),
            row("alpha", "not defined in the paper's text", "1, the copy's gate is M2's gate", "alpha"),
            row("gm11,13 (uS)", "copy of M2", "own copy into the PMOS diode, mcdp", "gm11", 1e6, ".1f"),
            row("gm2,6 (uS)", "source-grounded input device", "m2p", "gm2", 1e6, ".1f"),
            row("ro13 \\|\\| ro14 (MOhm)", "the two devices at A",
                "four cascoded branches at A: mpmp under mpmcp, mcxn under mcxcn, mcfp under mcfcp, mcsp under mcscp",
                "r_node", 1e-6, ".1f"),
            row("gm15 (uS)", "gain-stage pair", "m15", "gm15", 1e6, ".1f"),
            row("lambda3", "current gain of the M17 to M19 mirror", "output NMOS mirror, gm(monp)/gm(mndp)",
                "lambda3"),
            row("lambda4", "current gain of the M25, M26 mirror", "output PMOS mirror, gm(mopp)/gm(mqdp)",
                "lambda4"),
            row("R_SS (GOhm)", "output impedance of the IB4 source", "regulated tail, mt2 over mt1 with the "
                "auxiliary amplifier's gain gm(mtb)/(gds(mtb) + gds(mtm)) on mt2's gate", "r_ss", 1e-9, ".2f"),
            device("gm1,5 (uS)", "input device, Eq. 3", "m1p", "m1p"),
            f"| r_src (MOhm) | none, the loop expression | IB1 source, mibp under its cascode mibcp | "
            + " | ".join(source(c) for c in corners) + " |"]


def notes(reasons, fallback):
    return [f"- {text}" for text in reasons] if reasons else [fallback]


def report(results, corners, run, loop_rows=None, loop_error=None):
    names = [c["name"] for c in corners]
    samples = len(results[names[0]]["samples"])
    changed = ("clean" if not run["changed"] else
               "not clean (changes in " + ", ".join(f"`{path}`" for path in run["changed"]) + ")")
    out = [f"<!-- Generated by designs/coa/equations.py (make equations); edit the generator, not this file. -->",
           "# COA on SKY130: the paper's equations against the benches", "",
           f"We evaluate Eqs. 3, 4 and 6 of {PAPER} with the gm, gds, gmbs and drain current that ngspice "
           "reports at the operating point of the COA schematic, summed over each device's fingers, and set them "
           "beside the `ac` and `cm` benches at every corner of `signoff/coa_sky130.limits.toml`. The operating "
           "point is taken in the circuit of `benches/coa/op.sp`.", "",
           f"The figures come from commit {run['commit'][:12]} with a working tree that was {changed}, run on "
           f"{run['date']} from the netlist `{run['netlist']}`. Its {run['runs']} ngspice runs took "
           f"{run['seconds']:.0f} s on {run['workers']} workers, and the loop runs {run['loop_seconds']:.0f} s.",
           "", "## Device mapping", "",
           "The paper's symbols are mapped onto our devices as below, with their values at node A (side p) at "
           "the nominal operating point. Node B mirrors node A with the sides swapped. Gains of mirrors and "
           "copies are small-signal, the gm of the output over the gm of the input device. The NMOS copy moc "
           "into the output PMOS diode is sized like mon, so lambda3 stands for both. The gain-stage current "
           "passes through the PMOS fold into the NMOS diode mnd at a current gain of nearly 1, and Eq. 4 leaves "
           "the fold out.", ""]
    out += mapping_rows(results, corners)
    out += ["", "Each cascoded branch counts as r_b + r_c + (gm_c + gmbs_c) r_b r_c, with b the source and c its "
            "cascode. R_SS counts as r1 + r2 + (gm2 (1 + A) + gmbs2) r1 r2 for mt1 and mt2, with A the auxiliary "
            "amplifier's gain.", ""]

    # GAIN
    out += ["## Differential gain, Eq. 4", "",
            "Eq. 4 is evaluated for each side and the two are averaged. The bench's `aid_db` is read at 1 kHz, "
            "and the gain at 10 Hz from the same run stands for DC.", "",
            "| corner | Eq. 4 (dB) | bench at 10 Hz (dB) | ratio (dB) | `aid_db` at 1 kHz | ratio (dB) |",
            "|---|---|---|---|---|---|"]
    for name in names:
        result = results[name]
        value, ac = db(result["eq4"]), result["ac"]
        out.append(f"| {name} | {value:.2f} | {ac['aid_10hz_db']:.2f} | {value - ac['aid_10hz_db']:+.2f} "
                   f"| {ac['aid_db']:.2f} | {value - ac['aid_db']:+.2f} |")
    reasons = [text for name in names for text in gain_reason(name, results[name])]
    out += [""] + notes(reasons, f"Eq. 4 holds within {GAIN_TOLERANCE:g} dB of the bench at every corner.")

    # INPUT RESISTANCE
    out += ["", "## Input resistance, Eq. 3 and the loop expression", "",
            "Each expression gives the resistance of one input. The bench's `rin_ohm` divides the differential "
            "input voltage by the drive current, which enters `inp` and leaves `inn`, so the two inputs are in "
            "series and the differential figure is the sum of the two sides. The loop expression is "
            "1/((gm1 + gmb1) gm2 (ro1 || r_src)) per side, Eq. 3 is 1/gm1 - 1/gm2 per side.", "",
            "| corner | loop expression (Ohm) | Eq. 3 (Ohm) | `rin_ohm` (Ohm) | loop / bench | Eq. 3 / bench |",
            "|---|---|---|---|---|---|"]
    for name in names:
        result = results[name]
        bench = result["ac"]["rin_ohm"]
        out.append(f"| {name} | {result['loop']:.2f} | {result['eq3']:.1f} | {bench:.2f} "
                   f"| {result['loop'] / bench:.3f} | {result['eq3'] / bench:.1f} |")
    reasons = [text for name in names for text in resistance_reason(name, results[name])]
    out += [""] + notes(reasons, "Both expressions hold within "
                        f"{RESISTANCE_TOLERANCE:.0%} of the bench at every corner.")

    # MATCHED CMRR
    out += ["", "## CMRR of the matched circuit, Eq. 6", "",
            "Eq. 6 is the product of the input factor (lambda1 + lambda2 alpha gm11/gm2)/(lambda1 - lambda2 "
            "alpha gm11/gm2), the tail factor 1 + 2 gm15 R_SS and the output factor (lambda3 + lambda3 lambda4)/"
            "(lambda3 - lambda3 lambda4), evaluated at node A and given as magnitudes. The bench's `cmrr_db` is "
            "read from `benches/coa/cm.sp` without mismatch.", "",
            "| corner | input factor | 1 + 2 gm15 R_SS | output factor | Eq. 6 (dB) | `cmrr_db` (dB) | ratio (dB) |",
            "|---|---|---|---|---|---|---|"]
    for name in names:
        result = results[name]
        terms, value = result["terms"]["p"], db(result["eq6"])
        low_in, low_out = input_factor(terms, -1), output_factor(terms, -1)
        ratio_in = f"{abs(input_factor(terms) / low_in):.1f}" if low_in else "inf"
        ratio_out = f"{abs(output_factor(terms) / low_out):.1f}" if low_out else "inf"
        out.append(f"| {name} | {ratio_in} | {1 + 2 * terms['gm15'] * terms['r_ss']:.3g} | {ratio_out} "
                   f"| {format_db(value)} | {result['cm']['cmrr_db']:.1f} "
                   f"| {format_db(value - result['cm']['cmrr_db'])} |")
    reasons = [text for name in names for text in cmrr_reason(name, results[name])]
    out += [""] + notes(reasons, f"Eq. 6 holds within {GAIN_TOLERANCE:g} dB of the bench at every corner.")

    # MISMATCH
    out += ["", "## CMRR under mismatch, the x y term", "",
            "Under mismatch a common-mode input reaches A and B as a differential signal, the gain stage "
            "amplifies it as it does a differential input, and the output mirrors turn part of the differential "
            "output into output common mode. We define, for each sample:", "",
            "- G_s = I(mcd_s)/I(m2_s) x I(mpm_s)/I(mpd_s) + I(mcx_s)/I(m2_s), the gain from input s into "
            "V(A) - V(B) through its own copy into its own node and its cross copy out of the other node.",
            "- O_s = I(mon_s)/I(mnd_s) + I(moc_o)/I(mnd_o) x I(mop_o)/I(mqd_o), the gain into output s from "
            "its own NMOS mirror and from the other side's PMOS mirror (o is the other side).",
            "- x = (G_p - G_n) / ((G_p + G_n)/2) and y = (O_p - O_n) / ((O_p + O_n)/2).", "",
            "A common-mode input i_c then gives the same V(A) - V(B) as a differential input x i_c, so the "
            "differential output is Aid x i_c, and a differential output i_od carries an output common mode of "
            "(y/4) i_od. With the bench's definitions (input common mode the mean of the pin currents, output "
            "common mode the mean of the output currents, Aid over the difference of each) CMRR = 4/|x y|, and "
            "the conversion figure `cmrr_dc_db` is 1/|x|. The plan's 16/(x y) counts x and y as the error of one "
            "mirror ratio among the four that feed A and B, or feed the two outputs. One ratio off by e moves "
            "G_p - G_n by e k with G near 2k, so our x is e/2, and likewise y, which turns 16 into 4.", "",
            "The currents are read in the same run as `cmrr_db`: the operating point is the `op` line that starts "
            "the control section of `benches/coa/cm.sp`, under `finmatch.spice.corner_header(kit, corner, "
            f"seed=n)` for n from 1 to {samples}. The same sums taken from gm in place of the drain current give "
            "the small-signal term beside it.", "",
            "| corner | term | worst, predicted (dB) | worst, bench (dB) | ratio (dB) | mean, predicted (dB) "
            "| mean, bench (dB) | ratio (dB) |", "|---|---|---|---|---|---|---|---|"]
    labels = (("cmrr", "current", "4/\\|x y\\| from currents, against `cmrr_db`"),
              ("cmrr", "gm", "4/\\|x y\\| from gm, against `cmrr_db`"),
              ("conversion", "current", "1/\\|x\\| from currents, against `cmrr_dc_db`"),
              ("conversion", "gm", "1/\\|x\\| from gm, against `cmrr_dc_db`"))
    for name in names:
        for what, source, label in labels:
            compared = compare(results[name]["samples"], what)
            predicted, bench = compared[source], compared["bench"]
            out.append(f"| {name} | {label} | {format_db(predicted['worst'])} | {bench['worst']:.1f} "
                       f"| {format_db(predicted['worst'] - bench['worst'])} | {format_db(predicted['mean'])} "
                       f"| {bench['mean']:.1f} | {format_db(predicted['mean'] - bench['mean'])} |")
    reasons = [text for name in names for text in mismatch_reason(name, results[name])]
    out += [""] + notes(reasons, f"The term holds within {GAIN_TOLERANCE:g} dB of the bench at every corner.")

    # LOOPS
    out.append("")
    if loop_rows is not None:
        section, _ = loops_section(loop_rows)
        out += section
    else:
        out += ["## Internal loops", "",
                f"The design target is {LOOP_TARGET:.0f} degrees of phase margin for each internal loop at every "
                f"corner. This run has no loop margins, so it failed: {loop_error}"]

    # SAMPLES
    out += ["", "## Samples", "",
            "x and y from drain currents, the CMRR they predict, the same from gm, and the bench's figures."]
    for name in names:
        out += ["", f"### {name}", "",
                "| seed | x | y | 4/\\|x y\\| (dB) | from gm (dB) | `cmrr_db` | `cmrr_dc_db` | `servo_ua` |",
                "|---|---|---|---|---|---|---|---|"]
        for sample in results[name]["samples"]:
            current = sample["current"]
            out.append(f"| {sample['seed']} | {current['x']:+.4f} | {current['y']:+.4f} "
                       f"| {format_db(db(current['cmrr']))} | {format_db(db(sample['gm']['cmrr']))} "
                       f"| {sample['cmrr_db']:.1f} | {sample['cmrr_dc_db']:.1f} | {sample['servo_ua']:.3f} |")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--out", default="build")
    parser.add_argument("--report", default=REPORT)
    parser.add_argument("--samples", type=int, default=len(SEEDS))
    parser.add_argument("--workers", type=int, default=WORKERS)
    args = parser.parse_args(argv)
    if not 1 <= args.samples <= len(SEEDS):
        parser.error(f"--samples must lie between 1 and {len(SEEDS)}")
    if not 1 <= args.workers <= (os.cpu_count() or 1):
        parser.error(f"--workers must lie between 1 and {os.cpu_count()}")

    began = time.monotonic()
    kit = get_kit(KIT)
    with open(LIMITS, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    run = provenance()

    # One copy of the netlist serves every run, so a rebuild midway cannot mix two.
    folder = os.path.join(args.out, "equations")
    os.makedirs(folder, exist_ok=True)
    netlist = os.path.join(folder, "coa.spice")
    shutil.copyfile(args.netlist, netlist)
    with open(netlist) as handle:
        fingers = finger_counts(handle.read())

    seeds = list(SEEDS)[:args.samples]
    table = jobs(kit, corners, netlist, fingers, seeds, folder)
    outputs = simulate(table, args.workers)
    results = evaluate(outputs, fingers, corners, seeds)
    run |= {"netlist": os.path.relpath(args.netlist, ROOT), "runs": len(table),
            "seconds": time.monotonic() - began, "workers": args.workers}

    # The loop runs follow the others, so that no more than three ngspice runs are alive at once.
    loop_rows = loop_error = None
    loops_began = time.monotonic()
    try:
        loop_rows = loop_margins(kit, corners, netlist, folder)
    except Exception as error:  # noqa: BLE001, reported in the document and the exit status
        loop_error = f"{type(error).__name__}: {error}"
    run["loop_seconds"] = time.monotonic() - loops_began

    text = report(results, corners, run, loop_rows, loop_error)
    with open(args.report, "w") as handle:
        handle.write(text)
    print(text)
    print(f"equations: {len(table)} runs in {run['seconds']:.0f} s, loops in {run['loop_seconds']:.0f} s")
    if loop_error:
        print(f"equations: no loop margins: {loop_error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
