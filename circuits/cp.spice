.subckt cp up upb dn dnb out en ib vdd vss

* ENABLE
xen_n en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static logic, minimum size
xen_p en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ static logic
cw_en_n en_n vss 1f  $ wire estimate

* INPUT DIODE
* the diode and every current source share one unit (w 8, l 2) and the same degeneration, so the copies are 1:1
xdiode ib ib ib_s vss sky130_fd_pr__nfet_01v8 w=128 l=2 nf=16 ad=37.12 as=37.12 pd=137.28 ps=137.28  $ long channel for flicker and matching, Vov about 0.15 V at 200 uA
xrdeg_diode ib_s vss vss sky130_fd_pr__res_high_po_5p73 l=3  $ about 250 ohm, 50 mV at 200 uA
xpass ib en nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ gate line switch, no DC current
xnoff nbias en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds the sinks off when disabled
cw_ib ib vss 5f  $ wire estimate
cw_nbias nbias vss 5f  $ wire estimate
cw_ib_s ib_s vss 2f  $ wire estimate

* PMOS REFERENCE
xnref pbias nbias nref_s vss sky130_fd_pr__nfet_01v8 w=128 l=2 nf=16 ad=37.12 as=37.12 pd=137.28 ps=137.28  $ copy of the sink
xrdeg_nref nref_s vss vss sky130_fd_pr__res_high_po_5p73 l=3  $ same degeneration as the sink
xpdiode pbias pbias pref_s vdd sky130_fd_pr__pfet_01v8 w=384 l=2 nf=48 ad=111.36 as=111.36 pd=411.84 ps=411.84  $ Vov about 0.15 V at 200 uA
xrdeg_pref vdd pref_s vss sky130_fd_pr__res_high_po_5p73 l=3  $ same degeneration as the source
xpoff pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds the sources off when disabled
cw_pbias pbias vss 5f  $ wire estimate
cw_nref_s nref_s vss 2f  $ wire estimate
cw_pref_s pref_s vss 2f  $ wire estimate

* CURRENT SOURCES
xsource source pbias source_s vdd sky130_fd_pr__pfet_01v8 w=384 l=2 nf=48 ad=111.36 as=111.36 pd=411.84 ps=411.84  $ copy of the PMOS diode
xrdeg_source vdd source_s vss sky130_fd_pr__res_high_po_5p73 l=3  $ 50 mV at 200 uA
xsink sink nbias sink_s vss sky130_fd_pr__nfet_01v8 w=128 l=2 nf=16 ad=37.12 as=37.12 pd=137.28 ps=137.28  $ copy of the input diode
xrdeg_sink sink_s vss vss sky130_fd_pr__res_high_po_5p73 l=3  $ 50 mV at 200 uA
cw_source source vss 5f  $ wire estimate
cw_sink sink vss 5f  $ wire estimate
cw_source_s source_s vss 2f  $ wire estimate
cw_sink_s sink_s vss 2f  $ wire estimate

* STEERING SWITCHES
* each pair is matched, and its two gates swing in opposite directions so their charges cancel
xup_out out upb source vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=26.32 ps=26.32  $ about 50 mV drop at 200 uA
xup_dummy dummy up source vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=26.32 ps=26.32  $ matches xup_out
xdn_out out dn sink vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16  $ about 50 mV drop at 200 uA
xdn_dummy dummy dnb sink vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16  $ matches xdn_out
* half-size shorted switches on out, gated by the complements, take back the channel charge of the output switches
xcancel_up out up out vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=13.16 ps=13.16  $ half of xup_out
xcancel_dn out dnb out vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ half of xdn_out
cw_out out vss 5f  $ wire estimate
cw_dummy dummy vss 5f  $ wire estimate

* REPLICA AMPLIFIER
* NMOS and PMOS input followers in parallel, so the dummy branch tracks out from 0.3 to 1.4 V
xntail ntail nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=17.16 ps=17.16  $ about a quarter of ib, no degeneration
xnin_p nload out ntail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=17.16 ps=17.16  $ input pair
xnin_n dummy dummy ntail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=17.16 ps=17.16  $ input pair, unity feedback
xnload_d nload nload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=17.16 ps=17.16  $ low threshold leaves the input pair in saturation at 1.4 V
xnload_o dummy nload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=17.16 ps=17.16  $ mirror load
xptail ptail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 nf=6 ad=13.92 as=13.92 pd=51.48 ps=51.48  $ about a quarter of ib, no degeneration
xpin_p pload out ptail vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=34.32 ps=34.32  $ input pair
xpin_n dummy dummy ptail vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=34.32 ps=34.32  $ input pair, unity feedback
xpload_d pload pload vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16  $ low threshold leaves the input pair in saturation at 0.3 V
xpload_o dummy pload vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16  $ mirror load
xhold dummy vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ 0.5 pF holds the dummy branch through a pump pulse
cw_ntail ntail vss 2f  $ wire estimate
cw_ptail ptail vss 2f  $ wire estimate
cw_nload nload vss 2f  $ wire estimate
cw_pload pload vss 2f  $ wire estimate

.ends cp
