# cleat library rules: what two cells of the dense template must agree on
#
# klayout -b -r decks/library.drc -rd gds=LIB.gds -rd report=OUT.lyrdb -rd site_width=0.48 ...
# cleat/decks.py passes every template value; a value that is missing or not a
# number stops the run, because Float() and Integer() raise where to_f gives 0.

$gds_path = $gds.to_s
$report_path = $report.to_s
raise "library.drc: -rd gds names no layout" if $gds_path.empty?
raise "library.drc: -rd report names no report database" if $report_path.empty?

SITE = Float($site_width)
HEIGHT = Float($site_height)
TRACK = Float($tracks_pitch)
PIN_FIRST = Integer($tracks_pin_first)
PIN_LAST = Integer($tracks_pin_last)
COLUMN = Float($columns_pitch)
COLUMN_OFFSET = Float($columns_offset)
LANDING_LONG = Float($landing_long)
LANDING_SHORT = Float($landing_short)
RAIL = Float($rail_width)
WELL_LINE = Float($well_line)
NWELL_OVER = Float($well_nwell_overhang)
PSD_OVER = Float($well_psd_overhang)
KEEP_ACTIV = Float($keepout_activ)
KEEP_PACTIV = Float($keepout_pactiv)
KEEP_POLY = Float($keepout_gatpoly)
KEEP_CONT = Float($keepout_cont)
KEEP_METAL1 = Float($keepout_metal1)
KEEP_PSD = Float($keepout_psd)
KEEP_VIA1 = Float($keepout_via1)
KEEP_METAL2 = Float($keepout_metal2)
TAP_CELL = $tap_cell.to_s
MAX_SITES = Integer($tap_max_cell_sites)
HOLE_MARGIN = Float($tap_hole_margin)
raise "library.drc: -rd tap_cell names no tap" if TAP_CELL.empty?

RULES = {
  "cell.height" => "prBoundary height equals the template's",
  "cell.width" => "prBoundary width is a whole number of sites",
  "rail.width" => "each rail is the template's width over the full cell width",
  "rail.centre" => "each rail is centred on its edge",
  "well.edge" => "NWell starts on the well line and reaches the overhang above the top edge, full width",
  "implant.edge" => "pSD covers the upper band but for the N+ tie holes, and below the line only P+ tie islands",
  "pin.track" => "each signal pin holds a Via1 landing at a pin track and column",
  "edge.keepout" => "no shape but rails, NWell and upper pSD within its half-space of a side edge",
  "flip.keepout" => "no shape but rails, NWell and upper pSD within its half-space of the top or bottom edge",
  "tap.reach" => "a row cell is at most the template's widest, and the tap holds both ties",
}

# the kit's GDS layers
LAYERS = {
  activ: [1, 0], gatpoly: [5, 0], cont: [6, 0], metal1: [8, 0], metal1_pin: [8, 2],
  metal1_text: [8, 25], via1: [19, 0], metal2: [10, 0], psd: [14, 0], nwell: [31, 0],
  boundary: [189, 4],
}

layout = RBA::Layout.new
layout.read($gds_path)
DBU = layout.dbu

def dbu(value)
  (value / DBU).round
end

def um(value)
  (value * DBU).round(6)
end

index = {}
LAYERS.each do |key, (layer, datatype)|
  index[key] = layout.find_layer(RBA::LayerInfo.new(layer, datatype))
end

rdb = RBA::ReportDatabase.new("cleat library rules")
rdb.generator = "decks/library.drc"
rdb.original_file = $gds_path
# library cells: every cell with a prBoundary of its own; a top cell without one (a row,
# say) would hide the cells it places, so it stops the run
boundary_index = index[:boundary]
owns_boundary = lambda { |cell| boundary_index && !cell.shapes(boundary_index).is_empty? }
raise "library.drc: #{$gds_path} holds no cell" if layout.top_cells.empty?
layout.top_cells.each do |cell|
  raise "library.drc: cell #{cell.name} has no prBoundary (189/4)" unless owns_boundary.call(cell)
end
library = layout.each_cell.select { |cell| owns_boundary.call(cell) }.sort_by(&:name)
rdb.top_cell_name = library.first.name
categories = {}
RULES.each do |name, text|
  category = rdb.create_category(name)
  category.description = text
  categories[name] = category
end
VALUE_TAG = rdb.user_tag_id("value")
LIMIT_TAG = rdb.user_tag_id("limit")

# y intervals over which region covers x0..x1 entirely, between lo and hi
def covered(region, x0, x1, lo, hi)
  window = RBA::Region.new(RBA::Box.new(x0, lo, x1, hi))
  gaps = window - (region & window)
  spans = gaps.each.map { |polygon| [polygon.bbox.bottom, polygon.bbox.top] }.sort
  intervals = []
  start = lo
  spans.each do |bottom, top|
    intervals << [start, bottom] if bottom > start
    start = [start, top].max
  end
  intervals << [start, hi] if hi > start
  intervals
end

# least distance from a point to a region, in database units
def distance(region, x, y)
  region.decompose_trapezoids_to_region(RBA::Polygon::TD_simple).each.map do |polygon|
    box = polygon.bbox
    dx = [box.left - x, 0, x - box.right].max
    dy = [box.bottom - y, 0, y - box.top].max
    Math.sqrt(dx * dx + dy * dy)
  end.min
end

checked = 0
found = 0
started = Time.now

library.each do |cell|
  shapes = lambda do |key|
    index[key] ? RBA::Region.new(cell.begin_shapes_rec(index[key])).merged : RBA::Region.new
  end
  rdb_cell = rdb.create_cell(cell.name)

  report = lambda do |rule, where, value, limit, text, unit = "um"|
    item = rdb.create_item(rdb_cell.rdb_id, categories[rule].rdb_id)
    if where.is_a?(RBA::Region)
      where.each { |polygon| item.add_value(polygon.to_dtype(DBU)) }
    else
      item.add_value(where.to_dtype(DBU))
    end
    measured = RBA::RdbItemValue.new(value.to_f)
    measured.tag_id = VALUE_TAG
    item.add_value(measured)
    bound = RBA::RdbItemValue.new(limit.to_f)
    bound.tag_id = LIMIT_TAG
    item.add_value(bound)
    item.add_value("#{cell.name}: #{text} (#{value.to_f.round(4)} #{unit}, limit #{limit.to_f.round(4)} #{unit})")
    found += 1
  end

  frame = RBA::Region.new(cell.shapes(boundary_index)).bbox
  x0 = frame.left
  y0 = frame.bottom
  site = dbu(SITE)
  # every rule but cell.height and cell.width judges the cell as the placer sets it: the
  # template's height from the bottom edge and the nearest whole-site width from the left
  # edge, so a prBoundary a few nm off reads as one finding and not as rails, wells and
  # implant that stop short of its sides
  sites = [(frame.width.to_f / site).round, 1].max
  width = sites * site
  height = dbu(HEIGHT)
  x1 = x0 + width
  top = y0 + height
  line = y0 + dbu(WELL_LINE)
  far = [height, width].max
  window = RBA::Box.new(x0, y0 - far, x1, top + far)
  # everything the cell holds, past its sides too, and the part of it under the well line
  extent = cell.bbox + frame
  everywhere = RBA::Box.new(extent.left - far, extent.bottom - far, extent.right + far, extent.top + far)
  under_line = RBA::Region.new(RBA::Box.new(everywhere.left, everywhere.bottom, everywhere.right, line))
  checked += 1

  # cell.height, cell.width
  if frame.height != height
    report.call("cell.height", frame, um(frame.height), HEIGHT, "prBoundary is #{um(frame.height)} um high")
  end
  if frame.width != width
    report.call("cell.width", frame, um(frame.width), um(width),
                "prBoundary is #{um(frame.width)} um wide, not a whole number of #{SITE} um sites")
  end

  # rail.width, rail.centre
  metal = shapes.call(:metal1)
  rails = RBA::Region.new
  [["VSS", y0], ["VDD", top]].each do |name, edge|
    band = covered(metal, x0, x1, edge - height / 2, edge + height / 2).find do |lo, hi|
      lo <= edge && edge <= hi
    end
    if band.nil?
      report.call("rail.width", RBA::Box.new(x0, edge - 1, x1, edge + 1), 0, RAIL,
                  "no Metal1 rail spans the cell on the #{name} edge")
      # the Metal1 in the template's rail band is still that rail for the other rules, so
      # a rail that stops short of a side is not judged again as signal metal
      rails += metal & RBA::Region.new(RBA::Box.new(everywhere.left, edge - dbu(RAIL) / 2,
                                                    everywhere.right, edge + dbu(RAIL) / 2))
      next
    end
    lo, hi = band
    rail = RBA::Box.new(x0, lo, x1, hi)
    # a rail may lap past the sides, as a path with square ends does
    rails += RBA::Region.new(RBA::Box.new(everywhere.left, lo, everywhere.right, hi))
    if hi - lo != dbu(RAIL)
      report.call("rail.width", rail, um(hi - lo), RAIL, "#{name} rail is #{um(hi - lo)} um wide")
    end
    offset = (lo + hi) / 2.0 - edge
    if offset != 0
      report.call("rail.centre", rail, um(offset), 0,
                  "#{name} rail centre lies #{um(offset)} um from its edge")
    end
  end
  signal_metal = metal - rails

  # well.edge
  nwell_all = shapes.call(:nwell)
  nwell = nwell_all & RBA::Region.new(window)
  if nwell.is_empty?
    report.call("well.edge", frame, 0, WELL_LINE, "no NWell")
  else
    below = nwell_all & under_line
    unless below.is_empty?
      report.call("well.edge", below, um(below.bbox.bottom - y0), WELL_LINE,
                  "NWell reaches down to #{um(below.bbox.bottom - y0)} um, under the well line")
    end
    band = covered(nwell, x0, x1, window.bottom, window.top).find { |lo, hi| hi > line }
    if band.nil?
      report.call("well.edge", nwell, 0, WELL_LINE, "NWell spans the cell nowhere above the well line")
    else
      lo, hi = band
      if lo > line
        report.call("well.edge", RBA::Box.new(x0, line, x1, lo), um(lo - y0), WELL_LINE,
                    "full-width NWell starts at #{um(lo - y0)} um, above the well line")
      end
      if hi < top + dbu(NWELL_OVER)
        report.call("well.edge", RBA::Box.new(x0, hi, x1, top + dbu(NWELL_OVER)), um(hi - top), NWELL_OVER,
                    "full-width NWell reaches #{um(hi - top)} um above the top edge")
      end
    end
  end

  # ties: Activ with a contact and no gate
  activ = shapes.call(:activ)
  poly = shapes.call(:gatpoly)
  cont = shapes.call(:cont)
  psd_all = shapes.call(:psd)
  psd = psd_all & RBA::Region.new(window)
  ties = activ.not_interacting(poly).interacting(cont)
  upper = RBA::Region.new(RBA::Box.new(everywhere.left, line, everywhere.right, everywhere.top))
  ntie = ties.inside(upper).not_interacting(psd_all)
  ptie = ties.inside(under_line).inside(psd_all)

  # implant.edge: the upper band with its holes
  psd_top = top + dbu(PSD_OVER)
  spans = covered(psd, x0, x1, window.bottom, window.top).select { |lo, hi| hi > line && lo < psd_top }
  if spans.empty?
    report.call("implant.edge", frame, 0, WELL_LINE, "no pSD spans the cell above the well line")
  else
    first = spans.first
    if first[0] > line
      report.call("implant.edge", RBA::Box.new(x0, line, x1, first[0]), um(first[0] - y0), WELL_LINE,
                  "full-width pSD starts at #{um(first[0] - y0)} um, above the well line")
    end
    last = spans.last
    if last[1] != psd_top
      report.call("implant.edge", RBA::Box.new(x0, [last[1], psd_top].min, x1, [last[1], psd_top].max),
                  um(last[1] - top), PSD_OVER, "full-width pSD reaches #{um(last[1] - top)} um above the top edge")
    end
    above = psd & RBA::Region.new(RBA::Box.new(x0, [last[1], psd_top].max, x1, window.top))
    unless above.is_empty?
      report.call("implant.edge", above, um(above.bbox.top - top), PSD_OVER,
                  "pSD reaches #{um(above.bbox.top - top)} um above the top edge")
    end
    holes = spans.each_cons(2).map { |(_, bottom), (top_of_hole, _)| [bottom, top_of_hole] }
    holes.each do |bottom, top_of_hole|
      hole = RBA::Box.new(x0, bottom, x1, top_of_hole)
      inside = ntie & RBA::Region.new(hole)
      if inside.is_empty?
        report.call("implant.edge", hole, um(top_of_hole - bottom), 0,
                    "pSD hole of #{um(top_of_hole - bottom)} um with no N+ tie in it")
        next
      end
      tie = inside.bbox
      [["below", tie.bottom - bottom], ["above", top_of_hole - tie.top]].each do |side, margin|
        next if margin == dbu(HOLE_MARGIN)
        report.call("implant.edge", hole, um(margin), HOLE_MARGIN,
                    "pSD hole reaches #{um(margin)} um #{side} the N+ tie")
      end
      stray = psd & RBA::Region.new(hole)
      unless stray.is_empty?
        report.call("implant.edge", stray, um(stray.bbox.height), 0, "pSD inside the hole of the N+ tie")
      end
    end
    ntie.each do |polygon|
      box = polygon.bbox
      next if holes.any? { |bottom, top_of_hole| bottom <= box.bottom && box.top <= top_of_hole }
      report.call("implant.edge", box, 0, HOLE_MARGIN, "N+ tie without a full-width pSD hole")
    end
  end

  # implant.edge: under the line, past the sides too, only islands that hold a P+ tie
  tie_islands = RBA::Region.new
  (psd_all & under_line).each do |polygon|
    island = RBA::Region.new(polygon)
    if ptie.inside(island).is_empty?
      report.call("implant.edge", island, um(polygon.bbox.bottom - y0), WELL_LINE,
                  "pSD down to #{um(polygon.bbox.bottom - y0)} um under the well line holds no P+ tie")
    else
      tie_islands.insert(polygon)
    end
  end

  # edge.keepout and flip.keepout
  pactiv = activ & psd_all
  via1 = shapes.call(:via1)
  metal2 = shapes.call(:metal2)
  sides = [
    ["Activ", activ - psd_all, KEEP_ACTIV],
    ["P+ Activ", pactiv, KEEP_PACTIV],
    ["GatPoly", poly, KEEP_POLY],
    ["Cont", cont, KEEP_CONT],
    ["Metal1", signal_metal, KEEP_METAL1],
    ["Via1", via1, KEEP_VIA1],
    ["Metal2", metal2, KEEP_METAL2],
    ["pSD under the well line", tie_islands, KEEP_PSD],
  ]
  sides.each do |name, region, keep|
    next if region.is_empty?
    limit = dbu(keep)
    box = region.bbox
    [["left", box.left - x0, RBA::Box.new(everywhere.left, everywhere.bottom, x0 + limit, everywhere.top)],
     ["right", x1 - box.right, RBA::Box.new(x1 - limit, everywhere.bottom, everywhere.right, everywhere.top)]].each do |side, gap, zone|
      next if gap >= limit
      report.call("edge.keepout", region & RBA::Region.new(zone), um(gap), keep,
                  "#{name} #{um(gap)} um from the #{side} edge")
    end
  end

  flips = [
    ["Activ", activ, KEEP_ACTIV],
    ["GatPoly", poly, KEEP_POLY],
    ["Cont", cont, KEEP_CONT],
    ["Metal1", signal_metal, KEEP_METAL1],
    ["Via1", via1, KEEP_VIA1],
    ["Metal2", metal2, KEEP_METAL2],
    ["pSD under the well line", tie_islands, KEEP_PSD],
  ]
  flips.each do |name, region, keep|
    next if region.is_empty?
    limit = dbu(keep)
    box = region.bbox
    [["bottom", box.bottom - y0, RBA::Box.new(everywhere.left, everywhere.bottom, everywhere.right, y0 + limit)],
     ["top", top - box.top, RBA::Box.new(everywhere.left, top - limit, everywhere.right, everywhere.top)]].each do |side, gap, zone|
      next if gap >= limit
      next if side == "top" && name.start_with?("pSD")
      report.call("flip.keepout", region & RBA::Region.new(zone), um(gap), keep,
                  "#{name} #{um(gap)} um from the #{side} edge")
    end
  end

  # pin.track: each labelled Metal1 piece off the rails is a signal pin, as the LEF has it
  labels = []
  [:metal1_text, :metal1_pin].each do |key|
    next unless index[key]
    iterator = cell.begin_shapes_rec(index[key])
    until iterator.at_end?
      shape = iterator.shape
      labels << [shape.text.string, iterator.trans * shape.text.trans.disp] if shape.is_text?
      iterator.next
    end
  end
  crossings = []
  offset = dbu(COLUMN_OFFSET)
  pitch = dbu(COLUMN)
  # inner columns only; the side columns lie inside the Metal1 keep-out
  ((-offset).div(pitch) + 1..(width - offset - 1).div(pitch)).each do |column|
    (PIN_FIRST..PIN_LAST).each do |track|
      crossings << [x0 + offset + column * pitch, y0 + track * dbu(TRACK)]
    end
  end
  (metal - metal.interacting(rails)).each do |polygon|
    label = labels.find { |_, point| polygon.inside?(point) }
    next unless label
    name = label[0]
    pad = RBA::Region.new(polygon)
    best = nil
    [[LANDING_LONG, LANDING_SHORT], [LANDING_SHORT, LANDING_LONG]].each do |along_x, along_y|
      # centres where the landing fits, widened by one unit so that a landing
      # that fits exactly still leaves a region
      centres = pad.sized(-(dbu(along_x) / 2 - 1), -(dbu(along_y) / 2 - 1), 2)
      next if centres.is_empty?
      crossings.each do |x, y|
        gap = distance(centres, x, y)
        gap = gap > 0 ? gap + 1 : 0
        best = gap if best.nil? || gap < best
      end
    end
    box = polygon.bbox
    long_side = [box.width, box.height].max
    short_side = [box.width, box.height].min
    if best.nil? && long_side < dbu(LANDING_LONG)
      report.call("pin.track", polygon, um(long_side), LANDING_LONG,
                  "pin #{name} is #{um(long_side)} um long, too short for any landing")
    elsif best.nil? && short_side < dbu(LANDING_SHORT)
      report.call("pin.track", polygon, um(short_side), LANDING_SHORT,
                  "pin #{name} is #{um(short_side)} um wide, too narrow for any landing")
    elsif best.nil?
      report.call("pin.track", polygon, 0, LANDING_SHORT,
                  "pin #{name} holds a #{LANDING_LONG} x #{LANDING_SHORT} um landing nowhere")
    elsif best > 0
      report.call("pin.track", polygon, um(best), 0,
                  "pin #{name} holds its nearest landing #{um(best)} um from a pin track and column")
    end
  end

  # tap.reach
  if cell.name == TAP_CELL
    missing = []
    missing << "N+ tie in NWell" if ntie.is_empty?
    missing << "P+ tie in pSD" if ptie.is_empty?
    unless missing.empty?
      report.call("tap.reach", frame, 2 - missing.size, 2, "tap lacks its #{missing.join(' and ')}", "ties")
    end
  elsif width > MAX_SITES * site
    report.call("tap.reach", frame, um(width), um(MAX_SITES * site),
                "#{(width.to_f / site).round(2)} sites, wider than the #{MAX_SITES} sites between two taps")
  end
end

rdb.save($report_path)
puts "library.drc: #{checked} cells, #{found} findings, #{(Time.now - started).round(3)} s after loading"
