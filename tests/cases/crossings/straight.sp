* sweep of a straight line
* Test case of the crossing runner
VDD vdd 0 {vdd}
XDUT vdd 0 vdd 0 0 cco
.control
op
echo "sweep_point 2e-07 160000"
echo "sweep_point 2.9907e-07 239256"
echo "sweep_point 4.47214e-07 357771"
echo "sweep_point 6.6874e-07 534992"
echo "sweep_point 1e-06 800000"
echo "sweep_point 1.49535e-06 1.19628e+06"
echo "sweep_point 2.23607e-06 1.78885e+06"
echo "sweep_point 3.3437e-06 2.67496e+06"
echo "sweep_point 5e-06 4e+06"
.endc
.end
