amrpll power at 3.2 GHz, every analog block running with its real load
* The blocks are wired as in circuits/pll.spice, but each group has its own supply source so that its
* power can be read. vi is held at vmid and the pumps run from a 100 MHz reference, so the tank sits
* in the band that the search keeps at the typical corner.

.param band=7
.param tstart=30n tstop=50n

* SUPPLIES
vdd_ref vdd_ref 0 {vdd}
vdd_pump vdd_pump 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
vdd_osc vdd_osc 0 {vdd}
vdd_div vdd_div 0 {vdd}
vdd_buf vdd_buf 0 {vdd}
vdd_fb vdd_fb 0 {vdd}
vdd_load vdd_load 0 {vdd}

* CONTROLS
ven en 0 {vdd}
vhold hold 0 {vdd}
vb0 b0 0 {vdd*(band-2*floor(band/2))}
vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 b3 0 {vdd*floor(band/8)}

* REFERENCE THROUGH 50 OHM
vref ref_source 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
rref ref_source ref_clk 50
xrefbuf ref_clk 0 0 vdd_ref vdd_ref ref sky130_fd_sc_hd__clkbuf_2

* LOOP
xpfd ref fb up upb dn dnb en vdd_pump 0 pfd
xcpp up upb dn dnb vp en ib_cpp vdd_pump 0 cp
xcpi up upb dn dnb vi en ib_cpi vdd_pump 0 cp ratio=0.1
xfilter vp vi vcm vmid hold vdd_pump 0 loop_filter
xbias en en vcm vmid ib_vco ib_div ib_bufi ib_bufq ib_cpp ib_cpi vdd_bias 0 bias

* OSCILLATOR
xvco tank_p tank_n vp vi ib_vco vdd_osc 0 vco
xbank tank_p tank_n b0 b1 b2 b3 vdd_osc 0 capbank
xcoil tank_p tank_n 0 coil

* DIVIDERS AND BUFFERS
xdiv tank_p tank_n i_p i_n q_p q_n ib_div vdd_div 0 cml_div2
xbufi i_p i_n out_i_p out_i_n ib_bufi vdd_buf 0 cml2cmos
xbufq q_p q_n out_q_p out_q_n ib_bufq vdd_buf 0 cml2cmos
xfbdiv out_i_p fb vdd_fb 0 tspc_div16
xfbdummy out_q_p fb_dummy vdd_fb 0 tspc_div16
xfbbuf fb 0 0 vdd_fb vdd_fb fb_clk sky130_fd_sc_hd__clkbuf_2

* WIRE ESTIMATES, AS IN THE TOP LEVEL
cw_tank_p tank_p 0 12f
cw_tank_n tank_n 0 12f
cw_vp vp 0 4f
cw_vi vi 0 4f
cw_up up 0 6f
cw_upb upb 0 6f
cw_dn dn 0 6f
cw_dnb dnb 0 6f
cw_i_p i_p 0 5f
cw_i_n i_n 0 5f
cw_q_p q_p 0 5f
cw_q_n q_n 0 5f
cw_fb fb 0 8f
cw_ref ref 0 5f
cw_vcm vcm 0 6f

* OUTPUT LOADS
cw_out_i_p out_i_p 0 100f
cw_out_i_n out_i_n 0 100f
cw_out_q_p out_q_p 0 100f
cw_out_q_n out_q_n 0 100f
xload_i_p out_i_p 0 0 vdd_load vdd_load load_i_p sky130_fd_sc_hd__clkbuf_16
xload_i_n out_i_n 0 0 vdd_load vdd_load load_i_n sky130_fd_sc_hd__clkbuf_16
xload_q_p out_q_p 0 0 vdd_load vdd_load load_q_p sky130_fd_sc_hd__clkbuf_16
xload_q_n out_q_n 0 0 vdd_load vdd_load load_q_n sky130_fd_sc_hd__clkbuf_16
cw_fb_clk fb_clk 0 10f
xload_fb fb_clk vdd_load vdd_load 0 0 vdd_load vdd_load load_fb sky130_fd_sc_hd__dfrtp_1

* Holding vp and vi near their levels through the operating point keeps the varactor model's cosh
* from overflowing while ngspice steps gmin.
.ic v(tank_p)={vdd/2+0.05} v(tank_n)={vdd/2-0.05} v(vp)=0.69 v(vi)=0.84
.option method=trap
.tran 6.25p {tstop} 0 6.25p

* POWER OF EACH GROUP
.meas tran i_ref avg i(vdd_ref) from={tstart} to={tstop}
.meas tran i_pump avg i(vdd_pump) from={tstart} to={tstop}
.meas tran i_bias avg i(vdd_bias) from={tstart} to={tstop}
.meas tran i_osc avg i(vdd_osc) from={tstart} to={tstop}
.meas tran i_div avg i(vdd_div) from={tstart} to={tstop}
.meas tran i_buf avg i(vdd_buf) from={tstart} to={tstop}
.meas tran i_fb avg i(vdd_fb) from={tstart} to={tstop}
.meas tran t_first when v(tank_p)=v(tank_n) rise=100
.meas tran t_last when v(tank_p)=v(tank_n) rise=150
.meas tran f_tank_ghz param='50/(t_last-t_first)/1e9'
.meas tran p_pump_mw param='-vdd*(i_pump+i_ref)*1e3'
.meas tran p_bias_mw param='-vdd*i_bias*1e3'
.meas tran p_osc_mw param='-vdd*i_osc*1e3'
.meas tran p_div_mw param='-vdd*i_div*1e3'
.meas tran p_buf_mw param='-vdd*i_buf*1e3'
.meas tran p_fb_mw param='-vdd*i_fb*1e3'
.meas tran power_mw param='p_pump_mw+p_bias_mw+p_osc_mw+p_div_mw+p_buf_mw+p_fb_mw'
.end
