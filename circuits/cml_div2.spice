.subckt cml_div2 clkp clkn ip in qp qn ib vdd vss
* Wire capacitance comes from the extracted layout, so there are no wire estimates here.

* TAIL REFERENCE
xref ib ib vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1 ad=3.72 as=3.72 pd=24.62 ps=24.62  $ 100 uA diode, drawn as one tail finger so the mirror ratios hold

* CLOCK COMMON MODE
xrtop vdd cm vss sky130_fd_pr__res_high_po_0p35 l=28  $ 28.7 kohm, 26 uA through the divider, drawn as 2 x 14
xrbot cm vss vss sky130_fd_pr__res_high_po_0p35 l=40  $ 40.7 kohm, cm at 0.59 vdd, drawn as 2 x 20
xccm cm vss sky130_fd_pr__cap_mim_m3_1 w=6 l=16.8  $ 200 fF against clock feedthrough, narrow to fit between the coupling MIMs

* CLOCK COUPLING
xccp clkp gp sky130_fd_pr__cap_mim_m3_1 w=10 l=19.2  $ 395 fF, still about four times the switch gates, which grew threefold
xccn clkn gn sky130_fd_pr__cap_mim_m3_1 w=10 l=19.2  $ matched
xrbp gp cm vss sky130_fd_pr__res_high_po_0p35 l=6  $ 7.3 kohm (7.9 drawn), a third of the first cut's so the gates still settle in 4 ns, high-pass corner near 40 MHz, drawn as 2 x 3
xrbn gn cm vss sky130_fd_pr__res_high_po_0p35 l=6  $ matched, drawn as 2 x 3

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
xcdm sdm gp tdm vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=12 ad=5.94 as=6.81 pd=39.96 ps=46.54  $ data clock switch, three times the first cut's width for the skew under mismatch
xclm slm gn tlm vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.96 as=4.83 pd=26.64 ps=33.22  $ latch clock switch, three times the first cut's width
xtdm tdm ib vss vss sky130_fd_pr__nfet_01v8 w=84 l=0.5 nf=7 ad=15.6 as=15.6 pd=98.6 ps=98.6  $ data tail, 7x the reference, 700 uA, four times the first cut's area for mismatch
xtlm tlm ib vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=8 ad=15.84 as=19.32 pd=98.64 ps=123.22  $ latch tail, 8x the reference, 800 uA, four times the first cut's area

* SLAVE LATCH
xrlsp vdd qp vss sky130_fd_pr__res_high_po_2p85 l=7  $ about 940 ohm, 0.66 V swing at the data tail
xrlsn vdd qn vss sky130_fd_pr__res_high_po_2p85 l=7  $ equal load
xdsp qn ip sds vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.98 as=2.27 pd=13.98 ps=16.27  $ data pair, full switching at the 0.66 V swing
xdsn qp in sds vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.98 as=2.27 pd=13.98 ps=16.27  $ data pair
xlsp qn qp sls vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=3 ad=1.6 as=1.24 pd=11.28 ps=8.49  $ latch pair at 5/8 of the data pair
xlsn qp qn sls vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=3 ad=1.6 as=1.24 pd=11.28 ps=8.49  $ latch pair
xcds sds gn tds vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=12 ad=5.94 as=6.81 pd=39.96 ps=46.54  $ data clock switch, three times the first cut's width for the skew under mismatch
xcls sls gp tls vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.96 as=4.83 pd=26.64 ps=33.22  $ latch clock switch, three times the first cut's width
xtds tds ib vss vss sky130_fd_pr__nfet_01v8 w=84 l=0.5 nf=7 ad=15.6 as=15.6 pd=98.6 ps=98.6  $ data tail, 7x the reference, 700 uA, four times the first cut's area for mismatch
xtls tls ib vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=8 ad=15.84 as=19.32 pd=98.64 ps=123.22  $ latch tail, 8x the reference, 800 uA, four times the first cut's area

.ends cml_div2
