Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. Each
finding below was worked by hand on a concrete case, and the plan was changed for it. A second reading of
the plan gave the cases S1 to S3, which were taken into the design with the closed loop on transistors.
The first transistor cut was then reviewed by reading its netlists and waveforms (C1 to C12), and the
change that feeds the pumps from the oscillator's self-biased reference was reviewed by a reviewer who had
only the specification, the plan and the change, by hand calculation (P1 to P6). The second landing
was reviewed by reading its netlists, model and CI results, with a clean-clone CI run, a logic testbench
kept apart from the project and three schematic mismatch samples of the divider (D1 to D5), and the plan's
changes for the loop-gain calibration and the duty-cycle monitor were reviewed before design work (D6 to
D10). The fourth landing was read with its clean-clone CI run, and nothing was run for that reading (E1
to E5). The duty servos and the resized divider were read with the same tree run whole on a clean clone
on six cores and held to two cores, and with two mismatch samples at slow in a longer deck (F1 to F5). Where the part that carries the test is not built yet, the table says so, and the case stands in
``signoff/pending`` with the rule that the part must follow.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A coil centre tap at VDD leaves the PMOS pair with no gate drive, so the swing falls to 0.60 V at
       the slow corner and the varactors need control voltages above the pumps' compliance.
     - high
     - The coil has no DC connection at its centre. The two pairs set the tank common mode near
       mid-supply, and vcm and vmid come from a replica of it.
     - ``vco_range`` prints ``tank_cm_v`` and ``swing_min_v`` at every corner.
   * - R2
     - A lock detector built on 64-cycle windows cannot see an open loop, a slow slip or an error below
       1.56%.
     - high
     - Running count of feedback minus reference edges, lock after 1,024 cycles within ±1, loss at ±2,
       cleared when vi is released. ``freq_alarm`` may also start a new search.
     - Logic bench cases ``pumps_disabled``, ``vi_at_rail`` and ``cycle_slip``. A single slip never reaches
       ±2, so in lock the detector also drops ``locked`` when its count stays off zero for 64 cycles.
   * - R3
     - A 3 us closed loop at 6.25 ps with the band sweep and the ISF kicks in the same bench overruns the
       30 minutes that sign-off allows a run.
     - high
     - The closed loop runs 1.0 us from a 1.1 ns step, at a 12.5 ps largest step. ``loop_tran``
       measures only the lock band and the preset it needs, at the loop's own time step, and sets
       ``minutes``. The design notes give the reasons for the shorter run and the longer step.
     - ``loop_tran`` prints ``cpu_seconds`` at every corner, within ``minutes`` (the run lasts 1.48 us at
       12.5 ps). The CI time is in the design notes.
   * - R4
     - One count of a 256-cycle band measurement is 0.39%, so a good code can raise ``cal_fail``.
     - medium
     - The two final candidates are measured over 1,024 cycles, and ``cal_fail`` compares with the
       varactor's reach less the drift allowance.
     - Logic bench cases ``target_between_bands`` (24 seeds, no false ``cal_fail``) and ``cal_impossible``
       (``cal_fail_detected``).
   * - R5
     - With Ii of 20 uA, 1 fC of switching charge or 100 nA of leakage gives 50 ps of static offset, so
       an absolute phase limit fails a locked loop.
     - medium
     - ``settled_error_ps`` is the largest deviation from the mean over the last 20 reference cycles,
       and the mean is printed as ``static_offset_ps``.
     - ``loop_tran`` prints both at every corner, and ``pump`` prints the mismatch, the switching charge
       and the leakage on vi at every corner.
   * - R6
     - The proportional varactor adds 0.22 to 0.34 pF on vp, which lowers the ripple pole and the phase
       margin.
     - medium
     - ``vco_range`` measures the vp and vi capacitance, and Cr is sized with that load included.
     - ``loop`` measures the vp port and the idle pumps' output capacitance and prints
       ``c_proportional_ff`` and the phase margin at every corner.
   * - R7
     - Kvp follows the oscillator swing, so the bandwidth can leave its window at the slow corner.
     - medium
     - The swing is held within ±15% of typical by the tail's reference, and Kvp is taken at each
       corner's swing.
     - ``vco_range`` prints ``swing_lock_v`` and ``loop`` prints ``kvp_mhz_per_v`` and ``bandwidth_mhz`` at
       every corner.
   * - R8
     - The jitter budget left out the integral pump, its largest in-band term.
     - medium
     - The budget has a line for each pump, and the integral pump's sources are degenerated.
     - ``loop`` prints the jitter of each source (``jitter_oscillator_ps``, ``jitter_proportional_pump_ps``,
       ``jitter_integral_pump_ps``, ``jitter_resistor_ps``, ``jitter_reference_ps``, ``jitter_divider_pfd_ps``).
   * - R9
     - ``freq_alarm`` chatters for errors near the threshold.
     - low
     - The alarm sets at the threshold and clears two counts below it, with a sticky status bit.
     - Logic bench case ``alarm_no_chatter`` (0.25% held for 12,000 cycles, one set and no clear).
   * - S1
     - The frequency monitor's window still holds band-search counts when vi is released, so a search
       that keeps a code 0.6% off raises ``freq_alarm`` at once, and with automatic re-search on the
       PLL searches for ever.
     - high
     - While vi is held, ``freq_alarm`` stays low and the monitor's bins are preset to the nominal
       count. Monitoring starts when vi is released.
     - Logic bench case ``band_off_research`` (kept band 0.63% off, re-search on).
   * - S2
     - After a slip of two or more cycles the running count stays away from zero, so ``locked`` never
       returns while re-search is off, even though the loop has relocked.
     - high
     - At ±2 the detector drops ``locked``, clears the running count and starts the 1,024-cycle
       qualification again, whether or not a search follows.
     - Logic bench case ``reference_pause`` (reference paused for 1 us, re-search off).
   * - S3
     - Quadrature judged on the schematic cannot see unequal wiring on the master and slave outputs
       (20 fF more on Q gives 3.2°), and a divider layout with DRC or LVS errors would pass.
     - high
     - The divider gets a configuration of kind analog that gates DRC and LVS, and ``quadrature`` and
       ``loop_tran`` simulate its extracted netlist.
     - ``signoff/cml_div2.toml``: DRC (the kit's KLayout deck and Magic's full rules), LVS and the
       capacitance-only extraction of ``layout/cml_div2.py``, its ``quadrature`` row on the extracted
       divider under mismatch, and the planted layout fault (a missing via2 on a latch tail), which LVS
       catches. In ``signoff/amrpll.toml`` the ``quadrature`` and ``quadrature_corners`` rows and
       ``vco_range``, ``power``, ``loop`` and ``loop_tran`` simulate the extracted divider.
   * - C1
     - ``vco_range`` fed the tank and the divider from ideal sources and set vcm and vmid from its own core,
       40 mV low at slow and 62 mV high at fast against the bias cell.
     - medium
     - The bias cell feeds the tank and the divider in every bench, and vcm and vmid come from it. Kvi is
       taken at the lock vi.
     - ``vco_range`` prints ``vcm_v``, ``vmid_v``, ``vi_lock_v`` and ``kvi_mhz_per_v``, and ``loop`` the Kvp it
       uses, at every corner.
   * - C2
     - The divider carried a 0.02 um load offset so that ngspice would leave the balanced state.
     - medium
     - The divider is symmetric, and every deck that holds it starts the master unbalanced with ``.ic``.
     - ``vco_range`` prints ``divider_miscounts`` (0 at every corner), and ``quadrature`` simulates the
       extracted divider, started the same way.
   * - C3
     - Up and down currents differed by 2.5 to 4%, and the proportional pump's small net charge was two
       errors cancelling.
     - medium
     - A replica branch and a trim loop hold the reference current until the replica sits at the output.
     - ``pump`` prints ``mismatch_pct`` over 0.3 to 1.4 V, the reset pulse and each pump's switching charge
       at every corner.
   * - C4
     - The lock band's swing fell 27% at slow against typical.
     - medium
     - The oscillator takes its tail from a self-biased reference less a vdd-over-poly current.
     - ``vco_range`` prints ``swing_lock_v`` (-11% at slow, +5% at fast) and ``loop`` the bandwidth at every
       corner.
   * - C5
     - The tank's 6.4 GHz common mode reached vp and vi through the varactor wells (35 and 12 mV).
     - low
     - About 2 kOhm of poly in series with each well group.
     - ``pump`` prints each pump's charge a cycle with and without the measured ripple.
   * - C6
     - The closed loop runs at 25 points a tank cycle, and nothing showed that its phase error is unmoved.
     - low
     - None in CI, for run time.
     - ``make loop-fine`` runs ``loop_tran`` at 6.25 ps at tt. The tank runs about 0.4% faster than at
       12.5 ps, and on the present circuits the static offset is -21.7 ps against -21.4 ps in CI (design
       notes).
   * - C7
     - ``power.sp`` rewired every block by hand, so a change to the top level was not seen.
     - low
     - The top level has one supply pin for each domain, and ``power.sp`` instantiates it.
     - ``power`` on the top level, with each domain's power printed.
   * - C8
     - The bank's off switches saw up to 2.6 V across their gate oxide.
     - high
     - Off switches rest at an internal rail of 0.55 vdd, near the tank common mode.
     - ``vco_range`` prints ``oxide_max_v``, held by the row ``oxide_stress`` at every corner.
   * - C9
     - vi floated while the tank started, so each closed-loop run hid a frequency step.
     - medium
     - The run starts as the sequencer does, with vi held at vmid through the hold gate and released with
       ``cp_en`` and the phase step. The model starts from the same state.
     - ``loop_tran`` runs the RTL through ``d_cosim``, so the sequencer itself releases ``vi_hold`` and
       raises ``cp_en``. It prints vi and the frequency error at release, the sum of e(k) and the lock
       detector's count at the end, and ``model_agreement`` compares the two runs.
   * - C10
     - A 1.0 us run has no margin once the band's residual at vmid is seen.
     - medium
     - The run lasts 1.48 us.
     - ``loop_tran`` prints the residual at release, ``run_us`` and ``cpu_seconds`` at every corner.
   * - C11
     - ``locked`` could not rise within 10 us of the band search with a 1,024-cycle qualification.
     - medium
     - Lock is qualified over 768 cycles.
     - The logic bench prints ``lock_detect_cycles`` (768 in the normal start at every corner's band table),
       and the R2 cases still fail to qualify.
   * - C12
     - A phase step with the feedback early would take vp below the pump's floor, where the model ran on
       currents never measured.
     - low
     - The closed loop steps with the feedback late, and the pump tables run from 0 V to vdd.
     - ``loop`` prints the lowest and highest vp of its lock-time run and the pump currents there.
   * - P1
     - With Ip flat, Ip·R follows the filter resistor's process corner, which is unrelated to the
       varactor's. At ff, 125 °C and 1.71 V with high R the bandwidth reaches about 2.96 MHz, and at ff,
       -40 °C and 1.89 V with high R 2.72 MHz (the latter fails under the earlier law too).
     - high
     - Not fixed. The three sign-off corners pass with the change (where the earlier law failed slow and
       fast), and the robust fix is a loop-gain calibration after the band search (Kvp measured by a
       known vcm step and a count, and a trim of Ip). It is listed in ``signoff/pending``.
     - ``make crossings`` runs ``loop`` at five crossings outside CI: 3.318 MHz at ff, 125 °C, 1.71 V and
       2.716 MHz at ff, -40 °C, 1.89 V with high R, 3.082 MHz at ff, 125 °C, 1.71 V with low R, and 1.439
       MHz at ss, -40 °C, 1.71 V with high R (design notes, crossing runs). Still open.
   * - P2
     - Three corners that move R and temperature together cannot show that the reference is independent
       of R.
     - medium
     - None needed. The reference goes roughly as absolute temperature over R, so Ip·R follows
       temperature, which offsets the fall of Kvp with temperature.
     - ``bias_check`` at typical with high and low R (175 and 234 uA) and at -40 and 125 °C with typical
       R (171 and 239 uA), run outside CI (design notes).
   * - P3
     - Reference noise common to UP and DN was counted as if the two were independent, which overstated
       the pump terms.
     - low
     - The jitter sum weights the reset pulse with both directions on and ``|e0|`` with one alone.
     - ``tests/test_noise_model.py`` checks the weighting, and ``loop`` prints each pump's jitter.
   * - P4
     - With the crossover at 2.8 MHz at the crossing of P1, the phase margin falls to 56 to 59°.
     - low
     - ``loop`` prints the total vp capacitance that the model uses (``c_proportional_ff``). Fixing P1
       restores the margin.
     - ``loop`` at ff, 125 °C, 1.71 V with high R gives 62.3° at 3.32 MHz in ``make crossings``, outside
       CI (design notes).
   * - P5
     - Ip·R rises 28% at slow, so a 1.1 ns late step lifts vp by 0.56 to 0.59 V against 0.66 V of room.
     - low
     - The bench step stays at 1.1 ns.
     - ``loop_tran`` prints ``step_ps`` and its vp waveform at every corner.
   * - P6
     - A gate voltage referenced to one supply domain and used in another turns 1 mV between the domains
       into 1% of pump mismatch.
     - low
     - In the IP the bias cell and the pumps' mirrors share ``vdd_bias``, and the current reaches the pumps
       as a drain current into their own diodes on ``vdd_cp``.
     - ``make pump-supply-offset`` runs ``pump`` at tt and slow on one supply and with ``vdd_cp`` 10 mV
       under ``vdd_bias``, outside CI: mismatch 0.190 and 0.581% on one supply against 0.192 and 0.747%
       with the offset, and the spur -60.09 and -59.49 dBc against -60.04 and -59.48 dBc (design notes).
   * - D1
     - A loop whose integral path is dead passed every closed-loop row at fast, because nothing bounded
       the static offset and the release residual (0.27% there) was small.
     - high
     - The row ``lock_offset`` holds ``static_offset_ps`` within ±100 ps at tt, slow and fast. The run
       releases vi with a residual of at least 0.2%, and where the band's own residual at vmid is smaller
       the reference moves off 100 MHz until it is 0.25%, with the model on the same reference.
     - ``loop_tran`` prints ``f_error_release_pct`` and ``static_offset_ps`` at every corner. The planted
       fault ``tests/faults/integral_path_cut.patch`` cuts the integral pump from vi, and ``make
       fault-integral-path`` runs ``loop_tran`` on it at the three corners outside CI: -418.5, -373.4 and
       -187.6 ps at tt, slow and fast, so ``lock_offset`` is missed at every corner (design notes).
   * - D2
     - The jitter sum had no term for the noise of vcm, and its divider and PFD term was an assumed floor.
     - medium
     - vcm is filtered by 2 MOhm and 10 pF ahead of a low-noise buffer (8.4 nV/√Hz at 1 MHz at tt, 148
       before). Its ``.noise`` on the bias cell is a source of its own with the filter resistor's transfer.
       The divider chain's and the PFD's jitter comes from ``.noise`` at the bias points of their 22
       switching edges divided by each edge's slope, and the fixed floor is gone.
     - The loop bench prints ``jitter_vcm_ps`` and ``jitter_divider_ps`` at tt, slow and fast.
       ``tests/test_noise_model.py`` and ``tests/test_noise_sources.py`` give each conversion a known
       density and a garbled input. At tt: vcm 0.040 ps, divider chain and PFD 0.394 ps, total 0.782 ps
       (``signoff sim`` of 2026-12-23, model; the CI figures are in the datasheet).
   * - D3
     - ``error_deg`` judged the rising edges of I and Q alone, so a duty-cycle error was never seen, and
       mismatch was drawn at tt alone.
     - medium
     - ``error_deg`` is the worst of the four quarter-period spacings of ``out_i_p`` and ``out_q_p``, taken
       single-ended at half the supply, with its sign. The row ``quadrature_mismatch_corners`` draws 20
       samples at slow and at fast. The output buffers' first inverters are biased from a replica of their
       trip point, which removed a duty-cycle error of up to 5° that the new figure exposed. The mismatch
       rows are still missed (attempts 4 to 6 in the design notes), so they stand in ``signoff/pending``.
     - ``tests/test_quadrature_error.py`` (a known duty-cycle error on one rail, the worst spacing in both
       orders), and the rows ``quadrature``, ``quadrature_corners`` and ``quadrature_mismatch_corners``.
       In the CI run of 2026-12-23 the mismatch rows gave -6.60/+7.12° at tt, -7.64/+9.04° at slow and
       -5.25/+6.77° at fast (missed), and the row without mismatch +0.68, +0.84 and +1.17° (met).
   * - D4
     - Uncalibrated, the bandwidth leaves 1.5 to 2.5 MHz at two crossings of the specification's ranges,
       and a trim found at one temperature would not hold at the other.
     - high
     - The loop-gain calibration measures Ip·R·Kvp after the band search with a 1/40 leg of the
       proportional pump into vp and trims both pumps. The pump reference mixes the vdd-over-poly and
       self-biased references, so the loop gain at a fixed code moves -1.2%, -0.3%, -0.5% and +7.7% from
       -40 to 125 °C at tt, ss with high passives, ff at 1.71 V with high passives and ff at 1.89 V with low
       passives, with Kvp read on the tank deck over vcm ± 0.1 V. At the loop's lock point after the drift the
       gain moves more.
     - The rows ``bandwidth_crossings``, ``phase_margin_crossings``, ``lock_time_crossings`` and
       ``bandwidth_drift`` at ``ss_cold`` and ``ff_hot``, and ``bandwidth`` at tt, slow and fast. Single
       runs of 2026-12-23 (model): 1.997 and 1.986 MHz at the crossings (1.561 and 3.023 uncalibrated),
       1.897 and 2.026 MHz at the other temperature. ``make crossings`` for the loop bench records all
       five crossings in the design notes.
   * - D5
     - The oscillator holds 1.95 V across thin oxide at fast, continuously, against the kit's 2.071 V for
       100 ns.
     - low
     - None required by the rows. The bank's off-state level or the swing at fast is lowered when either
       is changed for another reason.
     - ``vco_range`` prints ``oxide_max_v`` at every corner, held by ``oxide_stress``: 1.875, 1.813 and 1.948 V at tt,
       slow and fast in the CI run of 2026-12-23.
   * - D6
     - A trim floor of 0.6 times the nominal current leaves ff_hot 0.5% of margin, so one count of error
       sets ``cal_fail`` on a good part.
     - high
     - ``cp_trim`` spans 0.444 to 1.611 times nominal in 64 codes, saturates at codes 0 and 63 with a
       status bit each, and raises ``cal_fail`` only for a difference 20% past either end. ff_hot
       calibrates to code 10 (0.63 of nominal), ten codes above the floor.
     - Logic bench cases ``trim_code_0`` (a part at code 0 and one saturating there),
       ``trim_code_63``, ``trim_beyond_0`` and ``trim_beyond_63`` (``cal_fail``, vi held), and
       ``tests/test_trim_table.py`` (both ends, saturation and failure, a factor of two in gain).
   * - D7
     - 12-bit counters saturate on 4,096-cycle windows, and a step from VDD over poly moves with the
       supply, so one count would be 5% of the gain.
     - medium
     - Windows of 16,384 cycles in one 15-bit up-down counter, and a step made of the pump's own current
       (1/40) into the filter resistor, so the supply and resistor spreads cancel. The differences are
       80 to 165 counts over the five corners.
     - Logic bench cases ``trim_nominal``, ``trim_manual`` and ``trim_research``, and the loop bench
       printing ``cal_difference`` and ``trim_code`` at every corner.
   * - D8
     - A duty-cycle monitor that compares the two rails of a pair cannot see an error common to both.
     - high
     - Each output is low-passed by its own filter and compared alone with 0.52 or 0.48 of the supply
       from one ladder, with the comparator's inputs swapped on alternate decisions.
     - The ``duty`` bench, whose first run sets both rails of each pair to the same duty, and the rows
       ``duty_trip_high``, ``duty_trip_low`` and their mismatch rows (design notes, duty-cycle monitor
       cell).
   * - D9
     - The CI run exceeded its CPU budget before the new rows, and ``loop_tran`` started last.
     - medium
     - The locked file lists the closed-loop rows first and the configuration's benches follow the rows,
       so ``loop_tran`` starts at once. Every bench prints ``cpu_seconds``, and ``.ci/run`` prints the
       whole run's CPU time. A quadrature sample starts settled, runs its transient once (its ``.meas``
       line had made batch mode run it twice) at 50 steps a cycle and takes 12 to 22 CPU seconds;
       ``vco_range`` measures over 8 tank cycles at 12.5 ps, the ISF comes from 20 kicks at 100 steps a
       cycle, the PFD charge runs find the buffers' skew in one cycle, and the loop bench leaves the
       jitter estimate out where no row needs it.
     - The CI log and the table of CPU seconds in the design notes. The clean-clone CI run of 2026-12-23
       after the CPU cuts took 152.8 CPU minutes and 1,823 s of wall time on 8 cores, with ``loop_tran``
       among the first runs. ``loop_tran`` (18 to 23 minutes a corner), ``loop`` at tt (339 s), ``pump``
       and the flow stay past their shares of the plan, as the design notes say.
   * - D10
     - ``freq_alarm`` toggled 3 to 6 times in 10,000 cycles at exactly two counts of error with ±20 ps of
       edge jitter, because it cleared two counts below its set point.
     - medium
     - The alarm clears three counts inside the threshold. A threshold under 3 leaves no clear band, so
       the alarm then holds until the next search or reset.
     - Logic bench case ``alarm_two_counts`` (10,000 cycles at exactly two counts, ±20 ps of jitter from a
       fixed seed, fails on any toggle after the first set). The planted fault
       ``monitor_no_hysteresis.patch`` fails it and ``alarm_no_chatter``.
   * - E1
     - The output buffers set about three quarters of the quadrature variance. Each first inverter sits at
       the trip point of a replica that it does not match, and no size of the replica fits the power row.
     - high
     - The replica is gone. Each rail has a duty servo: its output is low-passed and compared with vdd/2
       from a poly divider by a long-channel OTA, which moves that rail's first-inverter bias. The OTA's
       offset is 0.59 mV at 1 sigma. Every buffer device up to the output is twice as wide, which also
       holds the duty's centring within 0.05% over the corners, and the reference is re-centred.
     - ``quadrature`` and ``quadrature_mismatch_corners``, which print each output's duty and each servo's
       move from the trip point. Both rows are met (-2.39/+2.34° at tt, -2.46/+2.32° at slow, -2.34/+1.40° at fast, schematic buffers on the extracted divider, CI run of 2026-12-24). The quadrature deck runs as one
       transient, because the handover between two runs kicked the clock gates and read skew that the
       divider does not have (design notes, quadrature met).
   * - E2
     - With the duty removed, the skew of Q against I is the worst spacing, 0.87 to 0.92° at 1 sigma,
       with no margin at slow.
     - medium
     - The divider's clock switches are three times as wide, its tails twice as wide and twice as long
       with the coupling MIMs grown to match, and the cell is redrawn. Every buffer device up to the
       output is twice as wide as in the first servo design, at 31.6 mW of analog power at tt against 36.
     - ``cml_div2``'s own row (-1.88/+2.01° at tt, extracted layout, CI run of 2026-12-24), ``vco_range`` (every tuning row met),
       ``power`` (31.63 mW at tt, CI run of 2026-12-24) and the quadrature rows above. Each single spacing's sigma is 0.60 to 0.70° at
       tt, slow and fast in scratch runs of the final design (``x2v``). The skew of Q against I has a sigma
       of 0.63 to 0.64°, of which the divider's own is 0.37 to 0.52° and the buffers' 0.48 to 0.60°. The
       doubled buffers lowered their own share by about a tenth, so the rows are met by the duty's
       centring and the corrected deck more than by the skew.
   * - E3
     - The duty monitor's swap cannot cancel the comparator's offset, because a noise-free comparator
       counts half its decisions anywhere within its offset of the threshold.
     - high
     - The comparator is an auto-zeroed preamplifier that stores its offset on two 50 fF capacitors in
       each cycle's first half, ahead of a latch. The last filter section and each tap's are 6 kOhm with
       0.5 pF, and the swap is kept as a check with its halves counted apart in the logic.
     - The four duty rows, with the plain and swapped trips and the residual offset printed apart by the
       ``duty`` bench (design notes, duty-cycle monitor cell). The residual offset's 3 sigma was 6 mV in
       the 20 samples at tt.
   * - E4
     - The jitter sum puts the divide-by-2 and the I buffer through the feedback path's transfer, leaves
       out the Q buffer, and takes each divider stage at a static point held at its trip point.
     - medium
     - Not changed yet. The jitter estimate runs with the new buffers (0.742 ps at tt, CI run of
       2026-12-24), with the buffer's coupling node now referred to its servo's bias.
     - Open. It comes with the change to the jitter sum, which adds a unit test of each transfer.
   * - E5
     - The gain measurement counts its two levels one after the other, so a drift of the oscillator over
       its 330 us goes into the count difference.
     - low
     - Not changed yet. The order source, sink, sink, source in half windows cancels a linear drift.
     - Open. It comes with the change to the gain measurement, with a logic bench case of a linear drift.
   * - F1
     - Held to two cores, ``make ci`` ran four sign-off runs at a time, so ``loop_tran`` had half a core
       and timed out at 40 minutes at tt, slow and fast. On six cores the run took 223.9 CPU minutes, which
       two cores cannot finish inside CI's 120 minutes.
     - high
     - ``make ci`` runs one sign-off run a core (``nproc``). The bank's bits reversed and the filter
       resistor at half length left CI for make targets, and CI's circuit fault is the servo reference
       resistor drawn long, which reruns three short quadrature decks. The loop benches measure the tank
       from one control sweep, the pump runs, the jitter estimate and the quadrature samples were cut, and
       the closed loop's solver counts are printed. ``loop_tran``, ``loop``, ``vco_range`` and
       ``quadrature`` are still over their own shares (design notes, CPU budget on two cores).
     - Partly met. ``.ci/run`` on a clean clone held to two cores (``taskset -c 0,1``): exit 0 in 83.2
       minutes, 157.4 CPU minutes, with the jitter estimate at three corners. ``loop_tran`` (1,207 to 1,666
       CPU seconds), ``vco_range`` (up to 273), one quadrature sample (37.9) and ``flow`` (505) are over their
       shares (design notes, CPU budget on two cores). With the duty-cycle monitor and its bench the same
       run took 84.4 minutes and 160.3 CPU minutes, and the same benches stay over their shares.
   * - F2
     - The power deck starts vi at the former vmid (0.84 V against 0.566 V at tt), so vi is still 61 mV
       above vmid when power is measured and the tank runs about 14 MHz high.
     - low
     - The operating point still holds vi at 0.84 V, which converges at every corner, and a switch from a
       unity copy of vmid pulls vi to vmid over the first 3 ns and opens. The deck prints vmid over its
       window and vi at the window's start and end.
     - ``power`` at tt, slow and fast (scratch runs ``power_new_*``, schematic): vi 0.4918 to 0.4911 V
       against vmid 0.5346 V at tt, 31.537 mW. The pumps, which run against the hold gate, leave vi 43 mV
       under vmid at tt, so vi is at vmid at the start and not over the window.
   * - F3
     - The quadrature deck picks its servo presets by supply alone, so ff at 1.71 V (ff_hot) starts from
       the ss preset of 29 mV where its servos settle near 38 mV.
     - low
     - The deck reads the process from the kit's nfet threshold shift and gives ff at 1.71 V its own
       presets (37.6 to 38.1 mV). The other corners keep theirs.
     - ``quadrature`` at ff_hot without mismatch (scratch run): the servos settle at 37.8 to 38.3 mV from
       that start, error 0.456°. The tt run gave the same figures to the last digit.
   * - F4
     - The model starts the phase step from its fitted curve's frequency at release, 0.08% off what the
       transistor deck's pre-run measures at slow and fast, and ``model_error_pct`` is 17.1 and 13.9%.
     - medium
     - The model's oscillator is moved by the gap between the pre-run's frequency and the fitted curve's at
       the release state, and the bench prints both release frequencies, the anchor and the gap without it.
     - ``model_agreement`` at tt, slow and fast (scratch runs ``f4_ttfast`` and ``f4_slow``, schematic with
       the extracted divider): 7.93, 13.72 and 9.34% with the anchor, 8.98, 17.15 and 13.86% without, for
       anchors of -0.019, +0.082 and -0.082%. Every other figure of those runs equals the CI run of that
       tree. In the two-core CI run, with curves read after the tank has settled, the anchored figures are 9.39, 19.07 and 11.23% against 7.87, 16.43 and
       9.21% without the anchor, because the pre-run's own start-up error now dominates the gap (design notes,
       CPU budget on two cores). The row is met, at slow by less than a point.
   * - F5
     - The loop bench derives the oscillator's phase noise at tt alone.
     - medium
     - ``loop`` runs the jitter estimate at tt, slow and fast and prints ``phase_noise_1mhz_dbc`` beside
       ``jitter_ps``. The estimate's operating points start from a solved one, so it finishes at fast, and
       the datasheet gives both as min, typ and max. The row still judges tt.
     - ``loop`` in the two-core CI run (model): 0.748, 0.815 and 0.576 ps and -104.71, -104.13 and
       -107.30 dBc/Hz at 1 MHz at tt, slow and fast, the estimate taking 214, 192 and 200 CPU seconds.
