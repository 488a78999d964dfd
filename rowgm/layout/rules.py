"""sky130A layers and the design rules that the generators draw to, in nanometres.

Values are the kit's own: the KLayout deck (klayout/drc/sky130A_mr.drc), Magic's rules (magic/sky130A.tech) and
the periphery rule table, each under the rule's name. Where Magic is stricter than the table its value is used.
"""

GRID = 5
UNIT = 1e-6
PRECISION = 5e-9

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
    "hvtp": (78, 44),
    "polyres": (66, 13),
    "urpm": (79, 20),
}

# text labels and pin shapes, by the metal they name
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

RULE = {
    # wells and implants
    "nwell.1": 840,        # width
    "nwell.2a": 1270,      # spacing of wells that are not merged
    "nsd.1": 380,          # n/psdm width
    "nsd.2": 380,          # n/psdm spacing
    "nsd.5a": 125,         # implant enclosure of diff
    "nsd.5b": 125,         # implant enclosure of tap
    "nsd.7": 130,          # implant to diff or tap of the other type
    "lvtn.1a": 380,
    "lvtn.2": 380,
    "lvtn.4b": 180,        # lvtn enclosure of the gate
    "lvtn.10": 380,        # nwell enclosure of lvtn
    # diffusion and tap
    "difftap.1": 150,
    "difftap.2": 420,      # least channel width
    "difftap.3": 270,      # diff and tap spacing
    "difftap.8": 180,      # nwell enclosure of p+ diff
    "difftap.9": 340,      # n+ diff to nwell
    "difftap.10": 180,     # nwell enclosure of n+ tap
    "difftap.11": 130,     # p+ tap to nwell
    # poly
    "poly.1a": 150,
    "poly.1b": 350,        # pfet_01v8_lvt least length
    "poly.2": 210,
    "poly.4": 75,          # poly on field to diff
    "poly.5": 55,          # poly on field to tap
    "poly.7": 250,         # diff beyond the gate
    "poly.8": 130,         # poly endcap
    # licon
    "licon.1": 170,
    "licon.2": 170,
    "licon.5a": 40,        # diff enclosure
    "licon.5c": 60,        # diff enclosure on one of two adjacent sides
    "licon.7": 120,        # tap enclosure on one of two adjacent sides
    "licon.8": 50,         # poly enclosure
    "licon.8a": 80,        # poly enclosure on one of two adjacent sides
    "licon.9": 110,        # poly licon to psdm
    "licon.11": 55,        # diff licon to gate
    "licon.13": 90,        # npc to diff or tap licon
    "licon.14": 190,       # poly licon to diff or tap
    "licon.15": 100,       # npc enclosure of poly licon
    "npc.1": 270,
    "npc.2": 270,
    "npc.4": 90,           # npc to gate
    # Magic's pc to p-diffusion spacing, licon.9 plus psd.5a
    "licon.9+psd.5a": 235,
    # local interconnect
    "li.1": 170,
    "li.3": 170,
    "li.5": 80,            # enclosure of licon on one of two adjacent sides
    "li.6": 56100,         # least area, nm2
    "ct.1": 170,           # mcon
    "ct.2": 190,
    # metals and vias
    "m1.1": 140,
    "m1.2": 140,
    "m1.4": 30,            # met1 enclosure of mcon
    "m1.5": 60,            # on one of two adjacent sides
    "via.1a": 150,
    "via.2": 170,
    "via.4a": 55,          # met1 enclosure of via
    "via.5a": 85,          # on one of two adjacent sides
    "m2.1": 140,
    "m2.2": 140,
    "m2.4": 55,            # met2 enclosure of via
    "m2.5": 85,
    "via2.1a": 200,
    "via2.2": 200,
    "via2.4": 40,          # met2 enclosure of via2
    "via2.5": 85,
    "m3.1": 300,
    "m3.2": 300,
    "m3.3c": 400,          # spacing to metal3 wider than 3 um
    "m3.4": 65,            # met3 enclosure of via2
    "via3.1": 200,
    "via3.2": 200,
    "via3.4": 60,          # met3 enclosure of via3
    "via3.5": 90,
    "m4.1": 300,
    "m4.2": 300,
    "m4.3": 65,            # met4 enclosure of via3
    "m4.5a": 400,
    # mim capacitor
    "capm.1": 1000,
    "capm.2a": 840,
    "capm.2b": 1200,       # bottom plate to unrelated met3, from the plate grown by capm.3
    "capm.3": 140,         # met3 enclosure of capm
    "capm.4": 140,         # capm enclosure of via3
    "capm.5": 140,         # capm to via3 outside it
    "capm.8": 140,         # capm to via2, Magic's 0.1 plus via2.4
    # Magic's capm to unrelated met3, which is capm.2b plus capm.3
    "capm.11": 1340,
    # precision poly resistor
    "licon.1b": 190,       # slotted licon width, exact
    "licon.1c": 2000,      # slotted licon length, exact
    "licon.2c": 510,       # slotted licon spacing along their long sides
    "rpm.1a": 1270,        # rpm and urpm width
    "rpm.2": 840,          # rpm and urpm spacing
    "rpm.3": 200,          # urpm enclosure of the resistor
    "rpm.4": 110,          # psdm enclosure of the resistor
    "rpm.5": 95,           # npc enclosure of the resistor, also its maximum (npc.5)
    "poly.9": 480,         # poly resistor to other poly or diffusion
}


def rule(name):
    return RULE[name]


def snap_up(value):
    return -(-value // GRID) * GRID


def snap_down(value):
    return value // GRID * GRID
