.subckt cml2cmos inp inn outp outn ib vdd vss

* INPUT AMPLIFIER
* The loads would give 1.4 V at full steering, so the on side of the pair reaches triode and clips near
* 1.2 V. A clipped swing keeps the edge rate at ap high and makes the delay nearly independent of the
* tail current and load mismatch, which a 0.5 V linear swing converted into several degrees of skew.
xref ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 50 uA diode, long for a 1% mirror
xtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=16 ad=9.28 as=10.44 pd=36.64 ps=41.22  $ 16x the reference, 800 uA for the edge rate at ap
xinp dn inp tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=3.58 ps=7.16  $ steers 800 uA fully on the 0.66 V divider swing
xinn dp inn tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=3.58 ps=7.16  $ matched pair
xrlp vdd dp vss sky130_fd_pr__res_high_po_1p41 l=6.6  $ 1.8 kohm, wide for 0.8% matching
xrln vdd dn vss sky130_fd_pr__res_high_po_1p41 l=6.6  $ matched
cwtail tail vss 2f  $ wire estimate
cwdp dp vss 4f  $ wire estimate
cwdn dn vss 4f  $ wire estimate

* TRIP-POINT REPLICA
* ap and an are biased from a shorted copy of the first inverter, not from its own output. Fed back from
* bp, the mean of ap followed the mean of bp, so the duty cycle settled where the trip point sat against
* vdd/2 and both rails were high for 49% of the period at tt and fast. Biased at the trip point itself,
* the worst output spacing without mismatch fell from 5.2 to 1.2 degrees over tt, slow and fast.
xn1r vm vm vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=3.58 ps=7.16  $ equal to xn1p, so its trip point matches
xp1r vm vm vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16  $ equal to xp1p
cwvm vm vss 2f  $ wire estimate

* TRUE PATH
xccp dn ap sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ 242 fF, about eight times the inverter input
xrfp ap vm vss sky130_fd_pr__res_high_po_0p35 l=4  $ 4.9 kohm, 1.2 ns with the coupling capacitor
xn1p bp ap vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=3.58 ps=7.16  $ wide for a small trip-point spread at the slow edge
xp1p bp ap vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16  $ wide, minimum length keeps ap fast
xn2p cp bp vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=3.58 ps=7.16  $ fanout 2, and fanout 1 from the first inverter
xp2p cp bp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16  $ fanout 2
xn3p outp cp vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=7.16 ps=10.74  $ drives 110 fF at fanout 2
xp3p outp cp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=14.32 ps=17.9  $ drives 110 fF at fanout 2
cwap ap vss 3f  $ wire estimate
cwbp bp vss 2f  $ wire estimate
cwcp cp vss 3f  $ wire estimate
cwoutp outp vss 3f  $ wire estimate inside the cell

* COMPLEMENT PATH
xccn dp an sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ 242 fF, about eight times the inverter input
xrfn an vm vss sky130_fd_pr__res_high_po_0p35 l=4  $ 4.9 kohm, 1.2 ns with the coupling capacitor
xn1n bn an vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=3.58 ps=7.16  $ wide for a small trip-point spread at the slow edge
xp1n bn an vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16  $ wide, minimum length keeps an fast
xn2n cn bn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=3.58 ps=7.16  $ fanout 2, and fanout 1 from the first inverter
xp2n cn bn vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16  $ fanout 2
xn3n outn cn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=7.16 ps=10.74  $ drives 110 fF at fanout 2
xp3n outn cn vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=14.32 ps=17.9  $ drives 110 fF at fanout 2
cwan an vss 3f  $ wire estimate
cwbn bn vss 2f  $ wire estimate
cwcn cn vss 3f  $ wire estimate
cwoutn outn vss 3f  $ wire estimate inside the cell

* COMPLEMENT ALIGNMENT
xnxp cn cp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weak, a sixth of the driving inverter
xpxp cn cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ weak
xnxn cp cn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weak
xpxn cp cn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ weak

.ends cml2cmos
