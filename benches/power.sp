amrpll power at 3.2 GHz, every analog block running with its real load
* vi is held at vmid and the PFD runs from a 100 MHz reference, so the tank sits in the band that the
* search keeps at the typical corner.

.include circuits/pll.spice

.param band=5
.param tstart=30n tstop=50n

* SUPPLY DOMAINS
vdd_osc vdd_osc 0 {vdd}
vdd_div vdd_div 0 {vdd}
vdd_fb vdd_fb 0 {vdd}
vdd_cp vdd_cp 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
vdd_load vdd_load 0 {vdd}

* CONTROLS
ven en 0 {vdd}
vhold hold 0 {vdd}
vb0 b0 0 {vdd*(band-2*floor(band/2))}
vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 b3 0 {vdd*floor(band/8)}
.param trim_code=30
vtrim0 cp_trim0 0 {vdd*(trim_code-2*floor(trim_code/2))}
vtrim1 cp_trim1 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtrim2 cp_trim2 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
vtrim3 cp_trim3 0 {vdd*(floor(trim_code/8)-2*floor(trim_code/16))}
vtrim4 cp_trim4 0 {vdd*(floor(trim_code/16)-2*floor(trim_code/32))}
vtrim5 cp_trim5 0 {vdd*floor(trim_code/32)}

* REFERENCE THROUGH 50 OHM
vref ref_source 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
rref ref_source ref_clk 50

xpll ref_clk out_i_p out_i_n out_q_p out_q_n fb_clk b0 b1 b2 b3 en en en hold 0 0
+ cp_trim0 cp_trim1 cp_trim2 cp_trim3 cp_trim4 cp_trim5 0 0 0 0 duty_cmp
+ vdd_osc vdd_div vdd_fb vdd_cp vdd_bias 0 pll
cw_duty_cmp duty_cmp 0 5f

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

* Hold the tank, vp and vi through the operating point to keep the varactor model's cosh from
* overflowing while ngspice steps gmin, and start the divider off balance because it is exactly
* symmetric. vi is held at 0.84 V, where the operating point converges at every corner, and not at
* vmid, where it fails at fast.
.ic v(xpll.tank_p)={vdd/2+0.05} v(xpll.tank_n)={vdd/2-0.05} v(xpll.vp)=0.69 v(xpll.vi)=0.84
+ v(xpll.i_p)={vdd} v(xpll.i_n)={vdd-0.66}

* START OF VI
* A copy of vmid pulls vi there through a switch for the first 3 ns, so vi starts from vmid and not
* from the level of the operating point. The copy takes no current from vmid, and the switch is open
* long before the window.
evi_start vi_start 0 xpll.vmid 0 1
svi_start vi_start xpll.vi vi_pull 0 pull_switch
vvi_pull vi_pull 0 pwl(0 1 3n 1 3.1n 0)
.model pull_switch sw vt=0.5 vh=0 ron=50 roff=1e15
.option method=trap klu
.tran 6.25p {tstop} 0 6.25p

* POWER OF EACH DOMAIN
.meas tran i_osc avg i(vdd_osc) from={tstart} to={tstop}
.meas tran i_div avg i(vdd_div) from={tstart} to={tstop}
.meas tran i_fb avg i(vdd_fb) from={tstart} to={tstop}
.meas tran i_cp avg i(vdd_cp) from={tstart} to={tstop}
.meas tran i_bias avg i(vdd_bias) from={tstart} to={tstop}
.meas tran t_first when v(xpll.tank_p)=v(xpll.tank_n) rise=100
.meas tran t_last when v(xpll.tank_p)=v(xpll.tank_n) rise=150
.meas tran f_tank_ghz param='50/(t_last-t_first)/1e9'
.meas tran p_osc_mw param='-vdd*i_osc*1e3'
.meas tran p_div_mw param='-vdd*i_div*1e3'
.meas tran p_fb_mw param='-vdd*i_fb*1e3'
.meas tran p_cp_mw param='-vdd*i_cp*1e3'
.meas tran p_bias_mw param='-vdd*i_bias*1e3'
.meas tran power_mw param='p_osc_mw+p_div_mw+p_fb_mw+p_cp_mw+p_bias_mw'

* VI OVER THE WINDOW
.meas tran vmid_window_v avg v(xpll.vmid) from={tstart} to={tstop}
.meas tran vi_window_start_v find v(xpll.vi) at={tstart}
.meas tran vi_window_end_v find v(xpll.vi) at={tstop}

* CPU TIME
* The deck quits after the shell command, because ngspice would otherwise evaluate every .meas a
* second time at the end of the batch run, and the param lines fail there.
.control
run
shell python3 $ROOT/benches/ngspice_cpu.py
quit
.endc
.end
