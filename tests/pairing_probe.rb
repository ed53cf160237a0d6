# decks/pairing_structure.rb on a SPICE subcircuit: klayout -b -r tests/pairing_probe.rb -rd netlist=FILE
# Prints one line per keeper-held node, or "none".

load File.expand_path("../decks/pairing_structure.rb", File.dirname(__FILE__))

path = $netlist.to_s
raise "pairing_probe.rb: -rd netlist names no file" if path.empty?
text = File.read(path).gsub(/\n\+/, " ")
pins = nil
devices = []
text.each_line do |line|
  words = line.split
  next if words.empty? || words[0].start_with?("*")
  if words[0].casecmp?(".subckt")
    pins = words[2..]
  elsif words[0] =~ /^x/i
    raise "pairing_probe.rb: #{line.strip}: not D G S B MODEL" unless words.size >= 6
    type = words[5] =~ /pmos/ ? :p : :n
    devices << Device.new(words[0], type, words[2], words[3], words[1], 1.0, 0.13)
  end
end
raise "pairing_probe.rb: #{path} holds no .subckt" unless pins

rails = { "VDD" => "VDD", "VSS" => "VSS" }
ports = {}
(pins - rails.keys).each { |pin| ports[pin] = pin }
structure = Structure.new(devices, rails, ports)
inputs = ports.values.select { |net| structure.touching(net).empty? && !structure.gates_on(net).empty? }
nodes = structure.keeper_nodes
puts "none" if nodes.empty?
nodes.each do |node|
  pair = structure.pair_of(node, inputs)
  names = lambda { |group| group.empty? ? "-" : group.map(&:name).sort.join(",") }
  problems = pair[:problems].map { |kind, *nets| ([kind] + nets.flatten).join(":") }
  puts ["node #{node[:node]}", "pgates #{node[:pgates].join(',')}", "ngates #{node[:ngates].join(',')}",
        "keeper #{names.call(node[:keeper])}", "first #{pair[:first] || '-'}", "second #{pair[:second] || '-'}",
        "driver #{names.call(pair[:driver])}", "stage #{names.call(pair[:stage])}",
        "problems #{problems.empty? ? '-' : problems.join(';')}"].join(" | ")
end
