amrpll datasheet
================

amrpll multiplies a 100 MHz reference by 32 in an integer-N charge-pump loop and delivers 1.6 GHz I and Q
clocks. The oscillator is a complementary LC core at 3.2 GHz with a 4-bit switched MIM bank. The loop
filter has two paths: a 200 uA proportional pump drives a 20 kOhm poly resistor to vcm, shunted by a
ripple capacitor, and tunes a small varactor, while a 20 uA integral pump charges 4 pF that tunes the
main varactor. A CML master-slave divider gives I from its master and Q from its slave, CML-to-CMOS
buffers drive the outputs, and a TSPC divide-by-16 closes the loop at the PFD. The logic in ``rtl/``
(sequencer, band search, lock detector, frequency monitor and registers) runs on the reference clock and
is described in ``rtl/README.md``.

Every figure below names the run that made it and says where it comes from: the schematic (transistors
with junction areas and estimated wire loads), the loop model (fitted at each corner to block
measurements on the schematic), or the logic bench (RTL in Icarus around the model). The CML divider is
the one drawn block. Every bench that holds it (``vco_range``, ``power``, ``loop``, ``loop_tran``,
``pump``, ``noise`` and ``quadrature``) simulates its extracted netlist (capacitance only) with the other
blocks as schematics, and the tables say "schematic, extracted divider" for those figures.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply
     - 1.71 to 1.89 V on every domain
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
   * - ``vdd_osc``
     - supply
     - oscillator and bank
   * - ``vdd_div``
     - supply
     - CML divider and output buffers
   * - ``vdd_fb``
     - supply
     - feedback divider, reference and feedback buffers
   * - ``vdd_cp``
     - supply
     - PFD, pumps and loop filter
   * - ``vdd_bias``
     - supply
     - bias
   * - ``vss``
     - supply
     - ground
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
     - enables the bias cell and the pumps' bias
   * - ``vco_en``
     - in
     - enables the oscillator's tail current
   * - ``cp_en``
     - in
     - releases the PFD, which is held in reset while it is low
   * - ``vi_hold``
     - in
     - ties vi to vmid during the band search

The supply domains are joined at the chip level. They are separate in the IP so that each domain's
current can be measured and the tank and pumps can have their own clean supply.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Content
   * - ``pfd``
     - two ``dfrtp_1`` flip-flops, NAND and AND reset path gated by ``en``, skewed switch drivers
   * - ``cp``
     - current-steering pump with a replica amplifier holding the dummy branch, and a replica branch
       with a trim loop that matches up and down currents; sized by ``ratio`` (1 for the proportional
       pump, 0.1 for the integral pump)
   * - ``loop_filter``
     - 20 kOhm poly resistor, 0.25 pF ripple capacitor, 4 pF integral capacitor, hold gate
   * - ``bias``
     - vdd over poly reference with start-up, a self-biased reference for the oscillator and both pumps,
       cascoded outputs, vcm and vmid from a replica of the tank common mode
   * - ``vco``
     - NMOS and PMOS LVT cross-coupled pairs, 3 mA tail, main and proportional varactors whose wells are
       fed through 2 kOhm of poly
   * - ``capbank``
     - fixed MIM and four binary MIM-switch-MIM bits, off switches resting at 0.55 vdd
   * - ``coil``
     - 2 nH pi model, Q from the corner parameter ``coil_q``
   * - ``cml_div2``
     - master-slave CML latches with resistive loads, AC-coupled clock, exactly symmetric; drawn by
       ``layout/cml_div2.py``
   * - ``cml2cmos``
     - differential amplifier that clips, a self-biased first inverter, two inverters, cross-coupled
       aligning inverters
   * - ``tspc_div16``
     - four TSPC divide-by-2 stages

Divider layout
--------------

The divider is drawn by a klayout.db script, 33.2 by 56.4 um (1880.9 um²), with the master and slave
latches mirrored about the centre line, each pair's fingers interleaved with dummies at the ends, the clock
fed at the midpoint between the latches, and the four outputs leaving on met3 wires of one length with vss
between I and Q. The ``signoff run signoff/cml_div2.toml`` of the clean-clone CI run passed DRC (the kit's
KLayout deck and Magic's full rules), LVS, the extraction and the planted layout fault, and ended in
SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Extracted wiring capacitance (fF)
     - 201.9
     - ``cml_div2.wiring_fF``, extracted layout
   * - Quadrature error at the divider's outputs, mean less and plus 3 sigma, 20 samples at tt (deg)
     - -1.57, +1.32
     - ``quadrature`` of ``signoff/cml_div2.toml``, extracted layout
   * - Highest input frequency divided by 2 at slow (GHz)
     - 8.25 (12.0 on the schematic without wire loads)
     - ``signoff sim`` of the same deck with ``--at fin``, extracted layout

.. image:: cml_div2_layout.png

Results
-------

All figures are from the ``signoff run signoff/amrpll.toml`` that ``make ci`` ran on a clean clone on
2026-12-22 at the commit that drew the divider and changed the output buffers, unless a row says
otherwise. "Schematic" there means the schematic blocks with the extracted divider. Corners are tt (1.8 V, 27 °C, coil Q 11), slow (ss, 1.71 V, 125 °C, high R and C, Q 10) and
fast (ff, 1.89 V, -40 °C, low R and C, Q 12).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Run
   * - Band union, lowest to highest (GHz)
     - 2.876 to 3.597
     - 2.842 to 3.543
     - 2.901 to 3.614
     - ``vco_range``, schematic
   * - Least band overlap (MHz)
     - 129.9
     - 70.7
     - 175.8
     - ``vco_range``, schematic
   * - Largest gate-oxide voltage, bank and core (V)
     - 1.876
     - 1.847
     - 1.941
     - ``vco_range``, schematic
   * - Swing at the lock band, least of any band (V peak differential)
     - 1.298, 1.087
     - 1.154, 0.876
     - 1.367, 1.221
     - ``vco_range``, schematic
   * - Tank common mode (V)
     - 0.985
     - 0.877
     - 1.113
     - ``vco_range``, schematic
   * - vcm and vmid from the bias cell (V)
     - 0.695, 0.846
     - 0.641, 0.784
     - 0.803, 0.963
     - ``loop``, schematic
   * - Lock band and its frequency at vmid (GHz)
     - 7, 3.2098
     - 6, 3.2096
     - 8, 3.2005
     - ``loop``, schematic
   * - Kvp at vcm, Kvi at the lock vi (MHz/V)
     - 101.8, 201.4
     - 75.9, 152.3
     - 130.6, 259.3
     - ``loop``, schematic
   * - Filter R (kOhm), vp node C, vi node C (fF)
     - 19.97, 752, 4757
     - 23.29, 715, 5065
     - 17.14, 787, 4441
     - ``loop``, schematic
   * - Open-loop bandwidth (MHz)
     - 2.060
     - 1.865
     - 2.326
     - ``loop``, model
   * - Phase margin (deg)
     - 69.7
     - 70.6
     - 68.5
     - ``loop``, model
   * - Closed-loop -3 dB (MHz)
     - 2.92
     - 2.61
     - 3.34
     - ``loop``, model
   * - Lock after band search (us)
     - 1.75
     - 2.67
     - 1.28
     - ``loop``, model
   * - Integrated jitter, 10 kHz to 50 MHz (ps rms, estimate)
     - 0.653
     - 0.610
     - 0.572
     - ``loop``, model
   * - of it oscillator, proportional pump, integral pump (ps)
     - 0.434, 0.303, 0.346
     - 0.314, 0.328, 0.378
     - 0.344, 0.279, 0.320
     - ``loop``, model
   * - of it resistor, reference, divider and PFD (ps)
     - 0.082, 0.097, 0.100
     - 0.080, 0.093, 0.094
     - 0.082, 0.102, 0.107
     - ``loop``, model
   * - Reference spur at 3.2 GHz and at 1.6 GHz (dBc)
     - -60.5, -66.5
     - -59.5, -65.5
     - -58.8, -64.8
     - ``pump``, schematic
   * - Pump up/down mismatch, 0.3 to 1.4 V (%)
     - 0.19
     - 0.58
     - 0.11
     - ``pump``, schematic
   * - PFD reset pulse (ps)
     - 575
     - 795
     - 436
     - ``pump``, schematic
   * - Switching charge a cycle, proportional and integral pump (fC)
     - 0.39, 0.19
     - -0.19, 0.10
     - 0.38, 0.31
     - ``pump``, schematic
   * - Leakage into vi, pumps idle (nA)
     - 0.001
     - 0.053
     - 0.000
     - ``pump``, schematic
   * - Quadrature error without mismatch at the CMOS outputs (deg)
     - -0.32
     - -0.35
     - -0.27
     - ``quadrature``, schematic
   * - Quadrature error at the CMOS outputs, 20 samples at tt: mean, sigma, mean less and plus 3 sigma (deg)
     - -0.67, 0.96, -3.54, +2.20
     -
     -
     - ``quadrature``, schematic; misses the ±3° row
   * - Initial phase step (ps)
     - 1099.6
     - 1099.7
     - 1100.1
     - ``loop_tran``, schematic
   * - Settled phase error, closed loop (ps)
     - 4.21
     - 9.43
     - 0.68
     - ``loop_tran``, schematic
   * - Static offset at the end, transistors and model (ps)
     - -23.8, -41.8
     - -41.8, -66.5
     - -19.0, -27.0
     - ``loop_tran``
   * - Frequency error at release, transistors (%)
     - 0.442
     - 0.327
     - 0.307
     - ``loop_tran``, schematic
   * - Largest gap between model and transistors (% of the step)
     - 9.7
     - 11.1
     - 7.6
     - ``loop_tran``
   * - CPU seconds of ``loop`` and ``loop_tran``
     - 567, 1355
     - 415, 1038
     - 442, 1217
     - one thread each

The pump bench judges the spur at the slow corner alone, so its figures at tt and fast, and the pump's
mismatch, reset pulse, switching charge and leakage at all three corners, come from
``signoff sim signoff/amrpll.toml pump --corner tt,slow,fast`` on the circuits before the divider was drawn
(the CI run gives the same -59.5 dBc, 0.58% and 795 ps at slow). The CPU seconds are those of the CI run,
with every core busy. The lock band of
``vco_range`` (8, 7 and 9) differs from that of ``loop`` because ``vco_range`` runs at 6.25 ps and the loop
benches at 12.5 ps, where the trapezoidal rule pulls the tank about 0.5% low. Each bench measures its
curves at its own step, so the loop and its model agree.

Power at tt from the ``power`` bench (schematic with the extracted divider), the top level with its outputs loaded by the kit cells:

.. list-table::
   :header-rows: 1

   * - Domain
     - mW
   * - Oscillator and bank (``vdd_osc``)
     - 5.82
   * - CML divider and output buffers with their loads (``vdd_div``)
     - 11.22
   * - Feedback divider, reference and feedback buffers (``vdd_fb``)
     - 0.18
   * - PFD, pumps and filter (``vdd_cp``)
     - 1.46
   * - Bias, with the currents it delivers (``vdd_bias``)
     - 2.00
   * - Total
     - 20.68

Loop settling and lock detection are two different figures. The loop settles to within 50 ps of its
locked offset in 1.75, 2.67 and 1.28 us at tt, slow and fast after vi is released (``loop``, model, worst of either residual sign and 16
starting phases). ``locked`` rises 768 reference cycles (7.7 us) after the release in the normal
start at each corner's band table (``logic`` bench), because lock is qualified over 768 cycles.

The jitter is an estimate from simulated sensitivities and device noise: the oscillator's impulse
sensitivity function from 32 charge kicks in one transient, ``.noise`` at 16 bias points of its cycle, the
pumps' ``.noise`` weighted by their on-time at lock, the filter resistor, an assumed divider and PFD floor
of -153 dBc/Hz at the input, and a crystal reference profile (-140 dBc/Hz at 10 kHz, -155 dBc/Hz floor).
ngspice runs are noiseless in transient, so no transient's jitter is reported as random jitter.

The static phase offset that the model puts at the end of the closed-loop run is -41.8, -66.5 and -27.0 ps at
tt, slow and fast, against -23.8, -41.8 and -19.0 ps on transistors (``loop_tran``). The model's locked offset
e0, where the integral pump's net charge a cycle is zero, is -12.3, -6.8 and -19.5 ps (``loop``).

.. image:: lock_transient_tt.png

.. image:: phase_noise_tt.png

.. image:: tuning_curves.png
