"""The primitives' own sign-off cells: three sizes of each NMOS primitive and of the passives, one of each PMOS one."""

UNIT = {"w": 1000, "l": 500, "fingers": 2}
SIZES = {"s": 2, "m": 4, "l": 8}
RING_BOXES = {"s": 5000, "m": 10000, "l": 20000}
MIRROR_UNIT = {"w": 1000, "l": 1000, "fingers": 2}
RATIOS = {"s": 1, "m": 2, "l": 4}
MIM_UNIT = {"w": 10000, "l": 10000}
MIM_SIZES = {"s": 2, "m": 4, "l": 6}     # active units a side
SEGMENT = {"w": 690, "l": 5000}
STRINGS = {"s": 4, "m": 8, "l": 16}   # segments, half of them each resistor's


def cells():
    table = {}
    for size, units in SIZES.items():
        table[f"pair_{size}"] = ("pair", dict(UNIT, kind="nmos", units=units, sources="merged"))
        table[f"spair_{size}"] = ("pair", dict(UNIT, kind="nmos", units=units, sources="separate"))
    table["pair_pmos_m"] = ("pair", dict(UNIT, kind="pmos", units=SIZES["m"], sources="merged"))
    table["spair_pmos_m"] = ("pair", dict(UNIT, kind="pmos", units=SIZES["m"], sources="separate"))
    for size, box in RING_BOXES.items():
        table[f"ring_p_{size}"] = ("ring", {"box": box, "ring_type": "p"})
        table[f"ring_n_{size}"] = ("ring", {"box": box, "ring_type": "n"})
    for size, ratio in RATIOS.items():
        table[f"mirror_{size}"] = ("mirror", dict(MIRROR_UNIT, kind="nmos", ratio=ratio))
    # twice as wide, so that the PMOS mirror keeps its cascode in saturation at 1.62 V
    table["mirror_pmos_m"] = ("mirror", dict(MIRROR_UNIT, w=2 * MIRROR_UNIT["w"], kind="pmos", ratio=RATIOS["m"]))
    for size, units in MIM_SIZES.items():
        table[f"mim_{size}"] = ("mim", dict(MIM_UNIT, size=units))
    for size, segments in STRINGS.items():
        table[f"res_{size}"] = ("res", dict(SEGMENT, segments=segments))
    return table
