# cleat QA rules on the GDS: rails and wells that every cell of a library must share
#
# klayout -b -r decks/qa.drc -rd gds=LIB.gds -rd report=OUT.lyrdb -rd generic=1
# klayout -b -r decks/qa.drc -rd gds=LIB.gds -rd report=OUT.lyrdb -rd generic=0 -rd rail_width=0.28 ...
# klayout -b -r decks/qa.drc -rd runs=RUNS.txt -rd generic=1
# cleat/qa.py runs it. RUNS.txt holds one GDS and its report database a line, separated by a
# tab, each judged as a library of its own, so that many libraries share one KLayout start.
# The generic rules take no template; with generic=0 the deck also compares each cell with
# the template's values, read with Float() so that a missing or garbled value stops the run.

raise "qa.drc: -rd generic must be 0 or 1, not '#{$generic}'" unless ["0", "1"].include?($generic.to_s)
GENERIC = $generic.to_s == "1"

unless GENERIC
  SITE = Float($site_width)
  HEIGHT = Float($site_height)
  RAIL = Float($rail_width)
  WELL_LINE = Float($well_line)
end

if $runs.to_s.empty?
  raise "qa.drc: -rd gds names no layout" if $gds.to_s.empty?
  raise "qa.drc: -rd report names no report database" if $report.to_s.empty?
  RUNS = [[$gds.to_s, $report.to_s]]
else
  raise "qa.drc: -rd runs goes without -rd gds and -rd report" unless $gds.to_s.empty? && $report.to_s.empty?
  RUNS = File.readlines($runs.to_s).map do |line|
    pair = line.chomp.split("\t")
    raise "qa.drc: #{$runs}: '#{line.chomp}' is not a GDS and a report database" unless pair.size == 2
    pair
  end
  raise "qa.drc: #{$runs} names no layout" if RUNS.empty?
end

RULES = {
  "rail.uniform" => "every cell's VSS and VDD rails have the library's width and centre",
  "well.uniform" => "NWell meets every cell's sides at the library's height",
}
RULES["template.match"] = "prBoundary, rails and NWell as the template gives them" unless GENERIC

LAYERS = { metal1: [8, 0], nwell: [31, 0], boundary: [189, 4] }

def dbu(value)
  (value / $dbu).round
end

def um(value)
  (value * $dbu).round(6)
end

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

# The library's value is the one that more cells hold than any other. A cell off it is a
# finding, with the commonest of the other values as its limit (the lower where two tie),
# so two values held by equal numbers of cells make every one of those cells a finding.
def odd_ones(measured)
  counts = Hash.new(0)
  measured.each { |entry| counts[yield(entry)] += 1 }
  most = counts.values.max
  leaders = counts.select { |_, count| count == most }.keys
  measured.each_with_object([]) do |entry, odd|
    value = yield(entry)
    next if leaders == [value]
    others = counts.reject { |other, _| other == value }
    best = others.values.max
    odd << [entry, others.select { |_, count| count == best }.keys.min, counts[value], measured.size,
            leaders.size > 1]
  end
end

# how a finding names its limit
def whose(tie, what = "cells")
  tie ? "no value is held by more #{what} than any other, and the commonest other is" : "the library's is"
end

# one library
def judge(gds_path, report_path)
  layout = RBA::Layout.new
  layout.read(gds_path)
  $dbu = layout.dbu

  index = {}
  LAYERS.each do |key, (layer, datatype)|
    index[key] = layout.find_layer(RBA::LayerInfo.new(layer, datatype))
  end

  # library cells as decks/library.drc takes them: every cell with a prBoundary of its own
  boundary_index = index[:boundary]
  owns_boundary = lambda { |cell| boundary_index && !cell.shapes(boundary_index).is_empty? }
  raise "qa.drc: #{gds_path} holds no cell" if layout.top_cells.empty?
  layout.top_cells.each do |cell|
    raise "qa.drc: cell #{cell.name} has no prBoundary (189/4)" unless owns_boundary.call(cell)
  end
  library = layout.each_cell.select { |cell| owns_boundary.call(cell) }.sort_by(&:name)

  rdb = RBA::ReportDatabase.new("cleat QA rules")
  rdb.generator = "decks/qa.drc"
  rdb.original_file = gds_path
  rdb.top_cell_name = library.first.name
  categories = {}
  RULES.each do |name, text|
    category = rdb.create_category(name)
    category.description = text
    categories[name] = category
  end
  value_tag = rdb.user_tag_id("value")
  limit_tag = rdb.user_tag_id("limit")
  rdb_cells = {}
  library.each { |cell| rdb_cells[cell.name] = rdb.create_cell(cell.name) }

  found = 0
  report = lambda do |rule, name, where, value, limit, text|
    item = rdb.create_item(rdb_cells[name].rdb_id, categories[rule].rdb_id)
    item.add_value(where.to_dtype($dbu))
    measured = RBA::RdbItemValue.new(value.to_f)
    measured.tag_id = value_tag
    item.add_value(measured)
    bound = RBA::RdbItemValue.new(limit.to_f)
    bound.tag_id = limit_tag
    item.add_value(bound)
    item.add_value("#{name}: #{text}")
    found += 1
  end

  # measurements, in database units from each cell's own prBoundary
  rails = { "VSS" => [], "VDD" => [] }
  sides = []
  frames = {}
  started = Time.now

  library.each do |cell|
    frame = RBA::Region.new(cell.shapes(boundary_index)).bbox
    frames[cell.name] = frame
    far = [frame.height, frame.width].max
    metal = index[:metal1] ? RBA::Region.new(cell.begin_shapes_rec(index[:metal1])).merged : RBA::Region.new
    nwell = index[:nwell] ? RBA::Region.new(cell.begin_shapes_rec(index[:nwell])).merged : RBA::Region.new

    # a rail is the Metal1 band over the full width that holds its edge
    [["VSS", frame.bottom], ["VDD", frame.top]].each do |name, edge|
      band = covered(metal, frame.left, frame.right, edge - frame.height / 2, edge + frame.height / 2).find do |lo, hi|
        lo <= edge && edge <= hi
      end
      if band.nil?
        report.call("rail.uniform", cell.name, RBA::Box.new(frame.left, edge - 1, frame.right, edge + 1), 0, 0,
                    "no Metal1 rail spans the cell on the #{name} edge")
        next
      end
      lo, hi = band
      rails[name] << [cell.name, RBA::Box.new(frame.left, lo, frame.right, hi), hi - lo, lo + hi - 2 * edge]
    end

    # NWell's lower edge where it crosses each side, since that is where two cells' wells meet
    [["left", frame.left], ["right", frame.right - 1]].each do |side, x|
      strip = nwell & RBA::Region.new(RBA::Box.new(x, frame.bottom - far, x + 1, frame.top + far))
      if strip.is_empty?
        report.call("well.uniform", cell.name, RBA::Box.new(x, frame.bottom, x + 1, frame.top), 0, 0,
                    "no NWell meets the #{side} side")
        next
      end
      bottom = strip.bbox.bottom
      sides << [cell.name, side, RBA::Box.new(x, bottom, x + 1, strip.bbox.top), bottom - frame.bottom]
    end
  end

  rails.each do |name, measured|
    odd_ones(measured) { |entry| entry[2] }.each do |(cell, box, width, _), limit, count, total, tie|
      report.call("rail.uniform", cell, box, um(width), um(limit),
                  "#{name} rail is #{um(width)} um wide, as in #{count} of #{total} cells; #{whose(tie)} #{um(limit)} um")
    end
    # the centre is kept doubled, so that it stays whole in database units
    odd_ones(measured) { |entry| entry[3] }.each do |(cell, box, _, centre), limit, count, total, tie|
      report.call("rail.uniform", cell, box, um(centre / 2.0), um(limit / 2.0),
                  "#{name} rail centre lies #{um(centre / 2.0)} um from its edge, as in #{count} of #{total} cells; " \
                  "#{whose(tie)} #{um(limit / 2.0)} um")
    end
  end

  odd_ones(sides) { |entry| entry[3] }.each do |(cell, side, box, height), limit, count, total, tie|
    report.call("well.uniform", cell, box, um(height), um(limit),
                "NWell meets the #{side} side from #{um(height)} um, as on #{count} of #{total} sides; " \
                "#{whose(tie, 'sides')} #{um(limit)} um")
  end

  unless GENERIC
    frames.each do |cell, frame|
      if frame.height != dbu(HEIGHT)
        report.call("template.match", cell, frame, um(frame.height), HEIGHT,
                    "prBoundary is #{um(frame.height)} um high, the site #{HEIGHT} um")
      end
      if frame.width % dbu(SITE) != 0 || frame.width == 0
        sites = [(frame.width.to_f / dbu(SITE)).round, 1].max
        report.call("template.match", cell, frame, um(frame.width), um(sites * dbu(SITE)),
                    "prBoundary is #{um(frame.width)} um wide, not a whole number of #{SITE} um sites")
      end
    end
    rails.each do |name, measured|
      measured.each do |cell, box, width, centre|
        if width != dbu(RAIL)
          report.call("template.match", cell, box, um(width), RAIL, "#{name} rail is #{um(width)} um wide")
        end
        if centre != 0
          report.call("template.match", cell, box, um(centre / 2.0), 0,
                      "#{name} rail centre lies #{um(centre / 2.0)} um from its edge")
        end
      end
    end
    sides.each do |cell, side, box, height|
      next if height == dbu(WELL_LINE)
      report.call("template.match", cell, box, um(height), WELL_LINE,
                  "NWell meets the #{side} side from #{um(height)} um, not the well line")
    end
  end

  # the library's values, for the log
  common = lambda do |measured, &value|
    return "none" if measured.empty?
    counts = Hash.new(0)
    measured.each { |entry| counts[value.call(entry)] += 1 }
    best = counts.values.max
    values = counts.select { |_, count| count == best }.keys.sort.map { |key| "#{um(key)} um" }.join(" or ")
    "#{values} (#{best} of #{measured.size})"
  end
  rails.each do |name, measured|
    puts "qa.drc: #{name} rail width #{common.call(measured) { |entry| entry[2] }}, " \
         "centre offset #{common.call(measured) { |entry| entry[3] / 2.0 }}"
  end
  puts "qa.drc: NWell at the sides from #{common.call(sides) { |entry| entry[3] }}"

  rdb.save(report_path)
  puts "qa.drc: #{gds_path}: #{library.size} cells, #{found} findings, #{(Time.now - started).round(3)} s after loading"
end

RUNS.each { |gds_path, report_path| judge(gds_path, report_path) }
