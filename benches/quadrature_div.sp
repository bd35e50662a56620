cml_div2 quadrature from a 3.2 GHz tank, with the IP's buffers and their loads

.include $ROOT/circuits/cml2cmos.spice
.include $ROOT/circuits/tspc_div16.spice

.param fin=3.2e9
.param amp=0.458 vcm_tank=0.985
* time steps a 3.2 GHz cycle, as in the IP's quadrature deck
.param steps=50
.param tsettle=7n
.param tstop={tsettle + 16/fin}

* SUPPLIES
vdiv vdd_div 0 {vdd}
vfb vdd_fb 0 {vdd}
vload vdd_load 0 {vdd}

* TANK
* 400 ohm a side stands for the tank's source impedance. amp puts 0.875 V differential peak on the
* pins at tt, the least swing that the oscillator gives at its slow corner.
vtank_p tank_src_p 0 sin({vcm_tank} {amp} {fin})
vtank_n tank_src_n 0 sin({vcm_tank} {-amp} {fin})
rtank_p tank_src_p clkp 400
rtank_n tank_src_n clkn 400
cw_tank_p clkp 0 12f
cw_tank_n clkn 0 12f

* BENCH BIAS
iib_div vdd_div ib_div 100u
iib_bufi vdd_div ib_bufi 50u
iib_bufq vdd_div ib_bufq 50u

* DIVIDER AND BUFFERS
xdut clkp clkn ip in qp qn ib_div vdd_div 0 cml_div2
xbufi ip in out_i_p out_i_n ib_bufi vdd_div 0 cml2cmos
xbufq qp qn out_q_p out_q_n ib_bufq vdd_div 0 cml2cmos
cw_ip ip 0 5f
cw_in in 0 5f
cw_qp qp 0 5f
cw_qn qn 0 5f

* FEEDBACK DIVIDER AND ITS DUMMY
xfbdiv out_i_p fb vdd_fb 0 tspc_div16
xfbdummy out_q_p fb_dummy vdd_fb 0 tspc_div16
xfbbuf fb 0 0 vdd_fb vdd_fb fb_clk sky130_fd_sc_hd__clkbuf_2
cw_fb fb 0 8f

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

* START-UP STATE
* The divider is exactly symmetric and would stay balanced, so every output starts at its settled value
* for the instant at which the tank crosses zero upwards, taken from the IP's quadrature bench at tt and
* scaled with vdd. The clock gates settle in about 4 ns, so the measured cycles start at 7 ns. The
* buffers are only the divider's load here, and their duty servos start from the operating point and are
* not settled when the divider is measured.
.ic v(ip)={0.9184*vdd} v(in)={0.6890*vdd} v(qp)={0.9556*vdd} v(qn)={0.6820*vdd}

.option method=trap
.tran {1/fin/steps} {tstop} 0 {1/fin/steps}

* RUN
* ngspice's own analysis time is wall-clock time, so ngspice_cpu.py reads the CPU time from the kernel.
* Without quit, batch mode runs the deck's .tran a second time after the control section.
.control
run
wrdata quadrature.txt v(out_i_p) v(out_q_p) v(ip)-v(in) v(qp)-v(qn) v(clkp)-v(clkn) v(vdd_div) v(out_i_n) v(out_q_n)
shell python3 $ROOT/benches/ngspice_cpu.py
quit
.endc

.end
