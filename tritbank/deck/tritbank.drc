# INPUTS
# Every missing input stops the run with an error, because a deck that reads nothing reports nothing.
{ "input" => $input, "report" => $report, "layers" => $layers, "top_cell" => $top_cell }.each do |key, value|
  raise "tritbank deck: no #{key} given (-rd #{key}=...)" if value.to_s.empty?
end
raise "tritbank deck: layout #{$input} not found" unless File.file?($input)
raise "tritbank deck: layer map #{$layers} not found" unless File.file?($layers)

layer_map = {}
File.readlines($layers).each_with_index do |line, index|
  text = line.sub(/#.*/, "").strip
  next if text.empty?
  fields = text.split
  unless fields.size == 3 && fields[1] =~ /\A\d+\z/ && fields[2] =~ /\A\d+\z/ && !layer_map[fields[0]]
    raise "tritbank deck: #{$layers} line #{index + 1} cannot be read: #{line.strip}"
  end
  layer_map[fields[0]] = [fields[1].to_i, fields[2].to_i]
end

source($input, $top_cell)

layer = lambda do |name|
  raise "tritbank deck: layer #{name} is not in #{$layers}" unless layer_map[name]
  polygons(*layer_map[name])
end

# LAYERS
nwell = layer.call("nwell")
diff = layer.call("diff")
tap = layer.call("tap")
poly = layer.call("poly")
licon = layer.call("licon1")
npc = layer.call("npc")
nsdm = layer.call("nsdm")
psdm = layer.call("psdm")
hvtp = layer.call("hvtp")
lvtn = layer.call("lvtn")
report("tritbank rule deck", $report)

gate = diff.and(poly)
pfet = gate.and(nwell)
poly_licon = licon.interacting(poly).not_interacting(diff.or(tap))

# HVTP
hvt_pfet = pfet.interacting(hvtp)
plain_pfet = pfet.not_interacting(hvtp)
text = "hvtp.3 : min. enclosure of pfet gate by hvtp : 0.18um"
hvtp.enclosing(hvt_pfet, 0.18, euclidian).output("hvtp.3", text)
hvt_pfet.not_inside(hvtp).output("hvtp.3", text)
hvtp.separation(plain_pfet, 0.18, euclidian).output("hvtp.4", "hvtp.4 : min. spacing of hvtp to pfet gate : 0.18um")

# LVTN
lvt_gate = gate.interacting(lvtn)
text = "lvtn.4b : min. enclosure of gate by lvtn : 0.18um"
lvtn.enclosing(lvt_gate, 0.18, euclidian).output("lvtn.4b", text)
lvt_gate.not_inside(lvtn).output("lvtn.4b", text)
# Coincident edges of nwell and lvtn are exempt, as the rule states.
nwell.enclosing(lvtn, 0.38, euclidian).with_distance(0.001, nil)
  .output("lvtn.10", "lvtn.10 : min. enclosure of lvtn by nwell : 0.38um")

# NPC
text = "licon.15 : min. enclosure of poly licon by npc : 0.1um"
npc.enclosing(poly_licon, 0.1, euclidian).output("licon.15", text)
poly_licon.not_inside(npc).output("licon.15", text)
text = "npc.4 : min. spacing, no overlap, of npc to gate : 0.09um"
npc.separation(gate, 0.09, euclidian).output("npc.4", text)
npc.and(gate).output("npc.4", text)

# IMPLANTS
# A diff edge that butts a tap is exempt, so only the other edges are measured.
[["nsd.5a", nsdm, "nsdm"], ["psd.5a", psdm, "psdm"]].each do |name, implant, implant_name|
  measured = diff.and(implant).edges.not(tap.edges)
  implant.edges.enclosing(measured, 0.125, euclidian)
    .output(name, "#{name} : min. enclosure of diff by #{implant_name}, butting edges exempt : 0.125um")
end
