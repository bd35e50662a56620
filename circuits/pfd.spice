.subckt pfd ref fb up upb dn dnb en vdd vss

* PHASE FLOPS
* ref and fb reach the clock pins directly, the loop takes its phase error there
xflop_ref ref vdd reset_n vss vss vdd vdd up_q sky130_fd_sc_hd__dfrtp_1
xflop_fb fb vdd reset_n vss vss vdd vdd dn_q sky130_fd_sc_hd__dfrtp_1
cw_up_q up_q vss 3f  $ wire estimate
cw_dn_q dn_q vss 3f  $ wire estimate

* RESET PATH
xboth up_q dn_q vss vss vdd vdd both_n sky130_fd_sc_hd__nand2_1
* en low holds both flops in reset, so the pumps start from a clean state
* the and gate holds the reset pulse near 0.58 ns at tt (pump_match)
xdelay both_n en vss vss vdd vdd reset_n sky130_fd_sc_hd__and2_1
cw_both_n both_n vss 2f  $ wire estimate
cw_reset_n reset_n vss 4f  $ wire estimate

* UP DRIVERS
* up passes two inverters, upb an inverter, a transmission gate and an inverter
xup_in up_q vss vss vdd vdd up_a sky130_fd_sc_hd__inv_1
xup_mid up_a vss vss vdd vdd up_c sky130_fd_sc_hd__inv_1
xup_tgn up_a vdd up_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ pass gate, delay matched to inv_1
xup_tgp up_a vss up_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ pass gate, delay matched to inv_1
* up and upb drive PMOS switch pairs, so they cross low (fast fall, slow rise) and one switch of a pair is always on
xup_out_n up up_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16  $ fast fall into 80 fF of switch gates
xup_out_p up up_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ slow rise, crossing near 0.6 V
xupb_out_n upb up_c vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16  $ matches xup_out_n
xupb_out_p upb up_c vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ matches xup_out_p
cw_up_a up_a vss 2f  $ wire estimate
cw_up_b up_b vss 2f  $ wire estimate
cw_up_c up_c vss 2f  $ wire estimate
cw_up up vss 10f  $ wire estimate, route to both pumps
cw_upb upb vss 10f  $ wire estimate, route to both pumps

* DOWN DRIVERS
xdn_in dn_q vss vss vdd vdd dn_a sky130_fd_sc_hd__inv_1
xdn_mid dn_a vss vss vdd vdd dn_c sky130_fd_sc_hd__inv_1
xdn_tgn dn_a vdd dn_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ pass gate, delay matched to inv_1
xdn_tgp dn_a vss dn_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ pass gate, delay matched to inv_1
* dn and dnb drive NMOS switch pairs, so they cross high (fast rise, slow fall)
xdn_out_n dn dn_b vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78  $ slow fall, crossing near 1.2 V
xdn_out_p dn dn_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=6.58 ps=6.58  $ fast rise into 30 fF of switch gates
xdnb_out_n dnb dn_c vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78  $ matches xdn_out_n
xdnb_out_p dnb dn_c vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=6.58 ps=6.58  $ matches xdn_out_p
cw_dn_a dn_a vss 2f  $ wire estimate
cw_dn_b dn_b vss 2f  $ wire estimate
cw_dn_c dn_c vss 2f  $ wire estimate
cw_dn dn vss 10f  $ wire estimate, route to both pumps
cw_dnb dnb vss 10f  $ wire estimate, route to both pumps

.ends pfd
