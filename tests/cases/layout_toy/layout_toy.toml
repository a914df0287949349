# Layout toy cell signoff
kind = "analog"
kit = "sky130"
name = "layout_toy"

[[cell]]
name = "layout_toy"
layout = "build/layout_toy/layout_toy.gds"
schematic = "tests/cases/layout_toy/layout_toy.spice"
ports = "in out follow VDD VSS"

[[cell]]
name = "block_toy"
layout = "build/block_toy/block_toy.gds"
schematic = "tests/cases/layout_toy/block_toy.spice"
lef = "build/block_toy/block_toy.lef"
ports = "a y follow VDD VSS"
