"""Phase margins of the COA's internal loops, read with Tian's loop-gain probe in the circuit of benches/coa/ac.sp."""

import argparse
import math
import os
import re
import sys
import time
import tomllib
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path[:0] = [HERE, ROOT]

from sizing import run_ngspice  # noqa: E402

from finmatch import spice  # noqa: E402
from finmatch.kit import get_kit  # noqa: E402

LIMITS = os.path.join(ROOT, "signoff", "coa_sky130.limits.toml")
NETLIST = os.path.join(ROOT, "build", "spice", "sky130", "coa.spice")
BENCH = os.path.join(ROOT, "benches", "coa", "ac.sp")
BLOCK = "coa"
INSTANCE = "xdut"                # the block's instance in the bench
TARGET = 45.0                    # degrees, each internal loop at every corner
SWEEP = "dec 100 10 10g"
GAIN_AT = 10                     # Hz, the low end of the sweep
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")

# The bench's servo corner of 0.1 mHz still closes a loop through M1's drain
# once the follower is broken at M2's gate, and that loop peaks near 2 kHz. Its
# corner is lowered for these runs, which leaves the operating point as it is.
SERVO_CORNER = 1e-10             # Hz

# LOOPS
# Each loop is broken at one net. The gates of the listed devices' fingers
# move to the load side; every other connection stays on the driver side.
Loop = namedtuple("Loop", "name net loads")

LOOPS = [
    Loop("cm", "vcm", ("mcsp", "mcsn")),
    Loop("tail", "vt2", ("mt2",)),
    Loop("follower_p", "x1p", ("m2p",)),
    Loop("follower_n", "x1n", ("m2n",)),
]


def load_net(loop):
    return f"{loop.net}_load"


# NETLIST REWRITE

def _nodes(lines):
    """Every token of the element lines that can be a net: all but names and key=value parameters."""
    nodes = set()
    for line in lines:
        tokens = line.lower().split()
        if tokens and tokens[0][0] not in "*.+":
            nodes |= {token for token in tokens[1:] if "=" not in token}
    return nodes


def _block(lines, name):
    """First and last line index of the named subcircuit."""
    start = end = None
    for index, line in enumerate(lines):
        tokens = line.lower().split()
        if tokens[:2] == [".subckt", name]:
            if start is not None:
                raise ValueError(f"subcircuit {name} is defined twice")
            start = index
        elif start is not None and end is None and tokens[:1] == [".ends"]:
            end = index
    if start is None or end is None:
        raise ValueError(f"no complete subcircuit {name} in the netlist")
    return start, end


def break_loops(text, loops, block=BLOCK):
    """The netlist with each loop broken at its net and a probe across the break.

    The probe of each loop is a series source vloop_<loop> from the driver side
    to the load side and a current source iloop_<loop> into the driver side,
    both 0 V and 0 A with no AC, so the circuit is unchanged until a run sets
    one of them.
    """
    lines = text.splitlines()
    start, end = _block(lines, block)
    ports = set(lines[start].lower().split()[2:])
    nets = ports | _nodes(lines[start + 1:end])

    probes = []
    for loop in loops:
        if not re.fullmatch(r"[a-z]\w*", loop.name):
            raise ValueError(f"loop name {loop.name!r} is no SPICE name")
        net, load = loop.net.lower(), load_net(loop).lower()
        if net not in nets:
            raise ValueError(f"loop {loop.name}: net {loop.net} is not in subcircuit {block}")
        if load in nets:
            raise ValueError(f"loop {loop.name}: net {load} is already in subcircuit {block}")
        if not loop.loads:
            raise ValueError(f"loop {loop.name} names no load device")

        for device in loop.loads:
            finger = re.compile(rf"x{re.escape(device.lower())}f\d+")
            moved = 0
            for index in range(start + 1, end):
                tokens = lines[index].split()
                if not tokens or not finger.fullmatch(tokens[0].lower()):
                    continue
                if len(tokens) < 5 or tokens[2].lower() != net:
                    gate = tokens[2] if len(tokens) > 2 else "missing"
                    raise ValueError(f"loop {loop.name}: gate of {tokens[0]} is {gate}, not {loop.net}")
                tokens[2] = load
                lines[index] = " ".join(tokens)
                moved += 1
            if not moved:
                raise ValueError(f"loop {loop.name}: subcircuit {block} has no finger of {device}")

        # The net must keep a driver once its loads have moved.
        if net not in ports | _nodes(lines[start + 1:end]):
            raise ValueError(f"loop {loop.name}: nothing is left on the driver side of {loop.net}")
        nets.add(load)
        probes += [f"Vloop_{loop.name} {load} {net} dc 0 ac 0",
                   f"Iloop_{loop.name} 0 {net} dc 0 ac 0"]

    lines[end:end] = ["* LOOP PROBES"] + probes
    return "\n".join(lines) + "\n"


# DECK

def _quiet(body):
    """The bench's circuit with the AC magnitude and phase of every independent source removed."""
    out = []
    for line in body.splitlines():
        tokens = line.split()
        lower = [token.lower() for token in tokens]
        if tokens and lower[0][0] in "vi" and "ac" in lower:
            at = lower.index("ac")
            rest = at + 2
            if rest < len(tokens) and NUMBER.fullmatch(tokens[rest]):
                rest += 1
            line = " ".join(tokens[:at] + tokens[rest:])
        out.append(line)
    return "\n".join(out)


def _vectors(loop):
    node = f"{INSTANCE}.{loop.net.lower()}"
    return f"v({node}) v({INSTANCE}.{load_net(loop).lower()}) i(v.{INSTANCE}.vloop_{loop.name})"


def deck(header, netlist, loops):
    """The ac bench's circuit around the broken block, with two AC runs a loop."""
    body = spice.read_deck(BENCH)[1]
    if ".control" not in body:
        raise ValueError(f"{BENCH} has no control section")
    body = _quiet(body[:body.index(".control")])
    if not re.search(rf"(?im)^{INSTANCE}\s.*\s{BLOCK}\s*$", body):
        raise ValueError(f"{BENCH} has no instance {INSTANCE} of {BLOCK}")
    if not re.search(r"(?im)^\.param\s+servo_corner\s*=", body):
        raise ValueError(f"{BENCH} sets no servo_corner")

    runs = []
    for loop in loops:
        source = f"{INSTANCE}.vloop_{loop.name}"
        shunt = f"{INSTANCE}.iloop_{loop.name}"
        runs += [f"alter @v.{source}[acmag] = 1", f"ac {SWEEP}", f"wrdata {loop.name}_voltage.txt {_vectors(loop)}",
                 f"alter @v.{source}[acmag] = 0", f"alter @i.{shunt}[acmag] = 1", f"ac {SWEEP}",
                 f"wrdata {loop.name}_current.txt {_vectors(loop)}", f"alter @i.{shunt}[acmag] = 0"]
    return (f"finmatch COA internal loop gains, generated by designs/coa/loops.py\n{header}"
            f".include \"{os.path.abspath(netlist)}\"\n{body}.param servo_corner = {SERVO_CORNER}\n"
            ".control\nset num_threads=1\n" + "\n".join(runs) + "\n.endc\n.end\n")


# OUTPUT

def read_run(path, count=3):
    """Frequencies and complex vectors of one wrdata file."""
    if not os.path.exists(path):
        raise FileNotFoundError(f"ngspice wrote no {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            try:
                values = [float(token) for token in line.split()]
            except ValueError:
                raise ValueError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
            if len(values) != 3 * count:
                raise ValueError(f"{path}:{number}: {len(values)} columns, not {3 * count}")
            if not all(math.isfinite(value) for value in values):
                raise ValueError(f"{path}:{number}: a value is not finite")
            rows.append(values)
    if len(rows) < 2:
        raise ValueError(f"{path} holds {len(rows)} points")
    data = np.array(rows)
    frequency = data[:, 0]
    if any(not np.array_equal(data[:, 3 * k], frequency) for k in range(count)):
        raise ValueError(f"{path}: the vectors have different frequencies")
    if not np.all(np.diff(frequency) > 0) or frequency[0] <= 0:
        raise ValueError(f"{path}: frequencies do not rise from above 0 Hz")
    return frequency, [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)]


def loop_gain(voltage, current):
    """Loop gain T from the two runs, with T positive at low frequency for negative feedback.

    In the voltage run the probe source sets v(load) - v(drive) = 1, so
    Tv = -v(drive) / v(load). In the current run 1 A enters the driver side,
    the load draws -i(vloop) and the driver side gives -1 - i(vloop), so
    Ti = -(-1 - i(vloop)) / (-i(vloop)) = -1 / i(vloop) - 1. Middlebrook's
    combination T = (Tv Ti - 1) / (Tv + Ti + 2) is exact for a loop loaded on
    both sides of the break, as Tian et al. show for this probe.
    """
    frequency, (drive, load, _) = voltage
    other, (_, _, probe) = current
    if not np.array_equal(frequency, other):
        raise ValueError("the voltage and current runs have different frequencies")
    with np.errstate(divide="ignore", invalid="ignore"):
        tv = -drive / load
        ti = -1 / probe - 1
        gain = (tv * ti - 1) / (tv + ti + 2)
    if not np.all(np.isfinite(gain)):
        raise ValueError("the loop gain is not finite at every frequency")
    return frequency, gain


def margin(frequency, gain, at=GAIN_AT):
    """Crossover, phase margin and gain at `at` of a loop gain T.

    The margin is 180 degrees plus the phase of T at its last falling 0 dB
    crossing, with the phase unwrapped from the lowest frequency. T must have a
    positive real part there, which is negative feedback.
    """
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    if gain.real[0] <= 0:
        phase = math.degrees(np.angle(gain[0]))
        raise ValueError(f"loop gain has phase {phase:.1f} deg at {frequency[0]:g} Hz: no negative feedback")
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:g} Hz lies outside the sweep")

    decibels = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    falls = [index for index in range(len(gain) - 1) if decibels[index] >= 0 > decibels[index + 1]]
    if not falls:
        raise ValueError("loop gain never falls through 0 dB")
    if decibels[-1] >= 0:
        raise ValueError(f"loop gain is {decibels[-1]:.1f} dB at the top of the sweep")

    last = falls[-1]
    share = decibels[last] / (decibels[last] - decibels[last + 1])
    logs = np.log10(frequency)
    crossover = 10 ** (logs[last] + share * (logs[last + 1] - logs[last]))
    crossing_phase = phase[last] + share * (phase[last + 1] - phase[last])
    return {"crossover_hz": float(crossover), "margin_deg": float(180 + crossing_phase),
            "gain_db": float(np.interp(math.log10(at), logs, decibels))}


# RUNS

def measure(header, netlist, folder, loops=LOOPS):
    """Crossover, margin and gain of each loop of the netlist under one model header."""
    os.makedirs(folder, exist_ok=True)
    with open(netlist) as handle:
        text = break_loops(handle.read(), loops)
    broken = os.path.join(folder, "coa_loops.spice")
    with open(broken, "w") as handle:
        handle.write(f"* Generated by designs/coa/loops.py from {netlist}: the block with its loops broken\n{text}")
    for loop in loops:
        for run in ("voltage", "current"):
            path = os.path.join(folder, f"{loop.name}_{run}.txt")
            if os.path.exists(path):
                os.remove(path)
    run_ngspice(deck(header, broken, loops), folder, "loops")

    results = {}
    for loop in loops:
        voltage = read_run(os.path.join(folder, f"{loop.name}_voltage.txt"))
        current = read_run(os.path.join(folder, f"{loop.name}_current.txt"))
        try:
            results[loop.name] = margin(*loop_gain(voltage, current))
        except ValueError as error:
            raise ValueError(f"loop {loop.name} in {folder}: {error}") from None
    return results


def margins(kit, corners, netlist, out, loops=LOOPS, workers=3):
    """One row a loop and corner: loop, corner, crossover_hz, margin_deg and gain_db."""
    if isinstance(kit, str):
        kit = get_kit(kit)
    if not corners:
        raise ValueError("no corner to run")
    headers = [spice.corner_header(kit, corner) for corner in corners]

    def one(item):
        corner, header = item
        return measure(header, netlist, os.path.join(out, "loops", corner["name"]), loops)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(one, zip(corners, headers)))
    return [{"loop": loop.name, "corner": corner["name"], **result[loop.name]}
            for loop in loops for corner, result in zip(corners, results)]


def worst(rows):
    """The row with the least margin."""
    if not rows:
        raise ValueError("no rows")
    return min(rows, key=lambda row: row["margin_deg"])


def under(rows, target=TARGET):
    return [row for row in rows if row["margin_deg"] < target]


def table(rows):
    lines = ["| loop | corner | crossover (MHz) | margin (deg) | gain at 10 Hz (dB) |", "|---|---|---|---|---|"]
    lines += [f"| {row['loop']} | {row['corner']} | {row['crossover_hz'] / 1e6:.2f} | {row['margin_deg']:.1f} "
              f"| {row['gain_db']:.1f} |" for row in rows]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--out", default="build")
    parser.add_argument("--corners", nargs="*", help="corner names, every corner of the limits by default")
    args = parser.parse_args(argv)

    with open(LIMITS, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    if args.corners:
        unknown = set(args.corners) - {corner["name"] for corner in corners}
        if unknown:
            raise SystemExit(f"unknown corners: {', '.join(sorted(unknown))}")
        corners = [corner for corner in corners if corner["name"] in args.corners]

    began = time.monotonic()
    rows = margins("sky130", corners, args.netlist, args.out)
    print(table(rows))
    least = worst(rows)
    print(f"\nleast margin: {least['loop']} at {least['corner']}, {least['margin_deg']:.1f} deg; "
          f"{time.monotonic() - began:.0f} s")
    for row in under(rows):
        print(f"under {TARGET:g} deg: {row['loop']} at {row['corner']} by {TARGET - row['margin_deg']:.1f} deg")
    return 1 if under(rows) else 0


if __name__ == "__main__":
    sys.exit(main())
