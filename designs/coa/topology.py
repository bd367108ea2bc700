"""The COA on SKY130 as data: one entry per device, with its role, kind, terminals and size key."""

from dataclasses import dataclass

PORTS = ("inp", "inn", "outp", "outn", "iref", "vdd", "vss")

# Nets of each side. The p side takes inp, feeds node A and its M15 drives
# the fold of the p side.
SIDES = {
    "p": {"in": "inp", "hi": "a", "out": "outp"},
    "n": {"in": "inn", "hi": "b", "out": "outn"},
}
OTHER = {"p": "n", "n": "p"}


@dataclass(frozen=True)
class Device:
    name: str
    role: str
    kind: str                 # nmos, pmos, res or cap
    nets: tuple               # d g s b for transistors, a b sub for resistors, top bottom for capacitors
    size: str                 # key into the size table


# SIDED DEVICES
# Written once with {s} for the side letter and {in}, {hi}, {out} for the
# side's nets. A trailing "_o" reads the opposite side.
SIDED = [
    # input current buffer
    ("m1{s}", "input device M1, common gate", "nmos", ("x1{s}", "vbcg", "{in}", "vss"), "m1"),
    ("m2{s}", "source-grounded input device M2", "nmos", ("{in}", "x1{s}", "vss", "vss"), "m2"),
    ("mib{s}", "IB1 source", "pmos", ("ib{s}", "vbp", "vdd", "vdd"), "ib1"),
    ("mibc{s}", "IB1 source cascode", "pmos", ("x1{s}", "vcasp", "ib{s}", "vdd"), "ib1c"),

    # signal copies; both copies sit under a cascode at vbcg, so that they work at
    # one drain voltage and put equal currents into A and B
    ("mcd{s}", "copy of M2 into the PMOS diode", "nmos", ("oc{s}", "x1{s}", "vss", "vss"), "copy"),
    ("mcdc{s}", "own copy cascode", "nmos", ("y{s}", "vbcg", "oc{s}", "vss"), "copyc"),
    ("mpd{s}", "PMOS diode of the copy", "pmos", ("yc{s}", "y{s}", "vdd", "vdd"), "pmirror"),
    ("mpdc{s}", "PMOS diode cascode", "pmos", ("y{s}", "vcasp", "yc{s}", "vdd"), "pmirrorc"),
    ("mpm{s}", "PMOS mirror into the own high-impedance node", "pmos", ("hc{s}", "y{s}", "vdd", "vdd"), "pmirror"),
    ("mpmc{s}", "PMOS mirror cascode", "pmos", ("{hi}", "vcasp", "hc{s}", "vdd"), "pmirrorc"),
    ("mcx{s}", "copy of M2 from the opposite high-impedance node", "nmos", ("xc{s}", "x1{s}", "vss", "vss"), "copy"),
    ("mcxc{s}", "cross copy cascode", "nmos", ("{hi_o}", "vbcg", "xc{s}", "vss"), "copyc"),

    # common-mode loop at A and B
    ("mcf{s}", "common-mode fixed source", "pmos", ("fc{s}", "vbp", "vdd", "vdd"), "cmsource"),
    ("mcfc{s}", "common-mode fixed source cascode", "pmos", ("{hi}", "vcasp", "fc{s}", "vdd"), "cmsourcec"),
    ("mcs{s}", "common-mode controlled sink", "nmos", ("sc{s}", "vcm", "vss", "vss"), "cmsink"),
    ("mcsc{s}", "common-mode controlled sink cascode", "nmos", ("{hi}", "vbcg", "sc{s}", "vss"), "cmsinkc"),

    # gain stage drains and fold
    ("mfs{s}", "PMOS source at the gain-stage drain", "pmos", ("f{s}", "vbp", "vdd", "vdd"), "foldsource"),
    ("mfc{s}", "folded PMOS cascode", "pmos", ("d{s}", "vcasp", "f{s}", "vdd"), "fold"),
    ("mnd{s}", "NMOS diode of the fold", "nmos", ("d{s}", "d{s}", "vss", "vss"), "ndiode"),

    # output stage; the NMOS mirror sinks from the own output and the PMOS
    # mirror sources into the opposite one (the cross-coupled connection)
    ("mon{s}", "output NMOS mirror", "nmos", ("{out}", "d{s}", "vss", "vss"), "outn"),
    ("moc{s}", "NMOS copy into the output PMOS diode", "nmos", ("q{s}", "d{s}", "vss", "vss"), "outn"),
    ("mqd{s}", "output PMOS diode", "pmos", ("q{s}", "q{s}", "vdd", "vdd"), "outp"),
    ("mop{s}", "output PMOS mirror, cross-coupled", "pmos", ("{out_o}", "q{s}", "vdd", "vdd"), "outp"),

    # compensation: the dominant pole at the high-impedance node, and the
    # nulling resistor's zero. The resistor sits between the node and the top
    # plate so that every bottom plate, and the array's dummies, stay at vss.
    ("rz{s}", "nulling resistor", "res_p", ("{hi}", "z{s}", "vss"), "rz"),
    ("cc{s}", "compensation capacitor", "cap", ("z{s}", "vss"), "cc"),
]

# GAIN STAGE PAIR
PAIR = [
    ("m15", "gain-stage pair M15", "nmos", ("fp", "a", "tail", "vss"), "gain"),
    ("m16", "gain-stage pair M16", "nmos", ("fn", "b", "tail", "vss"), "gain"),
]

# SHARED DEVICES
SHARED = [
    # regulated tail and its auxiliary amplifier
    ("mt1", "tail current source", "nmos", ("t1", "vbn", "vss", "vss"), "tail"),
    ("mt2", "tail cascode, regulated", "nmos", ("tail", "vt2", "t1", "vss"), "tailc"),
    ("mta", "auxiliary amplifier input at the reference", "pmos", ("tl", "vrt", "ts", "vdd"), "auxin"),
    ("mtb", "auxiliary amplifier input at the tail source node", "pmos", ("vt2", "t1", "ts", "vdd"), "auxin"),
    ("mtt", "auxiliary amplifier tail", "pmos", ("ts", "vbp", "vdd", "vdd"), "auxtail"),
    ("mtl", "auxiliary amplifier load diode", "nmos", ("tl", "tl", "vss", "vss"), "auxload"),
    ("mtm", "auxiliary amplifier load mirror", "nmos", ("vt2", "tl", "vss", "vss"), "auxload"),
    # Without ct the tail loop crosses over near 100 MHz, past the pole at t1,
    # with 9 to 18 degrees of margin.
    ("ct", "auxiliary amplifier compensation", "cap", ("vt2", "vss"), "ct"),

    # common-mode error amplifier; the pair's common source (the tail node)
    # follows the common mode of A and B and is the sense. Both loads are
    # diodes and the sinks at A and B mirror the reference side's, so A and B
    # hold the loop's only slow pole: a mirror load would add a second
    # high-impedance node, and the loop then rings near 6 MHz. The input pair
    # sits in its own well tied to its sources, so that its inputs near 0.26 V
    # leave the tail source its headroom at ss and -40 C.
    ("mea", "common-mode amplifier input at the sense", "pmos", ("el", "tail", "es", "es"), "cmin"),
    ("meb", "common-mode amplifier input at the reference", "pmos", ("vcm", "vrc", "es", "es"), "cmin"),
    ("met", "common-mode amplifier tail", "pmos", ("es", "vbp", "vdd", "vdd"), "cmtail"),
    ("mel", "common-mode amplifier load diode at the sense side", "nmos", ("el", "el", "vss", "vss"), "cmload"),
    ("mem", "common-mode amplifier load diode, mirrored by the sinks", "nmos", ("vcm", "vcm", "vss", "vss"), "cmload"),

    # bias from the reference current
    ("mbn", "reference diode", "nmos", ("iref", "iref", "vss", "vss"), "tail"),
    ("mbp", "bias NMOS into the PMOS reference", "nmos", ("pc", "iref", "vss", "vss"), "biasn"),
    ("mpr", "PMOS reference diode", "pmos", ("pr", "pc", "vdd", "vdd"), "biasp"),
    ("mprc", "PMOS reference cascode", "pmos", ("pc", "vcasp", "pr", "vdd"), "biaspc"),
    ("mbc", "bias NMOS into the PMOS cascode diode", "nmos", ("vcasp", "iref", "vss", "vss"), "biasn"),
    ("mcp", "PMOS cascode bias diode", "pmos", ("vcasp", "vcasp", "cp", "vdd"), "biascp"),
    ("rcp", "PMOS cascode bias drop", "res_p", ("vdd", "cp", "vss"), "rcasp"),
    ("mgs", "PMOS source into the vbcg diode", "pmos", ("gs", "pc", "vdd", "vdd"), "biasp"),
    ("mgd", "vbcg diode, at M1's current density", "nmos", ("gs", "gs", "gr", "vss"), "biascg"),
    ("rgd", "vbcg drop", "res_p", ("gr", "vss", "vss"), "rcg"),
    ("mrs", "PMOS source into the reference string", "pmos", ("rs", "pc", "vdd", "vdd"), "biasp"),
    ("rrc", "upper resistor of the reference string", "res_p", ("rs", "rm", "vss"), "rref"),
    ("rrt", "lower resistor of the reference string", "res_p", ("rm", "vss", "vss"), "rref"),
]

# NETS NAMED ELSEWHERE
# vbp is the gate of every PMOS current source, pc the reference diode's
# gate node; the two are one net.
ALIASES = {"vbp": "pc", "vbn": "iref", "vrc": "rs", "vrt": "rm", "vbcg": "gs"}


def _side_nets(side):
    nets = dict(SIDES[side])
    for key, value in SIDES[OTHER[side]].items():
        nets[f"{key}_o"] = value
    nets["s"] = side
    return nets


def _resolve(net):
    return ALIASES.get(net, net)


def devices():
    """Every device of the block, the sided ones once for each side."""
    table = []
    for side in SIDES:
        nets = _side_nets(side)
        for name, role, kind, terminals, size in SIDED:
            table.append(Device(name.format(**nets), role, kind,
                                tuple(_resolve(t.format(**nets)) for t in terminals), size))
    for name, role, kind, terminals, size in PAIR + SHARED:
        table.append(Device(name, role, kind, tuple(_resolve(t) for t in terminals), size))
    return table


def size_keys():
    return sorted({device.size for device in devices()})
