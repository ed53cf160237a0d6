"""The kit's rule values and the template's values in nm, under the compiler's names."""

from .errors import CompileError

RAILS = {"n": "VSS", "p": "VDD"}
TIES = {"n": "VDD", "p": "VSS"}      # an N+ tie sits in NWell, a P+ tie on the substrate


def nm(value):
    return int(round(value * 1000))


def snap_down(value, grid):
    return value - value % grid


def ceil_div(a, b):
    return -(-a // b)


class Dimensions:
    def __init__(self, template, rules):
        rule = lambda name: nm(rules[name])
        self.grid = nm(rules.grid)
        self.cont = rule("Cnt.a")
        self.cont_space = rule("Cnt.b")
        self.cont_in_activ = rule("Cnt.c")
        self.cont_in_poly = rule("Cnt.d")
        self.polycont_to_activ = rule("Cnt.e")
        self.cont_to_gate = rule("Cnt.f")
        self.gate = rule("Gat.a")
        self.poly_space = rule("Gat.b")
        self.endcap = rule("Gat.c")
        self.poly_to_activ = rule("Gat.d")
        self.activ_space = rule("Act.b")
        self.metal_width = rule("M1.a")
        self.metal_space = rule("M1.b")
        self.metal_endcap = rule("M1.c1")
        self.metal_area = nm(rules["M1.d"] * 1000)     # um2 -> nm2 via two factors of 1000
        self.via = rule("V1.a")
        self.via_space = rule("V1.b")
        self.via_in_metal = rule("V1.c")
        self.via_in_metal_end = rule("V1.c1")
        self.metal2_width = rule("Mn.a")
        self.metal2_space = rule("Mn.b")
        self.via_in_metal2 = rule("Vn.c")
        self.via_in_metal2_end = rule("Vn.c1")
        self.metal2_area = nm(rules["Mn.d"] * 1000)
        self.psd_enclosure = rule("pSD.c")
        self.psd_space = rule("pSD.b")
        self.psd_width = rule("pSD.a")
        self.psd_to_nactiv = rule("pSD.d")
        self.psd_to_nwell_nactiv = rule("pSD.d1")

        self.height = nm(template.height)
        self.site = nm(template.site)
        self.track = nm(template["tracks.pitch"])
        self.tracks = template["tracks.count"]
        self.column = nm(template["columns.pitch"])
        self.column_offset = nm(template["columns.offset"])
        self.rail = nm(template["rail.width"])
        self.n_bottom = nm(template["diffusion.n_bottom"])
        self.n_top = nm(template["diffusion.n_top"])
        self.p_bottom = nm(template["diffusion.p_bottom"])
        self.p_top = nm(template["diffusion.p_top"])
        self.well_line = nm(template["well.line"])
        self.nwell_over = nm(template["well.nwell_overhang"])
        self.psd_over = nm(template["well.psd_overhang"])
        self.keepoff = nm(template["keepoff.contact"])
        self.keepout = {
            "activ": nm(template["keepout.activ"]),
            "poly": nm(template["keepout.gatpoly"]),
            "cont": nm(template["keepout.cont"]),
            "metal1": nm(template["keepout.metal1"]),
            "via1": nm(template["keepout.via1"]),
            "metal2": nm(template["keepout.metal2"]),
            "spacer": 0,
        }
        self.pin_tracks = (template["tracks.pin_first"], template["tracks.pin_last"])
        self.tie_inset = nm(template["tap.tie_inset"])
        self.ntie_top_max = nm(template["tap.ntie_top_max"])
        self.pactiv_keepout = nm(template["keepout.pactiv"])
        self.psd_keepout = nm(template["keepout.psd"])
        self.hole_margin = nm(template["tap.hole_margin"])
        self.landing_long = nm(template["landing.long"])
        self.landing_short = nm(template["landing.short"])
        self.redundant = nm(template["redundant.spacing"])

        # template values that stand for a rule of the kit may be larger, never smaller
        floors = (
            ("keepout.pactiv", self.pactiv_keepout, self.psd_enclosure, "pSD.c"),
            ("keepout.psd", self.psd_keepout, ceil_div(self.psd_space, 2), "half of pSD.b"),
            ("tap.hole_margin", self.hole_margin, self.psd_to_nwell_nactiv, "pSD.d1"),
            ("landing.long", self.landing_long, self.via + 2 * self.via_in_metal_end,
             "V1.a + 2 V1.c1"),
            ("landing.short", self.landing_short, self.via + 2 * self.via_in_metal,
             "V1.a + 2 V1.c"),
            ("keepout.via1", self.keepout["via1"], ceil_div(self.via_space, 2), "half of V1.b"),
            ("keepout.metal2", self.keepout["metal2"], ceil_div(self.metal2_space, 2),
             "half of Mn.b"),
        )
        for key, value, floor, source in floors:
            if value < floor:
                raise CompileError(f"{template.path}: {key} = {value / 1000} um is under "
                                   f"{source} ({floor / 1000} um)")

        # derived widths
        self.strap = self.landing_short
        self.half_cont = self.cont // 2
        self.half_strap = self.strap // 2
        self.activ_half = self.half_cont + self.cont_in_activ
        self.poly_pad_half = self.half_cont + self.cont_in_poly
        # a poly contact's pad is as wide as a Via1 landing, so a pin can sit on it
        self.metal_pad_half = max(self.half_cont + self.metal_endcap, self.landing_long // 2)
        # a pad that carries no wire, pin or jumper is drawn at its M1.d length
        alone = ceil_div(self.metal_area, self.strap)
        alone += (-alone) % (2 * self.grid)
        self.metal_pad_alone_half = max(self.metal_pad_half, alone // 2)
        # Metal2 of a jumper: Mn.a across, and Vn.c1 past the Via1 at its ends, as the kit's Via1_YX
        self.metal2_half = max(self.metal2_width, self.via + 2 * self.via_in_metal2) // 2
        self.half_via = self.via // 2
        self.metal2_reach = self.half_via + self.via_in_metal2_end
