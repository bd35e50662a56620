.subckt cp up upb dn dnb out en ib vdd vss params: ratio=1

* SCALING
* ratio scales every width of the pump, and the degeneration inversely, so an instance at ratio 0.1
* runs the node voltages of the 200 uA design at a tenth of the current and of the capacitance.
* Finger counts follow ratio and stay whole, with every finger at least 0.42 um wide at ratio 0.1.
.param w_n={128*ratio} nf_n={max(1,floor(16*ratio+0.5))}
.param w_p={384*ratio} nf_p={max(1,floor(48*ratio+0.5))}
.param l_deg={4.2836/ratio-1.2836}
.param w_swp={24*ratio} nf_swp={max(1,floor(4*ratio+0.5))}
.param w_swn={8*ratio} nf_swn={max(1,floor(2*ratio+0.5))}
.param w_cp={14*ratio} nf_cp={max(1,floor(2*ratio+0.5))}
.param w_cn={4.2*ratio} nf_cn=1
.param w_nt={16*ratio} nf_nt={max(1,floor(2*ratio+0.5))}
.param w_ni={16*ratio} nf_ni={max(1,floor(2*ratio+0.5))}
.param w_nl={16*ratio} nf_nl={max(1,floor(2*ratio+0.5))}
.param w_pt={48*ratio} nf_pt={max(1,floor(6*ratio+0.5))}
.param w_pi={32*ratio} nf_pi={max(1,floor(4*ratio+0.5))}
.param w_pl={8*ratio} nf_pl={max(1,floor(2*ratio+0.5))}
.param w_hold={16*sqrt(ratio)}

* ENABLE
xen_n en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static logic, minimum size
xen_p en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ static logic
cw_en_n en_n vss 1f  $ wire estimate

* INPUT DIODE
* the diode and every current source share one unit (w 8, l 2) and the same degeneration, so the copies are 1:1
xdiode ib ib ib_s vss sky130_fd_pr__nfet_01v8 w={w_n} l=2 nf={nf_n} ad={0.29*w_n} as={0.29*w_n} pd={2*(w_n/nf_n+0.29)*ceil(nf_n/2)} ps={2*(w_n/nf_n+0.29)*ceil(nf_n/2)}  $ long channel for flicker and matching, Vov about 0.15 V
xrdeg_diode ib_s vss vss sky130_fd_pr__res_high_po_5p73 l={l_deg}  $ 243 ohm over ratio, 50 mV
xpass ib en nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ gate line switch, no DC current
xnoff nbias en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds the sinks off when disabled
cw_ib ib vss 5f  $ wire estimate
cw_nbias nbias vss 5f  $ wire estimate
cw_ib_s ib_s vss 2f  $ wire estimate

* PMOS REFERENCE
xnref pbias nbias nref_s vss sky130_fd_pr__nfet_01v8 w={w_n} l=2 nf={nf_n} ad={0.29*w_n} as={0.29*w_n} pd={2*(w_n/nf_n+0.29)*ceil(nf_n/2)} ps={2*(w_n/nf_n+0.29)*ceil(nf_n/2)}  $ copy of the sink
xrdeg_nref nref_s vss vss sky130_fd_pr__res_high_po_5p73 l={l_deg}  $ same degeneration as the sink
xpdiode pbias pbias pref_s vdd sky130_fd_pr__pfet_01v8 w={w_p} l=2 nf={nf_p} ad={0.29*w_p} as={0.29*w_p} pd={2*(w_p/nf_p+0.29)*ceil(nf_p/2)} ps={2*(w_p/nf_p+0.29)*ceil(nf_p/2)}  $ Vov about 0.15 V
xrdeg_pref vdd pref_s vss sky130_fd_pr__res_high_po_5p73 l={l_deg}  $ same degeneration as the source
xpoff pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds the sources off when disabled
cw_pbias pbias vss 5f  $ wire estimate
cw_nref_s nref_s vss 2f  $ wire estimate
cw_pref_s pref_s vss 2f  $ wire estimate

* CURRENT SOURCES
xsource source pbias source_s vdd sky130_fd_pr__pfet_01v8 w={w_p} l=2 nf={nf_p} ad={0.29*w_p} as={0.29*w_p} pd={2*(w_p/nf_p+0.29)*ceil(nf_p/2)} ps={2*(w_p/nf_p+0.29)*ceil(nf_p/2)}  $ copy of the PMOS diode
xrdeg_source vdd source_s vss sky130_fd_pr__res_high_po_5p73 l={l_deg}  $ 50 mV
xsink sink nbias sink_s vss sky130_fd_pr__nfet_01v8 w={w_n} l=2 nf={nf_n} ad={0.29*w_n} as={0.29*w_n} pd={2*(w_n/nf_n+0.29)*ceil(nf_n/2)} ps={2*(w_n/nf_n+0.29)*ceil(nf_n/2)}  $ copy of the input diode
xrdeg_sink sink_s vss vss sky130_fd_pr__res_high_po_5p73 l={l_deg}  $ 50 mV
cw_source source vss {1f+4f*ratio}  $ wire estimate, shrinks with the sources
cw_sink sink vss {1f+4f*ratio}  $ wire estimate, shrinks with the sinks
cw_source_s source_s vss 2f  $ wire estimate
cw_sink_s sink_s vss 2f  $ wire estimate

* STEERING SWITCHES
* each pair is matched, and its two gates swing in opposite directions so their charges cancel
xup_out out upb source vdd sky130_fd_pr__pfet_01v8 w={w_swp} l=0.15 nf={nf_swp} ad={0.29*w_swp} as={0.29*w_swp} pd={2*(w_swp/nf_swp+0.29)*ceil(nf_swp/2)} ps={2*(w_swp/nf_swp+0.29)*ceil(nf_swp/2)}  $ about 50 mV drop
xup_dummy dummy up source vdd sky130_fd_pr__pfet_01v8 w={w_swp} l=0.15 nf={nf_swp} ad={0.29*w_swp} as={0.29*w_swp} pd={2*(w_swp/nf_swp+0.29)*ceil(nf_swp/2)} ps={2*(w_swp/nf_swp+0.29)*ceil(nf_swp/2)}  $ matches xup_out
xdn_out out dn sink vss sky130_fd_pr__nfet_01v8 w={w_swn} l=0.15 nf={nf_swn} ad={0.29*w_swn} as={0.29*w_swn} pd={2*(w_swn/nf_swn+0.29)*ceil(nf_swn/2)} ps={2*(w_swn/nf_swn+0.29)*ceil(nf_swn/2)}  $ about 50 mV drop
xdn_dummy dummy dnb sink vss sky130_fd_pr__nfet_01v8 w={w_swn} l=0.15 nf={nf_swn} ad={0.29*w_swn} as={0.29*w_swn} pd={2*(w_swn/nf_swn+0.29)*ceil(nf_swn/2)} ps={2*(w_swn/nf_swn+0.29)*ceil(nf_swn/2)}  $ matches xdn_out
* half-size shorted switches on out, gated by the complements, take back the channel charge of the output switches
xcancel_up out up out vdd sky130_fd_pr__pfet_01v8 w={w_cp} l=0.15 nf={nf_cp} ad={0.29*w_cp} as={0.29*w_cp} pd={2*(w_cp/nf_cp+0.29)*ceil(nf_cp/2)} ps={2*(w_cp/nf_cp+0.29)*ceil(nf_cp/2)}  $ a little over half of xup_out, to balance the slow and typical corners
xcancel_dn out dnb out vss sky130_fd_pr__nfet_01v8 w={w_cn} l=0.15 nf={nf_cn} ad={0.29*w_cn} as={0.29*w_cn} pd={2*(w_cn/nf_cn+0.29)*ceil(nf_cn/2)} ps={2*(w_cn/nf_cn+0.29)*ceil(nf_cn/2)}  $ about half of xdn_out, 0.42 um at ratio 0.1
cw_out out vss 5f  $ wire estimate
cw_dummy dummy vss {1f+4f*ratio}  $ wire estimate

* REPLICA AMPLIFIER
* NMOS and PMOS input followers in parallel, so the dummy branch tracks out from 0.3 to 1.4 V
xntail ntail nbias vss vss sky130_fd_pr__nfet_01v8 w={w_nt} l=2 nf={nf_nt} ad={0.29*w_nt} as={0.29*w_nt} pd={2*(w_nt/nf_nt+0.29)*ceil(nf_nt/2)} ps={2*(w_nt/nf_nt+0.29)*ceil(nf_nt/2)}  $ about a quarter of ib, no degeneration
xnin_p nload out ntail vss sky130_fd_pr__nfet_01v8_lvt w={w_ni} l=0.5 nf={nf_ni} ad={0.29*w_ni} as={0.29*w_ni} pd={2*(w_ni/nf_ni+0.29)*ceil(nf_ni/2)} ps={2*(w_ni/nf_ni+0.29)*ceil(nf_ni/2)}  $ input pair
xnin_n dummy dummy ntail vss sky130_fd_pr__nfet_01v8_lvt w={w_ni} l=0.5 nf={nf_ni} ad={0.29*w_ni} as={0.29*w_ni} pd={2*(w_ni/nf_ni+0.29)*ceil(nf_ni/2)} ps={2*(w_ni/nf_ni+0.29)*ceil(nf_ni/2)}  $ input pair, unity feedback
xnload_d nload nload vdd vdd sky130_fd_pr__pfet_01v8_lvt w={w_nl} l=1 nf={nf_nl} ad={0.29*w_nl} as={0.29*w_nl} pd={2*(w_nl/nf_nl+0.29)*ceil(nf_nl/2)} ps={2*(w_nl/nf_nl+0.29)*ceil(nf_nl/2)}  $ low threshold leaves the input pair in saturation at 1.4 V
xnload_o dummy nload vdd vdd sky130_fd_pr__pfet_01v8_lvt w={w_nl} l=1 nf={nf_nl} ad={0.29*w_nl} as={0.29*w_nl} pd={2*(w_nl/nf_nl+0.29)*ceil(nf_nl/2)} ps={2*(w_nl/nf_nl+0.29)*ceil(nf_nl/2)}  $ mirror load
xptail ptail pbias vdd vdd sky130_fd_pr__pfet_01v8 w={w_pt} l=2 nf={nf_pt} ad={0.29*w_pt} as={0.29*w_pt} pd={2*(w_pt/nf_pt+0.29)*ceil(nf_pt/2)} ps={2*(w_pt/nf_pt+0.29)*ceil(nf_pt/2)}  $ about a quarter of ib, no degeneration
xpin_p pload out ptail vdd sky130_fd_pr__pfet_01v8_lvt w={w_pi} l=0.5 nf={nf_pi} ad={0.29*w_pi} as={0.29*w_pi} pd={2*(w_pi/nf_pi+0.29)*ceil(nf_pi/2)} ps={2*(w_pi/nf_pi+0.29)*ceil(nf_pi/2)}  $ input pair
xpin_n dummy dummy ptail vdd sky130_fd_pr__pfet_01v8_lvt w={w_pi} l=0.5 nf={nf_pi} ad={0.29*w_pi} as={0.29*w_pi} pd={2*(w_pi/nf_pi+0.29)*ceil(nf_pi/2)} ps={2*(w_pi/nf_pi+0.29)*ceil(nf_pi/2)}  $ input pair, unity feedback
xpload_d pload pload vss vss sky130_fd_pr__nfet_01v8_lvt w={w_pl} l=1 nf={nf_pl} ad={0.29*w_pl} as={0.29*w_pl} pd={2*(w_pl/nf_pl+0.29)*ceil(nf_pl/2)} ps={2*(w_pl/nf_pl+0.29)*ceil(nf_pl/2)}  $ low threshold leaves the input pair in saturation at 0.3 V
xpload_o dummy pload vss vss sky130_fd_pr__nfet_01v8_lvt w={w_pl} l=1 nf={nf_pl} ad={0.29*w_pl} as={0.29*w_pl} pd={2*(w_pl/nf_pl+0.29)*ceil(nf_pl/2)} ps={2*(w_pl/nf_pl+0.29)*ceil(nf_pl/2)}  $ mirror load
xhold dummy vss sky130_fd_pr__cap_mim_m3_1 w={w_hold} l={w_hold}  $ 0.5 pF times ratio holds the dummy branch through a pump pulse
cw_ntail ntail vss 2f  $ wire estimate
cw_ptail ptail vss 2f  $ wire estimate
cw_nload nload vss 2f  $ wire estimate
cw_pload pload vss 2f  $ wire estimate

.ends cp
