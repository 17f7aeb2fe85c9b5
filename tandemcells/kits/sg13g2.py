"""IHP SG13G2, 1.2 V devices. Rule names follow the SG13G2 layout rules.

The MOS rows are drawn by the library, as on sky130: interdigitated fingers that share their
diffusion and reach straps across the row have no SG13_dev PCell. SG13G2 has no local
interconnect, so Metal1 takes the role of sky130's li, the straps run on Metal2 and the pin
trunks on Metal3, and each trunk ends in a Metal2 pin stub at both edges of the cell.
"""

from . import Kit, Rule


class SG13G2(Kit):
    name = "sg13g2"
    signoff_kit = "ihp-sg13g2"
    supply = 1.2
    dbu = 0.001
    grid = 0.005

    # GDS layer and datatype of each role that the generators draw, with the kit's own name
    layers = {
        "nwell": (31, 0),           # NWell
        "diff": (1, 0),             # Activ
        "tap": (1, 0),              # Activ too: a tie is active without a gate
        "poly": (5, 0),             # GatPoly
        "contact": (6, 0),          # Cont
        "npc": None,
        "nimplant": None,           # N+ wherever pSD is absent
        "pimplant": (14, 0),        # pSD
        "resistor": (128, 0),       # PolyRes, the poly of a resistor body
        "resistor_implant": None,
        "salicide_block": (28, 0),  # SalBlock
        "extraction_block": (111, 0),   # EXTBlock
        "local": (8, 0),            # Metal1
        "local.label": (8, 25),
        "local.pin": (8, 2),
        "local_cut": (19, 0),       # Via1
        "strap": (10, 0),           # Metal2
        "strap.label": (10, 25),
        "strap.pin": (10, 2),
        "strap_cut": (29, 0),       # Via2
        "trunk": (30, 0),           # Metal3
        "pin": (10, 0),             # Metal2
        "pin.label": (10, 25),
        "pin.pin": (10, 2),
        "pin_cut": (29, 0),         # Via2
        "channel": (30, 0),         # Metal3, the router's trunks
        "channel_cut": (29, 0),     # Via2
        "boundary": (189, 4),       # prBoundary
        # cap_cmim: Metal5 bottom plate, MIM, Vmim up to the TopMetal1 top plate
        "mim": (36, 0),             # MIM
        "mim_plate": (67, 0),       # Metal5
        "mim_cut": (129, 0),        # Vmim
        "mim_top": (126, 0),        # TopMetal1
        "mim_feed": (50, 0),        # Metal4, the bottom plate feeds
        "mim_feed_cut": (66, 0),    # Via4
        "mim_riser_cut": (49, 0),   # Via3, Metal3 to Metal4 in the pin stacks
        "mim_tie": (125, 0),        # TopVia1, TopMetal1 down to Metal5
    }

    rules = {r.about: r for r in [
        Rule("Act.a", 0.15, "diff.width"),
        Rule("Act.a", 0.15, "gate.width"),
        Rule("Act.b", 0.21, "diff.space"),
        Rule("Act.c", 0.23, "diff.extend_gate"),
        Rule("NW.a", 0.62, "nwell.width"),
        Rule("NW.b", 0.62, "nwell.space"),
        Rule("NW.c", 0.31, "nwell.enclose_pdiff"),
        Rule("NW.d", 0.31, "nwell.space_ndiff"),
        Rule("NW.e", 0.24, "nwell.enclose_ntap"),
        Rule("NW.f", 0.24, "nwell.space_ptap"),
        Rule("Gat.a1", 0.13, "gate.length"),
        Rule("Gat.b", 0.18, "poly.space"),
        Rule("Gat.c", 0.18, "poly.endcap"),
        Rule("Gat.d", 0.07, "poly.space_diff"),
        Rule("pSD.a", 0.31, "implant.width"),
        Rule("pSD.b", 0.31, "implant.space"),
        # pSD.i (0.30 around a PFET gate) is the larger of it and pSD.c (0.18 around P+Activ)
        Rule("pSD.i", 0.30, "implant.enclose_diff"),
        Rule("pSD.c1", 0.03, "implant.enclose_tap"),
        Rule("Cnt.a", 0.16, "contact.size"),
        Rule("Cnt.b", 0.18, "contact.space"),
        Rule("Cnt.c", 0.07, "diff.enclose_contact"),
        Rule("Cnt.c", 0.07, "diff.enclose_contact_end"),
        Rule("Cnt.c", 0.07, "tap.enclose_contact"),
        Rule("Cnt.d", 0.07, "poly.enclose_contact"),
        Rule("Cnt.d", 0.07, "poly.enclose_contact_end"),
        Rule("Cnt.e", 0.14, "polycontact.space_diff"),
        Rule("Cnt.f", 0.11, "contact.space_gate"),
        # no rule spaces a GatPoly contact from the pSD edge
        Rule("none", 0.0, "polycontact.space_pimplant"),
        # rppd segments
        Rule("Gat.b", 0.18, "resistor.space"),
        Rule("Cnt.a", 0.16, "resistor_contact.width"),
        Rule("Cnt.a", 0.16, "resistor_contact.length"),
        Rule("Cnt.d", 0.07, "poly.enclose_resistor_contact"),
        Rule("Rppd.c", 0.20, "resistor_contact.space_body"),
        Rule("Rppd.b", 0.18, "pimplant.enclose_resistor"),
        Rule("Rppd.d", 0.18, "extraction_block.enclose_resistor"),
        Rule("Sal.c", 0.20, "salicide_block.enclose_resistor"),
        Rule("M1.a", 0.16, "local.width"),
        Rule("M1.b", 0.18, "local.space"),
        Rule("M1.c", 0.0, "local.enclose_contact"),
        Rule("M1.c1", 0.05, "local.enclose_contact_end"),
        Rule("M1.d", 0.09, "local.area"),
        Rule("V1.c", 0.01, "local.enclose_local_cut"),
        Rule("V1.c1", 0.05, "local.enclose_local_cut_end"),
        Rule("V1.a", 0.19, "local_cut.size"),
        Rule("V1.b", 0.22, "local_cut.space"),
        Rule("Mn.a", 0.20, "strap.width"),
        Rule("Mn.b", 0.21, "strap.space"),
        Rule("Mn.c", 0.005, "strap.enclose_local_cut"),
        Rule("Mn.c1", 0.05, "strap.enclose_local_cut_end"),
        Rule("Mn.d", 0.144, "strap.area"),
        Rule("Vn.c", 0.005, "strap.enclose_strap_cut"),
        Rule("Vn.c1", 0.05, "strap.enclose_strap_cut_end"),
        Rule("Vn.a", 0.19, "strap_cut.size"),
        Rule("Vn.b", 0.22, "strap_cut.space"),
        Rule("Mn.a", 0.20, "trunk.width"),
        Rule("Mn.b", 0.21, "trunk.space"),
        Rule("Mn.c", 0.005, "trunk.enclose_strap_cut"),
        Rule("Mn.c1", 0.05, "trunk.enclose_strap_cut_end"),
        Rule("Mn.d", 0.144, "trunk.area"),
        Rule("Vn.a", 0.19, "pin_cut.size"),
        Rule("Vn.c", 0.005, "pin.enclose_pin_cut"),
        Rule("Vn.c1", 0.05, "pin.enclose_pin_cut_end"),
        Rule("Mn.b", 0.21, "pin.space"),
        Rule("Mn.d", 0.144, "pin.area"),
        Rule("M1.e", 0.22, "metal1.wide_space"),
        Rule("M1.e", 0.30, "metal1.wide_width"),
        Rule("M1.e", 1.0, "metal1.wide_run"),
        Rule("M1.f", 0.60, "metal1.very_wide_space"),
        Rule("M1.f", 10.0, "metal1.very_wide_width"),
        Rule("M1.f", 10.0, "metal1.very_wide_run"),
        Rule("Mn.e", 0.24, "metaln.wide_space"),
        Rule("Mn.e", 0.39, "metaln.wide_width"),
        Rule("Mn.e", 1.0, "metaln.wide_run"),
        Rule("Mn.f", 0.60, "metaln.very_wide_space"),
        Rule("Mn.f", 10.0, "metaln.very_wide_width"),
        Rule("Mn.f", 10.0, "metaln.very_wide_run"),
        Rule("TM2.bR", 5.0, "topmetal2.wide_space"),
        Rule("TM2.bR", 5.0, "topmetal2.wide_width"),
        Rule("TM2.bR", 50.0, "topmetal2.wide_run"),
        Rule("LU.b", 20.0, "latchup.ndiff_to_ptap"),
        Rule("LU.a", 20.0, "latchup.pdiff_to_ntap"),
        # channel router, Metal2 branches and Metal3 trunks joined by Via2
        Rule("Mn.a", 0.20, "pin.width"),
        Rule("Vn.c", 0.005, "pin.enclose_channel_cut"),
        Rule("Vn.c1", 0.05, "pin.enclose_channel_cut_end"),
        Rule("Vn.a", 0.19, "channel_cut.size"),
        Rule("Vn.b", 0.22, "channel_cut.space"),
        Rule("Mn.a", 0.20, "channel.width"),
        Rule("Mn.b", 0.21, "channel.space"),
        Rule("Mn.c", 0.005, "channel.enclose_channel_cut"),
        Rule("Mn.c1", 0.05, "channel.enclose_channel_cut_end"),
        Rule("Mn.d", 0.144, "channel.area"),
        # MIM units, from SG13G2 Layout Rules section 6.11 MIM (with 5.21 TopVia1 and 5.22 TopMetal1).
        # Vmim takes the TopVia1 size and the MIM enclosure of TopVia1, and is spaced as the SG13_dev
        # cmim PCell spaces it. MIM.i (Via4 off the bottom plate), dropped from Rev. 0.4 of the
        # rules, is still held by the kit's Magic rules, so we keep it.
        Rule("MIM.a", 1.14, "mim.width"),
        Rule("MIM.f", 1.3, "mim.area"),
        Rule("MIM.b", 0.6, "mim.space"),
        Rule("MIM.d", 0.36, "mim.enclose_mim_cut"),
        Rule("TV1.a", 0.42, "mim_cut.size"),
        Rule("cmim PCell", 0.84, "mim_cut.space"),
        Rule("MIM.c", 0.6, "mim_plate.enclose_mim"),
        Rule("Mn.f", 0.6, "mim_plate.space"),
        Rule("none", 0.0, "mim_plate.space_mim"),
        Rule("Mn.a", 0.2, "mim_plate.width"),
        Rule("Mn.c1", 0.05, "mim_plate.enclose_mim_feed_cut"),
        Rule("TV1.c", 0.1, "mim_plate.enclose_mim_tie"),
        Rule("TM1.a", 1.64, "mim_top.width"),
        Rule("TM1.b", 1.64, "mim_top.space"),
        Rule("TV1.d", 0.42, "mim_top.enclose_mim_cut"),
        Rule("TV1.d", 0.42, "mim_top.enclose_mim_tie"),
        Rule("MIM.e", 0.6, "mim_top.space_mim"),
        Rule("Vn.a", 0.19, "mim_feed_cut.size"),
        Rule("Vn.b", 0.22, "mim_feed_cut.space"),
        Rule("MIM.i", 0.81, "mim_feed_cut.space_mim"),
        Rule("Mn.a", 0.2, "mim_feed.width"),
        Rule("Mn.e", 0.24, "mim_feed.space"),
        Rule("Mn.c1", 0.05, "mim_feed.enclose_mim_feed_cut"),
        Rule("Mn.c1", 0.05, "mim_feed.enclose_mim_riser_cut"),
        Rule("Vn.a", 0.19, "mim_riser_cut.size"),
        Rule("Vn.b", 0.22, "mim_riser_cut.space"),
        Rule("Vn.c1", 0.05, "channel.enclose_mim_riser_cut"),
        Rule("TV1.a", 0.42, "mim_tie.size"),
        Rule("TV1.b", 0.42, "mim_tie.space"),
        Rule("none", 0.0, "mim_tie.space_mim"),
        Rule("MIM.c+MIM.d+M5.b", 1.17, "mim_tie.space_mim_cut"),
    ]}

    # drawing layers of the metals that the wide-metal spacing rules read
    rule_layers = {
        "Metal1": (8, 0),
        "Metal2": (10, 0),
        "Metal3": (30, 0),
        "Metal4": (50, 0),
        "Metal5": (67, 0),
        "TopMetal2": (134, 0),
    }

    # device facts; w and l in um
    mos = {
        "nmos": {"model": "sg13_lv_nmos", "implant": "nimplant", "well": None,
                 "tie_implant": "pimplant", "bulk": "vss", "w_min": 0.15, "l_min": 0.13},
        "pmos": {"model": "sg13_lv_pmos", "implant": "pimplant", "well": "nwell",
                 "tie_implant": "nimplant", "bulk": "vdd", "w_min": 0.15, "l_min": 0.13},
    }

    # guard ring metals from the tap up, with the cuts between them
    ring = {"metals": ["local"], "cuts": ["contact"]}

    # router grid of the vertical branches (Metal2) and the trunks (Metal3)
    routing = {"branch": "pin", "trunk": "channel", "branch_pitch": 0.48, "trunk_pitch": 0.48}

    def spice_mos(self, name, drain, gate, source, bulk, kind, w, l):
        return f"X{name} {drain} {gate} {source} {bulk} {self.device(kind)['model']} w={w:g}u l={l:g}u ng=1"

    # Resistor segments, drawn by the library as the SG13_dev rppd PCell draws one: GatPoly heads
    # around a PolyRes body under SalBlock, whose edge lies exactly Rppd.c from the contacts.
    # EXTBlock goes in the GDS, since Magic finds no rppd without it.
    resistor = {
        "model": "rppd", "bulk": "vss", "tie": "ptap",
        "w_min": 0.5, "w_max": None, "l_min": 0.5,
        "body": ("resistor",), "head": ("poly",),
        "covers": {"pimplant": "segment", "extraction_block": "segment", "salicide_block": "body"},
        # typical values of the rppd model (libs.tech/ngspice/models/resistors_mod.lib, rsh_rppd of res_typ
        # in cornerRES.lib); the subcircuit and the r3_cmc model each widen the body by 0.006 um
        "sheet": 260.0,             # ohm/sq
        "length_loss": 0.0,         # um
        "width_loss": -0.012,       # um, weff = w + 0.006 um, and xw = 0.006 um again in the model
        "head_ohm_um": 35.0,        # ohm um per head, rzspec, so rz = 35 / w ohm
    }

    def segment_ohm(self, w, l):
        """Typical resistance of one segment by hand, from the sheet and head values above."""
        facts = self.resistor
        return facts["sheet"] * (l - facts["length_loss"]) / (w - facts["width_loss"]) + 2 * facts["head_ohm_um"] / w

    def spice_resistor(self, name, plus, minus, bulk, w, l):
        return f"X{name} {plus} {minus} {bulk} {self.resistor['model']} w={w:g}u l={l:g}u"

    # MIM units. The cmim_core model of the kit's ngspice capacitor models has CJ = cap_carea,
    # 1.5 fF/um2 in the cap_typ corner, and CJSW = 0.04 fF/um.
    mim = {
        "model": "cap_cmim",
        "stack": (["pin", "channel", "mim_feed", "mim_plate", "mim_top"],
                  ["channel_cut", "mim_riser_cut", "mim_feed_cut", "mim_tie"]),
        "area": {"typ": 1.5},           # fF/um2
        "perimeter": {"typ": 0.04},     # fF/um
        "top_cuts": None,              # a full array of cuts, as the PCell draws
        "corner": {"typ": 0.0},         # fF
    }

    def spice_mim(self, name, top, bottom, w, l):
        return f"X{name} {top} {bottom} {self.mim['model']} w={w:g}u l={l:g}u"


KIT = SG13G2()
