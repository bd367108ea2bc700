"""CMRR and Aid of the COA's cm bench over fresh mismatch seeds, worst and spread at each sign-off corner."""

import argparse
import concurrent.futures
import hashlib
import math
import os
import re
import shutil
import statistics
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path[:0] = [HERE, ROOT]

import sizing  # noqa: E402
from sizing import KIT, LIMITS  # noqa: E402

from finmatch import spice  # noqa: E402
from finmatch.kit import get_kit  # noqa: E402

NETLIST = os.path.join(ROOT, "build", "spice", KIT, "coa.spice")

ROW = "cmrr"
GAIN_ROW = "aid"
FIGURES = ("cmrr_db", "cmrr_dc_db", "aid_db", "servo_ua")
SEEDS = "9001-9300"
WORKERS = 4                      # ngspice runs at once, one thread each


# LIMITS AND SEEDS

def lower_row(path, row, figure):
    """The limits file's table and its one row of that name, which reads the figure and has a lower limit alone."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    specs = [spec for spec in table.get("spec", []) if spec.get("name") == row]
    if len(specs) != 1:
        raise ValueError(f"{path} has {len(specs)} rows named {row}, not one")
    spec = specs[0]
    if spec.get("figure") != figure:
        raise ValueError(f"row {row} reads {spec.get('figure')!r}, not {figure}")
    if not isinstance(spec.get("min"), (int, float)) or "max" in spec:
        raise ValueError(f"row {row} has no lower limit alone: {spec!r}")
    return table, spec


def read_limits(path, row=ROW):
    """The row's corners and its lower limit, from a limits file."""
    table, spec = lower_row(path, row, "cm.cmrr_db")
    corners = table.get("corner", [])
    names = spec.get("corners", [corner["name"] for corner in corners])
    known = {corner["name"]: corner for corner in corners}
    if missing := [name for name in names if name not in known]:
        raise ValueError(f"row {row} names corners {missing} that {path} does not define")
    if not names:
        raise ValueError(f"row {row} has no corners")
    return [known[name] for name in names], float(spec["min"])


def gain_limit(path, row=GAIN_ROW):
    """The lower limit of the gain row, which the cm bench's aid_db is held to on every sample."""
    return float(lower_row(path, row, "ac.aid_db")[1]["min"])


def seed_range(text):
    """Seeds A to B, both included, from 'A-B'."""
    match = re.fullmatch(r"\s*(\d+)\s*-\s*(\d+)\s*", text)
    if not match:
        raise ValueError(f"seeds must be given as A-B, not {text!r}")
    first, last = int(match.group(1)), int(match.group(2))
    if first < 1:
        raise ValueError(f"a mismatch seed is a whole number from 1, not {first}")
    if last < first:
        raise ValueError(f"seed range {text!r} is empty")
    return range(first, last + 1)


def solver_options(path):
    """The [spice] options of a signoff configuration, so that a run solves as signoff's own runs do."""
    with open(path, "rb") as handle:
        try:
            table = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise ValueError(f"{path} cannot be read: {error}") from error
    options = table.get("spice", {}).get("options")
    if not isinstance(options, str) or not options.split():
        raise ValueError(f"{path} gives no [spice] options")
    return options


# SUMMARY

def sample(seed, output):
    """The bench's figures of one run; a missing or garbled figure raises."""
    return {"seed": seed, **spice.figures(output, FIGURES)}


def ranked(samples, figure, greatest=False):
    """Samples from worst to best in one figure, ties broken by the lower seed."""
    sign = -1 if greatest else 1
    return sorted(samples, key=lambda item: (sign * item[figure], item["seed"]))


def summarise(samples, limit, gain):
    """Worst two, mean, sigma and count under the limit of cmrr_db; worst and mean of the others, and the
    count of aid_db under the gain limit."""
    if not samples:
        raise ValueError("no samples to summarise")
    for item in samples:
        for figure in FIGURES:
            value = item.get(figure)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"seed {item.get('seed')}: {figure} has no number ({value!r})")

    def worst(figure, greatest=False):
        order = ranked(samples, figure, greatest)
        return {"worst": order[0][figure], "worst_seed": order[0]["seed"],
                "mean": statistics.fmean(item[figure] for item in samples)}

    values = [item["cmrr_db"] for item in samples]
    order = ranked(samples, "cmrr_db")
    cmrr = worst("cmrr_db") | {
        "next": order[1]["cmrr_db"] if len(order) > 1 else None,
        "next_seed": order[1]["seed"] if len(order) > 1 else None,
        "sigma": statistics.stdev(values) if len(values) > 1 else None,
        "under": sum(value < limit for value in values),
    }
    aid = worst("aid_db") | {"under": sum(item["aid_db"] < gain for item in samples)}
    return {"samples": len(samples), "cmrr_db": cmrr, "cmrr_dc_db": worst("cmrr_dc_db"), "aid_db": aid,
            "servo_ua": worst("servo_ua", greatest=True)}


def table(summaries, limit, gain):
    """Markdown table of one summary a corner."""
    def value(number, spec, seed=None):
        if number is None:
            return "-"
        return f"{number:{spec}}" + (f" ({seed})" if seed is not None else "")

    out = [f"| corner | samples | worst `cmrr_db` (seed) | next worst (seed) | mean | sigma "
           f"| under {limit:g} dB | worst `cmrr_dc_db` (seed) | mean | worst `aid_db` (seed) | mean "
           f"| under {gain:g} dB | worst `servo_ua` (seed) | mean |",
           "|---" * 14 + "|"]
    for name, summary in summaries.items():
        cmrr, conversion, servo = summary["cmrr_db"], summary["cmrr_dc_db"], summary["servo_ua"]
        aid = summary["aid_db"]
        out.append(f"| {name} | {summary['samples']} | {value(cmrr['worst'], '.2f', cmrr['worst_seed'])} "
                   f"| {value(cmrr['next'], '.2f', cmrr['next_seed'])} | {value(cmrr['mean'], '.2f')} "
                   f"| {value(cmrr['sigma'], '.2f')} | {cmrr['under']} "
                   f"| {value(conversion['worst'], '.2f', conversion['worst_seed'])} "
                   f"| {value(conversion['mean'], '.2f')} "
                   f"| {value(aid['worst'], '.2f', aid['worst_seed'])} | {value(aid['mean'], '.2f')} "
                   f"| {aid['under']} "
                   f"| {value(servo['worst'], '.3f', servo['worst_seed'])} | {value(servo['mean'], '.3f')} |")
    return out


# RUNS

def jobs(kit, corners, netlist, seeds, out, options=None):
    table = []
    for corner in corners:
        for seed in seeds:
            title, body = sizing.bench_deck(kit, corner, netlist, "cm", seed=seed).split("\n", 1)
            if options:
                body = f".options {options}\n" + body
            folder = os.path.join(out, corner["name"], f"seed{seed}")
            table.append(((corner["name"], seed), f"{title}\n{body}", folder))
    return table


def run(key, deck, folder):
    output = sizing.run_ngspice(deck, folder, "cm")
    with open(os.path.join(folder, "cm.log"), "w") as handle:
        handle.write(output)
    return sample(key[1], output)


def simulate(table, workers):
    """Samples by (corner, seed), and the error of every run that failed or could not be read."""
    samples, failures = {}, {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {key: pool.submit(run, key, deck, folder) for key, deck, folder in table}
        for key, future in futures.items():
            try:
                samples[key] = future.result()
            except Exception as error:  # noqa: BLE001, every failure is listed and fails the score
                failures[key] = f"{type(error).__name__}: {error}"
    return samples, failures


def checksum(path):
    with open(path, "rb") as handle:
        return hashlib.md5(handle.read()).hexdigest()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--seeds", default=SEEDS, help=f"A-B, both included (default {SEEDS})")
    parser.add_argument("--corner", action="append", help="a corner of the row, repeated for more")
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--config", help="a signoff configuration whose [spice] options every run takes, "
                                         "for an extracted netlist")
    parser.add_argument("--out", default="build")
    parser.add_argument("--report", help="markdown file for the table")
    args = parser.parse_args(argv)

    try:
        seeds = seed_range(args.seeds)
    except ValueError as error:
        parser.error(str(error))
    if not 1 <= args.workers <= (os.cpu_count() or 1):
        parser.error(f"--workers must lie between 1 and {os.cpu_count()}")
    corners, limit = read_limits(LIMITS)
    gain = gain_limit(LIMITS)
    if args.corner:
        known = {corner["name"]: corner for corner in corners}
        if unknown := [name for name in args.corner if name not in known]:
            parser.error(f"row {ROW} has no corners {unknown}, only {sorted(known)}")
        corners = [known[name] for name in dict.fromkeys(args.corner)]
    if not os.path.isfile(args.netlist):
        parser.error(f"no netlist {args.netlist}; make schematics writes it")
    options = None
    if args.config:
        try:
            options = solver_options(args.config)
        except (OSError, ValueError) as error:
            parser.error(str(error))

    # One copy of the netlist serves every run, so a rebuild midway cannot mix two.
    folder = os.path.join(args.out, "score")
    os.makedirs(folder, exist_ok=True)
    netlist = os.path.join(folder, "coa.spice")
    shutil.copyfile(args.netlist, netlist)
    digest = checksum(netlist)

    kit = get_kit(KIT)
    samples, failures = simulate(jobs(kit, corners, netlist, seeds, folder, options), args.workers)
    for (corner, seed), error in failures.items():
        print(f"score: {corner} seed {seed} failed: {error}", file=sys.stderr)
    if failures:
        print(f"score: {len(failures)} of {len(failures) + len(samples)} runs failed, no summary",
              file=sys.stderr)
        return 1

    summaries = {corner["name"]: summarise([samples[(corner["name"], seed)] for seed in seeds], limit, gain)
                 for corner in corners}
    lines = [f"Mismatch seeds {seeds[0]} to {seeds[-1]} of `benches/coa/cm.sp` on `{args.netlist}` "
             f"(md5 {digest})" + (f", with the options `{options}` of `{args.config}`" if options else "")
             + f". The limits of rows `{ROW}`, {limit:g} dB, and `{GAIN_ROW}`, {gain:g} dB, are read from "
             f"`{os.path.relpath(LIMITS, ROOT)}`.", ""] + table(summaries, limit, gain)
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if args.report:
        with open(args.report, "w") as handle:
            handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
