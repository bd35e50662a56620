* Included by the decks and never listed as a cell, so the blocks below keep their own views.

.subckt pll ref_clk out_i_p out_i_n out_q_p out_q_n fb_clk band0 band1 band2 band3 bias_en vco_en cp_en vi_hold
+ kv_src kv_snk cp_trim0 cp_trim1 cp_trim2 cp_trim3 cp_trim4 cp_trim5 duty_sel0 duty_sel1 duty_sel2 duty_sel3 duty_cmp
+ vdd_osc vdd_div vdd_fb vdd_cp vdd_bias vss

* REFERENCE INPUT
xrefbuf ref_clk vss vss vdd_fb vdd_fb ref sky130_fd_sc_hd__clkbuf_2

* PHASE DETECTOR AND PUMPS
* cp_en holds the PFD in reset, so the pumps idle with both switches on their dummy branch. The pumps
* stay biased with the bias block, so their gate lines have settled when cp_en is released.
* Only the proportional pump's calibration leg is used, so the integral pump's kv pins are tied low.
xpfd ref fb up upb dn dnb cp_en vdd_cp vss pfd
xcpp up upb dn dnb vp bias_en ib_cpp kv_src kv_snk vdd_cp vss cp
xcpi up upb dn dnb vi bias_en ib_cpi vss vss vdd_cp vss cp ratio=0.1
xfilter vp vi vcm vmid vi_hold vdd_cp vss loop_filter

* BIAS
xbias bias_en vco_en vcm vmid ib_vco ib_div ib_bufi ib_bufq ib_cpp ib_cpi
+ cp_trim0 cp_trim1 cp_trim2 cp_trim3 cp_trim4 cp_trim5 vdd_bias vss bias

* OSCILLATOR AND TANK
xvco tank_p tank_n vp vi ib_vco vdd_osc vss vco
xbank tank_p tank_n band0 band1 band2 band3 vdd_osc vss capbank
xcoil tank_p tank_n vss coil

* FIRST DIVIDER AND BUFFERS
xdiv tank_p tank_n i_p i_n q_p q_n ib_div vdd_div vss cml_div2
xbufi i_p i_n out_i_p out_i_n ib_bufi vdd_div vss cml2cmos
xbufq q_p q_n out_q_p out_q_n ib_bufq vdd_div vss cml2cmos

* FEEDBACK DIVIDER
* The second chain only loads out_q_p as the first loads out_i_p, so I and Q see equal loads.
xfbdiv out_i_p fb vdd_fb vss tspc_div16
xfbdummy out_q_p fb_dummy vdd_fb vss tspc_div16
xfbbuf fb vss vss vdd_fb vdd_fb fb_clk sky130_fd_sc_hd__clkbuf_2

* DUTY-CYCLE MONITOR
* On the outputs' own supply, so that its thresholds are ratios of the level that the outputs swing to
xduty out_i_p out_i_n out_q_p out_q_n ref_clk duty_sel0 duty_sel1 duty_sel2 duty_sel3 duty_cmp vdd_div vss duty_monitor

* WIRE ESTIMATES
cw_tank_p tank_p vss 12f
cw_tank_n tank_n vss 12f
cw_vp vp vss 4f
cw_vi vi vss 4f
cw_up up vss 6f
cw_upb upb vss 6f
cw_dn dn vss 6f
cw_dnb dnb vss 6f
cw_i_p i_p vss 5f
cw_i_n i_n vss 5f
cw_q_p q_p vss 5f
cw_q_n q_n vss 5f
cw_fb fb vss 8f
cw_ref ref vss 5f
cw_vcm vcm vss 6f
.ends pll
