kind = "models"
kit = "sky130"
[models]
no_liberty = "one conveyor in the reviewed plan's summing connection, no timing arcs"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
[library]
cells = ["ddcc", "bias"]
schematic = "netlist/{cell}.spice"
[[bench]]
name = "summing"
deck = "tests/cases/summing_conveyor.spice"
