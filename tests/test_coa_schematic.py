"""Unit tests of the COA topology and its schematic writer."""

import json
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "designs" / "coa"), str(ROOT)]

import schematic  # noqa: E402
import topology  # noqa: E402
from topology import Device  # noqa: E402

from finmatch.kit import KitError, get_kit  # noqa: E402

SIZES = ROOT / "designs" / "coa" / "sky130.toml"
COUNT = {"nmos": "fingers", "pmos": "fingers", "res": "segments", "res_p": "segments", "cap": "units"}
RAILS = {"vdd", "vss"}


def load_sizes():
    with open(SIZES, "rb") as handle:
        return tomllib.load(handle)


def dump_sizes(sizes, path):
    lines = []
    for key, table in sizes.items():
        lines.append(f"[{key}]")
        lines.extend(f"{name} = {json.dumps(value)}" for name, value in table.items())
    path.write_text("\n".join(lines) + "\n")
    return path


def by_name():
    return {device.name: device for device in topology.devices()}


def side_swap():
    swap = {}
    for key, net in topology.SIDES["p"].items():
        swap[net], swap[topology.SIDES["n"][key]] = topology.SIDES["n"][key], net
    for _, _, _, terminals, _ in topology.SIDED:
        for net in terminals:
            if "{s}" in net:
                p, n = net.replace("{s}", "p"), net.replace("{s}", "n")
                swap[p], swap[n] = n, p
    return swap


def diode_stacks(devices):
    """Series chains that hold a diode-connected PMOS and a diode-connected NMOS."""
    transistors = {device.name: device for device in devices if device.kind in ("nmos", "pmos")}
    channel = defaultdict(list)
    for device in transistors.values():
        channel[device.nets[0]].append(device.name)
        channel[device.nets[2]].append(device.name)

    # join chains through two-terminal nets
    chain = {name: {name} for name in transistors}
    for net, names in channel.items():
        if len(names) == 2 and net not in RAILS:
            joined = chain[names[0]] | chain[names[1]]
            for name in joined:
                chain[name] = joined

    stacks = []
    for members in {frozenset(members) for members in chain.values()}:
        nets = {net for name in members for net in (transistors[name].nets[0], transistors[name].nets[2])} - RAILS
        diodes = {transistors[name].kind for name in members if transistors[name].nets[1] in nets}
        if diodes == {"nmos", "pmos"}:
            stacks.append(sorted(members))
    return stacks


def mos(name, kind, drain, gate, source):
    rail = "vdd" if kind == "pmos" else "vss"
    return Device(name, "", kind, (drain, gate, source, rail), "")


@pytest.mark.parametrize("key", topology.size_keys())
def test_size_table_covers_every_key(key, tmp_path):
    assert schematic.read_sizes(SIZES)
    sizes = load_sizes()
    del sizes[key]
    with pytest.raises(KeyError) as error:
        schematic.read_sizes(dump_sizes(sizes, tmp_path / "sizes.toml"))
    assert error.value.args[0].endswith(f"has no size for: {key}")


def test_subcircuit_has_one_kit_instance_per_finger(kit, tmp_path):
    lines = Path(schematic.write("sky130", SIZES, tmp_path)).read_text().splitlines()
    assert lines[0] == ".subckt coa inp inn outp outn iref vdd vss"
    assert lines[-1] == ".ends coa"

    # instances against the size table
    sizes = load_sizes()
    instances = [line for line in lines[1:-1] if not line.startswith("*")]
    assert len(instances) == sum(sizes[device.size][COUNT[device.kind]] for device in topology.devices())

    # kit models only, one finger a line
    models = set(kit.devices.values()) | {model for widths in kit.passives.values() for model in widths.values()}
    for line in instances:
        names = [token for token in line.split() if "=" not in token]
        assert line.startswith("X") and names[-1] in models, line
        assert not re.search(r"\bm=", line), line
        if names[-1] in kit.devices.values():
            assert line.endswith(" nf=1"), line


def test_no_open_port_or_dangling_net():
    devices_on = defaultdict(set)
    for device in topology.devices():
        for net in device.nets:
            devices_on[net].add(device.name)
    assert set(topology.PORTS) <= set(devices_on)
    dangling = [net for net, names in devices_on.items() if net not in topology.PORTS and len(names) < 2]
    assert dangling == []


@pytest.mark.parametrize("key, field, value, error, message", [
    ("m1", "kind", "pmos", ValueError, r"size 'm1' is for pmos, device m1p is nmos"),
    ("rref", "w", 400, KeyError, r"no res_p 400 nm wide"),
])
def test_bad_size_entry(kit, key, field, value, error, message):
    sizes = load_sizes()
    sizes[key][field] = value
    with pytest.raises(error, match=message):
        schematic.subcircuit(kit, sizes)


def test_unknown_kit():
    with pytest.raises(KitError, match=r"unknown kit 'nokit'"):
        get_kit("nokit")


@pytest.mark.parametrize("template", [entry[0] for entry in topology.SIDED])
def test_sides_mirror(template):
    devices, swap = by_name(), side_swap()
    p, n = devices[template.format(s="p")], devices[template.format(s="n")]
    assert (p.role, p.kind, p.size) == (n.role, n.kind, n.size)
    assert tuple(swap.get(net, net) for net in p.nets) == n.nets


def test_no_diode_stack():
    assert diode_stacks(topology.devices()) == []


@pytest.mark.parametrize("devices, found", [
    ([mos("mp", "pmos", "x", "x", "vdd"), mos("mn", "nmos", "x", "x", "vss")], True),
    ([mos("mp", "pmos", "c", "x", "vdd"), mos("mpc", "pmos", "x", "bias", "c"),
      mos("mn", "nmos", "x", "x", "vss")], True),
    ([mos("mp", "pmos", "x", "x", "vdd"), mos("mn", "nmos", "x", "bias", "vss")], False),
], ids=["diodes", "cascode-diode", "current-source"])
def test_diode_stack_check(devices, found):
    assert bool(diode_stacks(devices)) == found


def test_cross_connection():
    devices = by_name()
    assert devices["monp"].nets[0] == "outp"
    assert devices["mopp"].nets[0] == "outn"
    assert devices["mcxcp"].nets[0] == "b"
    assert devices["mcxcp"].nets[2] == devices["mcxp"].nets[0]


@pytest.mark.parametrize("side", ["p", "n"])
def test_both_copies_under_one_cascode_bias(side):
    """The own copy and the cross copy work at one drain voltage, so their currents into A and B balance."""
    devices = by_name()
    own, cross = devices[f"mcd{side}"], devices[f"mcx{side}"]
    cascodes = [d for d in devices.values() if d.kind == "nmos" and d.nets[2] in (own.nets[0], cross.nets[0])]
    assert sorted(d.name for d in cascodes) == [f"mcdc{side}", f"mcxc{side}"]
    assert {d.nets[1] for d in cascodes} == {devices["m1p"].nets[1]}
    assert {d.size for d in cascodes} == {"copyc"}
    assert devices[f"mcdc{side}"].nets[0] == devices[f"mpd{side}"].nets[1]


@pytest.mark.parametrize("side, node", [("p", "a"), ("n", "b")])
def test_compensation_branch_order(side, node):
    """High-impedance node, nulling resistor, capacitor's top plate; the bottom plate on vss."""
    devices = by_name()
    resistor, capacitor = devices[f"rz{side}"], devices[f"cc{side}"]
    top, bottom = capacitor.nets
    assert resistor.nets == (node, top, "vss")
    assert top not in RAILS and bottom == "vss"
    assert [d.name for d in devices.values() if top in d.nets] == [resistor.name, capacitor.name]


def test_every_capacitor_bottom_on_vss():
    """The MiM arrays' dummies take their bottom-plate net, which must be a rail."""
    assert [d.name for d in topology.devices() if d.kind == "cap" and d.nets[1] != "vss"] == []
