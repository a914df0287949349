# Spec without vdd
kit sky130A
input_current {200e-9 5e-6}
clock {40e3 160e3}
count_width 8
corners {tt ss ff sf fs}
temperatures {-40 27 125}
