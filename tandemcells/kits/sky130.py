"""SkyWater SKY130, 1.8 V devices. Rule names follow the SKY130 periphery rules."""

from . import Kit, Rule


class Sky130(Kit):
    name = "sky130"
    signoff_kit = "sky130"
    supply = 1.8
    dbu = 0.001
    grid = 0.005

    # GDS layer and datatype of each role that the generators draw, with the kit's own name
    layers = {
        "nwell": (64, 20),          # nwell
        "diff": (65, 20),           # diff
        "tap": (65, 44),            # tap
        "poly": (66, 20),           # poly
        "contact": (66, 44),        # licon
        "npc": (95, 20),            # npc, the nitride opening over poly contacts
        "nimplant": (93, 44),       # nsdm
        "pimplant": (94, 20),       # psdm
        "resistor": (66, 13),       # poly.res, the marker over a poly resistor body
        "resistor_implant": (79, 20),   # urpm, the 2 kohm/sq poly implant
        "salicide_block": None,
        "extraction_block": None,
        "local": (67, 20),          # li
        "local.label": (67, 5),
        "local.pin": (67, 16),
        "local_cut": (67, 44),      # mcon
        "strap": (68, 20),          # met1
        "strap.label": (68, 5),
        "strap.pin": (68, 16),
        "strap_cut": (68, 44),      # via1
        "trunk": (69, 20),          # met2, the vertical pin trunks of a cell
        "pin": (69, 20),            # met2 too, so a trunk is its own pin
        "pin.label": (69, 5),
        "pin.pin": (69, 16),
        "pin_cut": None,
        "channel": (70, 20),        # met3, the router's trunks
        "channel_cut": (69, 44),    # via2
        "boundary": (235, 4),
        # cap_mim_m3_1: met3 bottom plate, capm, via3 up to the met4 top plate
        "mim": (89, 44),            # capm
        "mim_plate": (70, 20),      # met3
        "mim_cut": (70, 44),        # via3 on capm
        "mim_top": (71, 20),        # met4
        "mim_feed": (69, 20),       # met2, the bottom plate feeds
        "mim_feed_cut": (69, 44),   # via2
        "mim_tie": (70, 44),        # via3 off capm, met4 down to met3
    }

    rules = {r.about: r for r in [
        Rule("difftap.1", 0.15, "diff.width"),
        Rule("difftap.2", 0.42, "gate.width"),
        Rule("difftap.3", 0.27, "diff.space"),
        Rule("difftap.8", 0.18, "nwell.enclose_pdiff"),
        Rule("difftap.9", 0.34, "nwell.space_ndiff"),
        Rule("difftap.10", 0.18, "nwell.enclose_ntap"),
        Rule("difftap.11", 0.13, "nwell.space_ptap"),
        Rule("poly.1a", 0.15, "gate.length"),
        Rule("poly.2", 0.21, "poly.space"),
        Rule("poly.4", 0.075, "poly.space_diff"),
        Rule("poly.7", 0.25, "diff.extend_gate"),
        Rule("poly.8", 0.13, "poly.endcap"),
        Rule("licon.1", 0.17, "contact.size"),
        Rule("licon.2", 0.17, "contact.space"),
        Rule("licon.5a", 0.04, "diff.enclose_contact"),
        Rule("licon.5c", 0.06, "diff.enclose_contact_end"),
        Rule("licon.7", 0.12, "tap.enclose_contact"),
        Rule("licon.8", 0.05, "poly.enclose_contact"),
        Rule("licon.8a", 0.08, "poly.enclose_contact_end"),
        Rule("licon.9", 0.11, "polycontact.space_pimplant"),
        Rule("licon.11", 0.055, "contact.space_gate"),
        Rule("licon.14", 0.19, "polycontact.space_diff"),
        Rule("licon.15", 0.1, "npc.enclose_polycontact"),
        Rule("npc.1", 0.27, "npc.width"),
        # res_xhigh_po segments; the NPC and PSDM enclosures are those that the kit's Magic writes
        Rule("poly.2", 0.21, "resistor.space"),
        Rule("licon.1b", 0.19, "resistor_contact.width"),
        Rule("licon.1c", 2.0, "resistor_contact.length"),
        Rule("licon.8a", 0.08, "poly.enclose_resistor_contact"),
        Rule("res PCell", 0.02, "resistor_contact.space_body"),
        Rule("rpm.3", 0.2, "resistor_implant.enclose_resistor"),
        Rule("NPC", 0.095, "npc.enclose_resistor"),
        Rule("PSDM", 0.11, "pimplant.enclose_resistor"),
        Rule("nsd.1", 0.38, "implant.width"),
        Rule("nsd.2", 0.38, "implant.space"),
        Rule("nsd.5a", 0.125, "implant.enclose_diff"),
        Rule("nsd.5b", 0.125, "implant.enclose_tap"),
        Rule("nwell.1", 0.84, "nwell.width"),
        Rule("nwell.2a", 1.27, "nwell.space"),
        Rule("li.1", 0.17, "local.width"),
        Rule("li.3", 0.17, "local.space"),
        Rule("li.5", 0.0, "local.enclose_contact"),
        Rule("li.5", 0.08, "local.enclose_contact_end"),
        Rule("ct.4", 0.0, "local.enclose_local_cut"),
        Rule("ct.4", 0.0, "local.enclose_local_cut_end"),
        Rule("li.6", 0.0561, "local.area"),
        Rule("ct.1", 0.17, "local_cut.size"),
        Rule("ct.2", 0.19, "local_cut.space"),
        Rule("m1.1", 0.14, "strap.width"),
        Rule("m1.2", 0.14, "strap.space"),
        Rule("m1.4", 0.03, "strap.enclose_local_cut"),
        Rule("m1.5", 0.06, "strap.enclose_local_cut_end"),
        Rule("m1.6", 0.083, "strap.area"),
        Rule("via.1a", 0.15, "strap_cut.size"),
        Rule("via.2", 0.17, "strap_cut.space"),
        Rule("via.4a", 0.055, "strap.enclose_strap_cut"),
        Rule("via.5a", 0.085, "strap.enclose_strap_cut_end"),
        Rule("m2.1", 0.14, "trunk.width"),
        Rule("m2.2", 0.14, "trunk.space"),
        Rule("m2.4", 0.055, "trunk.enclose_strap_cut"),
        Rule("m2.5", 0.085, "trunk.enclose_strap_cut_end"),
        Rule("m2.6", 0.0676, "trunk.area"),
        Rule("LU.2", 15.0, "latchup.ndiff_to_ptap"),
        Rule("LU.3", 15.0, "latchup.pdiff_to_ntap"),
        # channel router, met2 branches and met3 trunks joined by via2
        Rule("m2.1", 0.14, "pin.width"),
        Rule("m2.2", 0.14, "pin.space"),
        Rule("m2.6", 0.0676, "pin.area"),
        Rule("via2.4", 0.04, "pin.enclose_channel_cut"),
        Rule("via2.5", 0.085, "pin.enclose_channel_cut_end"),
        Rule("via2.1a", 0.2, "channel_cut.size"),
        Rule("via2.2", 0.2, "channel_cut.space"),
        Rule("m3.1", 0.3, "channel.width"),
        Rule("m3.2", 0.3, "channel.space"),
        Rule("m3.4", 0.065, "channel.enclose_channel_cut"),
        Rule("m3.4", 0.065, "channel.enclose_channel_cut_end"),
        Rule("m3.6", 0.24, "channel.area"),
        # MIM units, from the MiM CAP (CAPM) rules of the sky130A Magic technology file; capm.8 and capm.11
        # are from these alone, since the capm block of the kit's KLayout deck lacks or narrows them
        Rule("capm.1", 1.0, "mim.width"),
        Rule("capm.2a", 0.84, "mim.space"),
        Rule("capm.4", 0.14, "mim.enclose_mim_cut"),
        Rule("via3.1", 0.2, "mim_cut.size"),
        Rule("via3.2", 0.2, "mim_cut.space"),
        Rule("capm.3", 0.14, "mim_plate.enclose_mim"),
        Rule("capm.2b", 1.2, "mim_plate.space"),
        Rule("capm.11", 1.34, "mim_plate.space_mim"),
        Rule("m3.1", 0.3, "mim_plate.width"),
        Rule("via2.5", 0.085, "mim_plate.enclose_mim_feed_cut"),
        Rule("via3.5", 0.09, "mim_plate.enclose_mim_tie"),
        Rule("m4.1", 0.3, "mim_top.width"),
        Rule("m4.5b", 0.4, "mim_top.space"),
        Rule("m4.3", 0.065, "mim_top.enclose_mim_cut"),
        Rule("m4.3", 0.065, "mim_top.enclose_mim_tie"),
        Rule("none", 0.0, "mim_top.space_mim"),
        Rule("via2.1a", 0.2, "mim_feed_cut.size"),
        Rule("via2.2", 0.2, "mim_feed_cut.space"),
        Rule("capm.8", 0.14, "mim_feed_cut.space_mim"),
        Rule("m2.1", 0.14, "mim_feed.width"),
        Rule("m2.2", 0.14, "mim_feed.space"),
        Rule("m2.6", 0.0676, "mim_feed.area"),
        Rule("via2.4a", 0.085, "mim_feed.enclose_mim_feed_cut"),
        Rule("via3.1", 0.2, "mim_tie.size"),
        Rule("via3.2", 0.2, "mim_tie.space"),
        Rule("capm.5", 0.14, "mim_tie.space_mim"),
        Rule("via3.2", 0.2, "mim_tie.space_mim_cut"),
    ]}

    # device facts; w and l in um, as the kit's models take them
    mos = {
        "nmos": {"model": "sky130_fd_pr__nfet_01v8", "implant": "nimplant", "well": None,
                 "tie_implant": "pimplant", "bulk": "vss", "w_min": 0.42, "l_min": 0.15},
        "pmos": {"model": "sky130_fd_pr__pfet_01v8", "implant": "pimplant", "well": "nwell",
                 "tie_implant": "nimplant", "bulk": "vdd", "w_min": 0.42, "l_min": 0.15},
    }

    # guard ring metals from the tap up, with the cuts between them
    ring = {"metals": ["local", "strap"], "cuts": ["contact", "local_cut"]}

    # router grid of the vertical branches (met2) and the trunks (met3)
    routing = {"branch": "pin", "trunk": "channel", "branch_pitch": 0.46, "trunk_pitch": 0.68}

    def spice_mos(self, name, drain, gate, source, bulk, kind, w, l):
        return f"X{name} {drain} {gate} {source} {bulk} {self.device(kind)['model']} w={w:g} l={l:g}"

    # Resistor segments: a body between two heads, each head holding its contact. The covers are
    # drawn around every segment whole or around the bodies alone.
    resistor = {
        "model": "sky130_fd_pr__res_xhigh_po_0p35", "bulk": "vss", "tie": "ptap",
        "w_min": 0.35, "w_max": 0.35, "l_min": 0.5,
        "body": ("poly", "resistor"), "head": ("poly",),
        "covers": {"resistor_implant": "segment", "npc": "segment", "pimplant": "segment"},
        # typical values of the continuous models that signoff simulates, at the one width of 0.35 um
        # (libs.tech/combined/continuous/models_resistors.spice and parameters_res_nom.spice)
        "sheet": 2000.0,            # ohm/sq, sw_sky130_fd_pr__res_xhigh_po_rs
        "length_loss": 0.0592,      # um, leff = l - 0.0592
        "width_loss": 0.078848,     # um, weff = w - 0.056, less 0.0672 um per um below 0.69 um
        "head_ohm": 111.95,         # ohm per head, rhead0 = 188.2 / (weff + 1.41)
    }

    def segment_ohm(self, w, l):
        """Typical resistance of one segment by hand, from the sheet and head values above."""
        facts = self.resistor
        return facts["sheet"] * (l - facts["length_loss"]) / (w - facts["width_loss"]) + 2 * facts["head_ohm"]

    def spice_resistor(self, name, plus, minus, bulk, w, l):
        return f"X{name} {plus} {minus} {bulk} {self.resistor['model']} l={l:g}"

    # MIM units. The MIM Capacitor Model of the kit's continuous SPICE models gives
    # ca (w + dw) (l + dw), with ca = 2 fF/um2 and dw = 0.15 um in its nominal capacitance
    # parameters, which is an area, a perimeter and a corner term.
    mim = {
        "model": "sky130_fd_pr__cap_mim_m3_1",
        "stack": (["mim_feed", "mim_plate", "mim_top"], ["mim_feed_cut", "mim_tie"]),
        "area": {"typ": 2.0},           # fF/um2, sw_cap_mim_ca
        "perimeter": {"typ": 0.15},     # fF/um, ca dw / 2
        "top_cuts": 3,                 # cuts a side under the top plate metal, the rest of capm bare
        "corner": {"typ": 0.045},       # fF, ca dw^2
    }

    def spice_mim(self, name, top, bottom, w, l):
        return f"X{name} {top} {bottom} {self.mim['model']} w={w:g} l={l:g}"


KIT = Sky130()
