# Empty input current range
kit sky130A
vdd 1.2
input_current {}
clock {40e3 160e3}
count_width 8
corners {tt ss ff sf fs}
temperatures {-40 27 125}
