# cleat pairing rules: the SET filter's redundant pair, found by structure in each cell
#
# klayout -b -r decks/pairing.lvs -rd gds=LIB.gds -rd report=OUT.lyrdb -rd schem=DIR -rd runs=DIR ...
# cleat/pairing.py passes every value below; a missing or garbled one stops the run,
# because Float() raises where to_f would give 0.

def given(name)
  value = eval("$#{name}").to_s
  raise "pairing.lvs: -rd #{name} is missing" if value.empty?
  value
end

GDS = given("gds")
REPORT = given("report")
SCHEM = given("schem")
RUNS = given("runs")
JUDGED = given("judged")
SPACING = Float(given("redundant_spacing"))
WINDOW_PS = Float(given("window_ps"))
VDD = Float(given("vdd"))
TEMP = Float(given("temp"))
PROCESS = given("process")
MODELS = given("models")
SPICEINIT = given("spiceinit")
NGSPICE = given("ngspice")
LOAD_FF = Float(given("load_ff"))
EDGE_PS = Float(given("edge_ps"))
SETTLE_NS = Float(given("settle_ns"))
BAND = Float(given("band"))
# the kit's nominal unit capacitances: to substrate per area (aF/um2) and perimeter (aF/um), between
# facing edges of one layer (aF/um at cap / (separation + offset)), and between overlapping layers (aF/um2)
CONDUCTORS = %w[poly metal1 metal2]
CAP = {}
CONDUCTORS.each do |layer|
  CAP[layer] = { area: Float(given("cap_#{layer}_area")), perimeter: Float(given("cap_#{layer}_perimeter")),
                 side: Float(given("cap_#{layer}_side")), offset: Float(given("cap_#{layer}_offset")) }
end
OVERLAP = {}
[%w[metal1 poly], %w[metal1 diff], %w[metal2 metal1], %w[metal2 poly], %w[metal2 diff]].each do |upper, lower|
  OVERLAP[[upper, lower]] = Float(given("cap_#{upper}_over_#{lower}"))
end
HALO = Float(given("side_halo"))
STACK = %w[diff poly metal1 metal2]
# CELL:FIRST:SECOND, comma separated, from the sticks that declare a pair
DECLARED = {}
$declared.to_s.split(",").each do |entry|
  cell, first, second = entry.split(":")
  raise "pairing.lvs: garbled declared pair #{entry.inspect}" unless cell && first && second
  DECLARED[cell] = [first, second]
end

RULES = {
  "pair.distinct" => "the C-element's inputs are two nets with their own drivers, B reached from A through a " \
                     "delay stage only, and B settles at A's level",
  "pair.window" => "the extracted cell at the fast corner swallows a pulse of the stated window on its input " \
                   "in both polarities, its output within the band of its rail",
  "pair.apart" => "every diffusion of A's driver lies at least the redundant spacing from every diffusion " \
                  "of the delay stage",
}

LAYERS = {
  activ: [1, 0], gatpoly: [5, 0], cont: [6, 0], metal1: [8, 0], metal1_pin: [8, 2],
  metal1_text: [8, 25], via1: [19, 0], metal2: [10, 0], psd: [14, 0], nwell: [31, 0],
  boundary: [189, 4],
}
MOS = %w[sg13_lv_nmos sg13_lv_pmos]
RAILS = %w[VDD VSS]

layout = RBA::Layout.new
layout.read(GDS)
DBU = layout.dbu
index = {}
LAYERS.each { |key, (layer, datatype)| index[key] = layout.find_layer(RBA::LayerInfo.new(layer, datatype)) }

boundary = index[:boundary]
owns_boundary = lambda { |cell| boundary && !cell.shapes(boundary).is_empty? }
raise "pairing.lvs: #{GDS} holds no cell" if layout.top_cells.empty?
layout.top_cells.each do |cell|
  raise "pairing.lvs: cell #{cell.name} has no prBoundary (189/4)" unless owns_boundary.call(cell)
end
library = layout.each_cell.select { |cell| owns_boundary.call(cell) }.sort_by(&:name)
library.each do |cell|
  path = File.join(SCHEM, "#{cell.name}.spice")
  raise "pairing.lvs: cell #{cell.name} has no netlist #{path}" unless File.file?(path)
end
(DECLARED.keys - library.map(&:name)).each do |name|
  raise "pairing.lvs: a pair is declared for #{name}, which #{GDS} does not hold"
end

rdb = RBA::ReportDatabase.new("cleat pairing rules")
rdb.generator = "decks/pairing.lvs"
rdb.original_file = GDS
rdb.top_cell_name = library.first.name
categories = {}
RULES.each do |name, text|
  category = rdb.create_category(name)
  category.description = text
  categories[name] = category
end
VALUE_TAG = rdb.user_tag_id("value")
LIMIT_TAG = rdb.user_tag_id("limit")


# schematic netlists, with the kit's MOS subcircuits read as devices
class SchematicReader < RBA::NetlistSpiceReaderDelegate
  def wants_subcircuit(name)
    MOS.include?(name.downcase)
  end

  def element(circuit, element, name, model, value, nets, parameters)
    return super unless element == "X" && MOS.include?(model.downcase)
    raise "#{name}: #{nets.size} terminals, where a MOS has four" unless nets.size == 4
    netlist = circuit.netlist
    kind = netlist.device_class_by_name(model.downcase) || begin
      made = RBA::DeviceClassMOS3Transistor.new
      made.name = model.downcase
      netlist.add(made)
      made
    end
    device = circuit.create_device(kind, name)
    device.connect_terminal("D", nets[0])
    device.connect_terminal("G", nets[1])
    device.connect_terminal("S", nets[2])
    multiplier = parameters.fetch("M", 1.0)
    device.set_parameter("W", Float(parameters.fetch("W")) * 1e6 * multiplier)
    device.set_parameter("L", Float(parameters.fetch("L")) * 1e6)
    true
  end
end

def schematic(path, name)
  netlist = RBA::Netlist.new
  netlist.read(path, RBA::NetlistSpiceReader.new(SchematicReader.new))
  circuit = netlist.circuit_by_name(name)
  raise "pairing.lvs: #{path} holds no subcircuit #{name}" unless circuit
  [netlist, circuit]
end

def tolerant(kind)
  w = RBA::EqualDeviceParameters.new(RBA::DeviceClassMOS3Transistor::PARAM_W, 0.0, 0.01)
  l = RBA::EqualDeviceParameters.new(RBA::DeviceClassMOS3Transistor::PARAM_L, 0.0, 0.01)
  kind.equal_parameters = w + l
end


# extraction with the deck's own connectivity
def extract(layout, cell, index)
  l2n = RBA::LayoutToNetlist.new(RBA::RecursiveShapeIterator.new(layout, cell, []))
  empty = layout.layer
  region = {}
  %i[activ gatpoly cont metal1 via1 metal2 psd nwell].each do |key|
    region[key] = l2n.make_polygon_layer(index[key] || empty, key.to_s)
  end
  texts = l2n.make_text_layer(index[:metal1_text] || empty, "metal1_text")
  pins = l2n.make_text_layer(index[:metal1_pin] || empty, "metal1_pin")

  gate = region[:activ] & region[:gatpoly]
  pgate = gate & region[:psd] & region[:nwell]
  ngate = gate - region[:psd] - region[:nwell]
  diffusion = region[:activ] - region[:gatpoly]
  pdiff = diffusion & region[:psd] & region[:nwell]
  ndiff = diffusion - region[:psd] - region[:nwell]
  { "pgate" => pgate, "ngate" => ngate, "pdiff" => pdiff, "ndiff" => ndiff }.each do |name, layer|
    l2n.register(layer, name)
  end

  l2n.extract_devices(RBA::DeviceExtractorMOS3Transistor.new("sg13_lv_pmos"),
                      { "SD" => pdiff, "G" => pgate, "P" => region[:gatpoly] })
  l2n.extract_devices(RBA::DeviceExtractorMOS3Transistor.new("sg13_lv_nmos"),
                      { "SD" => ndiff, "G" => ngate, "P" => region[:gatpoly] })

  [region[:gatpoly], pdiff, ndiff, region[:cont], region[:metal1], region[:via1], region[:metal2]].each do |layer|
    l2n.connect(layer)
  end
  [pdiff, ndiff, region[:gatpoly]].each { |layer| l2n.connect(layer, region[:cont]) }
  l2n.connect(region[:cont], region[:metal1])
  l2n.connect(region[:metal1], region[:via1])
  l2n.connect(region[:via1], region[:metal2])
  l2n.connect(region[:metal1], texts)
  l2n.connect(region[:metal1], pins)
  l2n.extract_netlist
  region[:diff] = pdiff + ndiff
  [l2n, region]
end


load File.expand_path("pairing_structure.rb", File.dirname(__FILE__))


# the circuit as plain records: devices and the nets they touch
def records(l2n, circuit)
  devices = []
  circuit.each_device do |device|
    kind = device.device_class
    term = lambda { |name| device.net_for_terminal(kind.terminal_id(name)) }
    gate_ref = nil
    term.call("G").each_terminal do |ref|
      gate_ref = ref if ref.device.id == device.id && ref.terminal_id == kind.terminal_id("G")
    end
    channel = RBA::Region.new
    l2n.shapes_of_terminal(gate_ref).each_value { |shapes| channel += shapes } if gate_ref
    p = lambda { |name| device.parameter(name) }
    devices << Device.new(device.expanded_name, kind.name == "sg13_lv_pmos" ? :p : :n,
                          term.call("G").cluster_id, term.call("S").cluster_id, term.call("D").cluster_id,
                          p.call("W"), p.call("L"), p.call("AS"), p.call("AD"), p.call("PS"), p.call("PD"),
                          channel)
  end
  devices
end


# wiring capacitance: each conductor's area and perimeter to substrate where nothing of a lower
# layer shields it, area over a lower conductor to that net, and facing edges of one layer with
# no third net between them
def parasitics(l2n, circuit, region)
  shapes = {}
  circuit.each_net do |net|
    of = lambda { |layer| l2n.shapes_of_net(net, layer, true) }
    shapes[net.cluster_id] = {
      "diff" => of.call(region[:diff]).merged,
      "poly" => (of.call(region[:gatpoly]) - region[:activ]).merged,
      "metal1" => of.call(region[:metal1]).merged,
      "metal2" => of.call(region[:metal2]).merged,
    }
  end
  ids = shapes.keys.sort
  ground = Hash.new(0.0)
  coupling = Hash.new(0.0)
  ids.each do |id|
    CONDUCTORS.each do |upper|
      rest = shapes[id][upper]
      next if rest.is_empty?
      ground[id] += rest.perimeter * DBU * CAP[upper][:perimeter]
      STACK[0...STACK.index(upper)].reverse.each do |lower|
        unit = OVERLAP[[upper, lower]]
        next unless unit
        ids.each do |other|
          over = rest & shapes[other][lower]
          next if over.is_empty?
          coupling[[id, other].sort] += over.area * DBU * DBU * unit unless other == id
          rest -= over
        end
      end
      ground[id] += rest.area * DBU * DBU * CAP[upper][:area]
    end
  end
  whole = {}
  CONDUCTORS.each { |layer| whole[layer] = ids.map { |id| shapes[id][layer] }.reduce(RBA::Region.new, :+) }
  ids.combination(2).each do |a, b|
    CONDUCTORS.each do |layer|
      near, far = shapes[a][layer], shapes[b][layer]
      next if near.is_empty? || far.is_empty?
      third = whole[layer] - near - far
      near.separation_check(far, (HALO / DBU).round, false, RBA::Region::Projection).each do |pair|
        # a third net's conductor in the gap shields the two edges from each other
        next unless (RBA::Region.new(pair.polygon(0)) & third).is_empty?
        length = [pair.first.length, pair.second.length].min * DBU
        coupling[[a, b]] += CAP[layer][:side] / (pair.distance * DBU + CAP[layer][:offset]) * length
      end
    end
  end
  [ground, coupling]
end


# the cell as a SPICE subcircuit for ngspice
def spice_name(id)
  "n#{id}"
end

def write_cell(path, title, devices, ground, coupling, rails, ports)
  lines = ["* #{title}", ".subckt pairing_cell #{ports.map { |id| spice_name(id) }.join(' ')}"]
  devices.each_with_index do |device, number|
    bulk = device.type == :p ? rails["VDD"] : rails["VSS"]
    model = device.type == :p ? "sg13_lv_pmos" : "sg13_lv_nmos"
    lines << format("xm%d %s %s %s %s %s w=%.4fu l=%.4fu as=%.6fp ad=%.6fp ps=%.4fu pd=%.4fu pre_layout=0",
                    number, spice_name(device.drain), spice_name(device.gate), spice_name(device.source),
                    spice_name(bulk), model, device.w, device.l, device.as, device.ad, device.ps, device.pd)
  end
  ground.keys.sort.each do |id|
    next if ground[id] <= 0 || id == rails["VSS"]
    lines << format("cg%d %s %s %.4fa", id, spice_name(id), spice_name(rails["VSS"]), ground[id])
  end
  coupling.keys.sort.each_with_index do |(a, b), number|
    next if coupling[[a, b]] <= 0
    lines << format("cc%d %s %s %.4fa", number, spice_name(a), spice_name(b), coupling[[a, b]])
  end
  lines << ".ends"
  File.write(path, lines.join("\n") + "\n")
end

def bench_text(cell, probes)
  start = 1000.0
  half = EDGE_PS / 2
  width = WINDOW_PS
  stop = start + width + SETTLE_NS * 1000
  high = "0 0 #{start - half}p 0 #{start + half}p {vdd} #{start + width - half}p {vdd} #{start + width + half}p 0"
  low = "0 {vdd} #{start - half}p {vdd} #{start + half}p 0 #{start + width - half}p 0 #{start + width + half}p {vdd}"
  rise = "0 0 #{start - half}p 0 #{start + half}p {vdd}"
  fall = "0 {vdd} #{start - half}p {vdd} #{start + half}p 0"
  lines = [
    "* pairing.lvs: #{cell} at #{PROCESS}, pulses of #{WINDOW_PS} ps and steps on its input",
    ".lib #{MODELS} mos_#{PROCESS}",
    ".include cell.sp",
    ".temp #{TEMP}",
    ".param vdd=#{VDD}",
    "vdd vdd 0 {vdd}",
  ]
  { "h" => high, "l" => low, "r" => rise, "f" => fall }.each do |key, wave|
    lines << "vin_#{key} in_#{key} 0 pwl(#{wave})"
    lines << "xcell_#{key} in_#{key} out_#{key} vdd 0 pairing_cell"
    lines << "cload_#{key} out_#{key} 0 #{LOAD_FF}f"
  end
  lines << ".tran 1p #{stop}p 0 5p"
  rest = start - EDGE_PS
  %w[h l].each do |key|
    lines << ".meas tran rest_#{key} find v(out_#{key}) at=#{rest}p"
    lines << ".meas tran high_#{key} max v(out_#{key}) from=#{start - half}p to=#{stop}p"
    lines << ".meas tran low_#{key} min v(out_#{key}) from=#{start - half}p to=#{stop}p"
  end
  probes&.each do |key, (a_node, b_node)|
    lines << ".meas tran a_#{key} find v(#{a_node}) at=#{stop}p"
    lines << ".meas tran b_#{key} find v(#{b_node}) at=#{stop}p"
  end
  lines << ".end"
  lines.join("\n") + "\n"
end

PULSE_MEASURES = %w[rest_h high_h low_h rest_l high_l low_l]
STEP_MEASURES = %w[a_r b_r a_f b_f]

def simulate(folder, cell, probes)
  measures = PULSE_MEASURES + (probes ? STEP_MEASURES : [])
  Dir.mkdir(folder) unless File.directory?(folder)
  File.write(File.join(folder, ".spiceinit"), File.read(SPICEINIT).rstrip + "\n\n* one thread a run\nset num_threads=1\n")
  File.write(File.join(folder, "deck.sp"), bench_text(cell, probes))
  environment = { "OMP_NUM_THREADS" => "1", "PDK" => "ihp-sg13g2" }
  output = nil
  status = nil
  Dir.chdir(folder) do
    IO.popen(environment, [NGSPICE, "-b", "deck.sp", { err: [:child, :out] }]) { |io| output = io.read }
    status = $?
  end
  File.write(File.join(folder, "ngspice.log"), output)
  raise "pairing.lvs: ngspice exited #{status.exitstatus} on #{cell}; see #{folder}/ngspice.log" unless status.success?
  values = {}
  output.each_line do |line|
    next unless line =~ /^\s*(\w+)\s*=\s*(\S+)/
    name = $1.downcase
    next unless measures.include?(name)
    raise "pairing.lvs: #{name} measured twice on #{cell}; see #{folder}/ngspice.log" if values.key?(name)
    values[name] = Float($2) rescue raise("pairing.lvs: garbled #{name} on #{cell}: #{line.strip}")
  end
  missing = measures - values.keys
  raise "pairing.lvs: no #{missing.join(', ')} from ngspice on #{cell}; see #{folder}/ngspice.log" unless missing.empty?
  values
end


checked = 0
found = 0
simulated = 0.0
judged_lines = []
started = Time.now
Dir.mkdir(RUNS) unless File.directory?(RUNS)

library.each do |cell|
  rdb_cell = rdb.create_cell(cell.name)
  frame = RBA::Region.new(cell.shapes(boundary)).bbox

  report = lambda do |rule, where, value, limit, text, unit|
    item = rdb.create_item(rdb_cell.rdb_id, categories[rule].rdb_id)
    where = [frame] if where.empty?
    where.each { |shape| item.add_value(shape.to_dtype(DBU)) }
    measured = RBA::RdbItemValue.new(value.to_f)
    measured.tag_id = VALUE_TAG
    item.add_value(measured)
    bound = RBA::RdbItemValue.new(limit.to_f)
    bound.tag_id = LIMIT_TAG
    item.add_value(bound)
    item.add_value("#{cell.name}: #{text} (#{value.to_f.round(4)} #{unit}, limit #{limit.to_f.round(4)} #{unit})")
    found += 1
  end

  l2n, region = extract(layout, cell, index)
  netlist = l2n.netlist
  circuit = netlist.circuit_by_name(cell.name)
  raise "pairing.lvs: no circuit extracted from #{cell.name}" unless circuit
  netlist.case_sensitive = false
  devices = records(l2n, circuit)
  checked += 1

  # nets by label, and the schematic's names for the rest
  names = {}
  circuit.each_net { |net| names[net.cluster_id] = net.expanded_name }
  reference, reference_circuit = schematic(File.join(SCHEM, "#{cell.name}.spice"), cell.name)
  port_names = []
  reference_circuit.each_pin { |pin| port_names << pin.expanded_name.upcase }
  ports = {}
  circuit.each_net do |net|
    ports[net.name.upcase] = net.cluster_id if net.name && port_names.include?(net.name.upcase)
  end
  rails = ports.select { |name, _| RAILS.include?(name) }
  declared = DECLARED[cell.name]

  if devices.empty?
    judged_lines << "not-judged #{cell.name}"
    if declared
      report.call("pair.distinct", [], 0, 1, "declares pair #{declared.join(' ')} but holds no device", "keeper nodes")
    end
    next
  end
  missing = RAILS - rails.keys
  raise "pairing.lvs: #{cell.name} has no #{missing.join(' or ')} label on its rails" unless missing.empty?

  schematic_name = {}
  netlist.make_top_level_pins
  [netlist, reference].each do |side|
    side.each_device_class { |kind| tolerant(kind) }
  end
  netlist.combine_devices
  reference.combine_devices
  cross = RBA::NetlistCrossReference.new
  comparer = RBA::NetlistComparer.new
  comparer.same_circuits(circuit, reference_circuit)
  matched = comparer.compare(netlist, reference, cross)
  cross.each_circuit_pair do |pair|
    next unless pair.first && pair.first.name.casecmp?(cell.name)
    cross.each_net_pair(pair) do |nets|
      schematic_name[nets.first.cluster_id] = nets.second.expanded_name if nets.first && nets.second
    end
  end
  label = lambda { |id| schematic_name[id] || names[id] || "?" }

  structure = Structure.new(devices, rails, ports.reject { |name, _| RAILS.include?(name) })
  nodes = structure.keeper_nodes
  if nodes.empty?
    judged_lines << "not-judged #{cell.name}"
    if declared
      report.call("pair.distinct", devices.map(&:channel).reduce(:+).each.to_a, 0, 1,
                  "declares pair #{declared.join(' ')} but holds no keeper-held node", "keeper nodes")
    end
    next
  end

  inputs = structure.ports.values.select { |id| structure.touching(id).empty? && !structure.gates_on(id).empty? }
  outputs = structure.ports.values.select { |id| !structure.touching(id).empty? }

  nodes.each do |node|
    c_marks = (node[:pstack] + node[:nstack]).map(&:channel).reduce(:+).each.to_a
    pgates = node[:pgates]
    ngates = node[:ngates]
    pair = structure.pair_of(node, inputs)
    first = pair[:first]
    second = pair[:second]
    driver = pair[:driver]
    stage = pair[:stage]
    marks_of = lambda { |group| group.empty? ? [] : group.map(&:channel).reduce(:+).each.to_a }
    pair[:problems].each do |kind, *nets|
      case kind
      when :stacks_differ
        report.call("pair.distinct", c_marks, 0, 1,
                    "the stacks into #{label.call(node[:node])} have inputs #{pgates.map(&label).join(', ')} and " \
                    "#{ngates.map(&label).join(', ')}, not one pair", "C-elements")
      when :tied
        report.call("pair.distinct", c_marks, 1, 2,
                    "both C-element inputs into #{label.call(node[:node])} are net #{label.call(nets[0])}", "nets")
      when :loop
        report.call("pair.distinct", c_marks, 0, 1,
                    "the C-element inputs #{label.call(nets[0])} and #{label.call(nets[1])} each feed the other",
                    "stages")
      when :no_stage
        report.call("pair.distinct", c_marks, 0, 1,
                    "neither C-element input (#{label.call(nets[0])}, #{label.call(nets[1])}) is reached through " \
                    "the other, so no delay stage lies between them", "stages")
      when :undriven
        report.call("pair.distinct", c_marks, 0, 1, "no device of its own drives #{label.call(nets[0])}", "drivers")
      when :around
        report.call("pair.distinct", marks_of.call(stage), nets[0].size, 0,
                    "#{label.call(second)} is reached from #{nets[0].map(&label).join(', ')} around the delay stage",
                    "ports")
      when :unreached
        report.call("pair.distinct", c_marks, 0, 1,
                    "#{label.call(nets[0])} is not reached from #{label.call(nets[1])}", "paths")
      else
        raise "pairing.lvs: unknown structure problem #{kind}"
      end
    end

    if first && second
      # pair.apart, diffusion by diffusion; with no driver or no stage pair.distinct has fired
      unless driver.empty? || stage.empty?
        activ = region[:activ].merged
        holding = lambda do |group|
          marks = group.map(&:channel).reduce(:+)
          activ.interacting(marks)
        end
        near = holding.call(driver)
        far = holding.call(stage)
        shared = near & far
        if !shared.is_empty?
          report.call("pair.apart", shared.each.to_a, 0, SPACING,
                      "a diffusion holds both a driver of #{label.call(first)} and the delay stage", "um")
        else
          pairs = near.separation_check(far, (SPACING / DBU).round, false, RBA::Region::Euclidian)
          unless pairs.is_empty?
            closest = pairs.each.min_by(&:distance)
            # the gap between the two facing edges
            where = [closest.polygon(0)]
            report.call("pair.apart", where, (closest.distance * DBU).round(4), SPACING,
                        "a diffusion of #{label.call(first)}'s driver is #{(closest.distance * DBU).round(4)} um " \
                        "from the delay stage", "um")
          end
        end
      end
    end

    if declared
      inputs_found = first && second ? [first, second] : [pgates.first, pgates.last]
      found_names = [first, second].map { |id| id && schematic_name[id] }
      if !matched && found_names.compact.size < 2
        report.call("pair.distinct", c_marks, 0, 1,
                    "the declared pair #{declared.join(' ')} cannot be checked: the layout does not match " \
                    "#{cell.name}.spice", "pairs")
      elsif found_names.map { |name| name.to_s.upcase } != declared.map(&:upcase)
        report.call("pair.distinct", c_marks, 0, 1,
                    "the stick declares pair #{declared.join(' ')}; the C-element's inputs are " \
                    "#{inputs_found.map(&label).join(' and ')}", "pairs")
      end
    end

    # pair.window and B's level, by ngspice on the cell as extracted here
    a_net = first || pgates.first
    b_net = second || pgates.last
    folder = File.join(RUNS, cell.name + (nodes.size > 1 ? "_#{label.call(node[:node])}" : ""))
    if inputs.size != 1 || outputs.size != 1
      report.call("pair.window", [], inputs.size, 1,
                  "#{inputs.size} inputs and #{outputs.size} outputs among the ports, where the pulse test " \
                  "needs one of each", "inputs")
    else
      ground, coupling = parasitics(l2n, circuit, region)
      Dir.mkdir(folder) unless File.directory?(folder)
      bench_ports = [inputs.first, outputs.first, rails["VDD"], rails["VSS"]]
      write_cell(File.join(folder, "cell.sp"), "#{cell.name} as extracted by decks/pairing.lvs", devices, ground,
                 coupling, rails, bench_ports)
      # A and B inside each copy of the cell, or the bench's own net where one is a port
      probes = nil
      if first && second
        probe = lambda do |key, id|
          place = bench_ports.index(id)
          place ? ["in_#{key}", "out_#{key}", "vdd", "0"][place] : "xcell_#{key}.#{spice_name(id)}"
        end
        probes = { "r" => [probe.call("r", first), probe.call("r", second)],
                   "f" => [probe.call("f", first), probe.call("f", second)] }
      end
      clock = Time.now
      values = simulate(folder, cell.name, probes)
      simulated += Time.now - clock
      band = BAND * VDD
      worst = 0.0
      rest_bad = []
      figures = []
      { "h" => "high", "l" => "low" }.each do |key, polarity|
        rest = values["rest_#{key}"]
        rail = rest < VDD / 2 ? 0.0 : VDD
        rest_bad << polarity if (rest - rail).abs > band
        excursion = [(values["high_#{key}"] - rail).abs, (values["low_#{key}"] - rail).abs].max
        worst = [worst, excursion].max
        figures << "#{polarity}_excursion = #{(excursion / VDD).round(5)}"
      end
      if first && second
        %w[r f].each do |key|
          figures << "#{key == 'r' ? 'rise' : 'fall'}_gap = #{((values["a_#{key}"] - values["b_#{key}"]).abs / VDD).round(5)}"
        end
      end
      # the run's figures as fractions of VDD, for the comparison with the glitch search
      File.write(File.join(folder, "figures.txt"), figures.join("\n") + "\n")
      if !rest_bad.empty?
        report.call("pair.window", [], rest_bad.size, 0,
                    "the output rests off its rail before the #{rest_bad.join(' and ')} pulse", "pulses")
      elsif worst > band
        report.call("pair.window", [], (worst / VDD).round(4), BAND,
                    "a #{WINDOW_PS.round(1)} ps pulse moves the output #{(worst / VDD * 100).round(1)}% of VDD " \
                    "off its rail", "of VDD")
      end

      if first && second
        %w[r f].each do |key|
          gap = (values["a_#{key}"] - values["b_#{key}"]).abs
          next if gap <= band
          edge = key == "r" ? "rising" : "falling"
          report.call("pair.distinct", c_marks, (gap / VDD).round(4), BAND,
                      "#{SETTLE_NS} ns after a #{edge} step #{label.call(second)} is #{(gap / VDD * 100).round(1)}% " \
                      "of VDD from #{label.call(first)}", "of VDD")
        end
      end
    end

    judged_lines << "judged #{cell.name} #{label.call(a_net)} #{second ? label.call(b_net) : '-'}"
  end
end

rdb.save(REPORT)
File.write(JUDGED, judged_lines.join("\n") + "\n")
judged_lines.each { |line| puts "pairing.lvs: #{line}" }
puts "pairing.lvs: #{checked} cells, #{found} findings, #{(Time.now - started).round(3)} s after loading, " \
     "#{simulated.round(3)} s of it in ngspice"
