# cleat pairing rules: the circuit's structure, for decks/pairing.lvs and its tests

# a transistor, or parallel fingers of one (same type, gate and ends); nets are ids of any kind
Device = Struct.new(:name, :type, :gate, :source, :drain, :w, :l, :as, :ad, :ps, :pd, :channel)

# fingers with one gate and the same two ends act as one device
def parallel_groups(devices)
  groups = devices.group_by { |device| [device.type, device.gate, [device.source, device.drain].sort] }
  groups.values.map do |fingers|
    next fingers.first if fingers.size == 1
    channel = fingers.map(&:channel).compact.reduce(:+)
    Device.new(fingers.map(&:name).join("+"), fingers.first.type, fingers.first.gate, fingers.first.source,
               fingers.first.drain, fingers.sum(&:w), fingers.first.l, nil, nil, nil, nil, channel)
  end
end

class Structure
  attr_reader :devices, :rails, :ports

  # rails: { "VDD" => id, "VSS" => id }; ports: { name => id } of the other labelled nets
  def initialize(devices, rails, ports)
    @devices = parallel_groups(devices)
    @rails = rails
    @ports = ports
  end

  def ends(device)
    [device.source, device.drain]
  end

  def other_end(device, net)
    device.source == net ? device.drain : device.source
  end

  def gates_on(net)
    @devices.select { |device| device.gate == net }
  end

  def touching(net)
    @devices.select { |device| ends(device).include?(net) }
  end

  def rail?(net)
    @rails.value?(net)
  end

  def rail_of(type)
    @rails[type == :p ? "VDD" : "VSS"]
  end

  # a diffusion node: no rail, port or gate, only source and drain ends
  def inner?(net)
    !rail?(net) && !@ports.value?(net) && gates_on(net).empty?
  end

  # every path from net to a rail through inner nodes, as lists of devices from net outwards
  def paths(net)
    found = []
    walk = lambda do |node, used|
      touching(node).each do |device|
        next if used.include?(device)
        other = other_end(device, node)
        if rail?(other)
          found << used + [device]
        elsif inner?(other)
          walk.call(other, used + [device])
        end
      end
    end
    walk.call(net, [])
    found
  end

  # devices on a path from net to a rail through inner nodes only
  def drivers(net)
    paths(net).flatten.uniq
  end

  # devices behind net, level by level through their gates, stopping at ports and at stop
  def cone(net, stop = nil)
    devices = []
    nets = [net]
    seen = { net => true }
    met = []
    until nets.empty?
      drivers(nets.shift).each do |device|
        devices |= [device]
        gate = device.gate
        next if seen[gate]
        seen[gate] = true
        if gate == stop || @ports.value?(gate)
          met |= [gate]
        else
          nets << gate
        end
      end
    end
    [devices, seen.keys - [net], met]
  end

  # nets that an inverter drives from net
  def inverted(net)
    outs = []
    gates_on(net).each do |device|
      next unless ends(device).include?(rail_of(device.type))
      out = other_end(device, rail_of(device.type))
      next if rail?(out) || out == net
      twin = gates_on(net).any? do |other|
        other.type != device.type && ends(other).include?(rail_of(other.type)) && ends(other).include?(out)
      end
      outs |= [out] if twin
    end
    outs
  end

  # two devices of one type in series from net to that type's rail: [net side, rail side]
  def stacks(net, type, feedback)
    paths(net).select do |path|
      path.size == 2 && path.all? { |device| device.type == type } &&
        ends(path.last).include?(rail_of(type)) && path.none? { |device| feedback.include?(device.gate) }
    end
  end

  # keeper-held C-element outputs: a node driven by a PMOS stack and an NMOS stack whose inputs
  # are one pair, or where one stack's inputs are among the other's (one side tied), and held by
  # a keeper, a path to a rail gated by a net that an inverter drives from the node
  def keeper_nodes
    found = []
    nets = @devices.flat_map { |device| ends(device) }.uniq.reject { |net| rail?(net) }
    nets.each do |net|
      feedback = inverted(net)
      pstacks = stacks(net, :p, feedback)
      nstacks = stacks(net, :n, feedback)
      match = nil
      pstacks.product(nstacks).each do |pstack, nstack|
        pgates = pstack.map(&:gate).uniq.sort
        ngates = nstack.map(&:gate).uniq.sort
        next unless (pgates - ngates).empty? || (ngates - pgates).empty?
        match = [pstack, nstack, pgates, ngates]
        break
      end
      next unless match
      keeper = paths(net).select { |path| path.any? { |device| feedback.include?(device.gate) } }
      next if keeper.empty?
      found << { node: net, pstack: match[0], nstack: match[1], pgates: match[2], ngates: match[3],
                 keeper: keeper.flatten.uniq, fed: feedback }
    end
    found
  end

  # A, B and the delay stage of a keeper node, and what breaks pair.distinct in its structure:
  # [:stacks_differ], [:tied, net], [:loop, u, v], [:no_stage, u, v], [:undriven, net],
  # [:around, nets], [:unreached, first, input]
  def pair_of(node, inputs)
    found = { first: nil, second: nil, driver: [], stage: [], problems: [] }
    problems = found[:problems]
    pgates = node[:pgates]
    if pgates != node[:ngates]
      problems << [:stacks_differ]
      return found
    end
    if pgates.size == 1
      problems << [:tied, pgates.first]
      return found
    end

    u, v = pgates
    _, behind_u, = cone(u)
    _, behind_v, = cone(v)
    if behind_u.include?(v) && behind_v.include?(u)
      problems << [:loop, u, v]
      return found
    end
    unless behind_u.include?(v) || behind_v.include?(u)
      problems << [:no_stage, u, v]
      return found
    end

    first, second = behind_v.include?(u) ? [u, v] : [v, u]
    found[:first] = first
    found[:second] = second
    found[:driver] = drivers(first)
    found[:stage], _, met = cone(second, first)
    [first, second].each { |net| problems << [:undriven, net] if drivers(net).empty? }
    around = met - [first]
    problems << [:around, around] unless around.empty?
    _, behind_first, = cone(first)
    if inputs.size == 1 && !behind_first.include?(inputs.first) && first != inputs.first
      problems << [:unreached, first, inputs.first]
    end
    found
  end
end
