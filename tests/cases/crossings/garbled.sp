* sweep with a garbled point
* Test case of the crossing runner
VDD vdd 0 {vdd}
XDUT vdd 0 vdd 0 0 cco
.control
op
echo "sweep_point 2e-07 12x"
.endc
.end
