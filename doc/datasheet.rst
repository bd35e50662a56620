amrpll datasheet
================

amrpll multiplies a 100 MHz reference by 32 in an integer-N charge-pump loop and delivers 1.6 GHz I and Q
clocks. The oscillator is a complementary LC core at 3.2 GHz with a 4-bit switched MIM bank. The loop
filter has two paths: a 200 uA proportional pump drives a 20 kOhm poly resistor to vcm, shunted by a
ripple capacitor, and tunes a small varactor, while a 20 uA integral pump charges 4 pF that tunes the
main varactor. A CML master-slave divider gives I from its master and Q from its slave, CML-to-CMOS
buffers drive the outputs, and a TSPC divide-by-16 closes the loop at the PFD.

This is the first transistor cut. Every figure below is from the schematic, with junction areas and
estimated wire loads, and names the run that made it. Nothing is drawn yet, and the loop model and the
logic are not built.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply
     - 1.71 to 1.89 V
   * - Junction temperature
     - -40 to 125 °C
   * - Reference
     - 100 MHz CMOS, through a kit input buffer
   * - Output load
     - 100 fF of wire and one ``sky130_fd_sc_hd__clkbuf_16`` on each output

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V ±5%
   * - ``ref_clk``
     - in
     - 100 MHz reference
   * - ``out_i_p``, ``out_i_n``, ``out_q_p``, ``out_q_n``
     - out
     - 1.6 GHz CMOS quadrature clocks
   * - ``fb_clk``
     - out
     - 100 MHz feedback clock to the logic
   * - ``band0`` to ``band3``
     - in
     - bank code, a high bit adds capacitance
   * - ``bias_en``
     - in
     - enables the bias block and the pumps' bias
   * - ``vco_en``
     - in
     - enables the oscillator's tail current
   * - ``cp_en``
     - in
     - releases the PFD, which is held in reset while it is low
   * - ``vi_hold``
     - in
     - ties vi to vmid during band search

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Content
   * - ``pfd``
     - two ``dfrtp_1`` flip-flops, NAND and AND reset path gated by ``en``, skewed switch drivers
   * - ``cp``
     - current-steering pump with a replica amplifier, sized by ``ratio`` (1 for the proportional pump,
       0.1 for the integral pump)
   * - ``loop_filter``
     - 20 kOhm poly resistor, 0.25 pF ripple capacitor, 4 pF integral capacitor, hold gate
   * - ``bias``
     - VDD over poly current reference with start-up, cascoded outputs, vcm and vmid from a replica of
       the tank common mode
   * - ``vco``
     - NMOS and PMOS LVT cross-coupled pairs, 3 mA tail, main and proportional varactors
   * - ``capbank``
     - fixed MIM and four binary MIM-switch-MIM bits
   * - ``coil``
     - 2 nH pi model, Q from the corner parameter ``coil_q``
   * - ``cml_div2``
     - master-slave CML latches with resistive loads, AC-coupled clock
   * - ``cml2cmos``
     - differential amplifier, self-biased inverters, cross-coupled aligning inverters
   * - ``tspc_div16``
     - four TSPC divide-by-2 stages

Results
-------

All figures are from the schematic, from the ``signoff run signoff/amrpll.toml`` that ``make ci`` ran
on a clean clone on 2026-12-21, except where a line names another bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Run
   * - Band union, lowest to highest (GHz)
     - 2.872 to 3.596
     - 2.837 to 3.553
     - 2.898 to 3.600
     - ``vco_range``
   * - Least band overlap (MHz)
     - 130.6
     - 79.7
     - 166.0
     - ``vco_range``
   * - Kvp at vcm, Kvi at vmid, lock band (MHz/V)
     - 96.9, 197.8
     - 85.3, 148.1
     - 108.7, 228.9
     - ``vco_range``
   * - vp and vi port capacitance (fF)
     - 378, 713
     - 299, 534
     - 451, 865
     - ``vco_range``
   * - Tank common mode (V)
     - 0.989
     - 0.901
     - 1.100
     - ``vco_range``
   * - Least peak differential swing, any band (V)
     - 1.08
     - 0.78
     - 1.27
     - ``vco_range``
   * - vcm and vmid (V)
     - 0.687, 0.838
     - 0.672, 0.816
     - 0.740, 0.900
     - ``loop_tran``
   * - Settled phase error, closed loop (ps)
     - 11.2
     - 11.4
     - 8.9
     - ``loop_tran``
   * - Static offset at the end of the run (ps)
     - -54
     - -87
     - -41
     - ``loop_tran``
   * - Initial phase step (ps)
     - 1099.7
     - 1099.6
     - 1099.2
     - ``loop_tran``

Power at tt from the ``power`` bench, with the outputs loaded by the kit cells:

.. list-table::
   :header-rows: 1

   * - Group
     - mW
   * - Oscillator and bank
     - 5.78
   * - CML divider
     - 2.82
   * - Output buffers, with their loads
     - 4.96
   * - Feedback dividers (TSPC and its dummy)
     - 0.17
   * - PFD, pumps, filter and reference buffer
     - 0.96
   * - Bias, with the currents it delivers
     - 1.81
   * - Total
     - 16.5

The pumps, from ``pump_match`` at tt, run outside CI from a copy of the deck with the kit's corner
loaded by hand: integral pump +0.19 fC and proportional pump
+0.68 fC a cycle at zero phase error, a 559 ps PFD reset pulse, and up and down currents within 2.1%
from 0.4 to 1.3 V.
