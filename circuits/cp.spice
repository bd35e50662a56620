.subckt cp up upb dn dnb out en ib kv_src kv_snk vdd vss params: ratio=1

* SCALING
* ratio scales every width of the pump, and the degeneration inversely, so an instance at ratio 0.1
* runs the node voltages of the 200 uA design at a tenth of the current and of the capacitance.
* Finger counts follow ratio and stay whole, with every finger at least 0.42 um wide at ratio 0.1.
.param w_n={128*ratio} nf_n={max(1,floor(16*ratio+0.5))}
.param w_p={384*ratio} nf_p={max(1,floor(48*ratio+0.5))}
.param l_deg={4.2836/ratio-1.2836}
.param w_swp={24*ratio} nf_swp={max(1,floor(4*ratio+0.5))}
.param w_swn={8*ratio} nf_swn={max(1,floor(2*ratio+0.5))}
.param w_cp={28*ratio} nf_cp={max(1,floor(2*ratio+0.5))}
.param w_cn={max(0.42,2.1*ratio)} nf_cn=1
.param w_nt={16*ratio} nf_nt={max(1,floor(2*ratio+0.5))}
.param w_ni={16*ratio} nf_ni={max(1,floor(2*ratio+0.5))}
.param w_nl={16*ratio} nf_nl={max(1,floor(2*ratio+0.5))}
.param w_pt={48*ratio} nf_pt={max(1,floor(6*ratio+0.5))}
.param w_pi={32*ratio} nf_pi={max(1,floor(4*ratio+0.5))}
.param w_pl={8*ratio} nf_pl={max(1,floor(2*ratio+0.5))}
.param w_hold={16*sqrt(ratio)}
.param w_nref={0.875*w_n}
.param w_trim={max(0.42,4*ratio)}
.param w_ctrl={22.21*sqrt(ratio)}
.param w_leg_p={9.69*ratio}
.param w_leg_m={max(0.42,16*ratio)} w_leg_sink={0.996*w_leg_m}
.param l_leg_deg={4.2140/ratio-1.2050}
.param w_leg_swp={max(0.42,0.6*ratio)}
.param w_leg_swn=0.42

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
xnref pbias nbias nref_s vss sky130_fd_pr__nfet_01v8 w={w_nref} l=2 nf={nf_n} ad={0.29*w_nref} as={0.29*w_nref} pd={2*(w_nref/nf_n+0.29)*ceil(nf_n/2)} ps={2*(w_nref/nf_n+0.29)*ceil(nf_n/2)}  $ 7/8 of the sink, the trim device adds the rest
xtrim pbias ctrl vss vss sky130_fd_pr__nfet_01v8 w={w_trim} l=2 ad={0.29*w_trim} as={0.29*w_trim} pd={2*(w_trim+0.29)} ps={2*(w_trim+0.29)}  $ about 25 uA times ratio, set by the matching loop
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
* shorted switches on out, gated by the complements, take back the channel charge of the output switches.
* The UP drivers cross low and the DN drivers high, so the two sides need unequal cancel devices.
xcancel_up out up out vdd sky130_fd_pr__pfet_01v8 w={w_cp} l=0.15 nf={nf_cp} ad={0.29*w_cp} as={0.29*w_cp} pd={2*(w_cp/nf_cp+0.29)*ceil(nf_cp/2)} ps={2*(w_cp/nf_cp+0.29)*ceil(nf_cp/2)}  $ set by simulation with the currents matched, net switching charge near zero at slow
xcancel_dn out dnb out vss sky130_fd_pr__nfet_01v8 w={w_cn} l=0.15 nf={nf_cn} ad={0.29*w_cn} as={0.29*w_cn} pd={2*(w_cn/nf_cn+0.29)*ceil(nf_cn/2)} ps={2*(w_cn/nf_cn+0.29)*ceil(nf_cn/2)}  $ a quarter of xdn_out, held at 0.42 um at ratio 0.1
cw_out out vss 5f  $ wire estimate
cw_dummy dummy vss {1f+4f*ratio}  $ wire estimate

* CALIBRATION LEG
* A 1/40 copy of the source, steered like the pump: into out while kv_src is high and into the dummy
* branch otherwise, so the idle leg keeps its drain at the level of out and its off switch leaks
* nothing into out. A second copy of the source feeds a 1:1 NMOS mirror for the sink half, steered
* the same way by kv_snk. A direct 1/40 copy of the sink moved 2.6% over the corners, because 0.4 of
* an 8 um finger cannot keep the finger's narrow-width and short-channel shifts.
* Each degeneration is ten 1p41 sections of 972 ohm over ratio in series, so the head resistance keeps
* nearly the share that it has in the 5p73 unit, and the leg tracks the pump over temperature.
* The integral pump carries the leg as well, with kv_src and kv_snk tied low in the top level.
xkv_src_inv_n kv_src_n kv_src vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static logic, minimum size
xkv_src_inv_p kv_src_n kv_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ static logic
xkv_snk_inv_n kv_snk_n kv_snk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static logic, minimum size
xkv_snk_inv_p kv_snk_n kv_snk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ static logic
xleg_source leg_p pbias leg_source_s vdd sky130_fd_pr__pfet_01v8 w={w_leg_p} l=2 ad={0.29*w_leg_p} as={0.29*w_leg_p} pd={2*(w_leg_p+0.29)} ps={2*(w_leg_p+0.29)}  $ 1/40 of xsource, widened 1% by simulation to center the ratio
xrdeg_leg_source1 vdd leg_source1 vss sky130_fd_pr__res_high_po_1p41 l={l_leg_deg}  $ 40 times xrdeg_source in ten sections
xrdeg_leg_source2 leg_source1 leg_source2 vss sky130_fd_pr__res_high_po_1p41 l={l_leg_deg}
xrdeg_leg_source3 leg_source2 leg_source3 vss sky130_fd_pr__res_high_po_1p41 l={l_leg_deg}
xrdeg_leg_source4 leg_source3 leg_source4 vss sky130_fd_pr__res_high_po_1p41 l={l_leg_deg}
xrdeg_leg_source5 leg_source4 leg_source5 vss sky130_fd_pr__res_high_po_1p41 l={l_leg_deg}
xrdeg_leg_source6 leg_source5 leg_source6 vss sky130_fd_pr__res_high_po_1p41 l={l_leg_deg}
xrdeg_leg_source7 leg_source6 leg_source7 vss sky130_fd_pr__res_high_po_1p41 l={l_leg_deg}
xrdeg_leg_source8 leg_source7 leg_source8 vss sky130_fd_pr__res_high_po_1p41 l={l_leg_deg}
xrdeg_leg_source9 leg_source8 leg_source9 vss sky130_fd_pr__res_high_po_1p41 l={l_leg_deg}
xrdeg_leg_source10 leg_source9 leg_source_s vss sky130_fd_pr__res_high_po_1p41 l={l_leg_deg}
xleg_copy leg_mirror pbias leg_copy_s vdd sky130_fd_pr__pfet_01v8 w={w_leg_p} l=2 ad={0.29*w_leg_p} as={0.29*w_leg_p} pd={2*(w_leg_p+0.29)} ps={2*(w_leg_p+0.29)}  $ same as xleg_source
xrdeg_leg_copy1 vdd leg_copy1 vss sky130_fd_pr__res_high_po_1p41 l={l_leg_deg}  $ same as the source leg's
xrdeg_leg_copy2 leg_copy1 leg_copy2 vss sky130_fd_pr__res_high_po_1p41 l={l_leg_deg}
xrdeg_leg_copy3 leg_copy2 leg_copy3 vss sky130_fd_pr__res_high_po_1p41 l={l_leg_deg}
xrdeg_leg_copy4 leg_copy3 leg_copy4 vss sky130_fd_pr__res_high_po_1p41 l={l_leg_deg}
xrdeg_leg_copy5 leg_copy4 leg_copy5 vss sky130_fd_pr__res_high_po_1p41 l={l_leg_deg}
xrdeg_leg_copy6 leg_copy5 leg_copy6 vss sky130_fd_pr__res_high_po_1p41 l={l_leg_deg}
xrdeg_leg_copy7 leg_copy6 leg_copy7 vss sky130_fd_pr__res_high_po_1p41 l={l_leg_deg}
xrdeg_leg_copy8 leg_copy7 leg_copy8 vss sky130_fd_pr__res_high_po_1p41 l={l_leg_deg}
xrdeg_leg_copy9 leg_copy8 leg_copy9 vss sky130_fd_pr__res_high_po_1p41 l={l_leg_deg}
xrdeg_leg_copy10 leg_copy9 leg_copy_s vss sky130_fd_pr__res_high_po_1p41 l={l_leg_deg}
xleg_mirror_d leg_mirror leg_mirror vss vss sky130_fd_pr__nfet_01v8 w={w_leg_m} l=8 ad={0.29*w_leg_m} as={0.29*w_leg_m} pd={2*(w_leg_m+0.29)} ps={2*(w_leg_m+0.29)}  $ Vov about 0.14 V, long so that out moves it little
xleg_sink leg_n leg_mirror vss vss sky130_fd_pr__nfet_01v8 w={w_leg_sink} l=8 ad={0.29*w_leg_sink} as={0.29*w_leg_sink} pd={2*(w_leg_sink+0.29)} ps={2*(w_leg_sink+0.29)}  $ 0.4% under xleg_mirror_d, which centres the sink error over vp = vcm -+ 0.1 V
xleg_up_out out kv_src_n leg_p vdd sky130_fd_pr__pfet_01v8 w={w_leg_swp} l=0.15 ad={0.29*w_leg_swp} as={0.29*w_leg_swp} pd={2*(w_leg_swp+0.29)} ps={2*(w_leg_swp+0.29)}  $ 1/40 of xup_out, held at 0.42 um at ratio 0.1
xleg_up_dummy dummy kv_src leg_p vdd sky130_fd_pr__pfet_01v8 w={w_leg_swp} l=0.15 ad={0.29*w_leg_swp} as={0.29*w_leg_swp} pd={2*(w_leg_swp+0.29)} ps={2*(w_leg_swp+0.29)}  $ matches xleg_up_out
xleg_dn_out out kv_snk leg_n vss sky130_fd_pr__nfet_01v8 w={w_leg_swn} l=0.15 ad={0.29*w_leg_swn} as={0.29*w_leg_swn} pd={2*(w_leg_swn+0.29)} ps={2*(w_leg_swn+0.29)}  $ minimum width, 1/40 of xdn_out is below it
xleg_dn_dummy dummy kv_snk_n leg_n vss sky130_fd_pr__nfet_01v8 w={w_leg_swn} l=0.15 ad={0.29*w_leg_swn} as={0.29*w_leg_swn} pd={2*(w_leg_swn+0.29)} ps={2*(w_leg_swn+0.29)}  $ matches xleg_dn_out
cw_kv_src_n kv_src_n vss 1f  $ wire estimate
cw_kv_snk_n kv_snk_n vss 1f  $ wire estimate
cw_leg_p leg_p vss 2f  $ wire estimate
cw_leg_n leg_n vss 2f  $ wire estimate
cw_leg_mirror leg_mirror vss 2f  $ wire estimate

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

* MATCHING REPLICA
* The source, both switches on and the sink in series. The amplifier below moves the PMOS reference
* current until rep_mid sits at out, so up equals down at the output voltage, even where the sink or the
* source leaves saturation near 0.3 or 1.4 V.
xrep_source rep_p pbias rep_source_s vdd sky130_fd_pr__pfet_01v8 w={w_p} l=2 nf={nf_p} ad={0.29*w_p} as={0.29*w_p} pd={2*(w_p/nf_p+0.29)*ceil(nf_p/2)} ps={2*(w_p/nf_p+0.29)*ceil(nf_p/2)}  $ copy of xsource
xrdeg_rep_source vdd rep_source_s vss sky130_fd_pr__res_high_po_5p73 l={l_deg}  $ same degeneration
xrep_up rep_mid vss rep_p vdd sky130_fd_pr__pfet_01v8 w={w_swp} l=0.15 nf={nf_swp} ad={0.29*w_swp} as={0.29*w_swp} pd={2*(w_swp/nf_swp+0.29)*ceil(nf_swp/2)} ps={2*(w_swp/nf_swp+0.29)*ceil(nf_swp/2)}  $ copy of xup_out, on
xrep_dn rep_mid vdd rep_n vss sky130_fd_pr__nfet_01v8 w={w_swn} l=0.15 nf={nf_swn} ad={0.29*w_swn} as={0.29*w_swn} pd={2*(w_swn/nf_swn+0.29)*ceil(nf_swn/2)} ps={2*(w_swn/nf_swn+0.29)*ceil(nf_swn/2)}  $ copy of xdn_out, on
xrep_sink rep_n nbias rep_sink_s vss sky130_fd_pr__nfet_01v8 w={w_n} l=2 nf={nf_n} ad={0.29*w_n} as={0.29*w_n} pd={2*(w_n/nf_n+0.29)*ceil(nf_n/2)} ps={2*(w_n/nf_n+0.29)*ceil(nf_n/2)}  $ copy of xsink
xrdeg_rep_sink rep_sink_s vss vss sky130_fd_pr__res_high_po_5p73 l={l_deg}  $ same degeneration
xrz rep_mid rep_z vss sky130_fd_pr__res_high_po_0p35 l=191  $ 200 kOhm, zero of the matching loop
xcz1 rep_z vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  $ 1 pF, zero near 0.4 MHz with xrz
xcz2 rep_z vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  $ 1 pF
cw_rep_mid rep_mid vss 3f  $ wire estimate
cw_rep_p rep_p vss 2f  $ wire estimate
cw_rep_n rep_n vss 2f  $ wire estimate

* MATCHING AMPLIFIER
* Symmetrical OTA with both input pairs, so it works from 0.3 to 1.4 V. ctrl rises when rep_mid sits
* below out. Each of ota_pa and ota_pb carries one current of each pair, so both devices of a pair see
* the same drain and the offset stays near 3 mV. The amplifier and xrz, xcz are the same in both pumps
* while the trim device and xcctrl follow ratio, so the loop crosses over near 1 to 3 MHz in both.
xota_ntail ota_ntail nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ about 0.3 uA
xota_ptail ota_ptail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ about 0.3 uA, sets the loop gain with xcctrl
xna_out ota_pa out ota_ntail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ input pair
xna_rep ota_pb rep_mid ota_ntail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ input pair
xpa_out ota_nc out ota_ptail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ input pair
xpa_rep ota_nd rep_mid ota_ptail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ input pair
xnc_d ota_nc ota_nc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ low threshold keeps xpa_out saturated at 0.3 V
xnd_d ota_nd ota_nd vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches xnc_d
xturn_c ota_pb ota_nc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ xpa_out current into ota_pb
xturn_d ota_pa ota_nd vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ xpa_rep current into ota_pa
xpa_d ota_pa ota_pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ low threshold keeps xna_out saturated at 1.4 V
xpb_d ota_pb ota_pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches xpa_d
xfold ota_ng ota_pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of xpb_d
xng_d ota_ng ota_ng vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ folds the ota_pb current down
xctrl_p ctrl ota_pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ output, copy of xpa_d
xctrl_n ctrl ota_ng vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ output, copy of xng_d
xctrl_off ctrl en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ trim off when disabled
xcctrl1 ctrl vss sky130_fd_pr__cap_mim_m3_1 w={w_ctrl} l={w_ctrl}  $ 1 pF times ratio, dominant pole of the matching loop
xcctrl2 ctrl vss sky130_fd_pr__cap_mim_m3_1 w={w_ctrl} l={w_ctrl}  $ 1 pF times ratio
xcctrl3 ctrl vss sky130_fd_pr__cap_mim_m3_1 w={w_ctrl} l={w_ctrl}  $ 1 pF times ratio
xcctrl4 ctrl vss sky130_fd_pr__cap_mim_m3_1 w={w_ctrl} l={w_ctrl}  $ 1 pF times ratio
xcctrl5 ctrl vss sky130_fd_pr__cap_mim_m3_1 w={w_ctrl} l={w_ctrl}  $ 1 pF times ratio
xcctrl6 ctrl vss sky130_fd_pr__cap_mim_m3_1 w={w_ctrl} l={w_ctrl}  $ 1 pF times ratio
xcctrl7 ctrl vss sky130_fd_pr__cap_mim_m3_1 w={w_ctrl} l={w_ctrl}  $ 1 pF times ratio
xcctrl8 ctrl vss sky130_fd_pr__cap_mim_m3_1 w={w_ctrl} l={w_ctrl}  $ 1 pF times ratio
cw_ctrl ctrl vss 2f  $ wire estimate
cw_ota_ntail ota_ntail vss 1f  $ wire estimate
cw_ota_ptail ota_ptail vss 1f  $ wire estimate
cw_ota_pa ota_pa vss 1f  $ wire estimate
cw_ota_pb ota_pb vss 1f  $ wire estimate
cw_ota_nc ota_nc vss 1f  $ wire estimate
cw_ota_nd ota_nd vss 1f  $ wire estimate
cw_ota_ng ota_ng vss 1f  $ wire estimate

.ends cp
