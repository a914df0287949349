# Layout toy cell signoff
kind = "analog"
kit = "sky130"
name = "layout_toy"

[[cell]]
name = "layout_toy"
layout = "build/layout_toy/layout_toy.gds"
schematic = "tests/cases/layout_toy/layout_toy.spice"
ports = "in out follow VDD VSS"
