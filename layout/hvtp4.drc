# ---------------------------------------------------------------------------
# hvtp4.drc  hvtp to plain pfet gate spacing (hvtp.4)
# ---------------------------------------------------------------------------
# klayout -b -r layout/hvtp4.drc -rd jobs=FILE, where FILE holds one line per
# layout: the layout's path and the report's path, absolute, tab-separated.
# A relative report path would land beside the layout, not in the run folder.

deep
threads(1)

File.readlines($jobs).each do |line|
  next if line.strip.empty?
  layout_path, report_path = line.chomp.split("\t")
  source(layout_path)
  # the report's top cell stays that of the first layout, so the
  # description names the layout
  report("hvtp.4 on #{layout_path}", report_path)

  diff = polygons(65, 20)
  poly = polygons(66, 20)
  psdm = polygons(94, 20)
  hvtp = polygons(78, 44)

  # pfet gates outside hvtp; a gate inside it is an hvt device (hvtp.3)
  gate  = diff.and(poly).and(psdm)
  plain = gate.not_inside(hvtp)

  rule = "hvtp.4 : min. hvtp spacing to pfet gate : 0.18um"
  hvtp.separation(plain, 0.18, euclidian).output("hvtp.4", rule)

  # A plain gate that touches or crosses hvtp has no spacing at all, and the
  # separation check sees no facing edges there.
  plain.interacting(hvtp).output("hvtp.4", rule)
end
