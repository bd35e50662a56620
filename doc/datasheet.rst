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
measurements on the schematic), or the logic bench (RTL in Icarus around the model). Nothing is drawn
yet, so no figure comes from an extracted layout.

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
     - master-slave CML latches with resistive loads, AC-coupled clock, exactly symmetric
   * - ``cml2cmos``
     - differential amplifier, self-biased inverters, cross-coupled aligning inverters
   * - ``tspc_div16``
     - four TSPC divide-by-2 stages

Results
-------

All figures are from the ``signoff run signoff/amrpll.toml`` that ``make ci`` ran on a clean clone on
2026-12-22. Corners are tt (1.8 V, 27 °C, coil Q 11), slow (ss, 1.71 V, 125 °C, high R and C, Q 10) and
fast (ff, 1.89 V, -40 °C, low R and C, Q 12).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Run
   * - Band union, lowest to highest (GHz)
     - 2.879 to 3.603
     - 2.845 to 3.549
     - 2.903 to 3.619
     - ``vco_range``, schematic
   * - Least band overlap (MHz)
     - 130.3
     - 71.0
     - 176.3
     - ``vco_range``, schematic
   * - Largest gate-oxide voltage, bank and core (V)
     - 1.876
     - 1.847
     - 1.941
     - ``vco_range``, schematic
   * - Swing at the lock band, least of any band (V peak differential)
     - 1.298, 1.087
     - 1.154, 0.875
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
     - 7, 3.2125
     - 6, 3.2139
     - 8, 3.2022
     - ``loop``, schematic
   * - Kvp at vcm, Kvi at the lock vi (MHz/V)
     - 101.0, 208.4
     - 76.8, 153.2
     - 127.8, 260.5
     - ``loop``, schematic
   * - Filter R (kOhm), vp node C, vi node C (fF)
     - 19.97, 752, 4756
     - 23.29, 715, 5065
     - 17.14, 788, 4441
     - ``loop``, schematic
   * - Open-loop bandwidth (MHz)
     - 2.050
     - 1.886
     - 2.282
     - ``loop``, model
   * - Phase margin (deg)
     - 69.4
     - 70.6
     - 68.3
     - ``loop``, model
   * - Closed-loop -3 dB (MHz)
     - 2.91
     - 2.65
     - 3.28
     - ``loop``, model
   * - Lock after band search (us)
     - 1.72
     - 2.39
     - 1.28
     - ``loop``, model
   * - Integrated jitter, 10 kHz to 50 MHz (ps rms, estimate)
     - 0.651
     - 0.606
     - 0.571
     - ``loop``, model
   * - of it oscillator, proportional pump, integral pump (ps)
     - 0.428, 0.300, 0.353
     - 0.308, 0.328, 0.376
     - 0.343, 0.275, 0.324
     - ``loop``, model
   * - of it resistor, reference, divider and PFD (ps)
     - 0.082, 0.097, 0.100
     - 0.080, 0.093, 0.095
     - 0.081, 0.102, 0.107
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
   * - Initial phase step (ps)
     - 1099.8
     - 1099.4
     - 1099.7
     - ``loop_tran``, schematic
   * - Settled phase error, closed loop (ps)
     - 4.50
     - 9.91
     - 1.33
     - ``loop_tran``, schematic
   * - Static offset at the end, transistors and model (ps)
     - -21.4, -42.6
     - -41.0, -72.5
     - -19.6, -26.9
     - ``loop_tran``
   * - Frequency error at release, transistors (%)
     - 0.523
     - 0.430
     - 0.337
     - ``loop_tran``, schematic
   * - Largest gap between model and transistors (% of the step)
     - 11.5
     - 14.7
     - 7.6
     - ``loop_tran``
   * - CPU seconds of ``loop`` and ``loop_tran``
     - 297, 747
     - 288, 735
     - 390, 811
     - one thread each

The pump bench judges the spur at the slow corner alone, so its tt and fast figures come from
``signoff sim signoff/amrpll.toml pump --corner tt,fast`` on the same circuits. The lock band of
``vco_range`` (8, 7 and 9) differs from that of ``loop`` because ``vco_range`` runs at 6.25 ps and the loop
benches at 12.5 ps, where the trapezoidal rule pulls the tank about 0.5% low. Each bench measures its
curves at its own step, so the loop and its model agree.

Power at tt from the ``power`` bench (schematic), the top level with its outputs loaded by the kit cells:

.. list-table::
   :header-rows: 1

   * - Domain
     - mW
   * - Oscillator and bank (``vdd_osc``)
     - 5.79
   * - CML divider and output buffers with their loads (``vdd_div``)
     - 7.84
   * - Feedback divider, reference and feedback buffers (``vdd_fb``)
     - 0.18
   * - PFD, pumps and filter (``vdd_cp``)
     - 1.49
   * - Bias, with the currents it delivers (``vdd_bias``)
     - 2.00
   * - Total
     - 17.29

Loop settling and lock detection are two different figures. The loop settles to within 50 ps of its
locked offset in 1.72, 2.39 and 1.28 us at tt, slow and fast after vi is released (``loop``, model, worst of either residual sign and 16
starting phases). ``locked`` rises 768 reference cycles (7.7 us) after the release in the normal
start at each corner's band table (``logic`` bench), because lock is qualified over 768 cycles.

The jitter is an estimate from simulated sensitivities and device noise: the oscillator's impulse
sensitivity function from 32 charge kicks in one transient, ``.noise`` at 16 bias points of its cycle, the
pumps' ``.noise`` weighted by their on-time at lock, the filter resistor, an assumed divider and PFD floor
of -153 dBc/Hz at the input, and a crystal reference profile (-140 dBc/Hz at 10 kHz, -155 dBc/Hz floor).
ngspice runs are noiseless in transient, so no transient's jitter is reported as random jitter.

The static phase offset that the model puts at the end of the closed-loop run is -42.6, -72.5 and -26.9 ps at
tt, slow and fast, against -21.4, -41.0 and -19.6 ps on transistors (``loop_tran``). The model's locked offset
e0, where the integral pump's net charge a cycle is zero, is -11.3, -5.3 and -19.0 ps (``loop``).

.. image:: lock_transient_tt.png

.. image:: phase_noise_tt.png

.. image:: tuning_curves.png
