import re

import klayout.db as db
import pytest

from cleat import compiler, stick, template as dense

from conftest import CELLS, cell_paths

NM = 1000
COLUMN = 480
TRACK = 420
GRID = 5


@pytest.fixture(scope="session", params=cell_paths(), ids=lambda path: path.stem)
def real_cell(request, template, rules):
    parsed = stick.parse(request.param)
    layout, cell, result = compiler.compile_stick(parsed, template, rules)
    return parsed, layout, cell, result


def contacts(layout, cell, rules):
    index = layout.find_layer(*rules.layer("Cont.drawing"))
    return [shape.box for shape in cell.shapes(index).each()]


def refused(compile_case, case, *fragments):
    with pytest.raises(compiler.CompileError) as error:
        compile_case(case)
    # past "path[:line]: cell: ", since case names hold words such as keepoff
    detail = str(error.value).split(": ", 2)[-1]
    for fragment in fragments:
        assert fragment in detail


# contact keep-off from the top and bottom edges

def edge_distance(layout, cell, rules):
    boxes = contacts(layout, cell, rules)
    return {"top": 2940 - max(box.top for box in boxes),
            "bottom": min(box.bottom for box in boxes)}


@pytest.mark.parametrize("edge, inside, at", [
    ("top", "tap_ntie_inside_keepoff.stick", "tap_ntie_at_keepoff.stick"),
    ("bottom", "tap_ptie_inside_keepoff.stick", "tap_ptie_at_keepoff.stick"),
], ids=["top", "bottom"])
def test_contact_keepoff(compile_case, rules, edge, inside, at):
    refused(compile_case, inside, "keep-off")

    layout, cell, _ = compile_case(at)
    assert edge_distance(layout, cell, rules)[edge] == 370


def test_real_contacts_clear_keepoff(real_cell, rules):
    _, layout, cell, _ = real_cell
    for box in contacts(layout, cell, rules):
        assert box.bottom >= 370 and box.top <= 2940 - 370, box


# pins

def test_pin_columns(real_cell):
    parsed, _, _, result = real_cell
    for net, landing in result.landings:
        assert (landing.left + landing.right) % (2 * COLUMN) == 0, (net, landing)
        assert (landing.bottom + landing.top) % (2 * TRACK) == 0, (net, landing)
        column = (landing.left + landing.right) // (2 * COLUMN)
        track = (landing.bottom + landing.top) // (2 * TRACK)
        assert 1 <= column <= parsed.sites - 1, (net, landing)
        assert 2 <= track <= 5, (net, landing)


def test_every_pin_track_landed(real_cell):
    parsed, _, _, result = real_cell
    expected = sorted((pin.net, track) for pin in parsed.pins for track in pin.tracks)
    landed = sorted((net, landing.center().y // TRACK) for net, landing in result.landings)
    assert landed == expected


def test_landing_on_own_metal(real_cell):
    _, _, _, result = real_cell
    for net, landing in result.landings:
        assert (db.Region(landing) - result.metal[net]).is_empty(), (net, landing)


@pytest.mark.parametrize("case, fragment", [
    ("pin_first_column.stick", "column 0 is outside 1..2"),
    ("pin_last_column.stick", "column 3 is outside 1..2"),
    ("pin_low_track.stick", "track 1 is outside the pin tracks 2..5"),
    ("pin_high_track.stick", "track 6 is outside the pin tracks 2..5"),
])
def test_pin_off_limits(compile_case, case, fragment):
    refused(compile_case, case, fragment)


# drawn shapes

def test_grid(real_cell):
    _, layout, cell, _ = real_cell
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                points = [shape.text.trans.disp]
            else:
                polygon = shape.polygon
                points = list(polygon.each_point_hull())
                for hole in range(polygon.holes()):
                    points += list(polygon.each_point_hole(hole))
            for point in points:
                assert point.x % GRID == 0 and point.y % GRID == 0, \
                    (layout.get_info(index), shape)


def test_pin_pad_area(real_cell, rules):
    _, _, _, result = real_cell
    least = rules["M1.d"] * NM * NM
    assert least == pytest.approx(0.09 * NM * NM)
    for net, region in result.metal.items():
        for polygon in region.each_merged():
            assert polygon.area() >= least, (net, polygon)


def test_outline(real_cell):
    parsed, layout, cell, _ = real_cell
    index = layout.find_layer(189, 4)
    assert index is not None
    boxes = [shape.bbox() for shape in cell.shapes(index).each()]
    assert boxes == [db.Box(0, 0, parsed.sites * COLUMN, 2940)]


# cell width

def test_too_narrow(compile_case):
    refused(compile_case, "inv_2_sites.stick", "2 sites")


def test_narrowest_fit(compile_case):
    _, _, result = compile_case("inv_3_sites.stick")
    assert result.width == 3 * COLUMN


def test_strip_past_template(compile_case):
    refused(compile_case, "n_too_wide.stick", "0.745")


# tap limits beyond the keep-off

def test_second_tie_refused(compile_case):
    refused(compile_case, "tap_two_ntie.stick", "second N+ tie")


def test_ntie_bottom(compile_case):
    refused(compile_case, "tap_ntie_bottom_low.stick", "pSD.a", "1.66")
    compile_case("tap_ntie_bottom_at.stick")


def test_ptie_top(compile_case):
    refused(compile_case, "tap_ptie_top_high.stick", "pSD.b", "0.83")
    compile_case("tap_ptie_top_at.stick")


# nets kept apart

def test_series_fingers_of_one_net_stay_apart(compile_case):
    _, _, result = compile_case("series_same_gate.stick")
    first, second = result.x[1], result.x[2]
    assert second - first >= 130 + 180


def test_metal_short_refused(compile_case):
    refused(compile_case, "metal_short.stick", "metal1 of Y and metal1 of A meet")


def test_poly_contact_on_diffusion_refused(compile_case):
    refused(compile_case, "poly_on_diffusion.stick", "activ of n0 and poly of A meet")


# fillers

@pytest.mark.parametrize("sites", [1, 2, 4])
def test_filler_holds_rails_and_wells_only(template, rules, sites):
    parsed = stick.parse(cell_paths()[0].parent / f"cleat_fill_{sites}.stick")
    layout, cell, result = compiler.compile_stick(parsed, template, rules)
    drawn = {rules_name for rules_name, index in result.layer.items()
             if not cell.shapes(index).is_empty()}
    assert drawn == {"Metal1.drawing", "Metal1.pin", "Metal1.text", "NWell.drawing",
                     "pSD.drawing", "prBoundary.boundary"}
    width = sites * COLUMN
    rails = db.Region(cell.shapes(result.layer["Metal1.drawing"]))
    expected = db.Region([db.Box(0, -140, width, 140), db.Box(0, 2800, width, 3080)])
    assert (rails ^ expected).is_empty()
    assert sorted(result.metal) == ["VDD", "VSS"]


# template values that stand for a kit rule: at the rule passes, 5 nm under fails

@pytest.mark.parametrize("key, floor, rule", [
    ("keepout.pactiv", 0.18, "pSD.c"),
    ("keepout.psd", 0.155, "pSD.b"),
    ("tap.hole_margin", 0.03, "pSD.d1"),
    ("landing.long", 0.29, "V1.c1"),
    ("landing.short", 0.21, "V1.c"),
    ("keepout.via1", 0.11, "V1.b"),
    ("keepout.metal2", 0.105, "Mn.b"),
])
def test_template_value_under_its_rule_fails(template, rules, key, floor, rule):
    parsed = stick.parse(CELLS / "cleat_tap.stick")
    at = dense.Template(template.path, dict(template.values, **{key: floor}))
    compiler.compile_stick(parsed, at, rules)
    under = dense.Template(template.path, dict(template.values, **{key: round(floor - 0.005, 3)}))
    with pytest.raises(compiler.CompileError, match=rf"{re.escape(key)} .* under .*{re.escape(rule)}"):
        compiler.compile_stick(parsed, under, rules)


def test_tap_is_drawn_from_the_template_keys(template, rules):
    parsed = stick.parse(CELLS / "cleat_tap.stick")
    wider = dense.Template(template.path, dict(template.values, **{"keepout.psd": 0.2,
                                                                   "tap.hole_margin": 0.035}))
    layout, cell, _ = compiler.compile_stick(parsed, wider, rules)
    psd = db.Region(cell.shapes(layout.layer(14, 0))).merged()
    island = [p.bbox() for p in psd.each() if p.bbox().top < 1320]
    assert [(b.left, b.bottom, b.right) for b in island] == [(200, 200, 760)]
    hole = db.Region(db.Box(0, 1320, 960, 2990)) - psd
    assert [(b.bottom, b.top) for b in (p.bbox() for p in hole.each())] == [(2305, 2675)]
