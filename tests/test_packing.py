import klayout.db as db
import pytest

from cleat import compiler, lef, netcheck, stick, template as dense

from conftest import CASES

GRID = 5


def refused(compile_case, case, *fragments):
    with pytest.raises(compiler.CompileError) as error:
        compile_case(case)
    detail = str(error.value).split(": ", 2)[-1]
    for fragment in fragments:
        assert fragment in detail, detail


def boxes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    region = db.Region(cell.shapes(index)).merged()
    return sorted(polygon.bbox() for polygon in region.each())


ACTIV, POLY, CONT, METAL1, VIA1, METAL2 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0)


# gate length per gate

def test_gate_below_gat_a_refused(compile_case):
    refused(compile_case, "gate_below_gat_a.stick", "0.12 um long, under Gat.a (0.13 um)")


def test_gate_at_gat_a(compile_case):
    _, _, result = compile_case("gate_at_gat_a.stick")
    assert result.lengths == {1: 130}


def test_gate_off_its_steps_refused(compile_case):
    refused(compile_case, "gate_off_step.stick", "10 nm steps")


def test_long_gate_drawn_at_its_length(compile_case):
    layout, cell, result = compile_case("gate_long.stick")
    fingers = [box for box in boxes(layout, cell, POLY) if box.width() == 1200]
    assert len(fingers) == 1
    # contact, Cnt.f, half the finger on each side
    assert result.x[1] - result.x[0] == 80 + 110 + 600


# the redundant pair

def pair_template(template, spacing):
    return dense.Template(template.path, dict(template.values, **{"redundant.spacing": spacing}))


def test_pair_at_its_spacing(template, rules):
    parsed = stick.parse(CASES / "pair_spacing.stick")
    layout, cell, _ = compiler.compile_stick(parsed, pair_template(template, 2.375), rules)
    upper = [box for box in boxes(layout, cell, ACTIV) if box.bottom > 1320]
    assert len(upper) == 2
    assert upper[1].left - upper[0].right == 2375


def test_pair_one_step_inside_refused(template, rules):
    parsed = stick.parse(CASES / "pair_spacing.stick")
    with pytest.raises(compiler.CompileError, match="cannot reach its pin column"):
        compiler.compile_stick(parsed, pair_template(template, 2.38), rules)


def test_pair_spacing_is_the_templates(template, rules):
    parsed = stick.parse(CASES / "pair_spacing.stick")
    _, _, result = compiler.compile_stick(parsed, template, rules)
    assert result.d.redundant == 2000


def test_pair_needs_a_delay_stage(compile_case):
    refused(compile_case, "pair_no_stage.stick", "no delay stage leads from A to B")


def test_pair_driver_apart_from_stage(compile_case):
    refused(compile_case, "pair_shared.stick", "driver of A shares diffusion with the delay stage")


# spacers, widths and contacts

def test_spacer_holds_its_width(compile_case):
    layout, cell, _ = compile_case("spacer_width.stick")
    upper = [box for box in boxes(layout, cell, ACTIV) if box.bottom > 1320]
    assert upper[1].left - upper[0].right == 1500


def test_width_per_segment(compile_case):
    layout, cell, _ = compile_case("widths_per_segment.stick")
    heights = sorted((box.left, box.height()) for box in boxes(layout, cell, ACTIV))
    assert [height for _, height in heights] == [740, 1040, 400, 500]


def test_one_contact_rail_column(compile_case):
    layout, cell, result = compile_case("rail_one_contact.stick")
    x = result.x[0]
    column = [box for box in boxes(layout, cell, CONT) if box.left < x < box.right]
    assert [(box.bottom, box.top) for box in column if box.top < 1320] == [(370, 530)]
    strap = [box for box in result.metal["VSS"].each() if box.bbox().left < x]
    assert max(polygon.bbox().top for polygon in strap) == 580


# poly contacts

def test_two_poly_contacts_of_one_net(compile_case):
    layout, cell, result = compile_case("two_poly_contacts.stick")
    on_poly = db.Region(cell.shapes(layout.find_layer(*CONT))) & \
        db.Region(cell.shapes(layout.find_layer(*POLY)))
    assert on_poly.count() == 2
    assert sorted(contact.fingers for contact in result.contacts) == [[1], [5]]


def test_idle_poly_contact_refused(compile_case):
    refused(compile_case, "poly_contact_idle.stick", "serves no gate")


# L12: a pad that carries nothing is packed at its M1.d length

def test_alone_pads_packed_at_their_area(compile_case, rules):
    layout, cell, result = compile_case("c_element_six_sites.stick")
    least = rules["M1.d"] * 1e6
    for net in ("A", "B"):
        [pad] = list(result.metal[net].each())
        assert pad.area() >= least
        assert pad.bbox().width() == 430


# L11: wires, bars and pin bridges are packer features

def test_wire_end_spreads_its_neighbour(compile_case):
    _, _, result = compile_case("wire_end_spaced.stick")
    wire_left = result.x[1] - 105
    strap_right = result.x[0] + 105
    assert wire_left - strap_right == 180


def test_bar_through_another_gate_refused(compile_case):
    refused(compile_case, "bar_through_gate.stick", "poly bar of A crosses poly of B")


def test_bridge_spreads_the_strap_behind_it(compile_case):
    _, _, result = compile_case("bridge_spaced.stick")
    landing_right = 2 * 480 + 145
    assert result.x[2] - 105 - landing_right == 180


# Metal2 jumpers

def test_jumper_drawn_and_obstructed(compile_case, template):
    layout, cell, result = compile_case("jumper_drawn.stick")
    vias = boxes(layout, cell, VIA1)
    assert [(box.width(), box.height()) for box in vias] == [(190, 190), (190, 190)]
    [metal2] = boxes(layout, cell, METAL2)
    assert metal2.height() == 200
    assert metal2.left == vias[0].left - 50 and metal2.right == vias[1].right + 50
    text = lef.macro("jumper_drawn", result, template)
    obs = text[text.index("  OBS"):]
    assert "LAYER Metal2" in obs and "LAYER Via1" in obs


def test_jumper_over_another_via_refused(compile_case):
    refused(compile_case, "jumper_overlap.stick", "jumper Y crosses via1 of Z")


def test_jumper_landing_on_another_net_refused(compile_case):
    refused(compile_case, "jumper_on_other_net.stick", "metal1 of Z and metal1 of Y meet")


def test_net_check_joins_through_via_and_metal2():
    metal1 = {"A": db.Region(db.Box(0, 0, 300, 300)), "B": db.Region(db.Box(2000, 0, 2300, 300))}
    metal2 = {"A": db.Region(db.Box(0, 0, 2300, 200))}
    via1 = {"A": db.Region([db.Box(50, 0, 240, 190), db.Box(2050, 0, 2240, 190)])}
    layers = {"Metal1": metal1, "GatPoly": {}, "Metal2": metal2}
    groups = netcheck.joined_nets(layers, [("Via1", via1, "Metal1", "Metal2")])
    assert {"A", "B"} in groups


def test_net_check_joins_through_poly_contact():
    metal1 = {"A": db.Region(db.Box(0, 0, 290, 210))}
    poly = {"B": db.Region(db.Box(-500, -50, 500, 250))}
    contact = {"A": db.Region(db.Box(65, 25, 225, 185))}
    layers = {"Metal1": metal1, "GatPoly": poly, "Metal2": {}}
    groups = netcheck.joined_nets(layers, [("Cont", contact, "GatPoly", "Metal1")])
    assert groups == [{"A", "B"}]


def test_net_check_keeps_apart_what_no_cut_joins():
    metal1 = {"A": db.Region(db.Box(0, 0, 300, 300)), "B": db.Region(db.Box(2000, 0, 2300, 300))}
    metal2 = {"A": db.Region(db.Box(0, 0, 2300, 200))}
    via1 = {"A": db.Region(db.Box(50, 0, 240, 190))}
    layers = {"Metal1": metal1, "GatPoly": {}, "Metal2": metal2}
    groups = netcheck.joined_nets(layers, [("Via1", via1, "Metal1", "Metal2")])
    assert sorted(map(sorted, groups)) == [["A"], ["B"]]


# L6: the one-contact rail column and a wire that changes track

def test_buf_2_in_five_sites(compile_case):
    layout, cell, result = compile_case("buf_2_five_sites.stick")
    assert result.width == 2400
    assert result.position_x(0.5) == 480 and result.x[4] == 1440


def test_buf_2_with_a_on_its_gate_refused(compile_case):
    refused(compile_case, "buf_2_pad_on_gate.stick",
            "slot 1.0 cannot reach its pin column at x = 0.480 um (needs 0.720) in 5 sites")


# a split column: two straps of one net, joined by wires

def test_split_straps_leave_track_3_to_the_pin(compile_case):
    layout, cell, result = compile_case("buf_2_five_sites.stick")
    x = result.x[0]
    track_3 = db.Region(db.Box(x - 105, 1260 - 105 - 180, x + 105, 1260 + 105 + 180))
    assert (result.metal["n1"] & track_3).is_empty()
    a = [polygon.bbox() for polygon in result.metal["A"].merged().each()]
    assert any(box.left <= 480 - 145 and box.right >= 480 + 145 and box.bottom <= 1155
               for box in a), a


def test_split_without_a_wire_is_open(compile_case):
    refused(compile_case, "split_no_wire.stick", "Y is drawn in 2 pieces that nothing joins")


def test_split_on_a_gate_column_refused(compile_case):
    refused(compile_case, "split_not_contact.stick",
            "split A: column 1 does not hold a contact of A in both the n and the p strip")


def test_every_new_case_on_the_grid(compile_case):
    for case in ("gate_long.stick", "spacer_width.stick", "widths_per_segment.stick",
                 "two_poly_contacts.stick", "jumper_drawn.stick", "wire_end_spaced.stick"):
        layout, cell, _ = compile_case(case)
        for index in layout.layer_indexes():
            for shape in cell.shapes(index).each():
                if not shape.is_text():
                    for point in shape.polygon.each_point_hull():
                        assert point.x % GRID == 0 and point.y % GRID == 0, (case, shape)


# review of the compiler (doc/design_review.rst, rows K1 to K9)

@pytest.mark.parametrize("case, fragment", [
    ("halfstep_pad_near_activ.stick", "poly contact or bar of A comes within Gat.d"),
    ("gate_pad_near_activ.stick", "activ of n0 and poly of A meet at column 1"),
    ("pad_beside_activ.stick", "activ of p0 and poly of A meet at column 0"),
])
def test_pad_near_diffusion_refused(compile_case, case, fragment):
    refused(compile_case, case, fragment)


@pytest.mark.parametrize("case, fragment", [
    ("pin_island.stick", "Y is drawn in 2 pieces that nothing joins"),
    ("two_pads_open.stick", "A is drawn in 2 pieces that nothing joins"),
    ("jumper_open.stick", "Y is drawn in 3 pieces that nothing joins"),
    ("rail_wrong_row.stick", "VDD is drawn in 2 pieces that nothing joins"),
])
def test_open_net_refused(compile_case, case, fragment):
    refused(compile_case, case, fragment)


def test_pair_in_one_column_refused(compile_case):
    refused(compile_case, "pair_one_column.stick", "share column 2, closer than the redundant")


def test_pair_through_a_pass_device_refused(compile_case):
    refused(compile_case, "pair_pass_device.stick", "no delay stage leads from A to B")


def test_pair_cone_keeps_the_spacing(compile_case):
    layout, cell, _ = compile_case("pair_cone.stick")
    upper = [box for box in boxes(layout, cell, ACTIV) if box.bottom > 1320]
    first, stage, cone = upper
    assert stage.left - first.right >= 2000
    assert cone.left - stage.right >= 2000


def test_pair_beside_a_shared_rail(compile_case):
    layout, cell, result = compile_case("pair_shared_rail.stick")
    driver_right = result.x[2] + 150
    assert result.x[7] - 150 - driver_right == 2000


def test_two_pads_for_one_pin_refused(compile_case):
    refused(compile_case, "two_halfstep_pads_pin.stick",
            "could sit on the pads at 0.5 and 4.5; name one with on=")


def test_pin_named_on_a_pad(compile_case):
    _, _, result = compile_case("two_halfstep_pads_pin_named.stick")
    [(net, landing)] = result.landings
    assert landing.center().x == 480 and landing.width() == 290
    assert result.position_x(0.5) == 480


def test_metal_crosses_a_spacer(compile_case):
    layout, cell, _ = compile_case("spacer_crossed.stick")
    upper = [box for box in boxes(layout, cell, ACTIV) if box.bottom > 1320]
    assert upper[1].left - upper[0].right == 1500


def test_poly_bar_across_a_spacer_refused(compile_case):
    refused(compile_case, "spacer_under_bar.stick", "poly bar of A crosses spacer")


@pytest.mark.xfail(strict=True, raises=compiler.CompileError,
                   reason="miss:halfstep_pin_area in signoff/pending: a pin on its pad counts "
                          "as metal that the pad carries, so the pad is packed short of M1.d")
def test_pin_on_pad_over_narrow_strip(compile_case):
    compile_case("halfstep_pin_area.stick")
