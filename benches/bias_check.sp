amrpll bias check, every output into a consumer's diode and vcm, vmid loaded as in the IP

* SUPPLY, DC FOR THE OPERATING POINT AND A 1 US RAMP FOR THE TRANSIENT
vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})

* ENABLES FROM THE SUPPLY THROUGH 1 KOHM
ren vdd en 1k
rvco_en vdd vco_en 1k

* PUMP TRIM AT THE NOMINAL CODE
.param trim_code=30
vtrim0 cp_trim0 0 {vdd*(trim_code-2*floor(trim_code/2))}
vtrim1 cp_trim1 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtrim2 cp_trim2 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
vtrim3 cp_trim3 0 {vdd*(floor(trim_code/8)-2*floor(trim_code/16))}
vtrim4 cp_trim4 0 {vdd*(floor(trim_code/16)-2*floor(trim_code/32))}
vtrim5 cp_trim5 0 {vdd*floor(trim_code/32)}

xbias en vco_en vcm vmid ib_vco ib_div ib_bufi ib_bufq ib_cpp ib_cpi
+ cp_trim0 cp_trim1 cp_trim2 cp_trim3 cp_trim4 cp_trim5 vdd 0 bias

* CONSUMER DIODES, EACH BEHIND A 0 V CURRENT PROBE
vs_vco ib_vco d_vco 0
xd_vco d_vco d_vco 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.6 ps=17.2
vs_div ib_div d_div 0
xd_div d_div d_div 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.6 ps=12.6
vs_bufi ib_bufi d_bufi 0
xd_bufi d_bufi d_bufi 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
vs_bufq ib_bufq d_bufq 0
xd_bufq d_bufq d_bufq 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
vs_cpp ib_cpp d_cpp 0
xd_cpp d_cpp d_cpp s_cpp 0 sky130_fd_pr__nfet_01v8 w=128 l=2 nf=16 ad=37.1 as=37.1 pd=137 ps=137
xr_cpp s_cpp 0 0 sky130_fd_pr__res_high_po_5p73 l=3
vs_cpi ib_cpi d_cpi 0
xd_cpi d_cpi d_cpi s_cpi 0 sky130_fd_pr__nfet_01v8 w=128 l=2 nf=16 ad=37.1 as=37.1 pd=137 ps=137
xr_cpi s_cpi 0 0 sky130_fd_pr__res_high_po_5p73 l=3
cw_d d_vco 0 10f

* PROPORTIONAL PATH ON VCM
* Ideal 200 uA, 1 ns pump pulses, up from 3 to 4 us and down from 4 to 5 us, so the buffer
* has to sink and then source the 20 uA average that the resistor carries during acquisition.
xrz vp vcm 0 sky130_fd_pr__res_high_po_0p35 l=19.1
xcr vp 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcvar vp 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
iup 0 vp pulse(0 200u 3u 50p 50p 1n 10n 100)
idn vp 0 pulse(0 200u 4u 50p 50p 1n 10n 100)

* INTEGRAL CAPACITOR ON VMID THROUGH THE HOLD SWITCH
rhold vmid vi 5k
xci vi 0 sky130_fd_pr__cap_mim_m3_1 w=44.4 l=44.4

.option method=trap
.control
op
let i_vco_ua = i(vs_vco)*1e6
let i_div_ua = i(vs_div)*1e6
let i_bufi_ua = i(vs_bufi)*1e6
let i_bufq_ua = i(vs_bufq)*1e6
let i_cpp_ua = i(vs_cpp)*1e6
let i_cpi_ua = i(vs_cpi)*1e6
let vcm_v = v(vcm)
let vmid_v = v(vmid)
let i_out = i(vs_vco)+i(vs_div)+i(vs_bufi)+i(vs_bufq)+i(vs_cpp)+i(vs_cpi)
let p_bias_mw = v(vdd)*(-i(vsup)-i_out)*1e3
let i90 = 0.9*i(vs_cpp)
set i90 = "$&i90"
set vcm_dc = "$&vcm_v"
set ivco_dc = "$&i_vco_ua"
echo "i_vco_ua = $&i_vco_ua"
echo "i_div_ua = $&i_div_ua"
echo "i_bufi_ua = $&i_bufi_ua"
echo "i_bufq_ua = $&i_bufq_ua"
echo "i_cpp_ua = $&i_cpp_ua"
echo "i_cpi_ua = $&i_cpi_ua"
echo "vcm_v = $&vcm_v"
echo "vmid_v = $&vmid_v"
echo "p_bias_mw = $&p_bias_mw"

tran 1n 5u 0 1n
let t_start = 1
meas tran t_start when i(vs_cpp)=$i90 rise=1
let startup_ok = 0
if t_start < 3e-6
  let startup_ok = 1
end
let t_start_us = t_start*1e6
meas tran vcm_hi max v(vcm) from=3u to=5u
meas tran vcm_lo min v(vcm) from=3u to=5u
let vcm_dev_mv = 1e3*(vcm_hi - $vcm_dc)
let dev_lo = 1e3*($vcm_dc - vcm_lo)
if dev_lo > vcm_dev_mv
  let vcm_dev_mv = dev_lo
end
* the oscillator reference starts by its own injector, so its current after the ramp is checked too
meas tran i_vco_end find i(vs_vco) at=2.9u
let i_vco_tran_ua = i_vco_end*1e6
let vco_start_ok = 0
if abs(i_vco_tran_ua/$ivco_dc - 1) < 0.02
  let vco_start_ok = 1
end
echo "startup_ok = $&startup_ok"
echo "i_vco_tran_ua = $&i_vco_tran_ua"
echo "vco_start_ok = $&vco_start_ok"
echo "t_start_us = $&t_start_us"
echo "vcm_dev_mv = $&vcm_dev_mv"
.endc
.end
