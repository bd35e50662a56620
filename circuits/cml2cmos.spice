.subckt cml2cmos inp inn outp outn ib vdd vss

* INPUT AMPLIFIER
xref ib ib vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 50 uA diode
xtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.25 nf=8 ad=3.48 as=4.35 pd=14.3 ps=17.9  $ 8x the reference, 400 uA
xinp dn inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16  $ switches fully on the 0.66 V divider swing
xinn dp inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16  $ matched pair
xrlp vdd dp vss sky130_fd_pr__res_high_po_0p69 l=1.45  $ 1.2 kohm keeps the pair out of triode
xrln vdd dn vss sky130_fd_pr__res_high_po_0p69 l=1.45  $ matched
cwtail tail vss 2f  $ wire estimate
cwdp dp vss 3f  $ wire estimate
cwdn dn vss 3f  $ wire estimate

* TRUE PATH
xccp dn ap sky130_fd_pr__cap_mim_m3_1 w=6 l=6  $ 72 fF, fifteen times the inverter gate
xrfp ap bp vss sky130_fd_pr__res_high_po_0p35 l=30  $ holds the input at the trip point
xn1p bp ap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ self-biased inverter
xp1p bp ap vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ self-biased inverter
xn2p cp bp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fanout 3
xp2p cp bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ fanout 3
xn3p outp cp vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=3.58 ps=7.16  $ drives 107 fF at fanout 4
xp3p outp cp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=7.16 ps=10.7  $ drives 107 fF at fanout 4
cwap ap vss 2f  $ wire estimate
cwbp bp vss 2f  $ wire estimate
cwcp cp vss 3f  $ wire estimate
cwoutp outp vss 3f  $ wire estimate inside the cell

* COMPLEMENT PATH
xccn dp an sky130_fd_pr__cap_mim_m3_1 w=6 l=6  $ 72 fF, fifteen times the inverter gate
xrfn an bn vss sky130_fd_pr__res_high_po_0p35 l=30  $ holds the input at the trip point
xn1n bn an vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ self-biased inverter
xp1n bn an vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ self-biased inverter
xn2n cn bn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fanout 3
xp2n cn bn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ fanout 3
xn3n outn cn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=3.58 ps=7.16  $ drives 107 fF at fanout 4
xp3n outn cn vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=7.16 ps=10.7  $ drives 107 fF at fanout 4
cwan an vss 2f  $ wire estimate
cwbn bn vss 2f  $ wire estimate
cwcn cn vss 3f  $ wire estimate
cwoutn outn vss 3f  $ wire estimate inside the cell

* COMPLEMENT ALIGNMENT
xnxp cn cp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ weak, a quarter of the driving inverter
xpxp cn cp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weak
xnxn cp cn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ weak
xpxn cp cn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weak

.ends cml2cmos
