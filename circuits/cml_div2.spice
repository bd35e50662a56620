.subckt cml_div2 clkp clkn ip in qp qn ib vdd vss
* Wire capacitance comes from the extracted layout, so there are no wire estimates here.

* TAIL REFERENCE
xref ib ib vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.25 nf=1 ad=1.86 as=1.86 pd=12.62 ps=12.62  $ 100 uA diode, 0.83 V at tt

* CLOCK COMMON MODE
xrtop vdd cm vss sky130_fd_pr__res_high_po_0p35 l=28  $ 28.7 kohm, 26 uA through the divider, drawn as 2 x 14
xrbot cm vss vss sky130_fd_pr__res_high_po_0p35 l=40  $ 40.7 kohm, cm at 0.59 vdd, drawn as 2 x 20
xccm cm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 200 fF against clock feedthrough

* CLOCK COUPLING
xccp clkp gp sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ 128 fF, four times the switch gates
xccn clkn gn sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ matched
xrbp gp cm vss sky130_fd_pr__res_high_po_0p35 l=20  $ 21 kohm, high-pass corner near 50 MHz, drawn as 2 x 10
xrbn gn cm vss sky130_fd_pr__res_high_po_0p35 l=20  $ matched, drawn as 2 x 10

* MASTER LATCH
xrlmp vdd ip vss sky130_fd_pr__res_high_po_2p85 l=7  $ about 940 ohm, 0.66 V swing at the data tail
* The divider is exactly symmetric, so a bench must break its balance (an initial condition on ip and in)
xrlmn vdd in vss sky130_fd_pr__res_high_po_2p85 l=7  $ equal load
* ad, as, pd and ps are those of the drawn strips, with a shared strip split between its two fingers.
* The dummy fingers at the ends of each pair have every terminal on vss and are left out.
xdmp in qn sdm vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.98 as=2.27 pd=13.98 ps=16.27  $ data pair, full switching at the 0.66 V swing
xdmn ip qp sdm vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.98 as=2.27 pd=13.98 ps=16.27  $ data pair
xlmp in ip slm vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=3 ad=1.6 as=1.24 pd=11.28 ps=8.49  $ latch pair at 5/8 of the data pair
xlmn ip in slm vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=3 ad=1.6 as=1.24 pd=11.28 ps=8.49  $ latch pair
xcdm sdm gp tdm vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.98 as=2.56 pd=13.98 ps=18.56  $ data clock switch, wide for tail headroom
xclm slm gn tlm vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.32 as=1.9 pd=9.32 ps=13.9  $ latch clock switch, wide for tail headroom
xtdm tdm ib vss vss sky130_fd_pr__nfet_01v8 w=42 l=0.25 nf=7 ad=7.8 as=7.8 pd=50.6 ps=50.6  $ data tail, 7x the reference, 700 uA
xtlm tlm ib vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.25 nf=8 ad=7.92 as=9.66 pd=50.64 ps=63.22  $ latch tail, 8x the reference, 800 uA

* SLAVE LATCH
xrlsp vdd qp vss sky130_fd_pr__res_high_po_2p85 l=7  $ about 940 ohm, 0.66 V swing at the data tail
xrlsn vdd qn vss sky130_fd_pr__res_high_po_2p85 l=7  $ equal load
xdsp qn ip sds vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.98 as=2.27 pd=13.98 ps=16.27  $ data pair, full switching at the 0.66 V swing
xdsn qp in sds vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.98 as=2.27 pd=13.98 ps=16.27  $ data pair
xlsp qn qp sls vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=3 ad=1.6 as=1.24 pd=11.28 ps=8.49  $ latch pair at 5/8 of the data pair
xlsn qp qn sls vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=3 ad=1.6 as=1.24 pd=11.28 ps=8.49  $ latch pair
xcds sds gn tds vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.98 as=2.56 pd=13.98 ps=18.56  $ data clock switch, wide for tail headroom
xcls sls gp tls vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.32 as=1.9 pd=9.32 ps=13.9  $ latch clock switch, wide for tail headroom
xtds tds ib vss vss sky130_fd_pr__nfet_01v8 w=42 l=0.25 nf=7 ad=7.8 as=7.8 pd=50.6 ps=50.6  $ data tail, 7x the reference, 700 uA
xtls tls ib vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.25 nf=8 ad=7.92 as=9.66 pd=50.64 ps=63.22  $ latch tail, 8x the reference, 800 uA

.ends cml_div2
