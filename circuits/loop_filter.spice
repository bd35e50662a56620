.subckt loop_filter vp vi vcm vmid hold vdd vss

* PROPORTIONAL PATH
xr vp vcm vss sky130_fd_pr__res_high_po_0p35 l=19.1  $ 20 kOhm, same poly as the bias resistor
xcr vp vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1  $ 0.25 pF, the proportional varactor adds 0.30 to 0.45 pF (vco_range cvp_ff)
cw_vp vp vss 5f  $ wire estimate
cw_vcm vcm vss 5f  $ wire estimate

* INTEGRAL PATH
xci1 vi vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  $ 1 pF of the 4 pF
xci2 vi vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  $ 1 pF of the 4 pF
xci3 vi vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  $ 1 pF of the 4 pF
xci4 vi vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  $ 1 pF of the 4 pF
cw_vi vi vss 5f  $ wire estimate

* HOLD SWITCH
* long channels keep the off leakage on vi low at 125 C
xhold_inv hold vss vss vdd vdd hold_n sky130_fd_sc_hd__inv_1
xhold_n vi hold vmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about 5 kOhm on, 20 ns on 4 pF
xhold_p vi hold_n vmid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ covers vmid near the top of the range
cw_hold_n hold_n vss 2f  $ wire estimate
cw_vmid vmid vss 5f  $ wire estimate

.ends loop_filter
