amrpll datasheet
================

amrpll multiplies a 100 MHz reference by 32 in an integer-N charge-pump loop and delivers 1.6 GHz I and Q
clocks. The oscillator is a complementary LC core at 3.2 GHz with a 4-bit switched MIM bank. The loop
filter has two paths. A 200 uA proportional pump drives a 20 kOhm poly resistor to vcm, shunted by a
ripple capacitor, and tunes a small varactor. A 20 uA integral pump charges 4 pF that tunes the main
varactor. A CML master-slave divider gives I from its master and Q from its slave, CML-to-CMOS buffers
drive the outputs, and a TSPC divide-by-16 closes the loop at the PFD. The logic in ``rtl/`` (sequencer,
band search, gain measurement, lock detector, frequency monitor, duty-cycle monitor and registers) runs on
the reference clock.

Operating conditions
--------------------

.. csv-table::
   :header-rows: 1
   :widths: 30 70

   Quantity, Range
   Supply, 1.71 to 1.89 V on every domain
   Junction temperature, -40 to 125 °C
   Reference, "100 MHz CMOS, through a kit input buffer"
   Output load, 100 fF of wire and one ``sky130_fd_sc_hd__clkbuf_16`` on each output

Every analog figure is given at tt, slow and fast. The loop-gain rows are also given at ss_cold and
ff_hot, two crossings of the specification's ranges. The coil's Q is a corner parameter because the coil
is a pi model outside the IP.

.. csv-table::
   :header-rows: 1

   Corner, Process, Supply (V), Temperature (°C), R and C, Coil Q
   tt, tt, 1.8, 27, typical, 11
   slow, ss, 1.71, 125, high, 10
   fast, ff, 1.89, -40, low, 12
   ss_cold, ss, 1.71, -40, high, 11
   ff_hot, ff, 1.71, 125, high, 10

Ports
-----

A chip team sees these ports of the IP.

.. csv-table::
   :header-rows: 1
   :widths: 30 10 8 52

   Port, Direction, Width, Description
   ``vdd_osc``, supply, 1, oscillator and bank
   ``vdd_div``, supply, 1, CML divider and output buffers
   ``vdd_fb``, supply, 1, "feedback divider, reference and feedback buffers"
   ``vdd_cp``, supply, 1, "PFD, pumps and loop filter"
   ``vdd_bias``, supply, 1, bias
   ``vss``, supply, 1, ground
   ``ref_clk``, in, 1, 100 MHz reference
   ``rst_n``, in, 1, "asynchronous reset, active low"
   ``reg_addr``, in, 4, register address
   ``reg_wdata``, in, 8, write data
   ``reg_we``, in, 1, "write strobe, sampled on the rising edge of ``ref_clk``"
   ``reg_rdata``, out, 8, "read data, one cycle after the address"
   "``out_i_p``, ``out_i_n``, ``out_q_p``, ``out_q_n``", out, 1 each, 1.6 GHz CMOS quadrature clocks
   ``locked``, out, 1, lock qualified
   ``cal_done``, out, 1, band search and gain measurement finished
   ``cal_fail``, out, 1, "kept band further off than the fail limit, or a loop gain more than 20% past the trim's reach"
   ``freq_alarm``, out, 1, frequency monitor alarm
   ``duty_alarm``, out, 1, duty-cycle monitor alarm

The supply domains are joined at the chip level. They are separate in the IP so that each domain's
current can be measured and the tank and pumps can have their own clean supply.

The IP is delivered as the analog top level (subcircuit ``pll``) and the logic (module ``amrpll_logic``).
Both carry the IP's ports above, the supplies and outputs on ``pll`` and the register port and status on
the logic, and they connect to each other as follows. The logic notes (amrpll logic) describe its
sequence, band search, gain measurement and monitors.

.. csv-table::
   :header-rows: 1
   :widths: 20 22 8 50

   Logic port, ``pll`` pin, To, Description
   ``fb_clk``, ``fb_clk``, logic, "divided oscillator, 100 MHz at lock"
   ``band[3:0]``, ``band0`` to ``band3``, pll, "bank code, a higher code is a lower frequency"
   ``bias_en``, ``bias_en``, pll, enables the bias cell and the pumps' bias
   ``vco_en``, ``vco_en``, pll, enables the oscillator's tail current
   ``vi_hold``, ``vi_hold``, pll, ties vi to vmid during the band search and the gain measurement
   ``cp_en``, ``cp_en``, pll, "releases the PFD, which is held in reset while it is low"
   ``kv_step[1:0]``, "``kv_src``, ``kv_snk``", pll, "calibration leg, bit 0 sources into vp and bit 1 sinks from it"
   ``cp_trim[5:0]``, ``cp_trim0`` to ``cp_trim5``, pll, "trim code of both pumps' current, (24 + code)/54 of nominal"
   ``duty_sel[3:0]``, ``duty_sel0`` to ``duty_sel3``, pll, "duty-cycle monitor selection, 1:0 the output, 2 the threshold (1 the low one), 3 swaps the comparator's inputs. It changes only on a rising edge of ``ref_clk`` and no sooner than 1 ns after it, because the comparator decides on that edge with the selection of the cycle before (a minimum output delay of -1.0 ns against ``ref_clk`` in the logic's constraints)"
   ``duty_cmp``, ``duty_cmp``, logic, "decision of the duty-cycle monitor's auto-zeroed comparator on the selection of the cycle before, read on the next rising edge of ``ref_clk``"

Registers
---------

Unlisted addresses read as zero. Control bits are cleared by reset.

.. csv-table::
   :header-rows: 1
   :widths: 8 14 14 64

   Address, Name, Access, Bits
   0x0, CONTROL, read/write, "0: re-search enable (0 after reset), 1: manual band enable, 2: restart (write 1, reads 0)"
   0x1, MANUAL_BAND, read/write, 3:0 band used when manual band is enabled
   0x2, STATUS, "read, bit 4 write 1 to clear", "0: ``locked``, 1: ``cal_done``, 2: ``cal_fail``, 3: ``freq_alarm``, 4: alarm sticky, 7:5: state code"
   0x3, THRESHOLD, read/write, "monitor threshold in counts of 1,024, default 3. ``freq_alarm`` sets when the window differs from 1,024 by at least the threshold and clears when it differs by at most the threshold less 3, so a threshold under 3 holds the alarm until the next search or reset"
   0x4, MONITOR, read, "last window sum less 1,024, signed, saturated at -128 and 127"
   0x5, FAIL_LIMIT, read/write, "largest kept error in counts of 1,024, default 20"
   0x6, KEPT_BAND, read, "3:0 band kept by the last search, 7: kept band runs fast"
   0x7, CAL_ERROR, read, "error of the kept band in counts of 1,024, saturated at 255"
   0x8, GAIN_LOW, read, 7:0 of the last gain measurement's count difference (read it first)
   0x9, GAIN_HIGH, read, "14:8 of the difference as read with GAIN_LOW, 7: sign"
   0xA, TRIM, read, "5:0 ``cp_trim`` in use, 6: saturated at code 0, 7: saturated at code 63"
   0xB, TRIM_CONTROL, read/write, "5:0 manual code (30 after reset), 6: skip the gain measurement and use the manual code"
   0xC, DUTY_STATUS, "read, bit 7 write 1 to clear", "1:0: output of the last slot that tripped (0 ``out_i_p``, 1 ``out_i_n``, 2 ``out_q_p``, 3 ``out_q_n``, 0 after reset), 2: sign of that trip (1 above 52%, 0 below 48%), 3: ``duty_alarm``, 4: monitor running (``locked`` high), 6:5: read 0, 7: duty alarm sticky"
   0xD, DUTY_CHECK, read, "plain less swapped decisions beyond in the last completed slot, signed, -32 to +32 (0 after reset), written at the start of the next slot. It reads 0 for an output further than the comparator's residual offset Vos from its threshold. Within Vos it reads +32 at the high threshold and -32 at the low one for Vos positive at the output's side of the plain order (bit 3 of ``duty_sel`` at 0), and the opposite for Vos negative"

Both sticky bits (STATUS bit 4 and DUTY_STATUS bit 7) are set while their alarm is high and are cleared
by writing 1 to them while the alarm is low. A clear written while the alarm is high has no effect.

.. csv-table::
   :header-rows: 1
   :widths: 20 80

   State code, State
   0, "off, right after reset"
   1, bias starting
   2, oscillator starting
   3, "band search, vi held"
   4, "vi released, pumps still off"
   5, tracking
   6, "calibration failed, vi held"
   7, "gain measurement, vi held"

Start-up
--------

After reset the sequencer enables the bias, then the oscillator, and holds vi at vmid for the band search
and the gain measurement on the kept band. It then releases vi and raises ``cp_en`` one cycle later, so
that the PFD starts from reset. ``cal_done`` rises at the end of the measurement. Lock is qualified over
768 cycles, and the loop settles well inside them (lock after the release of vi, under Loop).

.. csv-table::
   :header-rows: 1
   :widths: 46 12 24 18

   Step, State code, Reference cycles, Time
   Reset synchroniser and off state, 0, 3,
   Bias starting, 1, 64,
   Oscillator starting, 2, 64,
   "Band search, vi held", 3, "3 + 4 × 273 + 2 × 1,041 = 3,177", 31.8 us
   "Gain measurement, vi held, to the release", 7, "33,346", 333.5 us
   Release of vi after ``rst_n`` rises, 4, "36,654", 366.5 us
   ``cp_en`` after the release, 4, 1,
   ``locked`` after the release, 5, 768, 7.7 us

Blocks
------

.. csv-table::
   :header-rows: 1
   :widths: 14 86

   Cell, Content
   ``pfd``, "two ``dfrtp_1`` flip-flops, NAND and AND reset path gated by ``en``, skewed switch drivers"
   ``cp``, "current-steering pump with a replica amplifier holding the dummy branch, and a replica branch with a trim loop that matches up and down currents, sized by ``ratio`` (1 for the proportional pump, 0.1 for the integral pump), and a calibration leg of 1/40 of the pump's current that sources into or sinks from the output while ``kv_src`` or ``kv_snk`` is high"
   ``loop_filter``, "20 kOhm poly resistor, 0.25 pF ripple capacitor, 4 pF integral capacitor, hold gate"
   ``bias``, "vdd over poly reference with start-up, a self-biased reference for the oscillator, a pump reference that mixes the two for its temperature slope and is trimmed by ``cp_trim`` to (24 + code)/54 of nominal, cascoded outputs, vcm and vmid from a replica of the tank common mode, vcm filtered by 2 MOhm and 10 pF ahead of a low-noise buffer"
   ``vco``, "NMOS and PMOS LVT cross-coupled pairs, 3 mA tail, main and proportional varactors whose wells are fed through 2 kOhm of poly"
   ``capbank``, "fixed MIM and four binary MIM-switch-MIM bits, off switches resting at 0.55 vdd"
   ``coil``, "2 nH pi model, Q from the corner parameter ``coil_q``"
   ``cml_div2``, "master-slave CML latches with resistive loads, AC-coupled clock, exactly symmetric, drawn by ``layout/cml_div2.py``"
   ``cml2cmos``, "differential amplifier that clips, an AC-coupled first inverter whose bias comes from a duty servo on each rail (its output low-passed and compared with vdd/2 by a long-channel OTA), two inverters, cross-coupled aligning inverters"
   ``tspc_div16``, four TSPC divide-by-2 stages
   ``duty_filter``, "59 kOhm poly into 0.4 pF, then 6 kOhm into 0.5 pF, one on each output"
   ``duty_monitor``, "the four filters, a ladder of 25 equal poly units giving 0.48, 0.5 and 0.52 of ``vdd_div``, low-threshold switches that select an output and a threshold and swap them, an auto-zeroed preamplifier on two 50 fF sampling capacitors, a StrongARM latch and a latch that holds its decision"

Sources and runs
----------------

Every figure below names its bench and its run, and says which netlist it comes from.

.. csv-table::
   :header-rows: 1
   :widths: 30 70

   Source, Netlist
   model, "the sampled loop model, fitted at each corner to block measurements on the schematic"
   schematic with extracted divider, "transistors with junction areas and estimated wire loads, with the CML divider's extracted netlist (capacitance only) in every bench that holds it (``vco_range``, ``power``, ``loop``, ``loop_tran``, ``pump``, ``noise`` and ``quadrature``)"
   schematic, the same before the divider was drawn
   extracted layout, the drawn divider alone
   logic bench, the RTL in Icarus around the model
   schematic with extracted divider and RTL, the closed loop on transistors with the RTL of ``rtl/`` acting on it through ``d_cosim``
   flow, "the RTL synthesised, placed and routed by the stock OpenROAD flow for sky130hd, timed at the kit's slow and fast Liberty"

Most figures come from the CI run. The others come from single-bench runs, as the tables say.

.. csv-table::
   :header-rows: 1
   :widths: 18 82

   Run, What was run
   CI, "``signoff run signoff/amrpll.toml`` of ``make ci`` in ``.ci/run`` on a clean clone with an empty HOME on 2026-12-24, held to two cores with one sign-off run a core, the logic in the closed loop, the flow and the two planted faults of this configuration, which ended in SIGNOFF PASS with all 33 of its spec rows met and both faults caught"
   CI divider, "``signoff run signoff/cml_div2.toml`` of the same ``make ci``, which ended in SIGNOFF PASS"
   pump sweep, "``signoff sim signoff/amrpll.toml pump --corner tt,slow,fast`` on the circuits before the divider was drawn"
   toggle sweep, "a copy of the quadrature deck of ``signoff/cml_div2.toml`` over 40 cycles at slow on the resized divider, which checks a ratio of 2 within 0.1% at the divider's own outputs"

In the tables below Typ is the tt figure, and Min and Max are the extremes over the corners at which the
row was measured, with the corner that gave each. Where tt is itself an extreme, the figure of the third
corner is given below the table. A row judged at one corner gives that corner's figure alone. Limits are
the specification's.

Oscillator and tuning
---------------------

.. csv-table::
   :header-rows: 1
   :widths: 30 9 8 9 10 14 8 6

   Parameter, Min, Typ, Max, Limit, Source, Bench, Run
   Lowest frequency of the lowest band (GHz), 2.818 (slow), 2.853, 2.876 (fast), at most 3.12, schematic with extracted divider, ``vco_range``, CI
   Highest frequency of the highest band (GHz), 3.491 (slow), 3.547, 3.571 (fast), at least 3.28, schematic with extracted divider, ``vco_range``, CI
   Least overlap of adjacent bands (MHz), 66.2 (slow), 125.3, 173.2 (fast), at least 0, schematic with extracted divider, ``vco_range``, CI
   "Largest gate-oxide voltage, bank and core (V)", 1.811 (slow), 1.867, 1.938 (fast), at most 2.07, schematic with extracted divider, ``vco_range``, CI
   Swing at the lock band (V peak differential), 1.154 (slow), 1.290, 1.330 (fast), , schematic with extracted divider, ``vco_range``, CI
   Least swing of any band (V peak differential), 0.888 (slow), 1.087, 1.191 (fast), , schematic with extracted divider, ``vco_range``, CI
   Tank common mode (V), 0.874 (slow), 0.984, 1.122 (fast), , schematic with extracted divider, ``vco_range``, CI

.. figure:: tuning_curves.png

   Tuning curves of the 16 bands at tt, slow and fast (``vco_range``, schematic with extracted divider,
   CI run), drawn by ``doc/plots.py`` through ``make plots``.

Loop
----

These rows were measured at tt, slow and fast.

.. csv-table::
   :header-rows: 1
   :widths: 30 9 8 9 10 14 8 6

   Parameter, Min, Typ, Max, Limit, Source, Bench, Run
   vcm from the bias cell (V), 0.644 (slow), 0.697, 0.805 (fast), , schematic with extracted divider, ``loop``, CI
   vmid from the bias cell (V), 0.519 (slow), 0.566, 0.666 (fast), , schematic with extracted divider, ``loop``, CI
   Lock band, 5 (slow), 5, 5 (fast), , schematic with extracted divider, ``loop``, CI
   Frequency of the lock band at vmid (GHz), 3.1806 (slow), 3.1954, 3.1954 (tt), , schematic with extracted divider, ``loop``, CI
   Kvi at the lock vi (MHz/V), 164.5 (slow), 237.6, 272.2 (fast), , schematic with extracted divider, ``loop``, CI
   Filter resistor (kOhm), 17.14 (fast), 19.97, 23.29 (slow), , schematic with extracted divider, ``loop``, CI
   Capacitance at vp (fF), 715 (slow), 753, 792 (fast), , schematic with extracted divider, ``loop``, CI
   Capacitance at vi (fF), 4568 (fast), 4862, 5194 (slow), , schematic with extracted divider, ``loop``, CI
   Closed-loop -3 dB frequency (MHz), 2.79 (slow), 2.90, 2.96 (fast), , model, ``loop``, CI
   Locked phase offset e0 (ps), -2.7 (slow), -1.5, 1.8 (fast), , model, ``loop``, CI

These rows were measured at tt, slow, fast, ss_cold and ff_hot. The design notes (Loop-gain
calibration) give each corner's figure. The bandwidth at the other end of the temperature range is
measured at ss_cold and ff_hot alone, on the same band with the same code and the coil's Q of the
corner.

.. csv-table::
   :header-rows: 1
   :widths: 30 9 8 9 10 14 8 6

   Parameter, Min, Typ, Max, Limit, Source, Bench, Run
   Count difference of the gain measurement at code 32, 88 (ss_cold), 115, 207 (ff_hot), , schematic with extracted divider, ``loop``, CI
   ``cp_trim`` code, 3 (ff_hot), 25, 40 (ss_cold), , schematic with extracted divider, ``loop``, CI
   Kvp at vcm (MHz/V), 80.9 (slow), 110.0, 176.5 (ff_hot), , schematic with extracted divider, ``loop``, CI
   Proportional pump current at the code (uA), 92.5 (ff_hot), 181.1, 207.3 (slow), , schematic with extracted divider, ``loop``, CI
   Open-loop bandwidth at the nominal code (MHz), 1.707 (slow), 2.237, 3.744 (ff_hot), , model, ``loop``, CI
   Open-loop bandwidth (MHz), 1.976 (slow), 2.041, 2.091 (fast), 1.5 to 2.5, model, ``loop``, CI
   "Bandwidth at the other end of the temperature range, same code, coil Q held (MHz)", 1.869 (ss_cold at 125 °C), , 1.965 (ff_hot at -40 °C), 1.5 to 2.5, model, ``loop``, CI
   Phase margin (deg), 69.1 (fast), 69.2, 70.5 (slow), at least 55, model, ``loop``, CI
   Lock after the release of vi (us), 1.50 (fast), 1.58, 2.42 (slow), at most 10, model, ``loop``, CI

The lock time is the time for the loop to settle within 50 ps of its locked offset after vi is released,
the worst of either residual sign and 16 starting phases. The locked offset e0 is where the integral
pump's net charge a cycle is zero.

Noise and spurs
---------------

.. csv-table::
   :header-rows: 1
   :widths: 30 9 8 9 10 14 8 6

   Parameter, Min, Typ, Max, Limit, Source, Bench, Run
   "Integrated jitter, 10 kHz to 50 MHz, estimate (ps rms)", 0.576 (fast), 0.748, 0.815 (slow), at most 1.5 at tt (stretch 1.2), model, ``loop``, CI
   of it oscillator (ps), , 0.314, , , model, ``loop``, CI
   of it proportional pump (ps), , 0.336, , , model, ``loop``, CI
   of it integral pump (ps), , 0.381, , , model, ``loop``, CI
   of it filter resistor (ps), , 0.090, , , model, ``loop``, CI
   of it vcm (ps), , 0.043, , , model, ``loop``, CI
   of it reference (ps), , 0.097, , , model, ``loop``, CI
   of it divider chain and PFD (ps), , 0.428, , , model, ``loop``, CI
   "Phase noise at 1 MHz, estimate (dBc/Hz)", -107.3 (fast), -104.7, -104.1 (slow), , model, ``loop``, CI
   Reference spur at 3.2 GHz (dBc), -60.5 (tt), -60.5, -58.8 (fast), at most -40 at slow, schematic, ``pump``, pump sweep
   Reference spur at 1.6 GHz (dBc), -66.5 (tt), -66.5, -64.8 (fast), , schematic, ``pump``, pump sweep

The jitter is an estimate from simulated sensitivities and device noise (design notes, Noise), and it is
judged at tt. The pump bench judges the spur at slow alone. The CI run gives -60.69 dBc at slow, and
the pump sweep, an earlier run (Runs), gave -59.5 dBc.

.. figure:: phase_noise_tt.png

   Phase noise by source at tt, an estimate (``loop``, model, CI run). Its total integrates to
   0.748 ps rms over the shaded band from 10 kHz to 50 MHz. Drawn by ``doc/plots.py`` through
   ``make plots``.

Charge pumps
------------

.. csv-table::
   :header-rows: 1
   :widths: 30 9 8 9 10 14 8 6

   Parameter, Min, Typ, Max, Limit, Source, Bench, Run
   "Up/down mismatch, 0.3 to 1.4 V (%)", 0.11 (fast), 0.19, 0.58 (slow), , schematic, ``pump``, pump sweep
   PFD reset pulse (ps), 436 (fast), 575, 795 (slow), , schematic, ``pump``, pump sweep
   "Switching charge a cycle, proportional pump (fC)", -0.19 (slow), 0.39, 0.39 (tt), , schematic, ``pump``, pump sweep
   "Switching charge a cycle, integral pump (fC)", 0.10 (slow), 0.19, 0.31 (fast), , schematic, ``pump``, pump sweep
   "Leakage into vi, pumps idle (nA)", 0.000 (fast), 0.001, 0.053 (slow), , schematic, ``pump``, pump sweep

The proportional pump's switching charge at fast is 0.38 fC. The pump sweep is an earlier run (Runs). The CI
run, at the nominal code 30, gives 0.43% mismatch and a 794 ps reset pulse at slow.

Quadrature
----------

The quadrature error is the worst of the four quarter-period spacings of the outputs, with its sign:
rising ``out_i_p`` to rising ``out_q_p``, then to falling ``out_i_p``, to falling ``out_q_p`` and back to
rising ``out_i_p``, each as a delay times 360° over the output period, less 90°, averaged over 6 output
cycles. The rails are read single-ended at half the supply, so a duty-cycle error counts. The divider's own
error is the same figure at its differential outputs, from the same run.

.. csv-table::
   :header-rows: 1
   :widths: 30 9 8 9 10 14 8 6

   Parameter, Min, Typ, Max, Limit, Source, Bench, Run
   Error without mismatch at the CMOS outputs (deg), -0.12 (slow), +0.13, +0.13 (tt), within ±3, schematic with extracted divider, ``quadrature``, CI
   Divider's own error without mismatch (deg), -0.07 (slow), -0.03, +0.07 (fast), , schematic with extracted divider, ``quadrature``, CI
   "Largest duty error of any output without mismatch (%)", -0.011 (fast), +0.033, +0.033 (tt), , schematic with extracted divider, ``quadrature``, CI
   "Error under mismatch at the CMOS outputs, mean and sigma of 20 samples (deg)", "-0.19, 0.77 (fast)", "-0.11, 0.80", "-0.11, 0.80 (tt)", , schematic with extracted divider, ``quadrature``, CI
   "Error under mismatch at the CMOS outputs, mean less and plus 3 sigma (deg)", "-2.49, +2.11 (fast)", "-2.52, +2.29", "-2.52, +2.29 (tt)", "within ±3, met", schematic with extracted divider, ``quadrature``, CI
   "Largest duty error of any output under mismatch (%)", -0.158 (slow), "-0.125 to +0.181", +0.181 (tt), , schematic with extracted divider, ``quadrature``, CI
   "Largest move of any duty servo from the trip point (mV)", 29.5 (slow), 35.8, 39.5 (fast), , schematic with extracted divider, ``quadrature``, CI
   "Divider's own error under mismatch, mean and sigma (deg)", "-0.10, 0.67 (slow)", "+0.00, 0.69", "-0.12, 0.96 (fast)", , schematic with extracted divider, ``quadrature``, CI
   "Divider's own error under mismatch, mean less and plus 3 sigma (deg)", "-2.10, +1.90 (slow)", "-2.08, +2.08", "-2.99, +2.75 (fast)", , schematic with extracted divider, ``quadrature``, CI

Min and Max of the mismatch rows are the corners of least and most sigma. Under mismatch at tt the
outputs give -0.11 and 0.80° (mean, sigma), -2.52 and +2.29° (mean less and plus 3 sigma). The duty
servos hold each output's duty within 0.19% of 50% in every sample. Without mismatch the third corner, fast, gives
+0.02°. The outputs are loaded by their wire, the kit Liberty input capacitance of their
``clkbuf_16`` and the duty-cycle monitor's filters.

The mismatch rows are met. The drawn divider meets its own row at its own outputs, loaded by the buffers
(-1.88 and +2.01°, extracted layout, CI divider run).

Closed loop on transistors
--------------------------

The closed loop runs with every analog block as transistors and the divider extracted, and with the
logic of ``rtl/`` acting on it through ``d_cosim``. It starts from the state after a restart with manual
band, on the band that the search would keep, and releases vi with a frequency error of at least 0.2%.
The model is started from the same state (design notes, Logic in the closed loop).

.. csv-table::
   :header-rows: 1
   :widths: 30 9 8 9 10 14 8 6

   Parameter, Min, Typ, Max, Limit, Source, Bench, Run
   Initial phase step (ps), 1091.5 (fast), 1095.2, 1098.4 (slow), at least 1000, schematic with extracted divider, ``loop_tran``, CI
   Settled phase error (ps), 0.49 (fast), 3.97, 3.97 (tt), at most 50, schematic with extracted divider, ``loop_tran``, CI
   Static offset at the end (ps), -15.4 (tt), -15.4, -1.8 (fast), within ±100, schematic with extracted divider, ``loop_tran``, CI
   Static offset at the end (ps), -19.9 (tt), -19.9, 9.3 (slow), , model, ``loop_tran``, CI
   Frequency error at release (%), -0.553 (slow), 0.250, 0.250 (tt), , schematic with extracted divider, ``loop_tran``, CI
   Largest gap between model and transistors (% of the step), 9.4 (tt), 9.4, 19.3 (slow), at most 20, model and schematic with extracted divider, ``loop_tran``, CI

Where tt is an extreme, the third corner gives a settled error of 0.49 ps (slow), a static offset of
-3.5 ps (slow) and +1.0 ps in the model (fast), and a frequency error at release of -0.250% (fast).
Each corner runs at the trim code of its own gain measurement (25, 39 and 15 at tt, slow and fast), and
slow on band 5. The settled error is the largest deviation of
t(fb) - t(ref) from its mean over the last 20 reference cycles, and that mean is the static offset.

In the same runs the lock detector's count ended at 0 and ``freq_alarm`` never rose (design notes, Logic
in the closed loop).

.. figure:: lock_transient_tt.png

   Closed loop at tt on transistors with the extracted divider against the model (``loop_tran``, CI run),
   phase error by reference cycle and the two control voltages, drawn by ``doc/plots.py`` through
   ``make plots``.

Power
-----

.. csv-table::
   :header-rows: 1
   :widths: 30 9 8 9 10 14 8 6

   Parameter, Min, Typ, Max, Limit, Source, Bench, Run
   Power of the analog blocks (mW), , 31.65, , at most 36 at tt, schematic with extracted divider, ``power``, CI

The ``power`` bench runs the top level with its outputs loaded by the kit cells. Its operating point holds
vi at 0.84 V and a switch then pulls it to vmid over the first 3 ns. Over the window from 30 to 50 ns vmid
is 0.535 V and vi 0.492 to 0.491 V at tt, because the pumps run against the hold gate. The domains take
this share at tt. The duty-cycle monitor takes 0.094 mW of it (its own section).

.. csv-table::
   :header-rows: 1
   :widths: 80 20

   Domain, mW
   Oscillator and bank (``vdd_osc``), 5.88
   "CML divider, output buffers with their loads and the duty-cycle monitor (``vdd_div``)", 21.90
   "Feedback divider, reference and feedback buffers (``vdd_fb``)", 0.18
   "PFD, pumps and filter (``vdd_cp``)", 1.38
   "Bias, with the currents it delivers (``vdd_bias``)", 2.32
   Total, 31.65

Duty-cycle monitor
------------------

While ``locked`` is high the monitor checks that each output is high for 48 to 52% of its period. Each
output drives its own filter (59 kOhm into 0.4 pF, then 6 kOhm into 0.5 pF), the same load on all four. A
clocked comparator compares one filtered output at a time with 0.52 or 0.48 of ``vdd_div`` from one
resistor ladder, and its inputs are swapped on alternate decisions. While ``ref_clk`` is high its
preamplifier stores its own offset on two sampling capacitors, while ``ref_clk`` is low it takes the
output and the threshold, and the latch decides on the rising edge. ``duty_cmp`` holds that decision
until the next rising edge, where the logic reads it.

The logic visits the eight pairs of output and threshold in turn, 8 settling cycles and 64 decisions
each, and a pair trips when at least 48 decisions say beyond. It counts the plain and the swapped
decisions apart and keeps their difference for the last pair in DUTY_CHECK. A pass takes 576 reference
cycles, so a 5% error is flagged within 1,024. ``duty_alarm`` rises at the end of a tripping pair and
falls at the end of the first whole pass with no trip, or when ``locked`` falls. DUTY_STATUS names the
output and the sign of the last trip.

.. csv-table::
   :header-rows: 1
   :widths: 40 60

   Timing at the cell, Value
   ``duty_sel`` after the rising edge of ``ref_clk``, at least 1 ns
   ``duty_cmp`` after the rising edge of ``ref_clk``, 0.59 ns (fast) to 2.14 ns (slow)

The ``duty`` bench drives the four filters through kit ``clkinv_16`` cells at 1.6 GHz, with both rails
of each pair at the same duty, and steps the filters' inputs across each threshold and back at the
reference rate (design notes, duty-cycle monitor cell). Each trip point is the worst of the four
outputs, the one furthest from 2%, as a duty at the pins. The drivers' mean lies 0.29% of duty under
their duty at half the supply at tt, which moves the high trip out and the low one in by that much.

.. csv-table::
   :header-rows: 1
   :widths: 30 9 8 9 10 14 8 6

   Parameter, Min, Typ, Max, Limit, Source, Bench, Run
   "Trip point of the high threshold, above 50% (%)", 1.89 (slow), 2.35, 2.46 (fast), 1 to 3, schematic, ``duty``, CI
   "Trip point of the low threshold, below 50% (%)", 1.69 (fast), 1.86, 2.37 (slow), 1 to 3, schematic, ``duty``, CI
   "Trip point of the high threshold under mismatch, mean less and plus 3 sigma of 20 samples (%)", , "2.25, 2.64", , 1 to 3 at tt, schematic, ``duty``, CI
   "Trip point of the low threshold under mismatch, mean less and plus 3 sigma of 20 samples (%)", , "1.71, 2.16", , 1 to 3 at tt, schematic, ``duty``, CI
   "High trip, plain and swapped decisions alone (%)", "1.89, 1.89 (slow)", "2.40, 2.35", "2.45, 2.45 (fast)", , schematic, ``duty``, CI
   "Low trip, plain and swapped decisions alone (%)", "1.74, 1.69 (fast)", "1.91, 1.86", "2.36, 2.36 (slow)", , schematic, ``duty``, CI
   "Residual offset of the comparator, high and low threshold (mV)", "0, 0 (slow)", "+0.45, -0.45", "0, -0.47 (fast)", , schematic, ``duty``, CI
   "Residual offset under mismatch, sigma at the high and low threshold (mV)", , "1.77, 1.97", , , schematic, ``duty``, CI
   Power of the monitor (mW), 0.085 (slow), 0.094, 0.113 (fast), at most 0.3 at tt, schematic, ``duty``, CI

The residual offset is read to a quarter of the sweep's step (0.45 mV). A step needs both halves to say
beyond, so the offset moves each trip outward by its size.

Logic
-----

The logic bench has no analog corner, so its figures stand in the Typ column (design notes, Logic).

.. csv-table::
   :header-rows: 1
   :widths: 30 9 8 9 10 14 8 6

   Parameter, Min, Typ, Max, Limit, Source, Bench, Run
   Failed bench cases, , 0, , 0, logic bench, ``logic``, CI
   Outputs unknown after reset, , 0, , 0, logic bench, ``logic``, CI
   Cycles from a 0.5% frequency error to the alarm, , 560, , at most 1024, logic bench, ``logic``, CI
   Calibration failure reported, , 1, , at least 1, logic bench, ``logic``, CI
   Cycles from the release to ``locked`` in a normal start, , 768, , , logic bench, ``logic``, CI

Logic flow
----------

The stock OpenROAD flow for sky130hd times the logic at the kit's ss 1.60 V 100 °C and ff 1.95 V -40 °C
Liberty, the nearest views to the slow and fast corners, with a 5% derate on both. The power uses
OpenSTA's default switching activity and not the logic's own, so it is an estimate.

.. csv-table::
   :header-rows: 1
   :widths: 30 9 8 9 10 14 8 6

   Parameter, Min, Typ, Max, Limit, Source, Bench, Run
   "Setup slack, worst of slow and fast, derated (ns)", 0.597 (slow), , 3.636 (fast), at least 0, flow, ``flow``, CI
   "Hold slack, worst of slow and fast, derated (ns)", 0.024 (fast), , 0.292 (slow), at least 0, flow, ``flow``, CI
   Detailed routing violations, , 0, , 0, flow, ``flow``, CI
   Standard cells, , "3,356", , , flow, ``flow``, CI
   Cell area (um²), , "32,530", , , flow, ``flow``, CI
   Die area (um²), , "75,500", , , flow, ``flow``, CI
   "Power, default activity (mW)", 4.48 (slow), , 6.54 (fast), , flow, ``flow``, CI

Divider layout
--------------

The divider is drawn by a klayout.db script, 33.2 by 72.6 um (2421.2 um²). In the CI divider run it
passed DRC (the kit's KLayout deck and Magic's full rules), LVS, the extraction and the planted layout
fault.

.. csv-table::
   :header-rows: 1
   :widths: 30 9 8 9 10 14 8 6

   Parameter, Min, Typ, Max, Limit, Source, Bench, Run
   Extracted wiring capacitance (fF), , 312.2, , , extracted layout, ``cml_div2.wiring_fF``, CI divider
   "Quadrature error at the divider's outputs, mean less and plus 3 sigma of 20 samples at tt (deg)", , "-1.88, +2.01", , within ±3 at tt, extracted layout, ``quadrature``, CI divider
   Highest input frequency divided by 2 (GHz), 7.5 (slow), , , , extracted layout, ``quadrature``, toggle sweep

.. figure:: cml_div2_layout.png

   Layout of ``cml_div2`` from ``build/layout/cml_div2.gds``, drawn by ``layout/plot_layout.py`` through
   ``make plots``.
