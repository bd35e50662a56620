Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. Each
finding below was worked by hand on a concrete case, and the plan was changed for it. A second reading of
the plan gave the cases S1 to S3, which were taken into the design with the closed loop on transistors.
Where the part that carries the test is not built yet, the table says so, and the case stands in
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
     - Not built yet (logic bench cases with the pumps off, vi at a rail and an injected slip).
   * - R3
     - A 3 us closed loop at 6.25 ps with the band sweep and the ISF kicks in the same bench overruns the
       30 minutes that sign-off allows a run.
     - high
     - The closed loop runs 1.0 us from a 1.1 ns step, at a 12.5 ps largest step. ``loop_tran``
       measures only the lock band and the preset it needs, at the loop's own time step, and sets
       ``minutes``. The design notes give the reasons for the shorter run and the longer step.
     - ``loop_tran`` prints ``cpu_seconds`` at every corner. The CI time is in the design notes.
   * - R4
     - One count of a 256-cycle band measurement is 0.39%, so a good code can raise ``cal_fail``.
     - medium
     - The two final candidates are measured over 1,024 cycles, and ``cal_fail`` compares with the
       varactor's reach less the drift allowance.
     - Not built yet (logic bench cases between two bands, and one where calibration cannot succeed).
   * - R5
     - With Ii of 20 uA, 1 fC of switching charge or 100 nA of leakage gives 50 ps of static offset, so
       an absolute phase limit fails a locked loop.
     - medium
     - ``settled_error_ps`` is the largest deviation from the mean over the last 20 reference cycles,
       and the mean is printed as ``static_offset_ps``.
     - ``loop_tran`` prints both at every corner. The pump bench with mismatch and leakage is not built
       yet.
   * - R6
     - The proportional varactor adds 0.22 to 0.34 pF on vp, which lowers the ripple pole and the phase
       margin.
     - medium
     - ``vco_range`` measures the vp and vi capacitance, and Cr is sized with that load included.
     - ``vco_range`` prints ``cvp_ff`` and ``cvi_ff``. The loop model that uses them is not built yet.
   * - R7
     - Kvp follows the oscillator swing, so the bandwidth can leave its window at the slow corner.
     - medium
     - The swing is held within ±15% of typical by the tail's reference, and Kvp is taken at each
       corner's swing.
     - ``vco_range`` prints the swing and Kvp at every corner. The bandwidth row waits for the model.
   * - R8
     - The jitter budget left out the integral pump, its largest in-band term.
     - medium
     - The budget has a line for each pump, and the integral pump's sources are degenerated.
     - Not built yet (``loop`` prints the jitter of each source).
   * - R9
     - ``freq_alarm`` chatters for errors near the threshold.
     - low
     - The alarm sets at the threshold and clears two counts below it, with a sticky status bit.
     - Not built yet (logic bench case at 0.25% error).
   * - S1
     - The frequency monitor's window still holds band-search counts when vi is released, so a search
       that keeps a code 0.6% off raises ``freq_alarm`` at once, and with automatic re-search on the
       PLL searches for ever.
     - high
     - While vi is held, ``freq_alarm`` stays low and the monitor's bins are preset to the nominal
       count. Monitoring starts when vi is released.
     - Not built yet (logic bench case with the kept band 0.6% off and re-search on).
   * - S2
     - After a slip of two or more cycles the running count stays away from zero, so ``locked`` never
       returns while re-search is off, even though the loop has relocked.
     - high
     - At ±2 the detector drops ``locked``, clears the running count and starts the 1,024-cycle
       qualification again, whether or not a search follows.
     - Not built yet (logic bench case with the reference paused for 1 us and re-search off).
   * - S3
     - Quadrature judged on the schematic cannot see unequal wiring on the master and slave outputs
       (20 fF more on Q gives 3.2°), and a divider layout with DRC or LVS errors would pass.
     - high
     - The divider gets a configuration of kind analog that gates DRC and LVS, and ``quadrature`` and
       ``loop_tran`` simulate its extracted netlist.
     - Not built yet (the divider's layout, its analog configuration and the extracted quadrature
       bench).
