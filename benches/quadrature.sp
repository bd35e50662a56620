amrpll quadrature of the 1.6 GHz outputs, divider and buffers on the IP's bias from a 3.2 GHz tank

.param fin=3.2e9
.param amp=0.458 vcm_tank=0.985
* time steps a 3.2 GHz cycle; against 80 the tt figure moved +0.03 deg and samples 1 to 4 by 0.02 deg at most
.param steps=50
.param tsettle=7n
.param tstop={tsettle + 16/fin}

* SUPPLY DOMAINS
vdd_div vdd_div 0 {vdd}
vdd_fb vdd_fb 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
vdd_load vdd_load 0 {vdd}

* TANK
* 400 ohm a side stands for the tank's source impedance. amp puts 0.875 V differential peak on the
* pins at tt, the least swing that the oscillator gives at its slow corner.
vtank_p tank_src_p 0 sin({vcm_tank} {amp} {fin})
vtank_n tank_src_n 0 sin({vcm_tank} {-amp} {fin})
rtank_p tank_src_p tank_p 400
rtank_n tank_src_n tank_n 400
cw_tank_p tank_p 0 12f
cw_tank_n tank_n 0 12f

* BIAS
ren vdd_bias en 1k
rvco_en vdd_bias vco_en 1k
* pump trim at the nominal code
.param trim_code=30
vtrim0 cp_trim0 0 {vdd*(trim_code-2*floor(trim_code/2))}
vtrim1 cp_trim1 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtrim2 cp_trim2 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
vtrim3 cp_trim3 0 {vdd*(floor(trim_code/8)-2*floor(trim_code/16))}
vtrim4 cp_trim4 0 {vdd*(floor(trim_code/16)-2*floor(trim_code/32))}
vtrim5 cp_trim5 0 {vdd*floor(trim_code/32)}
xbias en vco_en vcm vmid ib_vco ib_div ib_bufi ib_bufq ib_cpp ib_cpi
+ cp_trim0 cp_trim1 cp_trim2 cp_trim3 cp_trim4 cp_trim5 vdd_bias 0 bias
vs_div ib_div ib_div_in 0

* OTHER BIAS OUTPUTS INTO THEIR CONSUMERS' DIODES
xd_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.6 ps=17.2
xd_cpp ib_cpp ib_cpp s_cpp 0 sky130_fd_pr__nfet_01v8 w=128 l=2 nf=16 ad=37.1 as=37.1 pd=137 ps=137
xr_cpp s_cpp 0 0 sky130_fd_pr__res_high_po_5p73 l=3
xd_cpi ib_cpi ib_cpi s_cpi 0 sky130_fd_pr__nfet_01v8 w=128 l=2 nf=16 ad=37.1 as=37.1 pd=137 ps=137
xr_cpi s_cpi 0 0 sky130_fd_pr__res_high_po_5p73 l=3

* DIVIDER AND BUFFERS
xdiv tank_p tank_n i_p i_n q_p q_n ib_div_in vdd_div 0 cml_div2
xbufi i_p i_n out_i_p out_i_n ib_bufi vdd_div 0 cml2cmos
xbufq q_p q_n out_q_p out_q_n ib_bufq vdd_div 0 cml2cmos
cw_i_p i_p 0 5f
cw_i_n i_n 0 5f
cw_q_p q_p 0 5f
cw_q_n q_n 0 5f

* FEEDBACK DIVIDER AND ITS DUMMY
xfbdiv out_i_p fb vdd_fb 0 tspc_div16
xfbdummy out_q_p fb_dummy vdd_fb 0 tspc_div16
xfbbuf fb 0 0 vdd_fb vdd_fb fb_clk sky130_fd_sc_hd__clkbuf_2
cw_fb fb 0 8f
cw_fb_clk fb_clk 0 10f

* OUTPUT LOADS
cw_out_i_p out_i_p 0 100f
cw_out_i_n out_i_n 0 100f
cw_out_q_p out_q_p 0 100f
cw_out_q_n out_q_n 0 100f
xload_i_p out_i_p 0 0 vdd_load vdd_load load_i_p sky130_fd_sc_hd__clkbuf_16
xload_i_n out_i_n 0 0 vdd_load vdd_load load_i_n sky130_fd_sc_hd__clkbuf_16
xload_q_p out_q_p 0 0 vdd_load vdd_load load_q_p sky130_fd_sc_hd__clkbuf_16
xload_q_n out_q_n 0 0 vdd_load vdd_load load_q_n sky130_fd_sc_hd__clkbuf_16

* START-UP STATE
* The divider is exactly symmetric and would stay balanced, so every output starts at its settled value
* for the instant at which the tank crosses zero upwards, taken 15 ns into a run at tt and scaled with vdd.
* The buffers' coupling capacitors start charged as well, because from the operating point they took
* 6 ns to settle. The clock gates' common and differential modes (4 to 7 ns) are left to the operating
* point, and so is the slow corner's own offset from the tt values, so the measured cycles start at 7 ns.
.ic v(i_p)={0.9184*vdd} v(i_n)={0.6890*vdd} v(q_p)={0.9556*vdd} v(q_n)={0.6820*vdd}
.ic v(xbufi.dn)={0.3585*vdd} v(xbufi.dp)={0.8886*vdd} v(xbufi.ap)={0.2526*vdd} v(xbufi.an)={0.7004*vdd}
.ic v(xbufq.dn)={0.4049*vdd} v(xbufq.dp)={0.8075*vdd} v(xbufq.ap)={0.2655*vdd} v(xbufq.an)={0.6540*vdd}

.option method=trap
.tran {1/fin/steps} {tstop} 0 {1/fin/steps}

.meas tran ib_div_a avg i(vs_div) from={tsettle} to={tstop}

* RUN
* ngspice's own analysis time is wall-clock time, so ngspice_cpu.py reads the CPU time from the kernel.
* Without quit, batch mode runs the deck's .tran a second time after the control section.
.control
run
wrdata quadrature.txt v(out_i_p) v(out_q_p) v(i_p)-v(i_n) v(q_p)-v(q_n) v(tank_p)-v(tank_n) v(vdd_div)
shell python3 $ROOT/benches/ngspice_cpu.py
quit
.endc

.end
