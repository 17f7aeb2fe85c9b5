"""SkyWater SKY130, 1.8 V devices. Rule names follow the SKY130 periphery rules."""

from . import Kit, Rule


class Sky130(Kit):
    name = "sky130"
    signoff_kit = "sky130"
    supply = 1.8
    dbu = 0.001
    grid = 0.005

    # GDS layer and datatype
    layers = {
        "nwell": (64, 20),
        "diff": (65, 20),
        "tap": (65, 44),
        "poly": (66, 20),
        "licon": (66, 44),
        "npc": (95, 20),
        "nsdm": (93, 44),
        "psdm": (94, 20),
        "li": (67, 20),
        "li.label": (67, 5),
        "li.pin": (67, 16),
        "mcon": (67, 44),
        "met1": (68, 20),
        "met1.label": (68, 5),
        "met1.pin": (68, 16),
        "via1": (68, 44),
        "met2": (69, 20),
        "met2.label": (69, 5),
        "met2.pin": (69, 16),
        "via2": (69, 44),
        "met3": (70, 20),
        "met3.label": (70, 5),
        "met3.pin": (70, 16),
        "boundary": (235, 4),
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
        Rule("licon.1", 0.17, "licon.size"),
        Rule("licon.2", 0.17, "licon.space"),
        Rule("licon.5a", 0.04, "diff.enclose_licon"),
        Rule("licon.5c", 0.06, "diff.enclose_licon_end"),
        Rule("licon.7", 0.12, "tap.enclose_licon"),
        Rule("licon.8", 0.05, "poly.enclose_licon"),
        Rule("licon.8a", 0.08, "poly.enclose_licon_end"),
        Rule("licon.9", 0.11, "polylicon.space_psdm"),
        Rule("licon.11", 0.055, "licon.space_gate"),
        Rule("licon.14", 0.19, "polylicon.space_diff"),
        Rule("licon.15", 0.1, "npc.enclose_polylicon"),
        Rule("npc.1", 0.27, "npc.width"),
        Rule("nsd.1", 0.38, "implant.width"),
        Rule("nsd.2", 0.38, "implant.space"),
        Rule("nsd.5a", 0.125, "implant.enclose_diff"),
        Rule("nwell.1", 0.84, "nwell.width"),
        Rule("nwell.2a", 1.27, "nwell.space"),
        Rule("li.1", 0.17, "li.width"),
        Rule("li.3", 0.17, "li.space"),
        Rule("li.5", 0.08, "li.enclose_licon_end"),
        Rule("li.6", 0.0561, "li.area"),
        Rule("ct.1", 0.17, "mcon.size"),
        Rule("ct.2", 0.19, "mcon.space"),
        Rule("m1.1", 0.14, "met1.width"),
        Rule("m1.2", 0.14, "met1.space"),
        Rule("m1.4", 0.03, "met1.enclose_mcon"),
        Rule("m1.5", 0.06, "met1.enclose_mcon_end"),
        Rule("m1.6", 0.083, "met1.area"),
        Rule("via.1a", 0.15, "via1.size"),
        Rule("via.2", 0.17, "via1.space"),
        Rule("via.4a", 0.055, "met1.enclose_via1"),
        Rule("via.5a", 0.085, "met1.enclose_via1_end"),
        Rule("m2.1", 0.14, "met2.width"),
        Rule("m2.2", 0.14, "met2.space"),
        Rule("m2.4", 0.055, "met2.enclose_via1"),
        Rule("m2.5", 0.085, "met2.enclose_via1_end"),
        Rule("m2.6", 0.0676, "met2.area"),
        Rule("LU.2", 15.0, "latchup.ndiff_to_ptap"),
        Rule("LU.3", 15.0, "latchup.pdiff_to_ntap"),
    ]}

    # device facts; w and l in um, as the kit's models take them
    mos = {
        "nmos": {"model": "sky130_fd_pr__nfet_01v8", "implant": "nsdm", "well": None,
                 "tie_implant": "psdm", "bulk": "vss", "w_min": 0.42, "l_min": 0.15},
        "pmos": {"model": "sky130_fd_pr__pfet_01v8", "implant": "psdm", "well": "nwell",
                 "tie_implant": "nsdm", "bulk": "vdd", "w_min": 0.42, "l_min": 0.15},
    }

    # router grid of the vertical branches (met2) and the trunks (met3)
    routing = {"branch": "met2", "trunk": "met3", "branch_pitch": 0.46, "trunk_pitch": 0.68}

    def spice_mos(self, name, drain, gate, source, bulk, kind, w, l):
        return f"X{name} {drain} {gate} {source} {bulk} {self.device(kind)['model']} w={w:g} l={l:g}"


KIT = Sky130()
