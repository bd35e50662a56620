.subckt vco p n vp vi ib vdd vss

* CROSS-COUPLED PAIRS
* The coil has no centre tap, so the PMOS pair sets the tank common mode (about 1.0 V at tt).
xmn1 p n tail vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.6 ps=77.2   $ gm 18 mS, Vgs 0.75 V leaves the tail 0.25 V
xmn2 n p tail vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.6 ps=77.2   $ gm 18 mS, Vgs 0.75 V leaves the tail 0.25 V
xmp1 p n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=16 ad=11.6 as=13.05 pd=84.6 ps=95.2   $ Vsg 0.8 V at 1.5 mA puts the common mode near mid-supply
xmp2 n p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=16 ad=11.6 as=13.05 pd=84.6 ps=95.2   $ Vsg 0.8 V at 1.5 mA puts the common mode near mid-supply

* TAIL MIRROR
xdiode ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   $ 100 uA reference, one unit of the tail
xrfilt ib gate vss sky130_fd_pr__res_high_po_0p35 l=20   $ about 19 kohm, filters the reference noise
xcfilt gate vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ about 0.85 pF, pole near 10 MHz
xtail tail gate vss vss sky130_fd_pr__nfet_01v8 w=264 l=0.5 nf=66 ad=38.28 as=39.44 pd=283.1 ps=291.7   $ 33 units, 3.0 to 3.2 mA, Vdsat 0.18 V
cw_tail tail vss 10f   $ wire estimate
cw_gate gate vss 5f   $ wire estimate
cw_ib ib vss 3f   $ wire estimate

* VARACTORS
* Gates sit on the tank and wells on the control, so a higher control voltage
* lowers the capacitance and raises the frequency. Short, narrow units keep the
* well resistance of the kit model low enough for Q and for convergence at a
* 6.25 ps step.
xvarmp p vi_well vss sky130_fd_pr__cap_var_lvt w=5 l=0.18 vm=64   $ main, Kvi 200 MHz/V at vmid, five band steps over 0.3 to 1.4 V
xvarmn n vi_well vss sky130_fd_pr__cap_var_lvt w=5 l=0.18 vm=64   $ main
xvarpp p vp_well vss sky130_fd_pr__cap_var_lvt w=5 l=0.18 vm=31   $ proportional, Kvp 100 MHz/V at vcm
xvarpn n vp_well vss sky130_fd_pr__cap_var_lvt w=5 l=0.18 vm=31   $ proportional

* WELL FEEDS
* The wells carry the tank's common mode at twice the oscillation frequency, so each group
* is fed through poly to keep that ripple off the pump outputs. The differential current
* closes between the two halves of a group and does not flow in these resistors. With about
* 0.7 pF on the main wells and 0.4 pF on the proportional ones, 2 kOhm puts the poles near
* 110 MHz and 200 MHz, which cost the loop about 1.6 degrees of phase at its 2 MHz bandwidth.
xrvi vi vi_well vss sky130_fd_pr__res_high_po_0p69 l=3.2   $ about 2.0 kohm at tt
xrvp vp vp_well vss sky130_fd_pr__res_high_po_0p69 l=3.2   $ about 2.0 kohm at tt
cw_vi_well vi_well vss 3f   $ wire estimate
cw_vp_well vp_well vss 3f   $ wire estimate
cw_p p vss 15f   $ wire estimate
cw_n n vss 15f   $ wire estimate
cw_vi vi vss 5f   $ wire estimate
cw_vp vp vss 5f   $ wire estimate
.ends vco
