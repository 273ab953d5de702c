lahm cmfb sense resistor at the corner
* 10 mv across it at the running drain level, as the sense resistors sit
vtop top 0 dc {drain_v + 0.01}
vbottom bottom 0 dc {drain_v}
xsense top bottom 0 sky130_fd_pr__res_high_po w=1.41 l=85.6

.control
op
let rsense = (v(top) - v(bottom)) / (-i(vtop))
echo "rsense_ohm = $&rsense" > rsense.txt
.endc
.end
