.subckt cml2cmos inp inn outp outn ib vdd vss

* INPUT AMPLIFIER
* The loads would give 1.4 V at full steering, so the on side of the pair reaches triode and clips near
* 1.2 V. A clipped swing keeps the edge rate at ap high and makes the delay nearly independent of the
* tail current and load mismatch, which a 0.5 V linear swing converted into several degrees of skew.
* Every device up to the output is twice the size of attempt 10's, at the same ratios, because the two
* buffers' delay mismatch was the larger half of the skew of Q against I.
xref ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 50 uA diode, long for a 1% mirror
xtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=128 l=1 nf=32 ad=18.56 as=20.88 pd=73.28 ps=82.44  $ 32x the reference, 1.6 mA for the edge rate at ap into the doubled inverters
xinp dn inp tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=3.48 pd=7.16 ps=14.32  $ steers 1.6 mA fully on the 0.66 V divider swing
xinn dp inn tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=3.48 pd=7.16 ps=14.32  $ matched pair
xrlp vdd dp vss sky130_fd_pr__res_high_po_2p85 l=6.6  $ about 900 ohm, twice as wide for 0.6% matching
xrln vdd dn vss sky130_fd_pr__res_high_po_2p85 l=6.6  $ matched
cwtail tail vss 2f  $ wire estimate
cwdp dp vss 4f  $ wire estimate
cwdn dn vss 4f  $ wire estimate

* TRUE PATH
* The servo holds the output's mean, which equals its duty at vdd/2 only where the rising and falling edges
* have the same shape. The output pfet at four times the nfet brings the two within 0.2% of a period at
* every corner, where twice the nfet left 0.6%. The doubled output stage also halves the droop that the
* servo's filter current puts on the output's levels, which held the duty's centring 0.25% apart between
* the slow and fast corners.
xccp dn ap sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6  $ 487 fF, about four times the inverter input
xrfp ap vbp vss sky130_fd_pr__res_high_po_0p35 l=2  $ 3.0 kohm from the servo, 1.4 ns with the coupling capacitor
xn1p bp ap vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=5.22 pd=14.32 ps=21.48  $ four times the first cut's area, its drive sets the chain's delay mismatch
xp1p bp ap vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=28.64 ps=35.8  $ matched in area, minimum length keeps ap fast
xn2p cp bp vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=5.22 pd=14.32 ps=21.48  $ equal to the first inverter for the same skew
xp2p cp bp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=28.64 ps=35.8  $ equal to the first inverter
xn3p outp cp vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=5.22 pd=14.32 ps=21.48  $ drives 110 fF and the output's load
xp3p outp cp vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=32 ad=13.92 as=15.66 pd=54.88 ps=62.04  $ four times the nfet, see above
cwap ap vss 3f  $ wire estimate
cwbp bp vss 2f  $ wire estimate
cwcp cp vss 3f  $ wire estimate
cwoutp outp vss 3f  $ wire estimate inside the cell

* COMPLEMENT PATH
xccn dp an sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6  $ 487 fF, about four times the inverter input
xrfn an vbn vss sky130_fd_pr__res_high_po_0p35 l=2  $ 3.0 kohm from the servo, 1.4 ns with the coupling capacitor
xn1n bn an vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=5.22 pd=14.32 ps=21.48  $ four times the first cut's area, its drive sets the chain's delay mismatch
xp1n bn an vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=28.64 ps=35.8  $ wide, minimum length keeps an fast
xn2n cn bn vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=5.22 pd=14.32 ps=21.48  $ equal to the first inverter for the same skew
xp2n cn bn vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=28.64 ps=35.8  $ equal to the first inverter
xn3n outn cn vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=5.22 pd=14.32 ps=21.48  $ drives 110 fF and the output's load
xp3n outn cn vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=32 ad=13.92 as=15.66 pd=54.88 ps=62.04  $ four times the nfet
cwan an vss 3f  $ wire estimate
cwbn bn vss 2f  $ wire estimate
cwcn cn vss 3f  $ wire estimate
cwoutn outn vss 3f  $ wire estimate inside the cell

* COMPLEMENT ALIGNMENT
xnxp cn cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16  $ weak, a twelfth of the driving inverter
xpxp cn cp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16  $ weak
xnxn cp cn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16  $ weak
xpxn cp cn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16  $ weak

* DUTY SERVO REFERENCE
* Each rail's mean is held at half the supply, which puts its crossings of vdd/2 half a period apart
* whatever the trip points of the inverters. The two rails of the buffer share the reference. The lower
* resistor is 1.85% longer, which puts vref 8.3 mV above vdd/2, because each OTA settles under its
* reference with the 1.6 GHz ripple on its input. That length centres the outputs' duty between the
* corners.
xrref_top vdd vref vss sky130_fd_pr__res_high_po_5p73 l=200  $ 10 kohm, 90 uA, wide for 0.4 mV of mismatch and stiff against the pairs' kick
xrref_bot vref vss vss sky130_fd_pr__res_high_po_5p73 l=203.7  $ 1.85% longer
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 200 fF against the pairs' kick
cwvref vref vss 3f  $ wire estimate

* DUTY SERVO, TRUE RAIL
* Each load is a low-threshold pfet over a poly resistor that drops 0.25 to 0.32 V. At DC the resistor
* divides the load's transconductance by about three, which cuts the loads' share of the offset. Above
* about 8 MHz the bypass capacitor turns the mirror back into a plain one, so its pole stays near 80 MHz.
* The bypass leaves a doublet whose tail settles with the resistor, and the quadrature deck presets the
* loads' sources for it. The OTA integrates onto its own capacitor, about 23 MHz of loop bandwidth at tt.
xrlp1 outp fp1 vss sky130_fd_pr__res_high_po_0p69 l=1.5  $ 1.2 kohm, first low-pass section, half the impedance for the larger pair
xclp1 fp1 vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7  $ 30 fF
xrlp2 fp1 fp2 vss sky130_fd_pr__res_high_po_0p69 l=1.5  $ 1.2 kohm into the pair's 0.32 pF, which keeps the first cut's ripple at the gate
xstp stp ib vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1 nf=1 ad=0.46 as=0.46 pd=3.78 ps=3.78  $ 20 uA tail
xsipm mp fp2 stp vss sky130_fd_pr__nfet_01v8 w=60 l=1.5 nf=12 ad=8.7 as=10.15 pd=33.48 ps=49.06  $ 90 um2, 0.5 mV of offset at 1 sigma, deep in weak inversion
xsipo vbp vref stp vss sky130_fd_pr__nfet_01v8 w=60 l=1.5 nf=12 ad=8.7 as=10.15 pd=33.48 ps=49.06  $ matched
xslpm mp mp rmp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ low threshold for the resistor's drop, small for the mirror pole
xslpo vbp mp rop vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matched
xrspm vdd rmp vss sky130_fd_pr__res_high_po_0p69 l=70  $ 33 kohm, 0.3% matching at 48 um2
xrspo vdd rop vss sky130_fd_pr__res_high_po_0p69 l=70  $ matched
xcbpm rmp vdd sky130_fd_pr__cap_mim_m3_1 w=34 l=34  $ 2.3 pF, fifteen times the mirror node, which keeps the doublet small
xcbpo rop vdd sky130_fd_pr__cap_mim_m3_1 w=34 l=34  $ matched
xcsp vbp vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25  $ 1.25 pF, sets the loop bandwidth against the larger pair's gm
cwvbp vbp vss 3f  $ wire estimate

* DUTY SERVO, COMPLEMENT RAIL
xrln1 outn fn1 vss sky130_fd_pr__res_high_po_0p69 l=1.5  $ 1.2 kohm, first low-pass section
xcln1 fn1 vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7  $ 30 fF
xrln2 fn1 fn2 vss sky130_fd_pr__res_high_po_0p69 l=1.5  $ 1.2 kohm into the pair's 0.32 pF
xstn stn ib vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1 nf=1 ad=0.46 as=0.46 pd=3.78 ps=3.78  $ 20 uA tail
xsinm mn fn2 stn vss sky130_fd_pr__nfet_01v8 w=60 l=1.5 nf=12 ad=8.7 as=10.15 pd=33.48 ps=49.06  $ 90 um2, 0.5 mV of offset at 1 sigma
xsino vbn vref stn vss sky130_fd_pr__nfet_01v8 w=60 l=1.5 nf=12 ad=8.7 as=10.15 pd=33.48 ps=49.06  $ matched
xslnm mn mn rmn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ low threshold for the resistor's drop
xslno vbn mn ron vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matched
xrsnm vdd rmn vss sky130_fd_pr__res_high_po_0p69 l=70  $ 33 kohm
xrsno vdd ron vss sky130_fd_pr__res_high_po_0p69 l=70  $ matched
xcbnm rmn vdd sky130_fd_pr__cap_mim_m3_1 w=34 l=34  $ 2.3 pF
xcbno ron vdd sky130_fd_pr__cap_mim_m3_1 w=34 l=34  $ matched
xcsn vbn vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25  $ 1.25 pF
cwvbn vbn vss 3f  $ wire estimate

.ends cml2cmos
