pump matching testbench

.include circuits/pfd.spice
.include circuits/cp.spice
.include circuits/loop_filter.spice

vsupply vdd 0 {vdd}

* REFERENCE AND FEEDBACK CLOCKS
* both edges coincide, so the pumps see zero phase error
vref_src ref_src 0 pulse(0 {vdd} 2n 40p 40p 4.96n 10n)
vfb_src fb_src 0 pulse(0 {vdd} 2n 40p 40p 4.96n 10n)
xref_buf ref_src 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xfb_buf fb_src 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2

* PHASE DETECTOR, PUMPS AND FILTER
xpfd ref fb up upb dn dnb vdd vdd 0 pfd
ibias_p vdd ib_p 200u
ibias_i vdd ib_i 20u
xcp_p up upb dn dnb vp_pump vdd ib_p 0 0 vdd 0 cp
xcp_i up upb dn dnb vi_pump vdd ib_i 0 0 vdd 0 cp ratio=0.1
vprobe_p vp_pump vp 0
vprobe_i vi_pump vi 0
xfilter vp vi vcm vmid 0 vdd 0 loop_filter
vcm vcm 0 0.9
vmid vmid 0 0.9
cvaractor_p vp 0 0.25p
cvaractor_i vi 0 0.1p
.ic v(vi)=0.9 v(vp)=0.9
.save v(up) v(dn) v(upb) v(dnb) v(vdd) v(vp) v(vi) v(force) i(vprobe_p) i(vprobe_i) i(vprobe_ps) i(vprobe_is) v(ref) v(fb)

* STATIC CURRENT TEST
* a second pair of pumps with the output forced, steered by static levels
vstate_up state_up 0 0
vstate_dn state_dn 0 0
xup_a state_up 0 0 vdd vdd s_upb sky130_fd_sc_hd__inv_2
xup_b s_upb 0 0 vdd vdd s_up sky130_fd_sc_hd__inv_2
xdn_a state_dn 0 0 vdd vdd s_dnb sky130_fd_sc_hd__inv_2
xdn_b s_dnb 0 0 vdd vdd s_dn sky130_fd_sc_hd__inv_2
ibias_ps vdd ib_ps 200u
ibias_is vdd ib_is 20u
xcp_ps s_up s_upb s_dn s_dnb force_p vdd ib_ps 0 0 vdd 0 cp
xcp_is s_up s_upb s_dn s_dnb force_i vdd ib_is 0 0 vdd 0 cp ratio=0.1
vforce force 0 0.9
vprobe_ps force force_p 0
vprobe_is force force_i 0

.option method=trap
.control
* zero phase error run
tran 5p 42n
let vhalf = v(vdd)[0]/2
meas tran up_rise when v(up)=$&vhalf rise=3
meas tran up_fall when v(up)=$&vhalf fall=3
meas tran dn_rise when v(dn)=$&vhalf rise=3
meas tran dn_fall when v(dn)=$&vhalf fall=3
let reset_ps = 1e12*(max(up_fall,dn_fall)-min(up_rise,dn_rise))
meas tran charge_i integ i(vprobe_i) from=30n to=40n
meas tran charge_p integ i(vprobe_p) from=30n to=40n
let static_charge_fc = 1e15*charge_i
let static_charge_p_fc = 1e15*charge_p
echo "reset_ps = $&reset_ps"
echo "static_charge_fc = $&static_charge_fc"
echo "static_charge_p_fc = $&static_charge_p_fc"

* up and down currents against the output voltage
* 1.5 V is a logic high at every supply corner
alter vstate_up dc=1.5
dc vforce 0.3 1.4 0.05
let up_p = -i(vprobe_ps)
let up_i = -i(vprobe_is)
alter vstate_up dc=0
alter vstate_dn dc=1.5
dc vforce 0.3 1.4 0.05
let dn_p = i(vprobe_ps)
let dn_i = i(vprobe_is)
let worst = 0
foreach k 0 12 22
  let a = 1e6*dc1.up_p[$k]
  let b = 1e6*dc2.dn_p[$k]
  let c = 1e6*dc1.up_i[$k]
  let d = 1e6*dc2.dn_i[$k]
  let vo = dc1.v(force)[$k]
  let mp = 200*(a-b)/(a+b)
  let mi = 200*(c-d)/(c+d)
  if abs(mp) > worst
    let worst = abs(mp)
  end
  if abs(mi) > worst
    let worst = abs(mi)
  end
  set tag = $k
  if $k = 0
    set tag = v03
  end
  if $k = 12
    set tag = v09
  end
  if $k = 22
    set tag = v14
  end
  echo "cpp_up_ua_$tag = $&a"
  echo "cpp_dn_ua_$tag = $&b"
  echo "cpi_up_ua_$tag = $&c"
  echo "cpi_dn_ua_$tag = $&d"
end
echo "mismatch_pct = $&worst"
.endc

.end
