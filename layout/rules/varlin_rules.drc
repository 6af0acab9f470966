# INPUT
top_cell = $top_cell || $topcell
{ "input" => $input, "top_cell" => top_cell, "report" => $report }.each do |name, value|
  raise "varlin_rules: give -rd #{name}=..." if value.to_s.strip.empty?
end

# KLayout puts a relative report path beside the layout, so both paths are taken from the working folder.
layout_path = File.expand_path($input)
report_path = File.expand_path($report)
raise "varlin_rules: #{layout_path} is not a readable file" unless File.file?(layout_path) && File.readable?(layout_path)

source(layout_path, top_cell)
raise "varlin_rules: cell #{top_cell} in #{layout_path} holds no shapes" if source.cell_obj.bbox.empty?

report("VARLIN latch-up distance and wide-metal spacing", report_path)
flat

# LATCH-UP
# N+ and substrate ties as the kit's deck derives them: Activ without pSD or nSD:block is N+,
# Activ under pSD is P+, and either lies in the substrate where there is no NWell or PWell:block.
activ = input(1, 0)
psd = input(14, 0)
wells = input(31, 0).or(input(46, 21))

n_plus = activ.not(psd).not(input(7, 21)).not(wells)
ties = activ.and(psd).not(wells)

# The reach of the ties is their Minkowski sum with a 256-gon drawn round a 20 um circle, one
# database unit wider, so it never falls short of 20 um and passes it by a few nanometres at most.
tie_reach = 20.0
corners = 256
radius = tie_reach / Math.cos(Math::PI / corners) / dbu + 1
disk = RBA::Polygon::new((0...corners).collect do |k|
  angle = 2 * Math::PI * k / corners
  RBA::Point::new((radius * Math.cos(angle)).round, (radius * Math.sin(angle)).round)
end)
reached = DRCLayer::new(self, ties.data.minkowski_sum(disk).merged)

n_plus.not(reached).output("LU.b", "7.2 LU.b: every part of N+ Activ in the substrate lies within 20 um of a pSD substrate tie")

# WIDE-METAL SPACING
# A line is wide where it survives an opening by half the width, so exactly the threshold
# width is not wide. The run must exceed its threshold by at least one database unit.
def wide_space(metal, wide_metal, width, run, space, rule, text)
  wide = wide_metal.sized(-width / 2.0).sized(width / 2.0)
  metal.separation(wide, space, projection, projection_limits(run + dbu, nil)).output(rule, text)
end

metals = { "M1" => input(8, 0), "M2" => input(10, 0), "M3" => input(30, 0), "M4" => input(50, 0), "M5" => input(67, 0) }
metals.each do |name, metal|
  level = "Metal#{name[1]}"
  narrow_width, narrow_space = name == "M1" ? [0.3, 0.22] : [0.39, 0.24]
  wide_space(metal, metal, narrow_width, 1.0, narrow_space, "#{name}.e",
             "#{level} space is at least #{narrow_space} um beside a line wider than #{narrow_width} um over a run above 1 um")
  wide_space(metal, metal, 10.0, 10.0, 0.6, "#{name}.f",
             "#{level} space is at least 0.6 um beside a line wider than 10 um over a run above 10 um")
end

# The kit exempts inductors (IND) from this rule, so their TopMetal2 never counts as wide.
top_metal2 = input(134, 0)
wide_space(top_metal2, top_metal2.not(input(27, 0)), 5.0, 50.0, 5.0, "TM2.bR",
           "TopMetal2 space is at least 5 um beside a line wider than 5 um over a run above 50 um")
