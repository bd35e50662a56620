amrpll quadrature of the 1.6 GHz outputs, divider and buffers on the IP's bias from a 3.2 GHz tank

.param fin=3.2e9
.param amp=0.458 vcm_tank=0.985

* SUPPLY DOMAINS
vdd_div vdd_div 0 {vdd}
vdd_fb vdd_fb 0 {vdd}
vdd_bias vdd_bias 0 {vdd}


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
* 100 fF of wire and the kit Liberty input capacitance of the clkbuf_16 that follows each output, as in
* the loop decks. The four cells themselves were 160 of the deck's devices and about a third of its
* time, and against them the spacings moved by at most 0.06 deg.
cw_out_i_p out_i_p 0 {100f+7.4f}
cw_out_i_n out_i_n 0 {100f+7.4f}
cw_out_q_p out_q_p 0 {100f+7.4f}
cw_out_q_n out_q_n 0 {100f+7.4f}

* DUTY-CYCLE MONITOR
* Its four filters are all of the monitor that the outputs see at 1.6 GHz
xduty_i_p out_i_p duty_i_p 0 duty_filter
xduty_i_n out_i_n duty_i_n 0 duty_filter
xduty_q_p out_q_p duty_q_p 0 duty_filter
xduty_q_n out_q_n duty_q_n 0 duty_filter

* START-UP STATE
* Under mismatch the duty servos had not settled after 64 tank cycles (samples moved by up to 0.4 deg
* against 96), so the deck runs them in for 96 cycles, 30 ns. The
* operating point ignores .ic and holds each servo at its first inverter's DC trip point. The run starts
* there, with each servo moved by its correction without mismatch at the corner (preset_*, the mean of
* each bias over the measured window of this deck). The sources of the servos' loads start 12 mV low,
* where the ripple on the OTAs' inputs leaves them, because their bypass capacitors would take some 20 ns
* to get there. The divider is exactly symmetric and would stay balanced, so its outputs start at their
* settled values for that instant, taken at tt and scaled with vdd.
* A second run started from the state in which a coarser run in ended kicked the clock pins and the
* coupling nodes, and the skew that this left decayed over some 10 ns of the measured window. The deck
* therefore runs one transient at the measuring step and saves only the window.
* The presets follow the process as well as the supply, because ff at 1.71 V (ff_hot) settles near
* 38 mV where ss at the same supply and temperature settles near 29 mV. The kit's corner shift of the
* nfet threshold (-15 mV at ff) tells the processes apart.
.param fast_process={sw_vth0_sky130_fd_pr__nfet_01v8 < -0.01}
.param preset_i_p={fast_process ? (vdd < 1.75 ? 0.0379 : 0.0388) : vdd < 1.75 ? 0.029 : 0.0352}
.param preset_i_n={fast_process ? (vdd < 1.75 ? 0.0377 : 0.0392) : vdd < 1.75 ? 0.0287 : 0.0352}
.param preset_q_p={fast_process ? (vdd < 1.75 ? 0.0381 : 0.0392) : vdd < 1.75 ? 0.029 : 0.0354}
.param preset_q_n={fast_process ? (vdd < 1.75 ? 0.0376 : 0.0387) : vdd < 1.75 ? 0.0289 : 0.0351}
.param preset_load=-0.012
.param ic_i_p={0.9184*vdd} ic_i_n={0.6890*vdd} ic_q_p={0.9556*vdd} ic_q_n={0.6820*vdd}
.param ic_out_i_p=0 ic_out_i_n=0 ic_out_q_p=0 ic_out_q_n=0 ic_tank_p=0 ic_tank_n=0 ic_div_gp=0 ic_div_gn=0 ic_div_cm=0
.param ic_bufi_dn=0 ic_bufi_dp=0 ic_bufi_ap=0 ic_bufi_an=0 ic_bufi_bp=0 ic_bufi_bn=0 ic_bufi_cp=0 ic_bufi_cn=0 ic_bufi_vbp=0 ic_bufi_vbn=0
.param ic_bufi_vref=0 ic_bufi_fp1=0 ic_bufi_fp2=0 ic_bufi_fn1=0 ic_bufi_fn2=0 ic_bufi_mp=0 ic_bufi_mn=0 ic_bufi_stp=0 ic_bufi_stn=0 ic_bufi_rmp=0 ic_bufi_rop=0 ic_bufi_rmn=0 ic_bufi_ron=0
.param ic_bufq_dn=0 ic_bufq_dp=0 ic_bufq_ap=0 ic_bufq_an=0 ic_bufq_bp=0 ic_bufq_bn=0 ic_bufq_cp=0 ic_bufq_cn=0 ic_bufq_vbp=0 ic_bufq_vbn=0
.param ic_bufq_vref=0 ic_bufq_fp1=0 ic_bufq_fp2=0 ic_bufq_fn1=0 ic_bufq_fn2=0 ic_bufq_mp=0 ic_bufq_mn=0 ic_bufq_stp=0 ic_bufq_stn=0 ic_bufq_rmp=0 ic_bufq_rop=0 ic_bufq_rmn=0 ic_bufq_ron=0
.ic v(i_p)={ic_i_p} v(i_n)={ic_i_n} v(q_p)={ic_q_p} v(q_n)={ic_q_n} v(out_i_p)={ic_out_i_p} v(out_i_n)={ic_out_i_n}
.ic v(out_q_p)={ic_out_q_p} v(out_q_n)={ic_out_q_n} v(tank_p)={ic_tank_p} v(tank_n)={ic_tank_n} v(xdiv.gp)={ic_div_gp} v(xdiv.gn)={ic_div_gn} v(xdiv.cm)={ic_div_cm}
.ic v(xbufi.dn)={ic_bufi_dn} v(xbufi.dp)={ic_bufi_dp} v(xbufi.ap)={ic_bufi_ap + preset_i_p} v(xbufi.an)={ic_bufi_an + preset_i_n} v(xbufi.bp)={ic_bufi_bp} v(xbufi.bn)={ic_bufi_bn} v(xbufi.cp)={ic_bufi_cp}
.ic v(xbufi.cn)={ic_bufi_cn} v(xbufi.vbp)={ic_bufi_vbp + preset_i_p} v(xbufi.vbn)={ic_bufi_vbn + preset_i_n} v(xbufi.vref)={ic_bufi_vref} v(xbufi.fp1)={ic_bufi_fp1} v(xbufi.fp2)={ic_bufi_fp2}
.ic v(xbufi.fn1)={ic_bufi_fn1} v(xbufi.fn2)={ic_bufi_fn2} v(xbufi.mp)={ic_bufi_mp} v(xbufi.mn)={ic_bufi_mn} v(xbufi.stp)={ic_bufi_stp} v(xbufi.stn)={ic_bufi_stn}
.ic v(xbufi.rmp)={ic_bufi_rmp + preset_load} v(xbufi.rop)={ic_bufi_rop + preset_load} v(xbufi.rmn)={ic_bufi_rmn + preset_load} v(xbufi.ron)={ic_bufi_ron + preset_load}
.ic v(xbufq.dn)={ic_bufq_dn} v(xbufq.dp)={ic_bufq_dp} v(xbufq.ap)={ic_bufq_ap + preset_q_p} v(xbufq.an)={ic_bufq_an + preset_q_n} v(xbufq.bp)={ic_bufq_bp} v(xbufq.bn)={ic_bufq_bn} v(xbufq.cp)={ic_bufq_cp}
.ic v(xbufq.cn)={ic_bufq_cn} v(xbufq.vbp)={ic_bufq_vbp + preset_q_p} v(xbufq.vbn)={ic_bufq_vbn + preset_q_n} v(xbufq.vref)={ic_bufq_vref} v(xbufq.fp1)={ic_bufq_fp1} v(xbufq.fp2)={ic_bufq_fp2}
.ic v(xbufq.fn1)={ic_bufq_fn1} v(xbufq.fn2)={ic_bufq_fn2} v(xbufq.mp)={ic_bufq_mp} v(xbufq.mn)={ic_bufq_mn} v(xbufq.stp)={ic_bufq_stp} v(xbufq.stn)={ic_bufq_stn}
.ic v(xbufq.rmp)={ic_bufq_rmp + preset_load} v(xbufq.rop)={ic_bufq_rop + preset_load} v(xbufq.rmn)={ic_bufq_rmn + preset_load} v(xbufq.ron)={ic_bufq_ron + preset_load}
.ic v(duty_i_p)={vdd/2} v(duty_i_n)={vdd/2} v(duty_q_p)={vdd/2} v(duty_q_n)={vdd/2} v(xduty_i_p.mid)={vdd/2}
.ic v(xduty_i_n.mid)={vdd/2} v(xduty_q_p.mid)={vdd/2} v(xduty_q_n.mid)={vdd/2}

* KLU and noopiter leave every printed figure as it was on Sparse and take less CPU time
.option method=trap klu noopiter

* RUN
* ngspice's own analysis time is wall-clock time, so ngspice_cpu.py reads the CPU time from the kernel.
* Without quit, batch mode runs the deck's .tran a second time after the control section.
.control
* 50 steps a tank cycle; against 100 the tt figure moved by 0.05 deg and the outputs' duty by 0.015%.
* 96 cycles to run in, then 1 ns and 14.5 cycles, which quadrature_error.py reads from 31 ns. Against 200
* cycles to run in, the tt figure moved by 0.04 deg. The six output cycles that it reads start at the
* first rising I edge after 31 ns and end within 14 tank cycles of 31 ns, so half a cycle is spare.
let fine = 1/3.2e9/50
let run_in = 96/3.2e9
let tsettle = run_in + 1e-9
let tread = tsettle + 14/3.2e9
let tstop = tsettle + 14.5/3.2e9

* nodes that the run starts from
set top_nodes = ( out_i_p out_i_n out_q_p out_q_n tank_p tank_n )
set div_nodes = ( gp gn cm )
set buf_nodes = ( dn dp ap an bp bn cp cn vbp vbn vref fp1 fp2 fn1 fn2 mp mn stp stn rmp rop rmn ron )

op
foreach node $top_nodes
  let value = v({$node})
  alterparam ic_{$node} = $&value
end
foreach node $div_nodes
  let value = v(xdiv.{$node})
  alterparam ic_div_{$node} = $&value
end
foreach buf bufi bufq
  foreach node $buf_nodes
    let value = v(x{$buf}.{$node})
    alterparam ic_{$buf}_{$node} = $&value
  end
  let value = v(x{$buf}.vbp)
  set trip_{$buf}_vbp = $&value
  let value = v(x{$buf}.vbn)
  set trip_{$buf}_vbn = $&value
end
reset

save out_i_p out_i_n out_q_p out_q_n i_p i_n q_p q_n tank_p tank_n vdd_div vs_div#branch
save xbufi.vbp xbufi.vbn xbufq.vbp xbufq.vbn
tran $&fine $&tstop $&run_in $&fine
meas tran ib_div_a avg i(vs_div) from=$&tsettle to=$&tread
meas tran bias_i_p avg v(xbufi.vbp) from=$&tsettle to=$&tread
meas tran bias_i_n avg v(xbufi.vbn) from=$&tsettle to=$&tread
meas tran bias_q_p avg v(xbufq.vbp) from=$&tsettle to=$&tread
meas tran bias_q_n avg v(xbufq.vbn) from=$&tsettle to=$&tread
* each servo's move from the DC trip point, where a replica bias would have held the inverter
let servo_i_p_mv = 1000*(bias_i_p - $trip_bufi_vbp)
let servo_i_n_mv = 1000*(bias_i_n - $trip_bufi_vbn)
let servo_q_p_mv = 1000*(bias_q_p - $trip_bufq_vbp)
let servo_q_n_mv = 1000*(bias_q_n - $trip_bufq_vbn)
print servo_i_p_mv servo_i_n_mv servo_q_p_mv servo_q_n_mv
wrdata quadrature.txt v(out_i_p) v(out_q_p) v(i_p)-v(i_n) v(q_p)-v(q_n) v(tank_p)-v(tank_n) v(vdd_div) v(out_i_n) v(out_q_n)
shell python3 $ROOT/benches/ngspice_cpu.py
quit
.endc

.end
