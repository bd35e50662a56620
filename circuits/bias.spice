.subckt bias en vco_en vcm vmid ib_vco ib_div ib_bufi ib_bufq ib_cpp ib_cpi cp_trim0 cp_trim1 cp_trim2
+ cp_trim3 cp_trim4 cp_trim5 vdd vss

* ENABLE LOGIC
xen_n en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static logic, minimum size
xen_p en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ static logic
xvco_n1 vco_off en vco_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ nand stack, twice the inverter width
xvco_n2 vco_mid vco_en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ nand stack
xvco_p1 vco_off en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ static logic
xvco_p2 vco_off vco_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ static logic
cw_en_n en_n vss 2f  $ wire estimate
cw_vco_off vco_off vss 2f  $ wire estimate

* REFERENCE VOLTAGE
* vref is half of vdd, so the reference current is vdd/2 over the poly resistor
xrref_top vdd vref vss sky130_fd_pr__res_high_po_0p35 l=60  $ about 60 kOhm, 15 uA
xrref_bot vref vref_off vss sky130_fd_pr__res_high_po_0p35 l=60  $ equal to the top half
xrref_sw vref_off en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.2 % of the lower half
cw_vref vref vss 3f  $ wire estimate

* AMPLIFIER TAIL
* the tail runs from its own resistor, so the loop has no zero-current state
xntail_sw rtail_top en_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 10 mV drop at 20 uA
xrtail rtail_top ntail_ref vss sky130_fd_pr__res_high_po_0p35 l=52  $ about 20 uA at 1.8 V
xntail_d ntail_ref ntail_ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tail reference diode
xntail_off ntail_ref en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds the tail off when disabled
xntail ntail ntail_ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 20 uA tail
cw_rtail_top rtail_top vss 1f  $ wire estimate
cw_ntail_ref ntail_ref vss 3f  $ wire estimate
cw_ntail ntail vss 2f  $ wire estimate

* REFERENCE AMPLIFIER
* x sits on the diode side, so a low x pulls pgate down and the loop starts by itself
xamp_inx amp_d x ntail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ input pair, 10 uA each
xamp_inr pgate vref ntail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ input pair
xamp_ld amp_d amp_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mirror load
xamp_lo pgate amp_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mirror load
xpgate_off pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds the sources off when disabled
xcpgate vdd pgate sky130_fd_pr__cap_mim_m3_1 w=25 l=25  $ 1.3 pF, dominant pole and supply-referenced gate
cw_amp_d amp_d vss 2f  $ wire estimate
cw_pgate pgate vss 20f  $ wire estimate, the gate line runs to every output

* REFERENCE LEG
* every PMOS unit is a switch, a 10 uA mirror device and a cascode, all w 4
xref_sw ref_s en_n vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=5 ad=3.48 as=3.48 pd=25.7 ps=25.7  $ switch, 5 units
xref_m ref_m pgate ref_s vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=5 ad=3.48 as=3.48 pd=25.7 ps=25.7  $ 50 uA, Vov about 0.2 V
xref_c x pcas ref_m vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=5 ad=3.48 as=3.48 pd=25.7 ps=25.7  $ cascode
xrref x vss vss sky130_fd_pr__res_high_po_0p35 l=17.15  $ 18 kOhm, 50 uA at vdd/2
cw_x x vss 3f  $ wire estimate
cw_ref_s ref_s vss 1f  $ wire estimate
cw_ref_m ref_m vss 1f  $ wire estimate

* NMOS BIAS LINE
* no cascode here, so this leg conducts as soon as pgate falls and pulls pcas down
xng_sw ng_s en_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ switch, 1 unit
xng_m ngate pgate ng_s vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA
xng_d ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 10 uA diode, long for matching
xngate_off ngate en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds the sinks off when disabled
cw_ngate ngate vss 10f  $ wire estimate
cw_ng_s ng_s vss 1f  $ wire estimate

* CASCODE BIAS
* 10 uA in 35 kOhm keeps every mirror device at 0.35 V of drain-source voltage
xrcas vdd pcas_top vss sky130_fd_pr__res_high_po_0p35 l=33.5  $ 35 kOhm
xpcas_d pcas pcas pcas_top vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ copy of one cascode
xpcas_n pcas ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 10 uA sink
cw_pcas pcas vss 10f  $ wire estimate
cw_pcas_top pcas_top vss 1f  $ wire estimate

* OSCILLATOR REFERENCE
* The tank loses about 16% of its swing at slow for the same tail current (hot switches, coil Q 10),
* and a current of vdd over poly falls 18% there. The oscillator therefore takes 165 uA from a
* self-biased loop, set by the gate-source difference of a 1:8 pair across poly, less 60 uA of
* the vdd-over-poly current. The difference rises about 16% at slow and falls about 9% at fast.
* A current subtracted this way carries the noise of both, which the tail's 10 MHz filter takes.
xosc_n1 osc_n1 osc_n1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7  $ 10 uA, moderate inversion
xosc_n2 osc_pg osc_n1 osc_s vss sky130_fd_pr__nfet_01v8 w=160 l=1 nf=32 ad=23.2 as=24.65 pd=169 ps=180  $ eight times osc_n1
xrosc osc_s vss vss sky130_fd_pr__res_high_po_0p35 l=6.6  $ about 7.5 kOhm, 80 mV at 10 uA
xosc_p1 osc_n1 osc_pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=19.2 ps=28.8  $ one unit of xvco_m, 10 uA
xosc_p2 osc_pg osc_pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=19.2 ps=28.8  $ one unit, long so that vdd moves the loop little
xcosc_pg vdd osc_pg sky130_fd_pr__cap_mim_m3_1 w=15 l=15  $ about 0.5 pF, supply-referenced gate
xosc_pg_off osc_pg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds the loop off when disabled
xosc_n1_off osc_n1 en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds the loop off when disabled
cw_osc_n1 osc_n1 vss 3f  $ wire estimate
cw_osc_pg osc_pg vss 10f  $ wire estimate, runs to the oscillator and replica outputs
cw_osc_s osc_s vss 2f  $ wire estimate

* OSCILLATOR REFERENCE START-UP
* osc_start stays high until osc_n1 carries current, and injects into osc_n1 from the gate line meanwhile
xrosc_start rtail_top osc_start vss sky130_fd_pr__res_high_po_0p35 l=200  $ about 190 kOhm, 9 uA, off with the amplifier tail
xosc_start_n osc_start osc_n1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7  $ copy of osc_n1, sinks 10 uA once running
xosc_start osc_pg osc_start osc_n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ injector, off once osc_start falls
xosc_start_off osc_start en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ no injection when disabled
cw_osc_start osc_start vss 2f  $ wire estimate

* PUMP REFERENCE
* A mix of the vdd-over-poly line and the oscillator reference. The first holds Ip*R flat over
* temperature and the second rises about 38% from -40 to 125 C. With 35% of the mix from osc_pg at
* -40 C, Ip*R rises about 20%, and Ip*R*Kvp at a fixed code moves by -1.2% at tt, -0.3% at ss_cold,
* -0.5% at ff_hot and +7.7% at fast over the range, with Kvp read on the tank deck over vcm +-0.1 V.
* At the loop's lock point after the drift the gain moves more (bandwidth_drift in the loop bench).
xmix_pg_sw mix_pg_s en_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ switch, 1 unit
xmix_pg_m mix_pg_m pgate mix_pg_s vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA, one unit of the gate line
xmix_pg_c mix pcas mix_pg_m vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ cascode
xmix_osc_sw mix_osc_s en_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ switch
xmix_osc_m mix_osc_m osc_pg mix_osc_s vdd sky130_fd_pr__pfet_01v8_lvt w=9.3 l=2 nf=5 ad=1.62 as=1.62 pd=13.1 ps=13.1  $ 6.4 uA, 0.58 of a unit of xvco_m; its width sets ib_cpp to 200 uA at tt
xmix_osc_c mix pcas mix_osc_m vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ cascode
xmix_d mix mix vss vss sky130_fd_pr__nfet_01v8 w=18 l=4 nf=36 ad=5.22 as=5.22 pd=28.44 ps=28.44  $ diode of 36 units, 0.46 uA each, long for matching
xmix_off mix en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds the trim units off when disabled
cw_mix mix vss 5f  $ wire estimate, runs along the trim units
cw_mix_pg_s mix_pg_s vss 1f  $ wire estimate
cw_mix_pg_m mix_pg_m vss 1f  $ wire estimate
cw_mix_osc_s mix_osc_s vss 1f  $ wire estimate
cw_mix_osc_m mix_osc_m vss 1f  $ wire estimate

* TRIM UNITS
* (24 + code) units of the mix diode's 36, so the current is (24 + code)/54 of its value at code 30.
* Every group is the unit device with one finger a unit, so the kit's model bin stays that of the unit.
* Each group's switch has the units' own width density, so every unit sees the same drain.
xtrim_base trim_base mix vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=24 ad=3.48 as=3.48 pd=18.96 ps=18.96  $ 24 units, always on
xtrim_base_sw trim_g en trim_base vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=2.03 as=2.03 pd=18.3 ps=18.3  $ switch, held on by en
xtrim_b0 trim_b0 mix vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 1 unit
xtrim_b0_sw trim_g cp_trim0 trim_b0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ switch
xtrim_b1 trim_b1 mix vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=2 ad=0.29 as=0.29 pd=1.58 ps=1.58  $ 2 units
xtrim_b1_sw trim_g cp_trim1 trim_b1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch
xtrim_b2 trim_b2 mix vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=4 ad=0.58 as=0.58 pd=3.16 ps=3.16  $ 4 units
xtrim_b2_sw trim_g cp_trim2 trim_b2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ switch
xtrim_b3 trim_b3 mix vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=8 ad=1.16 as=1.16 pd=6.32 ps=6.32  $ 8 units
xtrim_b3_sw trim_g cp_trim3 trim_b3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=9.16 ps=9.16  $ switch
xtrim_b4 trim_b4 mix vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=16 ad=2.32 as=2.32 pd=12.64 ps=12.64  $ 16 units
xtrim_b4_sw trim_g cp_trim4 trim_b4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.45 as=1.45 pd=13.7 ps=13.7  $ switch
xtrim_b5 trim_b5 mix vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=32 ad=4.64 as=4.64 pd=25.28 ps=25.28  $ 32 units
xtrim_b5_sw trim_g cp_trim5 trim_b5 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.61 as=2.61 pd=22.9 ps=22.9  $ switch
cw_trim_base trim_base vss 1f  $ wire estimate
cw_trim_b0 trim_b0 vss 1f  $ wire estimate
cw_trim_b1 trim_b1 vss 1f  $ wire estimate
cw_trim_b2 trim_b2 vss 1f  $ wire estimate
cw_trim_b3 trim_b3 vss 1f  $ wire estimate
cw_trim_b4 trim_b4 vss 1f  $ wire estimate
cw_trim_b5 trim_b5 vss 1f  $ wire estimate

* TRIMMED MIRROR
* 5 uA fingers at code 30, so ib_cpp takes 40 and ib_cpi 4 of the same finger and Ii/Ip is 1/10 at
* every code. The diode's own cascode keeps its mirror device at the outputs' drain voltage.
xtrim_d_sw trim_s en_n vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=5 ad=1.74 as=1.74 pd=13.7 ps=13.7  $ switch, 5 fingers
xtrim_d_m trim_m trim_g trim_s vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.7 ps=13.7  $ 25 uA at code 30, 11 to 40 uA over the codes
xtrim_d_c trim_g pcas trim_m vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=5 ad=1.74 as=1.74 pd=13.7 ps=13.7  $ cascode, its drain is the gate line
xtrim_off trim_g en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds the pump sources off when disabled
xctrim_g vdd trim_g sky130_fd_pr__cap_mim_m3_1 w=25 l=25  $ 1.3 pF, supply-referenced like xcpgate, so a supply step moves gate and source together
cw_trim_g trim_g vss 10f  $ wire estimate, runs to both pump outputs
cw_trim_s trim_s vss 1f  $ wire estimate
cw_trim_m trim_m vss 1f  $ wire estimate

* OUTPUT CURRENTS
xvco_sw vco_s vco_off vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=10 ad=6.96 as=6.96 pd=51.5 ps=51.5  $ switch, 10 units
xvco_m vco_m osc_pg vco_s vdd sky130_fd_pr__pfet_01v8_lvt w=272 l=2 nf=68 ad=39.44 as=40.6 pd=330 ps=340  $ 165 uA, 17 units, Vov 0.2 V under the 0.35 V cascode drop
xvco_sub vco_m ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=1.45 as=1.74 pd=12.9 ps=15.5  $ takes 60 uA, 5 units of ngate at 1.4 V of drain
xvco_c ib_vco pcas vco_m vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=10 ad=6.96 as=6.96 pd=51.5 ps=51.5  $ cascode
xdiv_sw div_s en_n vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=10 ad=6.96 as=6.96 pd=51.5 ps=51.5  $ switch, 10 units
xdiv_m div_m pgate div_s vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=10 ad=6.96 as=6.96 pd=51.5 ps=51.5  $ 100 uA
xdiv_c ib_div pcas div_m vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=10 ad=6.96 as=6.96 pd=51.5 ps=51.5  $ cascode
xbufi_sw bufi_s en_n vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=5 ad=3.48 as=3.48 pd=25.7 ps=25.7  $ switch, 5 units
xbufi_m bufi_m pgate bufi_s vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=5 ad=3.48 as=3.48 pd=25.7 ps=25.7  $ 50 uA
xbufi_c ib_bufi pcas bufi_m vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=5 ad=3.48 as=3.48 pd=25.7 ps=25.7  $ cascode
xbufq_sw bufq_s en_n vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=5 ad=3.48 as=3.48 pd=25.7 ps=25.7  $ switch, 5 units
xbufq_m bufq_m pgate bufq_s vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=5 ad=3.48 as=3.48 pd=25.7 ps=25.7  $ 50 uA
xbufq_c ib_bufq pcas bufq_m vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=5 ad=3.48 as=3.48 pd=25.7 ps=25.7  $ cascode
xcpp_sw cpp_s en_n vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=20 ad=12.2 as=12.2 pd=94.4 ps=94.4  $ switch, 20 units
xcpp_m cpp_m trim_g cpp_s vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=40 ad=11.9 as=11.9 pd=96.2 ps=96.2  $ 200 uA at code 30, 40 fingers of the trimmed diode
xcpp_c ib_cpp pcas cpp_m vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=20 ad=12.2 as=12.2 pd=94.4 ps=94.4  $ cascode
xcpi_sw cpi_s en_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=17.2 ps=17.2  $ switch, 2 units
xcpi_m cpi_m trim_g cpi_s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=1.45 as=1.45 pd=13.7 ps=13.7  $ 20 uA at code 30, 4 fingers
xcpi_c ib_cpi pcas cpi_m vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.74 as=1.74 pd=17.2 ps=17.2  $ cascode
cw_ib_vco ib_vco vss 10f  $ wire estimate, long route
cw_ib_div ib_div vss 10f  $ wire estimate, long route
cw_ib_bufi ib_bufi vss 10f  $ wire estimate, long route
cw_ib_bufq ib_bufq vss 10f  $ wire estimate, long route
cw_ib_cpp ib_cpp vss 10f  $ wire estimate, long route
cw_ib_cpi ib_cpi vss 10f  $ wire estimate, long route

* TANK REPLICA
* core over 66 at half the reference current, whose pairs act as diodes at DC, on a copy of the tail mirror
xrep_sw rep_s en_n vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=5 ad=3.48 as=3.48 pd=25.7 ps=25.7  $ switch, 5 units
xrep_m rep_m osc_pg rep_s vdd sky130_fd_pr__pfet_01v8_lvt w=136 l=2 nf=34 ad=19.72 as=20.3 pd=165 ps=170  $ 8.5 units, half of the oscillator's
xrep_sub rep_m ngate vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 2.5 units, so the replica runs at half of ib_vco
xrep_c rep_ib pcas rep_m vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=5 ad=3.48 as=3.48 pd=25.7 ps=25.7  $ cascode
xrep_ib rep_ib rep_ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ half of the core's reference diode, same density
xrep_tail rep_tail rep_ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 3.3 mA core tail over 66, 50 uA
xrep_n tank tank rep_tail vss sky130_fd_pr__nfet_01v8_lvt w=1.94 l=0.15 ad=0.56 as=0.56 pd=4.46 ps=4.46  $ both NMOS of the pair over 66
xrep_p tank tank vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.9 l=0.35 ad=0.84 as=0.84 pd=6.38 ps=6.38  $ both PMOS over 66, plus a fifth for the 10 uA of the taps
cw_tank tank vss 3f  $ wire estimate
cw_rep_tail rep_tail vss 2f  $ wire estimate
cw_rep_ib rep_ib vss 3f  $ wire estimate

* TAPS
* 10 uA down three poly resistors puts vcm 0.30 V and vmid 0.42 V under the tank common mode.
* The main varactor flattens about 0.2 V above the tank's own level, so at 0.15 V under it vi had only
* 1% of reach upwards at ss and -40 C. At 0.42 V it has about 2.4% up at ss and down at ff, which covers
* the tank's 1.5 to 1.75% drift over temperature after calibration and half a band step.
xrtap1 tank tap_top vss sky130_fd_pr__res_high_po_0p35 l=13  $ 14 kOhm, 0.15 V at 10 uA
xrtap2 tap_top tap_cm vss sky130_fd_pr__res_high_po_0p35 l=13  $ 14 kOhm, 0.15 V at 10 uA
xrtap3 tap_cm tap_mid vss sky130_fd_pr__res_high_po_0p35 l=11.3  $ 12 kOhm, 0.12 V at 10 uA, balances the reach above vmid at ss_cold and below it at ff_hot
xtap_sink tap_mid ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 10 uA, one unit of ngate
xctap_cm tap_cm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ filters the tap
xctap_mid tap_mid vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ filters the tap
cw_tap_top tap_top vss 1f  $ wire estimate
cw_tap_cm tap_cm vss 2f  $ wire estimate
cw_tap_mid tap_mid vss 2f  $ wire estimate
* vcm reaches the proportional varactor as a voltage in series with the 20 kOhm filter resistor, so the
* tap's 150 nV/rtHz at 1 MHz (the sink, the replica and ngate) is filtered by a pole near 8 kHz. Its
* 20 us time constant would outlast the band search, so the filter is bypassed for 1.7 to 3.5 us after
* en rises, by when the tap has settled within a few mV, ahead of the band search's first count.
xrcm_filter tap_cm cm_filter vss sky130_fd_pr__res_high_po_0p35 l=1850  $ 2 MOhm, carries no DC current
xccm_filter cm_filter vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70  $ 10 pF, 20 us with the resistor
xcm_bypass cm_filter cm_start tap_cm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about 3 kOhm on, 0.1 mV of charge on 10 pF when it opens
xcm_reset cm_filter en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ empties the filter while disabled, so the tap charges it from below
cw_cm_filter cm_filter vss 3f  $ wire estimate

* start timer of the bypass
xrcm_timer en cm_timer vss sky130_fd_pr__res_xhigh_po_0p35 l=1000  $ 7.4 MOhm, its noise never reaches vcm
xccm_timer cm_timer vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15  $ 0.47 pF, 3.5 us, trips after about 2.4 us
xcm_timer_reset cm_timer en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ restarts the timer when disabled
xcm_start_n cm_start cm_timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static logic, minimum size
xcm_start_p cm_start cm_timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ static logic
cw_cm_timer cm_timer vss 2f  $ wire estimate
cw_cm_start cm_start vss 2f  $ wire estimate

* VCM BUFFER
* two-stage amplifier in unity gain, Miller compensated, the second stage sinks freely and sources 100 uA.
* Its own noise sets vcm once the tap is filtered, so the input pair runs at 80 uA a side in weak inversion
* and the mirror loads are long, which gives about 8 nV/rtHz at 1 MHz against the filter resistor's 18.
xcm_tsw cm_ts en_n vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=73.2 ps=82.4  $ switch, 16 units
xcm_tail cm_tail pgate cm_ts vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=16 ad=9.28 as=10.44 pd=73.2 ps=82.4  $ 160 uA tail, 16 units
xcm_inp cm_o cm_filter cm_tail vdd sky130_fd_pr__pfet_01v8_lvt w=256 l=1 nf=64 ad=37.1 as=38.3 pd=295 ps=304  $ input pair, 80 uA each, wide for gm and low flicker
xcm_inn cm_d vcm cm_tail vdd sky130_fd_pr__pfet_01v8_lvt w=256 l=1 nf=64 ad=37.1 as=38.3 pd=295 ps=304  $ input pair, feedback on the diode side
xcm_ld cm_d cm_d vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=19.2 ps=28.8  $ mirror load, long so its gm is a third of the pair's
xcm_lo cm_o cm_d vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=19.2 ps=28.8  $ mirror load
xcm_out vcm cm_o vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=5 ad=2.9 as=3.48 pd=24 ps=28.8  $ 100 uA at the loads' density, no systematic offset
xcm_src_sw cm_ss en_n vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=10 ad=6.96 as=6.96 pd=51.5 ps=51.5  $ switch, 10 units
xcm_src_m cm_sm cm_pgate cm_ss vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=10 ad=6.96 as=6.96 pd=51.5 ps=51.5  $ 100 uA
xcm_src_c vcm cm_pcas cm_sm vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=10 ad=6.96 as=6.96 pd=51.5 ps=51.5  $ cascode
* The source's gates are filtered apart from pgate and pcas, because above the buffer's bandwidth its
* current noise lands on vcm's decoupling alone
xrcm_pgate pgate cm_pgate vss sky130_fd_pr__res_high_po_0p35 l=340  $ 370 kOhm, 0.4 MHz with the capacitor, a kind whose noise .noise models
xccm_pgate vdd cm_pgate sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ 0.8 pF, supply-referenced as pgate is
xrcm_pcas pcas cm_pcas vss sky130_fd_pr__res_high_po_0p35 l=340  $ 370 kOhm
xccm_pcas vdd cm_pcas sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ 0.8 pF, 0.5 MHz
xcm_off cm_o en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ output stage off when disabled
xccm_comp vcm cm_z sky130_fd_pr__cap_mim_m3_1 w=60 l=60  $ 7.2 pF Miller for the wider pair, 15 to 77 MHz closed-loop bandwidth
xrcm_z cm_z cm_o vss sky130_fd_pr__res_high_po_0p35 l=2.5  $ 3.3 kOhm nulling resistor, least peaking over tt, slow and fast
xccm_dec1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF decoupling
xccm_dec2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF decoupling
cw_cm_tail cm_tail vss 4f  $ wire estimate, wide pair
cw_cm_d cm_d vss 3f  $ wire estimate
cw_cm_o cm_o vss 3f  $ wire estimate
cw_cm_z cm_z vss 1f  $ wire estimate
cw_cm_sm cm_sm vss 2f  $ wire estimate
cw_cm_pgate cm_pgate vss 2f  $ wire estimate
cw_cm_pcas cm_pcas vss 2f  $ wire estimate
cw_vcm vcm vss 10f  $ wire estimate

* VMID BUFFER
* two-stage amplifier in unity gain, the second stage sinks freely and sources 100 uA. vmid lies 0.45 V
* above ground at ss and -40 C, too low for an NMOS input pair, so the pair is PMOS.
xmid_tsw mid_ts en_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=17.2 ps=17.2  $ switch, 2 units
xmid_tail mid_tail pgate mid_ts vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.74 as=1.74 pd=17.2 ps=17.2  $ 20 uA tail
xmid_inp mid_o tap_mid mid_tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ input pair, 10 uA each
xmid_inn mid_d vmid mid_tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ input pair, feedback on the diode side
xmid_ld mid_d mid_d vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror load
xmid_lo mid_o mid_d vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror load
xmid_out vmid mid_o vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=10 ad=1.74 as=1.74 pd=13.7 ps=13.7  $ ten loads at the same density, no systematic offset
xmid_src_sw mid_ss en_n vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=10 ad=6.96 as=6.96 pd=51.5 ps=51.5  $ switch, 10 units
xmid_src_m mid_sm pgate mid_ss vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=10 ad=6.96 as=6.96 pd=51.5 ps=51.5  $ 100 uA
xmid_src_c vmid pcas mid_sm vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=10 ad=6.96 as=6.96 pd=51.5 ps=51.5  $ cascode
xmid_off mid_o en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ output stage off when disabled
xcmid_comp vmid mid_o sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ 2 pF Miller
xcmid_dec vmid vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25  $ 1.3 pF decoupling
cw_mid_ts mid_ts vss 1f  $ wire estimate
cw_mid_tail mid_tail vss 2f  $ wire estimate
cw_mid_d mid_d vss 2f  $ wire estimate
cw_mid_o mid_o vss 2f  $ wire estimate
cw_mid_sm mid_sm vss 2f  $ wire estimate
cw_vmid vmid vss 5f  $ wire estimate

.ends bias
