# p-tap guard ring round the input pair of the comparator, sky130 layers
#
#   klayout -b -r rules/guard_ring.drc -rd input=LAYOUT.gds -rd report=REPORT.lyrdb

[["input", $input], ["report", $report]].each do |name, value|
  (value && !value.empty?) or raise("guard_ring.drc: no #{name} given (-rd #{name}=FILE)")
end
File.file?($input) or raise("guard_ring.drc: #{$input}: no such file")
begin
  source($input)
rescue => error
  raise("guard_ring.drc: #{$input} can not be read as a layout: #{error.message}")
end
source.cell_obj or raise("guard_ring.drc: #{$input} has no top cell")
report("p-tap guard ring round the input pair", File.expand_path($report))

summing_nodes = %w(xp xn)
contact_gap = 0.7
dummy_reach = 2.0
bridge = 1.5
margin = 0.2

nwell = input(64, 20)
diff = input(65, 20)
tap = input(65, 44)
psdm = input(94, 20)
poly = input(66, 20)
licon = input(66, 44)
li = input(67, 20)
mcon = input(67, 44)
met1 = input(68, 20)
via1 = input(68, 44)
met2 = input(69, 20)
via2 = input(69, 44)
met3 = input(70, 20)

# nets up to metal 3, named by their labels
gate = poly & diff
connect(poly, licon)
connect(diff - poly, licon)
connect(tap, licon)
connect(licon, li)
connect(li, mcon)
connect(mcon, met1)
connect(met1, via1)
connect(via1, met2)
connect(met2, via2)
connect(via2, met3)
[[li, 67], [met1, 68], [met2, 69], [met3, 70]].each do |metal, number|
  connect(metal, labels(number, 5))
end

# The pair is found from its gates on the summing nodes, so a ring can not
# pass round some other device.  Dummies are the gates in line with the
# pair within dummy_reach of its row.
pair = polygon_layer
summing_nodes.each do |node|
  gates = gate.interacting(poly.nets(node))
  gates.is_empty? and raise("guard_ring.drc: no transistor gate on net #{node}, so the input pair can not be found")
  pair += gates
end
guarded = gate.interacting(pair.sized(dummy_reach.um, 0))
devices = diff.interacting(guarded)

pair_box = polygon_layer
pair_box.insert(devices.bbox)
centre = devices.bbox.center
probe = polygon_layer
probe.insert(RBA::DBox::new(centre.x - 0.005, centre.y - 0.005, centre.x + 0.005, centre.y + 0.005))

# A loop whose pieces touch only at a corner point does not close, so the
# shapes lose one database unit before their holes are taken.
def closes_round(shapes, target)
  !shapes.sized(-1).holes.covering(target).is_empty?
end

# innermost loop of shapes whose hole covers target, as a band
def loop_round(shapes, target)
  hole = shapes.sized(-1).holes.covering(target)
  hole.is_empty? and return nil
  smallest = hole.data.each.min_by(&:area)
  inner = polygon_layer
  inner.insert(smallest)
  shapes.interacting(inner).not_inside(inner)
end

# breaks of up to twice bridge closed
def bridged_over(shapes, bridge)
  shapes.sized(bridge.um).sized(-bridge.um)
end

# Where a bridged copy closes, each bridging fill that the loop needs is
# one break.  Otherwise each stretch of the band more than margin from the
# layer is one, which also finds a break at a corner, where a bridge can
# not close the loop.
def breaks(shapes, band, target, bridge, margin)
  bridged = bridged_over(shapes, bridge)
  markers = polygon_layer
  if closes_round(bridged, target)
    fills = bridged - shapes
    fills.data.each do |fill|
      one = polygon_layer
      one.insert(fill)
      closes_round(bridged - one, target) or markers.insert(fill)
    end
  else
    markers = band - shapes.sized(margin.um)
  end
  markers.is_empty? and markers = band.extents
  markers
end

ptap = (tap & psdm) - nwell
none = polygon_layer
found = { "ring" => none, "tap" => none, "licon" => none, "li" => none, "mcon" => none, "met1" => none }

band = loop_round(ptap, pair_box)
if !band
  band = loop_round(bridged_over(ptap, bridge), pair_box)
  if band
    found["tap"] = breaks(ptap, band, probe, bridge, margin)
  else
    found["ring"] = pair_box
  end
end

if band
  { "licon" => licon, "mcon" => mcon }.each do |name, contacts|
    chain = (contacts & band).sized((contact_gap / 2).um)
    closes_round(chain, probe) or found[name] = breaks(chain, band, probe, bridge, margin)
  end
  { "li" => li, "met1" => met1 }.each do |name, metal|
    along = metal & band
    closes_round(along, probe) or found[name] = breaks(along, band, probe, bridge, margin)
  end
end

found["ring"].output("ring", "no closed p-tap ring encloses the input pair and its dummies")
found["tap"].output("tap", "break in the p-tap diffusion (tap under psdm, outside nwell) of the ring")
found["licon"].output("licon", "stretch of the ring with no licon for more than #{contact_gap} um")
found["li"].output("li", "break in li along the ring")
found["mcon"].output("mcon", "stretch of the ring with no mcon for more than #{contact_gap} um")
found["met1"].output("met1", "break in met1 along the ring")
