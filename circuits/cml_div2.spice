.subckt cml_div2 clkp clkn ip in qp qn ib vdd vss

* TAIL REFERENCE
xref ib ib vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.25 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6  $ 100 uA diode, 0.83 V at tt

* CLOCK COMMON MODE
xrtop vdd cm vss sky130_fd_pr__res_high_po_0p35 l=28  $ 28.7 kohm, 26 uA through the divider
xrbot cm vss vss sky130_fd_pr__res_high_po_0p35 l=40  $ 40.7 kohm, cm at 0.59 vdd
xccm cm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 200 fF against clock feedthrough

* CLOCK COUPLING
xccp clkp gp sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ 128 fF, four times the switch gates
xccn clkn gn sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ matched
xrbp gp cm vss sky130_fd_pr__res_high_po_0p35 l=20  $ 21 kohm, high-pass corner near 50 MHz
xrbn gn cm vss sky130_fd_pr__res_high_po_0p35 l=20  $ matched
cwclkp clkp vss 3f  $ wire estimate, tank side
cwclkn clkn vss 3f  $ wire estimate, tank side
cwgp gp vss 3f  $ wire estimate
cwgn gn vss 3f  $ wire estimate

* MASTER LATCH
xrlmp vdd ip vss sky130_fd_pr__res_high_po_2p85 l=7  $ about 940 ohm, 0.66 V swing at the data tail
* The divider is exactly symmetric, so a bench must break its balance (an initial condition on ip and in)
xrlmn vdd in vss sky130_fd_pr__res_high_po_2p85 l=7  $ equal load
xdmp in qn sdm vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=7.74 ps=10.3  $ data pair, full switching at the 0.66 V swing
xdmn ip qp sdm vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=7.74 ps=10.3  $ data pair
xlmp in ip slm vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=3 ad=1.45 as=1.45 pd=6.16 ps=6.16  $ latch pair at 5/8 of the data pair
xlmn ip in slm vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=3 ad=1.45 as=1.45 pd=6.16 ps=6.16  $ latch pair
xcdm sdm gp tdm vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=7.74 ps=10.3  $ data clock switch, wide for tail headroom
xclm slm gn tlm vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=5.16 ps=7.74  $ latch clock switch, wide for tail headroom
xtdm tdm ib vss vss sky130_fd_pr__nfet_01v8 w=42 l=0.25 nf=7 ad=6.96 as=6.96 pd=26.3 ps=26.3  $ data tail, 7x the reference, 700 uA
xtlm tlm ib vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.25 nf=8 ad=6.96 as=8.7 pd=26.3 ps=32.9  $ latch tail, 8x the reference, 800 uA
cwmsd sdm vss 2f  $ wire estimate
cwmsl slm vss 2f  $ wire estimate
cwmtd tdm vss 2f  $ wire estimate
cwmtl tlm vss 2f  $ wire estimate

* SLAVE LATCH
xrlsp vdd qp vss sky130_fd_pr__res_high_po_2p85 l=7  $ about 940 ohm, 0.66 V swing at the data tail
xrlsn vdd qn vss sky130_fd_pr__res_high_po_2p85 l=7  $ equal load
xdsp qn ip sds vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=7.74 ps=10.3  $ data pair, full switching at the 0.66 V swing
xdsn qp in sds vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=7.74 ps=10.3  $ data pair
xlsp qn qp sls vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=3 ad=1.45 as=1.45 pd=6.16 ps=6.16  $ latch pair at 5/8 of the data pair
xlsn qp qn sls vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=3 ad=1.45 as=1.45 pd=6.16 ps=6.16  $ latch pair
xcds sds gn tds vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=7.74 ps=10.3  $ data clock switch, wide for tail headroom
xcls sls gp tls vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=5.16 ps=7.74  $ latch clock switch, wide for tail headroom
xtds tds ib vss vss sky130_fd_pr__nfet_01v8 w=42 l=0.25 nf=7 ad=6.96 as=6.96 pd=26.3 ps=26.3  $ data tail, 7x the reference, 700 uA
xtls tls ib vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.25 nf=8 ad=6.96 as=8.7 pd=26.3 ps=32.9  $ latch tail, 8x the reference, 800 uA
cwssd sds vss 2f  $ wire estimate
cwssl sls vss 2f  $ wire estimate
cwstd tds vss 2f  $ wire estimate
cwstl tls vss 2f  $ wire estimate

* OUTPUT WIRES
cwip ip vss 5f  $ wire estimate
cwin in vss 5f  $ wire estimate
cwqp qp vss 5f  $ wire estimate
cwqn qn vss 5f  $ wire estimate

.ends cml_div2
