# Spacing beside wide lines on Metal1 to Metal5: the kit's rules M1.e, M1.f, Mn.e and Mn.f, with
# their values read from the kit's DRC rule file.
#
# The kit's deck, which signoff's drc runs, measures each of these rules from a metal to its own
# wide part. Where both lines are wide, each one's own wide copy then shields the measurement, and
# that deck misses the break (KLayout forum, "DRC: separation between shapes of a same layer").
# Here the measurement is transparent.
#
#   klayout -b -r layout/spacing.drc -rd input=CELL.gds -rd report=REPORT.lyrdb

require 'json'

pdk = ENV['PDK_ROOT'] or raise 'PDK_ROOT is not set'
file = File.join(pdk, 'ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json')
rules = JSON.parse(File.read(file))['drc_rules']

source($input)
report('Spacing beside wide lines', $report)

# level => GDS layer and the rules' key in the kit's file
{ 1 => [8, 'M1'], 2 => [10, 'Mn'], 3 => [30, 'Mn'], 4 => [50, 'Mn'], 5 => [67, 'Mn'] }.each do |level, (layer, key)|
  metal = input(layer, 0)
  %w[e f].each do |rule|
    name = "#{key}_#{rule}"
    space, width, run = rules.fetch(name), rules.fetch("#{name}_w"), rules.fetch("#{name}_cr")
    wide = metal.sized(-(width / 2.0).um).sized((width / 2.0).um)  # the parts wider than width
    metal.sep(wide, space.um, projection_limits((run + 0.001).um, nil), transparent)
         .output("M#{level}.#{rule}", "Metal#{level}: #{space} um beside a line wider than #{width} um over more than #{run} um")
  end
end
