.subckt duty_monitor out_i_p out_i_n out_q_p out_q_n clk sel0 sel1 sel2 sel3 cmp vdd vss

* OUTPUT LOW-PASS
* Each output sees the same filter, so the monitor loads I and Q alike and costs no quadrature. The
* filter's last section and each tap's are low in impedance and take the comparator's kicks as common
* mode.
xf0 out_i_p f_0 vss duty_filter
xf1 out_i_n f_1 vss duty_filter
xf2 out_q_p f_2 vss duty_filter
xf3 out_q_n f_3 vss duty_filter

* THRESHOLD LADDER
* 25 equal units, 12 under the low tap, 1 between the taps and 12 over the high one. 12 wide units in
* series hold each tap within 0.5 mV at 1 sigma of mismatch.
xl1 vss l1 vss sky130_fd_pr__res_high_po_1p41 l=40  $ 9.5 kOhm unit, 7.6 uA through the ladder, 59 kOhm at a tap
xl2 l1 l2 vss sky130_fd_pr__res_high_po_1p41 l=40  $ unit
xl3 l2 l3 vss sky130_fd_pr__res_high_po_1p41 l=40  $ unit
xl4 l3 l4 vss sky130_fd_pr__res_high_po_1p41 l=40  $ unit
xl5 l4 l5 vss sky130_fd_pr__res_high_po_1p41 l=40  $ unit
xl6 l5 l6 vss sky130_fd_pr__res_high_po_1p41 l=40  $ unit
xl7 l6 l7 vss sky130_fd_pr__res_high_po_1p41 l=40  $ unit
xl8 l7 l8 vss sky130_fd_pr__res_high_po_1p41 l=40  $ unit
xl9 l8 l9 vss sky130_fd_pr__res_high_po_1p41 l=40  $ unit
xl10 l9 l10 vss sky130_fd_pr__res_high_po_1p41 l=40  $ unit
xl11 l10 l11 vss sky130_fd_pr__res_high_po_1p41 l=40  $ unit
xl12 l11 tap_lo vss sky130_fd_pr__res_high_po_1p41 l=40  $ unit, 0.48 of vdd above it
xl13a tap_lo tap_mid vss sky130_fd_pr__res_high_po_1p41 l=19.4  $ half unit, two of them equal one unit with their heads
xl13b tap_mid tap_hi vss sky130_fd_pr__res_high_po_1p41 l=19.4  $ half unit, 0.52 of vdd above it
xl14 tap_hi l14 vss sky130_fd_pr__res_high_po_1p41 l=40  $ unit
xl15 l14 l15 vss sky130_fd_pr__res_high_po_1p41 l=40  $ unit
xl16 l15 l16 vss sky130_fd_pr__res_high_po_1p41 l=40  $ unit
xl17 l16 l17 vss sky130_fd_pr__res_high_po_1p41 l=40  $ unit
xl18 l17 l18 vss sky130_fd_pr__res_high_po_1p41 l=40  $ unit
xl19 l18 l19 vss sky130_fd_pr__res_high_po_1p41 l=40  $ unit
xl20 l19 l20 vss sky130_fd_pr__res_high_po_1p41 l=40  $ unit
xl21 l20 l21 vss sky130_fd_pr__res_high_po_1p41 l=40  $ unit
xl22 l21 l22 vss sky130_fd_pr__res_high_po_1p41 l=40  $ unit
xl23 l22 l23 vss sky130_fd_pr__res_high_po_1p41 l=40  $ unit
xl24 l23 l24 vss sky130_fd_pr__res_high_po_1p41 l=40  $ unit
xl25 l24 vdd vss sky130_fd_pr__res_high_po_1p41 l=40  $ unit
xc1_lo tap_lo vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1  $ as the outputs' first section
xr2_lo tap_lo t_lo vss sky130_fd_pr__res_high_po_0p35 l=5  $ as the outputs' second section
xc2_lo t_lo vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8  $ as the outputs' second section
xc1_hi tap_hi vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1  $ as the outputs' first section
xr2_hi tap_hi t_hi vss sky130_fd_pr__res_high_po_0p35 l=5  $ as the outputs' second section
xc2_hi t_hi vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8  $ as the outputs' second section
xc1_mid tap_mid vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1  $ as the outputs' first section
xr2_mid tap_mid t_mid vss sky130_fd_pr__res_high_po_0p35 l=5  $ as the outputs' second section
xc2_mid t_mid vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8  $ as the outputs' second section

* SELECTION
* Low-threshold nfets pass the mid-supply levels at every corner. The output and the threshold only
* change while both sampling capacitors sit on mid-supply. The preamplifier's inputs still move in phi2,
* so a sampling capacitor lags its input by the current through its path, and the output and the
* threshold pass through equal paths of three switches.
xsel0bn sel0b sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ inverter
xsel0bp sel0b sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ inverter
xsel1bn sel1b sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ inverter
xsel1bp sel1b sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ inverter
xsel2bn sel2b sel2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ inverter
xsel2bp sel2b sel2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ inverter
xm0 f_0 sel0b m01 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ out_i_p
xm1 f_1 sel0 m01 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ out_i_n
xm2 f_2 sel0b m23 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ out_q_p
xm3 f_3 sel0 m23 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ out_q_n
xm01 m01 sel1b sig vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ I pair
xm23 m23 sel1 sig vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ Q pair
xmhi t_hi sel2b ref_sel vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ high threshold
xmlo t_lo sel2 ref_sel vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ low threshold
xmref ref_sel vdd ref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ always on, gives the threshold as many switches as an output

* SWAP
xswapbn swapb sel3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ inverter
xswapbp swapb sel3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ inverter
xsw1 sig swapb in_p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ plain, output on plus
xsw2 ref swapb in_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ plain, threshold on minus
xsw3 ref sel3 in_p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ swapped
xsw4 sig sel3 in_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ swapped

* PHASES
* phi1 puts both sampling capacitors on mid-supply while clk is high, from after the latch has decided,
* and phi2 puts the output and the threshold on them while clk is low. The two never overlap.
xclkbn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ inverter
xclkbp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ inverter
xlckb_n lckb phi2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ inverter
xlckb_p lckb phi2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ inverter
xckn lck lckb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ latch clock, three gates after phi2 has let go of the inputs
xckp lck lckb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ drives the latch's clock
xp1a phi1 clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ nor
xp1b phi1 phi2d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ nor
xp1c p1s clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ nor
xp1d phi1 phi2d p1s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ nor
xp2a phi2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ nor
xp2b phi2 phi1d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ nor
xp2c p2s clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ nor
xp2d phi2 phi1d p2s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ nor
xphi1bn phi1b phi1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ inverter
xphi1bp phi1b phi1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ inverter
xphi1dn phi1d phi1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ inverter
xphi1dp phi1d phi1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ inverter
* The reset runs from after phi1 has put the capacitors on mid-supply until clk falls, ahead of phi1.
* Every switch of a sampling capacitor then opens and closes with the preamplifier's inputs floating, and
* the output and the threshold each exchange the same charge with mid-supply, through equal impedances.
xrs1 resetb clk rs_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ nand
xrs2 rs_mid phi1d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ nand
xrs3 resetb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ nand
xrs4 resetb phi1d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ nand
xphi2bn phi2b phi2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ inverter
xphi2bp phi2b phi2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ inverter
xrd2 phi2b phi2r vss sky130_fd_pr__res_high_po_0p35 l=40  $ 41 kOhm, with the capacitor holds phi1 off after clk rises until the latch has decided
xcd2 phi2r vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ 18 fF
xphi2dn phi2d phi2r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ inverter
xphi2dp phi2d phi2r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ inverter

* SAMPLING CAPACITORS
xsa_p in_p phi2 plate_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ input onto plus, least channel charge
xsa_n in_n phi2 plate_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ input onto minus
xsb_p t_mid phi1 plate_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ mid-supply onto plus
xsb_n t_mid phi1 plate_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ mid-supply onto minus
xcs_p plate_p g_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 50 fF, stores the offset, 0.3 mV of kT/C
xcs_n plate_n g_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 50 fF

* PREAMPLIFIER
* In the reset each input is tied to its own drain, so the capacitors store the pair's offset. The pfet loads
* take their gates from the midpoint of the two drains, which sets the common mode near 1.2 V.
xrz_p g_p resetb d_n vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ reset, a pfet for the 1.2 V level
xrz_n g_n resetb d_p vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ reset
xin_p d_n g_p tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 5 uA a side in weak inversion, long for its output resistance
xin_n d_p g_n tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matched
xrt tail vss vss sky130_fd_pr__res_high_po_0p35 l=59  $ 60 kOhm, 10 uA with the inputs at their reset level
xld_p d_p dcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ load, low threshold for 1.2 V at the drains
xld_n d_n dcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ load
xrcm_p d_p dcm vss sky130_fd_pr__res_xhigh_po_0p35 l=80  $ 590 kOhm, a gain of about 15 in phi2
xrcm_n d_n dcm vss sky130_fd_pr__res_xhigh_po_0p35 l=80  $ 590 kOhm

* LATCH
* o_p falls when the output is above the threshold in a plain decision
xlt x_t lck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ tail
xli_p x_p d_p x_t vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ input, 1 um2 a side for matching
xli_n x_n d_n x_t vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ input
xlx_p o_p o_n x_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cross-coupled, long for matching
xlx_n o_n o_p x_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cross-coupled, long for matching
xly_p o_p o_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cross-coupled, long for matching
xly_n o_n o_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cross-coupled, long for matching
xlr1 o_p lck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ reset
xlr2 o_n lck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ reset
xlr3 x_p lck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ reset, no memory of the last decision
xlr4 x_n lck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ reset

* HOLD
* Equal inverters load the latch, so its outputs see the same capacitance whatever the last decision.
* The decision is held for the next rising edge of clk, when the latch has been reset.
xo_pn set o_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ inverter
xo_pp set o_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ inverter
xo_nn clear o_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ inverter, equal to the other
xo_np clear o_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ inverter, equal to the other
xh1 heldb set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ nor
xh2 heldb held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ nor
xh3 hs_p set vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ nor
xh4 heldb held hs_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ nor
xh5 held clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ nor
xh6 held heldb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ nor
xh7 hs_n clear vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ nor
xh8 held heldb hs_n vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ nor

* OUTPUT
* A slow first inverter keeps duty_cmp from changing sooner than 0.5 ns after the rising edge of clk,
* the least delay that the logic's constraints allow it
xout1n cmp_b held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long, about 0.1 ns
xout1p cmp_b held vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ long
xout2n cmp cmp_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ drives the logic's input
xout2p cmp cmp_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ drives the logic's input
.ends duty_monitor
