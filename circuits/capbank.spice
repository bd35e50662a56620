.subckt capbank p n b0 b1 b2 b3 vdd vss

* FIXED PART
xfixed p n sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2   $ about 0.5 pF, centres code 7 to 8 on 3.2 GHz

* OFF LEVEL
* An off switch's drain and source follow the tank through the MIM with a gain near 0.9,
* so they rest at 0.55 vdd, near the tank common mode. A rail at vdd put 2.4 to 2.6 V
* across the gate oxide. At 0.55 vdd the junctions stay reverse biased under a 0.85 V
* single-ended swing.
xroff_top vdd voff vss sky130_fd_pr__res_high_po_0p35 l=45   $ about 46 kohm, 18 uA
xroff_bot voff vss vss sky130_fd_pr__res_high_po_0p35 l=55   $ about 56 kohm, voff 0.99 V at tt
xcoff voff vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ about 0.2 pF, holds voff against the leakage and the residual swing
cw_voff voff vss 4f   $ wire estimate

* A bit is a MIM pair in series with an NMOS switch. Drain and source are pulled
* through high-value poly to the inverted bit, whose inverter runs from voff, so
* they sit at 0 V when the switch is on (full Vgs) and at voff when it is off.

* BIT 0
xcp0 p a0 sky130_fd_pr__cap_mim_m3_1 w=5.47 l=5.47   $ LSB, about 25 fF differential, step 1.45% of f at cap high
xcn0 n c0 sky130_fd_pr__cap_mim_m3_1 w=5.47 l=5.47
xsw0 a0 b0 c0 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32   $ Ron about 50 ohm, bank Q near 30 so the low bands keep their swing at 125 C
xinvn0 bb0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum size, static level
xinvp0 bb0 b0 voff vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ source on voff, no DC load
xra0 a0 bb0 vss sky130_fd_pr__res_high_po_0p35 l=40   $ about 37 kohm, light load on the tank
xrc0 c0 bb0 vss sky130_fd_pr__res_high_po_0p35 l=40
cw_a0 a0 vss 2f   $ wire estimate
cw_c0 c0 vss 2f   $ wire estimate
cw_bb0 bb0 vss 1f   $ wire estimate

* BIT 1
xcp1 p a1 sky130_fd_pr__cap_mim_m3_1 w=7.78 l=7.78   $ 2x LSB
xcn1 n c1 sky130_fd_pr__cap_mim_m3_1 w=7.78 l=7.78
xsw1 a1 b1 c1 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06   $ 2x LSB switch
xinvn1 bb1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum size, static level
xinvp1 bb1 b1 voff vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ source on voff, no DC load
xra1 a1 bb1 vss sky130_fd_pr__res_high_po_0p35 l=40   $ about 37 kohm, light load on the tank
xrc1 c1 bb1 vss sky130_fd_pr__res_high_po_0p35 l=40
cw_a1 a1 vss 3f   $ wire estimate
cw_c1 c1 vss 3f   $ wire estimate
cw_bb1 bb1 vss 1f   $ wire estimate

* BIT 2
xcp2 p a2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 4x LSB
xcn2 n c2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xsw2 a2 b2 c2 vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54   $ 4x LSB switch
xinvn2 bb2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum size, static level
xinvp2 bb2 b2 voff vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ source on voff, no DC load
xra2 a2 bb2 vss sky130_fd_pr__res_high_po_0p35 l=40   $ about 37 kohm, light load on the tank
xrc2 c2 bb2 vss sky130_fd_pr__res_high_po_0p35 l=40
cw_a2 a2 vss 4f   $ wire estimate
cw_c2 c2 vss 4f   $ wire estimate
cw_bb2 bb2 vss 1f   $ wire estimate

* BIT 3
xcp3 p a3 sky130_fd_pr__cap_mim_m3_1 w=15.56 l=15.56   $ 8x LSB
xcn3 n c3 sky130_fd_pr__cap_mim_m3_1 w=15.56 l=15.56
xsw3 a3 b3 c3 vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=48 ad=13.92 as=14.50 pd=109.92 ps=114.50   $ 8x LSB switch
xinvn3 bb3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum size, static level
xinvp3 bb3 b3 voff vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ source on voff, no DC load
xra3 a3 bb3 vss sky130_fd_pr__res_high_po_0p35 l=40   $ about 37 kohm, light load on the tank
xrc3 c3 bb3 vss sky130_fd_pr__res_high_po_0p35 l=40
cw_a3 a3 vss 6f   $ wire estimate
cw_c3 c3 vss 6f   $ wire estimate
cw_bb3 bb3 vss 1f   $ wire estimate
.ends capbank
