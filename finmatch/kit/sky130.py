from finmatch.kit.base import Kit, Layer

# GDS layer numbers of the SKY130 layer map. Magic reads text on the pin
# purpose (16) as a port and text on the label purpose (5) as a plain label.
LAYERS = {
    "nwell": Layer(64, 20),
    "diff": Layer(65, 20),
    "tap": Layer(65, 44),
    "psdm": Layer(94, 20),
    "nsdm": Layer(93, 44),
    "poly": Layer(66, 20),
    "licon": Layer(66, 44),
    "li": Layer(67, 20, pin=16, label=5),
    "mcon": Layer(67, 44),
    "metal1": Layer(68, 20, pin=16, label=5),
    "via1": Layer(68, 44),
    "metal2": Layer(69, 20, pin=16, label=5),
    "via2": Layer(69, 44),
    "metal3": Layer(70, 20, pin=16, label=5),
    "via3": Layer(70, 44),
    "metal4": Layer(71, 20, pin=16, label=5),
    "mim": Layer(89, 44),           # the MiM capacitor's dielectric, capm
    "poly_res": Layer(66, 13),      # marks a poly resistor's body
    "urpm": Layer(79, 20),          # the 2 kOhm/sq resistor's implant marker
    "rpm": Layer(86, 20),           # the p+ poly resistor's implant marker
}

# Rules in nm (nm2 for areas), named layer.rule
RULES = {
    "diff.width": 150,
    "diff.space": 270,
    "tap.width": 150,
    "tap.diff_space": 270,
    "tap.poly_space": 55,
    "licon.size": 170,
    "licon.space": 170,
    "licon.tap_enclosure": 120,
    "implant.width": 380,
    "implant.tap_enclosure": 125,
    "nwell.width": 840,
    "nwell.space": 1270,
    "nwell.tap_enclosure": 180,
    "nwell.diff_enclosure": 180,
    "nwell.ndiff_space": 340,
    "li.width": 170,
    "li.space": 170,
    "li.licon_enclosure": 80,
    "mcon.size": 170,
    "mcon.space": 190,
    "metal1.width": 140,
    "metal1.space": 140,
    "metal1.area": 83000,
    "metal1.mcon_enclosure": 30,
    "metal1.mcon_enclosure_end": 60,
    "via1.size": 150,
    "via1.space": 170,
    "metal1.via1_enclosure": 55,
    "metal1.via1_enclosure_end": 85,
    "metal2.width": 140,
    "metal2.space": 140,
    "metal2.area": 67600,
    "metal2.via1_enclosure": 55,
    "metal2.via1_enclosure_end": 85,
    "via2.size": 200,
    "via2.space": 200,
    "metal2.via2_enclosure": 40,
    "metal2.via2_enclosure_end": 85,
    "metal3.width": 300,
    "metal3.space": 300,
    "metal3.area": 240000,
    "metal3.via2_enclosure": 65,
    "via3.size": 200,
    "via3.space": 200,
    "metal3.via3_enclosure": 60,
    "metal4.via3_enclosure": 65,
    "metal4.width": 300,
    "metal4.space": 300,
    "metal4.area": 240000,
    # sheet resistance in milliohms a square, from Magic's extraction rules
    "metal3.sheet": 47,
    "metal4.sheet": 47,
    "mos.min_width": 420,
    "mos.min_length": 150,
    # the kit generator's own bounds for one MiM unit and one resistor body
    "mim.min_size": 2000,
    "mim.max_size": 30000,
    "mim.metal3_space": 1340,   # capm.11 in Magic's rules, from any metal3 that is not the plate
    "mim.via2_space": 100,      # capm.8
    # the generator's 500 nm body fails poly.1a in Magic's rules; 510 nm passes
    "res.min_length": 510,
    # poly.9, between a 2 kOhm/sq body or head and other poly or diffusion
    "res.space": 480,
    "urpm.space": 840,          # urpm.2
    "rpm.space": 840,           # rpm.2
    "res.diff_space": 480,
}

DEVICES = {
    "nmos": "sky130_fd_pr__nfet_01v8",
    "pmos": "sky130_fd_pr__pfet_01v8",
}

# Both poly resistors come in fixed widths, one model each: "res" is the
# 2 kOhm/sq body and "res_p" the 325 Ohm/sq p+ body.
PASSIVES = {
    "res": {350: "sky130_fd_pr__res_xhigh_po_0p35", 690: "sky130_fd_pr__res_xhigh_po_0p69",
            1410: "sky130_fd_pr__res_xhigh_po_1p41", 2850: "sky130_fd_pr__res_xhigh_po_2p85",
            5730: "sky130_fd_pr__res_xhigh_po_5p73"},
    "res_p": {350: "sky130_fd_pr__res_high_po_0p35", 690: "sky130_fd_pr__res_high_po_0p69",
              1410: "sky130_fd_pr__res_high_po_1p41", 2850: "sky130_fd_pr__res_high_po_2p85",
              5730: "sky130_fd_pr__res_high_po_5p73"},
    "cap": {0: "sky130_fd_pr__cap_mim_m3_1"},
}

# Temperature coefficients of the 2 kOhm/sq poly body from the kit's model,
# where tc1 is -1.47e-3 - 5e-7 times the corner's sheet resistance. ngspice
# drops them there, because the body's resistance is an expression of node
# voltages, so a simulation shows no temperature dependence and a study that
# needs it applies them by hand. The p+ body is a plain resistor model, whose
# coefficients ngspice applies.
RESISTOR_TC = (-1.47e-3, -5e-7, 2.7e-6, 25)
RESISTOR_SHEETS = {"nom": 2000, "low": 1700, "high": 2300}

# Model files of one corner under the kit's combined library, in the order the
# library's own sections include them. {res} and {cap} are nom, high or low;
# {mismatch} is 1 for a mismatch sample, as in the library's *_mm sections.
MODELS = [
    ".param MC_MM_SWITCH={mismatch}",
    ".param MC_PR_SWITCH=0",
    ".param corner_factor=1",
    ".param process_mc_factor=1",
    ".param mismatch_factor=1",
    "continuous/parameters_fet_{process}.spice",
    "continuous/parameters_res_{res}.spice",
    "continuous/parameters_cap_{cap}.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/{process}.spice",
    "corners/{process}/specialized_cells.spice",
    "rescap/res_{rescap_res}__cap_{rescap_cap}.spice",
    "rescap/res_{rescap_res}__cap_{rescap_cap}__lin.spice",
]

# Layers by role for the library's layout rules. Each cut joins the layers
# before it to the one after it. A cut lands on the first of its lower layers
# that lies under it, so a via3 over the MiM dielectric reaches the top plate
# and not the metal3 plate below it.
TRACE = {
    "well": "nwell",
    "diff": "diff",
    "tap": "tap",
    "poly": "poly",
    "implants": {"n": "nsdm", "p": "psdm"},
    "resistor": "poly_res",
    "cap": ("mim", "metal3"),
    "cuts": [
        ("licon", ("diff", "tap", "poly"), "li"),
        ("mcon", ("li",), "metal1"),
        ("via1", ("metal1",), "metal2"),
        ("via2", ("metal2",), "metal3"),
        ("via3", ("mim", "metal3"), "metal4"),
    ],
}

KIT = Kit(
    name="sky130",
    grid=5,
    layers=LAYERS,
    rules=RULES,
    devices=DEVICES,
    passives=PASSIVES,
    resistor_tc=RESISTOR_TC,
    resistor_sheets=RESISTOR_SHEETS,
    dropped_tc=("res",),
    markers={"res": "urpm", "res_p": "rpm"},
    generator="magic",
    procedures="sky130::",
    implants={"nmos": "nsdm", "pmos": "psdm"},
    files={"magicrc": "sky130A/libs.tech/magic/sky130A.magicrc",
           "models": "sky130A/libs.tech/combined"},
    models=MODELS,
    trace=TRACE,
)
