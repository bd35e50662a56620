.subckt duty_filter in out vss
xr1 in mid vss sky130_fd_pr__res_high_po_0p35 l=58  $ 59 kOhm, the ladder's at a tap in the same poly, 14 uW of the swing
xc1 mid vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1  $ 0.4 pF, 0.5 mV of ripple left at the second section
xr2 mid out vss sky130_fd_pr__res_high_po_0p35 l=5  $ 6 kOhm
xc2 out vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8  $ 0.5 pF, ten times a sampling capacitor, 53 ns with the first section
.ends duty_filter
