# Ten-bit count of the second review's case 1
kit sky130A
vdd 1.2
input_current {200e-9 5e-6}
clock {40e3 160e3}
count_width 10
corners {tt ss ff sf fs}
temperatures {-40 27 125}
