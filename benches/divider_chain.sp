divider chain from a 3.2 GHz tank, cml_div2 to tspc_div16 with the IP's loads

.include circuits/cml_div2.spice
.include circuits/cml2cmos.spice
.include circuits/tspc_div16.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param fin=3.2e9 amp=0.5
.param tstart=30n tstop=60n

* SUPPLIES
vdiv vdd_div 0 {vdd}
vbufi vdd_bufi 0 {vdd}
vbufq vdd_bufq 0 {vdd}
vtspc vdd_tspc 0 {vdd}
vload vdd_load 0 {vdd}

* TANK
* Each side of the tank is 1.24 pF with a parallel resistance near 400 ohm at Q 10, so 400 ohm
* in series stands for its source impedance.
vtank_p tank_src_p 0 sin(0.9 {amp} {fin})
vtank_n tank_src_n 0 sin(0.9 {-amp} {fin})
rtank_p tank_src_p tank_p 400
rtank_n tank_src_n tank_n 400

* BIAS
iib_div vdd_div ib_div 100u
iib_bufi vdd_bufi ib_bufi 50u
iib_bufq vdd_bufq ib_bufq 50u

* DIVIDERS AND BUFFERS
xdiv tank_p tank_n i_p i_n q_p q_n ib_div vdd_div 0 cml_div2
xbufi i_p i_n out_i_p out_i_n ib_bufi vdd_bufi 0 cml2cmos
xbufq q_p q_n out_q_p out_q_n ib_bufq vdd_bufq 0 cml2cmos
xfbdiv out_i_p fb vdd_tspc 0 tspc_div16
xfbdummy out_q_p fb_dummy vdd_load 0 tspc_div16

* The divider is symmetric and would stay balanced, so its master outputs start apart.
.ic v(i_p)=1.7 v(i_n)=1.2

* OUTPUT LOADS
cw_out_i_p out_i_p 0 100f
xload_out_i_p out_i_p 0 0 vdd_load vdd_load load_out_i_p sky130_fd_sc_hd__clkbuf_16
cw_out_i_n out_i_n 0 100f
xload_out_i_n out_i_n 0 0 vdd_load vdd_load load_out_i_n sky130_fd_sc_hd__clkbuf_16
cw_out_q_p out_q_p 0 100f
xload_out_q_p out_q_p 0 0 vdd_load vdd_load load_out_q_p sky130_fd_sc_hd__clkbuf_16
cw_out_q_n out_q_n 0 100f
xload_out_q_n out_q_n 0 0 vdd_load vdd_load load_out_q_n sky130_fd_sc_hd__clkbuf_16

* PFD CLOCK PIN
xpfd fb vdd_load vdd_load 0 0 vdd_load vdd_load pfd_q sky130_fd_sc_hd__dfrtp_1

.option method=trap
.tran 5p 62n

* FEEDBACK FREQUENCY
.meas tran fb_first when v(fb)='vdd/2' rise=2
.meas tran fb_last when v(fb)='vdd/2' rise=5
.meas tran fb_mhz param='3/(fb_last-fb_first)/1e6'

* QUADRATURE
* Sixteen rising edges of each phase from 30 ns on. The mean delay is folded into one output
* period, so a miscounted first edge of Q cannot shift the result by a whole cycle.
.meas tran ti0 when v(out_i_p)='vdd/2' rise=49
.meas tran ti1 when v(out_i_p)='vdd/2' rise=50
.meas tran ti2 when v(out_i_p)='vdd/2' rise=51
.meas tran ti3 when v(out_i_p)='vdd/2' rise=52
.meas tran ti4 when v(out_i_p)='vdd/2' rise=53
.meas tran ti5 when v(out_i_p)='vdd/2' rise=54
.meas tran ti6 when v(out_i_p)='vdd/2' rise=55
.meas tran ti7 when v(out_i_p)='vdd/2' rise=56
.meas tran ti8 when v(out_i_p)='vdd/2' rise=57
.meas tran ti9 when v(out_i_p)='vdd/2' rise=58
.meas tran ti10 when v(out_i_p)='vdd/2' rise=59
.meas tran ti11 when v(out_i_p)='vdd/2' rise=60
.meas tran ti12 when v(out_i_p)='vdd/2' rise=61
.meas tran ti13 when v(out_i_p)='vdd/2' rise=62
.meas tran ti14 when v(out_i_p)='vdd/2' rise=63
.meas tran ti15 when v(out_i_p)='vdd/2' rise=64
.meas tran tq0 when v(out_q_p)='vdd/2' rise=49
.meas tran tq1 when v(out_q_p)='vdd/2' rise=50
.meas tran tq2 when v(out_q_p)='vdd/2' rise=51
.meas tran tq3 when v(out_q_p)='vdd/2' rise=52
.meas tran tq4 when v(out_q_p)='vdd/2' rise=53
.meas tran tq5 when v(out_q_p)='vdd/2' rise=54
.meas tran tq6 when v(out_q_p)='vdd/2' rise=55
.meas tran tq7 when v(out_q_p)='vdd/2' rise=56
.meas tran tq8 when v(out_q_p)='vdd/2' rise=57
.meas tran tq9 when v(out_q_p)='vdd/2' rise=58
.meas tran tq10 when v(out_q_p)='vdd/2' rise=59
.meas tran tq11 when v(out_q_p)='vdd/2' rise=60
.meas tran tq12 when v(out_q_p)='vdd/2' rise=61
.meas tran tq13 when v(out_q_p)='vdd/2' rise=62
.meas tran tq14 when v(out_q_p)='vdd/2' rise=63
.meas tran tq15 when v(out_q_p)='vdd/2' rise=64
.meas tran period param='(ti15-ti0)/15'
.meas tran delay param='((tq0+tq1+tq2+tq3+tq4+tq5+tq6+tq7+tq8+tq9+tq10+tq11+tq12+tq13+tq14+tq15)-(ti0+ti1+ti2+ti3+ti4+ti5+ti6+ti7+ti8+ti9+ti10+ti11+ti12+ti13+ti14+ti15))/16'
.meas tran iq_error_deg param='(delay-period*floor(delay/period))/period*360-90'

* POWER
.meas tran i_div avg i(vdiv) from=tstart to=tstop
.meas tran i_bufi avg i(vbufi) from=tstart to=tstop
.meas tran i_bufq avg i(vbufq) from=tstart to=tstop
.meas tran i_tspc avg i(vtspc) from=tstart to=tstop
.meas tran p_div_mw param='-i_div*vdd*1000'
.meas tran p_buf_mw param='-(i_bufi+i_bufq)*vdd*1000'
.meas tran p_tspc_mw param='-i_tspc*vdd*1000'

.end
