Design notes
============

These notes keep each design failure met while building the loop, its model and its logic, with its cause
and fix, and the problems that are still open. Figures are from the schematic unless a note says
otherwise (model, logic bench), and each names the bench that gave it. Figures in the sections on the
repairs were taken while the blocks were being changed, so a few differ from the datasheet's, which are
from the last clean-clone run.

Closing the loop
----------------

We first closed the loop on behavioural blocks (``benches/behavioural_loop.sp``, an XSPICE PFD, B-source
pumps and an oscillator phase integrator with the plan's gains). From a 1.25 ns step it settles below
50 ps after about 65 reference cycles, and its last 20 cycles deviate 2.6 ps from their mean
(``make behavioural``). This deck is a development aid and no row reads it.

- **PFD started with DN asserted.** In the first closed loop on transistors the fb flip-flop came out of
  the operating point with Q high. The first reference edge reset both flops, the next feedback edge set
  DN again, and from then on every feedback edge was paired with the following reference edge, so the
  pumps saw a 9 ns lead and drove vp to ground. Fix: the PFD has an ``en`` input (cp_en) that holds both
  flops in reset through the AND gate of the reset path. The pumps idle while it is low.
- **Integral pump too slow to enable.** With the pumps' own enable on cp_en, vi fell by 0.5 V over the
  first 300 ns of a locked start while the phase error called for UP. The integral pump's 384 um PMOS
  gate settles in about 200 ns at 20 uA, so after enable the pump sank and could not source. Fix: the
  pumps are enabled with the bias block (bias_en), and cp_en acts on the PFD alone.
- **Varactor model overflow in the operating point.** Every deck that holds the bias block and the
  oscillator together printed ``Error: ... out of range for cosh`` while ngspice stepped gmin. Newton
  steps took vp and vi hundreds of volts away, and the kit varactor's ``log(cosh())`` overflowed. Fix:
  the decks hold the tank, vp and vi through the operating point with ``.ic``. vp is held at vcm and vi
  at its preset, both taken from the bias block's own operating point in ``loop_tran``.
- **Operating point at the fast corner.** With the tank held at mid-supply, every band but band 0 failed
  to converge at the fast corner (gmin and source stepping failed, with a singular varactor node), and a
  control loop that started each band's operating point from the last transient failed as well. Every
  one of those runs had ngspice's device bypass on, which was later found to give a false operating
  point at the slow corner (below), so the two causes were not separated. Fix: the tank is held 50 mV
  either side of its own common mode (vmid plus 0.15 V), each curve point is a run of its own, every
  run finds its operating point at band 0 and raises the band bits 200 ps later, as the band search
  would switch them, and bypass is off.
- **Static phase offset still moving at the end of the run.** With the integral pump a copy of the
  200 uA pump at a tenth of the current, its sources' drain capacitance and its switches gave -2.4 fC a
  cycle at zero phase error. The loop then built up a 150 ps static offset with the integral path's
  slow time constant, and the last 20 cycles of a 0.8 us run spanned 38 ps of it. Fix: the pump cell has
  a ratio parameter that scales every width (and the degeneration inversely), and the integral pump is
  the same cell at ratio 0.1, at the same current density and node voltages. Its charge is now +0.1 to
  +0.2 fC a cycle, and the proportional pump's -0.5 to +0.7 fC (``pump_match`` at tt, slow and fast).
- **Run time of the closed loop.** One time point of the whole transistor deck costs about 15 ms
  (3.6 Newton iterations of 569 devices), so 1.5 us at 6.25 ps would take about an hour a corner. We
  load the outputs with their 100 fF of wire and the Liberty input capacitance of the kit cells that
  follow them (188 devices fewer), take 12.5 ps as the largest step for the lock band's curves and for
  the loop alike, so the trapezoidal pull of the tank frequency is the same in both, and run 1.0 us
  from a 1.1 ns step. ngspice's device bypass was 19% faster but is not used: at the slow corner it let
  true gmin stepping report a false operating point (the pumps' enable inverter at 0.77 V with its input
  at vdd, and vcm at 0.94 V), and the proportional pump delivered no current. The power
  bench still loads the outputs with the cells themselves.

Blocks
------

- **Kit devices ignore mult=.** In the kit's ngspice subcircuits ``mult`` only enters the mismatch term,
  so a MOS, a MIM or a poly resistor with ``mult=16`` is one device. The first bias outputs came out at
  one unit and the first pump at one sixteenth of its current. Fix: width with ``nf``, or repeated
  instances.
- **Comments after a device card.** A ``*`` after a card is read as a node. End-of-line comments use ``$``.
- **Oscillator core.** The first core of standard devices (PMOS 30/0.15) carried 0.6 mA instead of
  3 mA, because the PMOS needed 1.05 V of Vsg and pulled the tail into triode. Both pairs moved to LVT
  devices (PMOS at its 0.35 um minimum length) and were widened.
- **Varactor convergence.** With 5 x 0.5 um units the kit varactor's well resistance, which has a sharp
  bump near 0.16 V, made the Newton iteration diverge at a 6.25 ps step (``Timestep too small``). Units
  of 5 x 0.18 um converge.
- **Tank loss.** The varactor's Q at 3.2 GHz is 10 to 25 for short units and lower for long ones, so the
  varactors and the bank switches set much of the loss. The switches were made three times wider, which
  raised the least swing at slow from 0.44 to 0.78 V (``vco_range``).
- **Divider start-up.** At slow the CML divider free-runs for the first 6 ns while the tank builds up.
  ``vco_range`` measures from 6 ns on and prints ``divider_miscounts``.
- **Latch gain.** The first latch (0.9 and 0.6 mA tails, 500 ohm loads) had a loop gain near 1.1 and sat
  at balance. Loads of 940 ohm and wider pairs fixed it.
- **Metastable divider in simulation.** An exactly symmetric divider never leaves its balanced state in
  ngspice, even with the clock running. The master's n-side load is 0.02 um longer (about 1 mV of offset).
- **Divider clock common mode.** At 1.15 V both clock switches conducted together near the crossing, and
  at fast with 0.8 V of swing the divider toggled twice a cycle. The common mode is now 1.06 V.
- **Divider tails.** 4/0.5 tail devices put V(ib) at 0.94 V and left the tails in triode, and 6 and 4 um
  clock switches starved them. Tails are now 6/0.25 units and the switches 12 and 8 um.
- **Pump switches.** Switches of 4 um (PMOS) and 2 um (NMOS) dropped 0.3 to 0.5 V at 200 uA. They are now
  24 and 8 um.
- **Pump replica amplifier.** A standard PMOS has about 1.0 V of threshold at 2 um, so a plain PMOS
  follower stopped near 0.5 V and an NMOS follower with PMOS loads near 1.15 V. The replica uses LVT
  input pairs and LVT mirror loads, NMOS and PMOS input followers in parallel.
- **Bias buffers.** NMOS LVT followers for vcm and vmid had 50 to 60 mV of offset. They are two-stage
  amplifiers whose output device runs at the density of the first-stage load.
- **Bias disable.** With en low the reference amplifier's tail diode floated to vdd and drew 175 uA. The
  switch moved to the top of the tail resistor, with a pull-down.

Oscillator, bank and bias repairs
---------------------------------

Figures in this section are from ``vco_range`` on the schematic at tt, slow and fast, which now biases the
tank and the divider from the ``bias`` cell as the top level does (review C1).

- **Bank oxide (review C8).** An off switch had its gate at 0 V while its drain and source rested at vdd
  and followed the tank through the MIM, so the oxide saw 2.48, 2.43 and 2.50 V (the new bench on the old
  bank). The bit inverters now run from an internal rail at 0.55 vdd (two poly resistors and 0.2 pF), so
  an off switch rests near the tank common mode while an on switch keeps its full gate drive.
  ``oxide_max_v`` is 1.876, 1.847 and 1.941 V, set by the on switches, and the lowest drain or source
  of a switch is -0.075, -0.135 and -0.051 V, so no junction forward-biases.
- **Swing over corners (review C4).** With the tail from vdd over poly, the lock band's swing was 1.285,
  0.938 and 1.455 V (-27% at slow). The oscillator and its replica now take 165 uA from a self-biased
  reference (the gate-source difference of a 1:8 pair across poly) less 60 uA of the vdd-over-poly
  current, which gives 101, 117 and 92 uA of reference. The swing is 1.298, 1.154 and 1.367 V (-11.1%
  and +5.3%). A reference alone reached only +3 to +10% at slow, and bank switches 1.5 times wider gave
  only 2.5% more swing. The first reference with l=1 PMOS moved only 3%, and a weak start-up pull-down
  left the injector on. The earlier note of -18% was taken from the ideal-source bench.
- **Varactor-well ripple (review C5).** Each well group is fed through 2.03 kOhm of poly, which puts poles
  near 116 MHz (main) and 206 MHz (proportional) and costs about 1.6° at 2 MHz. The tank's 6.4 GHz common
  mode on vp falls from 45, 46 and 35 mV to 5.7, 3.8 and 6.6 mV, and on vi from 11.7, 7.8 and 10.7 mV to
  0.34, 0.20 and 0.37 mV (ripple measured with a stand-in R and C for the filter).
- **Varactor overflow with the well resistors.** Once vp and vi sat behind the bias outputs and the
  well resistors, gmin stepping printed ``out of range for cosh`` again. Each run now holds the tank, the
  wells and vi at its own level, and vcm and vmid are read at the start of a short transient.
- **Symmetric divider (review C2).** The master's 0.02 um offset is gone, and every deck that holds the
  divider starts it unbalanced with ``.ic`` on the master outputs (1.7 and 1.2 V). ``divider_miscounts`` is 0
  at every corner, and the I/Q skew of ``divider_chain`` is 0.0025, -0.0007 and 0.0003°.
- **Kvi search.** A plain secant stalled on the flat end of band 8 at slow, so ``vi_lock_v`` is found by a
  bracketed secant.

Pumps
-----

The pump cell now holds its up and down currents together with a matching loop. A replica branch (a copy
of the source, both switches held on, and a copy of the sink) is driven by a small transconductance
amplifier with both input pairs, which trims the PMOS reference current until the replica's middle node
sits at the pump output. Up and down match within 0.19%, 0.58% and 0.11% over 0.3 to 1.4 V at tt, slow
and fast (``pump`` bench, schematic, with the pumps' reference of the section on the loop bandwidth).

- **Matching loop oscillated.** The first loop crossed over at 10 to 45 MHz with no phase margin, because
  its gain was about 1000 times the hand estimate. Smaller amplifier tails (0.3 uA), a smaller trim
  device, 8 pF times ratio on the control node and a 200 kOhm and 2 pF lead network on the replica node
  give at least 47° at every corner and at 0.3, 0.9 and 1.4 V (AC runs of the cell at both ratios).
- **Amplifier offset.** One PMOS diode carried both input pairs' currents, so the pairs' drains differed
  and the offset was 7 to 16 mV, which left 0.7 to 0.8% of mismatch at slow and 0.3 V. Each diode now
  takes one current from each pair (0.2%).
- **Trim out of range.** With the reference copy at 15/16 of the sink, the trim ran out at slow and 0.3 V
  on the integral pump. The copy is now 7/8 of the sink.
- **Switching charge uncovered.** Matched currents exposed about 1.1 fC of switching charge on the
  proportional pump, which the old mismatch had cancelled (two errors). The cancel devices were resized
  (PMOS twice, NMOS half). The integral pump's charge was 0.19, 0.08 and 0.40 fC a cycle at tt, slow and
  fast against the plan's 0.2 fC (0.19, 0.10 and 0.31 fC with the pumps' present reference), still over at fast after three tries (the PMOS cancel device ±20%
  moved it 0.02 fC, a wider NMOS cancel device made it worse, and the landed pair meets it at tt and
  slow only). The trend over corners comes from the PFD drivers, which one device size cannot follow,
  and the NMOS cancel device of the integral pump is already at its 0.42 um minimum. At 20 uA the
  0.40 fC shifts the static phase offset by about 20 ps, which the lock rows do not see (review R5).
- **Slow matching loop under large swings.** The trim's control node moves about 40 mV/us, so during
  acquisition, when vp swings by tenths of a volt, the replica trails the output and the pumps mismatch
  by 2 to 4% for a few hundred ns (fast corner, closed loop on transistors). The model uses the static
  tables throughout.
- **Varactor-well ripple (review C5).** With a few kOhm of poly in series with each varactor well group,
  the tank's 6.4 GHz ripple falls to 3.6 mV on vp and 0.38 mV on vi at tt. Injected on the held pump
  outputs, that ripple moves the integral pump's charge a cycle by 0.02 fC, against 0.21 fC for the
  ripple without the poly (``pump`` bench, tt and slow).
- **A comparison spoiled by its own reference run.** Running the ripple check with the tank held off
  (``vco_en`` low) moved vi by 110 mV through the varactors. The check now holds the pump outputs and
  injects the measured ripple instead.
- **Reset pulse.** UP and DN widths at half supply differ by about 0.2 ns, because the drivers cross low
  and high respectively, so the reset pulse is taken from DN. It is 575, 795 and 436 ps at tt, slow and
  fast.

Loop model
----------

- **Integration step near the rails.** With 0.25 ns sub-steps while a pump is on, a 3 ns step that drives
  vp into the rail landed 1.3 ps away from a fine-step reference, because the pump current changes fast
  where it collapses. The model now takes 0.1 ns sub-steps while a pump is on (0.37 ps from the
  reference), and a test guards it (``tests/test_loop_model.py``).
- **No half-period sampling delay.** The pump charge reaches Cr as a short pulse, so the tank phase starts
  to move at once, and the exact z-domain form lags the continuous-time loop by only about 0.5° at
  2 MHz. The plan's rule of a half-period delay gives 68.4° for the typical first-cut numbers, and the
  sampled form 71.6° (model, typical numbers typed into the test).
- **A margin that hides an unstable loop.** With the integral pump's sign swapped, the unity-gain
  crossing still shows a 91° margin while the loop diverges. ``loop_figures`` therefore also checks the
  closed loop's poles, and the ``loop`` bench fails a loop that is not stable.

Noise
-----

The noise figures are estimates from simulated sensitivities and device noise (``benches/noise_sources.py``
and ``model/noise.py``), never the jitter of a transient. ngspice runs are noiseless in transient, so no
transient's jitter is reported as random jitter. The oscillator's impulse sensitivity function comes from
20 charge kicks in one transient and its sources from ``.noise`` at 16 bias points of its cycle. The
pumps' ``.noise`` is weighted by their on-time at lock.

- **Flicker up-conversion cancelled to zero.** The cycle average of h(x) times the noise magnitude came out
  exactly zero for the symmetric core, because the tail current's contribution flips sign each half cycle
  and ``.noise`` gives magnitudes only. The tail path (the bias cell, the tail's reference diode and the
  tail device) is now up-converted with the signed transfer of an AC probe on ``ib_vco`` and on the tail
  node, and every other device is bounded with the average of ``|h(x)|`` times its noise.
- **Tail flicker sets the close-in noise.** The free-running oscillator is at -101.5 dBc/Hz at 1 MHz at tt
  (``noise`` bench on the present circuits), of which the white part alone is -120.5 dBc/Hz. The ISF peaks
  about 26° from the zero crossing, and the RC on the tail gate (a pole near 10 MHz) does not filter the
  reference's flicker. A pushing check (2 uA drawn from ``ib_vco``, run during the repairs) moved the
  tank by 499 kHz where the ISF predicts 849 kHz, so this term is probably 3 to 5 dB pessimistic.
- **Held coil at low offsets.** With the tank held by sources, ``.noise`` at 1 MHz sees the coil's series
  resistance, so the white part is read near the carrier frequency.
- **Pump on-state.** A pump with UP alone is noisier than with UP and DN both on (19.4 against 11.3 pA/√Hz
  white for the proportional pump), because the noise of the shared bias cancels when both conduct. The
  sum takes the larger of the two.
- **ngspice traps.** ``setplot noiseN`` numbers are unpredictable once ``.ac`` runs are mixed in, so the
  bench uses ``setplot previous``. A current probe on ``xvco.ib`` created a new floating node and read zero,
  so the probe sits on ``ib_vco``.
- **Divider and PFD floor replaced.** The first sum assumed -153 dBc/Hz for the divider chain and PFD,
  the floor that spends the plan's 0.1 ps. They are now simulated (section on the jitter's sources
  below). The reference follows the stated crystal profile, falling as 1/f from -140 dBc/Hz at 10 kHz to
  a -155 dBc/Hz floor.

Logic
-----

- **One slip never reached ±2.** A single removed or added feedback edge leaves the running count one off
  for good, so the ±2 rule alone kept ``locked`` high after a slip. In lock the detector now clears its
  count and drops ``locked`` when the count stays off zero for 64 cycles, then qualifies again. The first
  synchroniser flop samples the Gray count on the falling edge of ``ref_clk``, half a period away from the
  locked feedback edge, so the count holds still in lock. That flop's path to the second flop has half a
  period for timing.
- **Testbench faults.** The first cocotb cases read outputs before reset had taken effect (X), waited for a
  zero-length time when a feedback edge fell on the period's end, and wrote the control register while the
  reset synchroniser still held the registers in reset, so re-search was never enabled. Each was fixed in
  the bench.
- **Cases of the bench.** The bench had 21 cases in the CI run. Among them, ``alarm_two_counts`` holds
  the frequency exactly two counts off (0.195%) with ±20 ps of edge jitter for 10,000 reference cycles
  and fails on any toggle of ``freq_alarm`` after it first rises. Seven cases hold the gain measurement
  (Loop-gain calibration below).
- **Settling is not lock.** The loop settles in 1.28 to 2.67 us (model), and ``locked`` rises 768
  reference cycles (7.7 us) after the release at each corner's band table, because lock is qualified
  over 768 cycles.
- **Cases against altered copies.** Single-change copies of the RTL, run once outside CI, each failed their
  case: the monitor left running during the search (S1) searched four more times, a count not cleared at
  ±2 (S2) never relocked in 5,000 cycles, an alarm without hysteresis (R9) set 28 times, and one output
  left out of reset counted 1 in the reset test.

Frequency monitor hysteresis
----------------------------

The alarm sets at ``|window - 1024| >= threshold`` and now clears at ``|window - 1024| <= threshold - 3``,
which for the default threshold of 3 is a window of exactly 1,024 (review D10). Figures are from the logic
bench (RTL in Icarus around the loop model) or the stock OpenROAD flow, as each says.

- **Chatter at exactly two counts.** A steady error of two counts (0.195%) puts the window at 1,026, and a
  feedback edge that sits on the sampling edge at a bin boundary moves it to 1,025 or 1,027. With the
  clear point two counts inside, 1,027 set the alarm and 1,025 cleared it. The new case
  ``alarm_two_counts`` on the old RTL (run ``old_run``, a copy with the old monitor) gave one failure, the
  alarm set twice and cleared once. Seeds 2 to 6 of the same case on the old RTL, run once through the
  bench's case code outside sign-off, gave 6, 7, 7, 5 and 5 toggles. The new RTL gave one set and no
  toggle after it on all six seeds.
- **How the case is built.** After lock the pumps are broken and the oscillator is forced to exactly
  1 + 2/1024 of 3.2 GHz, with uniform ±20 ps of edge jitter from seed 1, for 10,000 reference cycles. At
  exactly two counts the edges return to the same phase every 512 cycles, so only one bin boundary in
  eight can see an edge close enough for the jitter to matter. The case therefore places a feedback edge
  on the falling-edge sample that closes a window, and fails unless the window reaches both 1,025 and
  1,027, so a misplaced edge cannot pass. With the edge one step early or late the window stayed at 1,026.
- **Small thresholds.** Below a threshold of 3 the clear limits cross, so the alarm holds once set until
  vi is held for a search or the logic is reset. The former explicit guard on the threshold was dropped,
  because the crossed limits give the same result (checked over every threshold and every window value).
- **Timing.** The first cut kept a ``threshold >= 3`` guard and missed setup at slow by -0.059 ns in the
  flow (hold +0.0896 ns, no route violation, 2,259 cells). Its worst path ran inside the band search, from
  ``search.edges[0]`` to ``search.fail``, not through the monitor. Without the guard the flow gave
  +0.5349 ns of setup at slow, +0.0825 ns of hold at fast, no route violation, 2,230 cells and 22,650 um²
  (run ``flow`` of ``signoff sim``). The band search's setup margin at slow moves by about half a
  nanosecond with small changes elsewhere in the logic.
- **Logic bench.** On the final RTL (run ``logic``) all 14 cases passed, with 0 unknown outputs after
  reset, 560 cycles from a 0.5% error to the alarm, ``cal_fail`` reported and ``locked`` 768 cycles after
  release. The planted fault ``monitor_no_hysteresis.patch``, applied to a copy, gave two failures
  (``alarm_no_chatter``, set 28 times and cleared 27, and ``alarm_two_counts``, 7 toggles after the first
  set).

Loop bandwidth over corners
---------------------------

- **Bandwidth outside its window at slow and fast.** With both pump currents at vdd over poly, Ip·R
  followed vdd alone, and the proportional varactor's gain set the spread: Kvp was 101, 77 and 128 MHz/V
  at tt, slow and fast (``loop``), which put the bandwidth at 2.06, 1.497 and 2.73 MHz against 1.5 to
  2.5 MHz. Kvp spans 1.66 to 1 between slow and fast, and the window 1.67 to 1, so no single gain fits.
- **vcm placement alone is not enough.** A sweep of vcm at the lock band (the shared tank deck of
  ``benches/blocks.py``, run outside CI) gave Kvp peaks near 128 MHz/V at fast (at the present vcm),
  about 107 at tt and still rising past 89 at slow 0.2 V below the present vcm. Even at the peaks the
  spread is 1.42 to 1, which with vdd leaves almost no margin. Further points: Kvp is 113 and 94 MHz/V
  at tt at -40 and 125 °C, 93 at ss and -40 °C, and 122 at ff, 125 °C and 1.71 V, so process sets most
  of the spread and temperature the rest.
- **Fix.** Both pumps now take their current from the oscillator's self-biased reference (199, 209 and
  202 uA at tt, slow and fast, ``bias_check``), so Ip·R follows the filter's poly, 20.0, 23.3 and
  17.1 kOhm, which is high at slow and low at fast and offsets the varactor there. The bandwidth is 2.05,
  1.89 and 2.28 MHz (``loop``, model). The review of this change (P1 in the review table) shows that
  the offset holds at the three corners only because they pair high resistance with ss and low with ff.
  At the crossing of ff with high resistance the bandwidth would reach 2.7 to 3.0 MHz. The loop-gain
  calibration of the next section is the fix.
- **How the pumps' reference follows R and temperature (review P2).** ``bias_check`` at tt with high and
  low resistance gives 175 and 234 uA on the proportional pump's line, and at -40 and 125 °C with typical
  resistance 171 and 239 uA (scratch configuration with those corners, outside CI). The reference goes
  roughly as absolute temperature over R, so Ip·R follows temperature, which offsets the 17% fall of Kvp
  from -40 to 125 °C at tt, and the process spread of Kvp is left.
- **Pump noise from the new reference.** The pump terms of the jitter rose (0.45 to 0.72 ps proportional
  and 0.39 to 0.56 ps integral at tt, with the larger steering state taken over the whole on-time),
  because the self-biased reference is noisier than vdd over poly. A filtered gate line for the pumps'
  mirrors was drafted and dropped before simulation, because a 310 kOhm filter resistor alone puts
  72 nV/√Hz on a 2 mS gate below its pole, ten times the pump's own noise. Weighting the reset pulse
  with both directions on, where the shared reference noise cancels, and only ``|e0|`` with one direction
  alone (review P3) is the estimate used now.

Loop-gain calibration
---------------------

After the band search the logic measures the loop's own gain on the kept band and trims both pumps, so
the bandwidth holds at the crossings of the specification's ranges (review D4). With vi held at vmid and
the PFD in reset, a 1/40 copy of the proportional pump's current sources into vp and then sinks from it
(``kv_step``), so vp sits at vcm ± Ip·R/40, about ±0.1 V. Feedback edges are counted over 16,384
reference cycles at each level in one 15-bit up-down counter, and the difference, which is proportional
to Ip·R·Kvp, picks the code of ``cp_trim`` from one table (``rtl/amrpll_trim_table.svh``, written by
``model/trim_table.py``, which the RTL includes and the loop bench reads). Both pumps and the leg run at
(24 + code)/54 of nominal, 0.444 to 1.611 times, with steps of at most 4.2%. The measurement runs at
code 32, and a difference of 100 counts there is the target. The code saturates at 0 and 63 with a status
bit, and only a difference more than 20% past the trim's reach raises ``cal_fail`` (review D6).

- **Circuits.** The leg is a copy of the pump's degenerated source at 1/40, steered between vp and the
  dummy branch as the pump's own switches are, and a second copy feeds a 1:1 NMOS mirror for the sinking
  half. The trimmed reference mixes one unit of the vdd-over-poly gate line with 0.58 of a unit of the
  oscillator's self-biased reference into a diode of 36 units, and 24 fixed units plus binary groups of
  1 to 32 units copy it. A cascoded PMOS mirror gives ``ib_cpp`` and ``ib_cpi`` at 10 to 1 from that one
  current, so Ii/Ip stays 1/10 at every code (0.0992 to 0.1006 over the codes and corners, ``pump``).
- **Temperature slope.** The vdd-over-poly part keeps Ip·R flat over temperature and the self-biased
  part rises about 38% from -40 to 125 °C. With 35% of the mix from the latter at -40 °C, Ip·R rises
  about 20%, against the 17 to 19% fall of Kvp. Ip·R·Kvp at code 30 then moves by -1.2% at tt, -0.3% at
  ss with high passives, -0.5% at ff with 1.71 V and high passives, and +7.7% at ff with 1.89 V and low
  passives, from -40 to 125 °C (operating points of the bias cell, the filter resistor alone, and Kvp as
  the secant over vcm ± 0.1 V from the tank deck of ``benches/blocks.py``, each corner's header with its
  ``.temp`` changed, run outside CI). The fast corner's Kvp falls 11% where the others fall 17 to 19%,
  and moving the mix to centre it would move the other corners by as much the other way.
- **Leg accuracy.** Against 1/40 of the pump's own output current at vp = vcm ± 0.1 V, the leg is within
  -0.71% to +0.69% at codes 0, 32 and 63 at tt, slow and fast (the pump bench's leg tables, run outside CI).
- **Pumps at other codes.** At the codes that the five corners use (10 to 46) the loop bench measures the
  pumps at the code: mismatch 0.09 to 0.43%, leakage on vi at most 0.053 nA. The integral pump's
  switching charge is 0.246 fC at tt and 0.333 fC at fast against the plan's 0.2 fC. Both were over it
  before the calibration too (0.247 and 0.397 fC in the CI run of 2026-12-23), so that stays open as a
  sizing aim, not a row. At code 63 the mismatch at slow reaches 2.0% at 1.4 V, where the source runs
  out of headroom (1.4% at 1.45 times nominal), so the top codes leave the pump's compliance short of
  1.4 V. No corner uses them.
- **Logic.** ``amrpll_gain_measure`` owns ``cp_trim`` and ``kv_step``. It waits 256 cycles at each level
  before counting, because the step of ``cp_trim`` to the measuring code moves the pump reference, which
  settles more slowly than vp. The table search takes 63 cycles with one comparator. The sequencer's
  state 7 holds vi during the measurement. From the end of the search to the release is 33,346 cycles,
  and the search with the measurement takes 36,523 cycles (365.2 us). Registers 0x8 to 0xB hold the
  difference, the code with its saturation bits, and a manual code with a skip bit. The flow closes with
  3,034 cells, +0.326 ns of setup slack at slow and +0.107 ns of hold at fast (``flow``, run before CI).
- **Logic bench.** Seven cases around the model: a nominal part, a part for code 0 and one saturating
  there, one saturating at code 63, one past each end (``cal_fail``, vi held), a manual code with the
  skip bit, and a re-search after loss of lock whose difference changes with the part's gain. A window
  reads its count rounded up or down with the phase of its first edge, so each case accepts one count
  either way in each window, and the RTL's code and status must be ``code_for`` of its own difference.
  While vi is held the testbench top (``benches/logic/logic_top.sv``) makes both clocks itself, because
  stepping the model through 33,000 held cycles cost about 11 CPU seconds a start against 1.6.

The loop bench measures what the logic would see at its corner: vp with the leg sourcing and sinking
(an operating point of the bias cell, both pumps and the filter), the tank at those two levels with vi at
vmid on the kept band, the count difference with each window rounded to the nearest edge, and the code
from the table. It then measures the pumps at that code and fits the model. The bandwidth at the nominal
code is printed beside it, scaled from the pumps at the code by the trim law. At ``ss_cold`` and
``ff_hot`` it measures the oscillator and the pumps again at the other end of the temperature range, on
the same band with the same code and the coil's Q of the corner (``bandwidth_drift_mhz``).

.. list-table:: Calibration at each corner (``loop``, model on schematic blocks with the extracted
   divider, CI run)
   :header-rows: 1

   * - Corner
     - Difference
     - Code
     - Kvp (MHz/V)
     - Pump current (uA)
     - Bandwidth at code 30 (MHz)
     - Bandwidth (MHz)
     - Phase margin (°)
     - Lock (us)
     - At the other temperature (MHz)
   * - tt
     - 105
     - 29
     - 103.0
     - 195.7
     - 2.090
     - 2.054
     - 69.9
     - 1.75
     -
   * - slow
     - 84
     - 43
     - 75.9
     - 219.9
     - 1.603
     - 1.968
     - 70.4
     - 2.61
     -
   * - fast
     - 133
     - 18
     - 128.5
     - 180.9
     - 2.617
     - 2.067
     - 68.4
     - 1.27
     -
   * - ss_cold
     - 80
     - 46
     - 88.8
     - 207.0
     - 1.561
     - 1.997
     - 70.4
     - 2.00
     - 1.897 at 125 °C
   * - ff_hot
     - 165
     - 10
     - 139.3
     - 115.4
     - 3.023
     - 1.986
     - 69.4
     - 2.90
     - 2.026 at -40 °C

The single-bench runs before CI (``signoff sim`` on 2026-12-23 with the grouped trim devices) gave the
same differences, codes, bandwidths, margins and lock times, except 2.609 MHz at code 30 at fast. The bias
cell takes 0.34 mW more at tt than before the calibration, 0.08 mW for the trimmed pump reference and
0.26 mW for the low-noise vcm buffer (``power``, CI run).

Failures met while building it:

- **A direct 1/40 copy of the sink.** The first sinking leg copied the sink at 1/40 of its W/L. It gave
  7.7% less than 1/40 of the pump's down current at tt, and resized it still moved from -1.2% at slow to
  +1.4% at fast, because 0.4 of a finger cannot keep a finger's narrow-width and short-channel shifts.
  The sinking half is now a 1:1 mirror of a second copy of the source leg (-0.3% to +0.3%), at l 8 um,
  because at l 4 um its output left saturation at 0.49 V at ``ss_cold``.
- **Trim groups and the simulator's time.** The first groups were folded devices that gave 28% and 69%
  too little current in the 4- and 8-unit groups. They were then drawn as one single-finger device a
  unit, 87 units and a 36-unit diode, which made every deck that holds the bias cell about 40% slower
  (a two-point tank run took 12.1 against 8.1 CPU seconds), and ``loop_tran`` at tt no longer finished
  within its 30 minutes (run ``build/run/lt1``). Each group is now one device of k fingers of 0.5 um
  (w = 0.5·k, nf = k), which keeps the unit's model bin. In an operating point at tt every such group gave
  exactly k units, and the trimmed outputs at codes 0, 30 and 63 match the unit-by-unit version within
  0.5% at tt, slow and fast (own decks, outside CI). The tank run is back to 8.2 CPU seconds.
- **Runs without the sign-off's settings.** The first temperature runs called ngspice outside a
  sign-off folder, without its ``.spiceinit`` (``ngbehavior=hsa``, ``ng_nomodcheck``). The ff corner
  stopped on the kit's parameter check, and Kvp at tt came out 14% high. Every figure above is from runs
  with those settings.
- **Pump table decks overwrote each other.** ``pump.pump_tables`` reused its ``name`` argument as the
  loop variable of the steering pins, so every table deck was written as ``dnb.sp``. The loop variable is
  now ``pin``.
- **Icarus and the included table.** The closed-loop bench compiled the RTL without ``-I rtl``, so
  Icarus did not find ``amrpll_trim_table.svh``. Every Icarus call now passes the include path.
- **The crossing runs met their own corner.** ``make crossings`` wrote the crossing A as a corner named
  ``ss_cold``, which the limits file now holds, and signoff refused the configuration. A crossing that the
  limits file holds runs as that corner, after a check that the two are the same.

Jitter's sources
----------------

The jitter sum holds the noise of vcm as a source of its own, and the divider chain and PFD from
``.noise`` at the bias points of their switching edges (review D2). Every jitter figure is an estimate
from simulated sensitivities and device noise.

- **Filter on vcm.** The tap drives the vcm buffer through 2 MOhm of ``res_high_po`` and 10 pF, a pole
  near 8 kHz. A start timer (7.4 MOhm into 0.47 pF from ``en``, then an inverter) bypasses the resistor
  for about 2.4 us after ``en`` rises (1.7 to 3.5 us over the corners), and the capacitor is emptied while
  the cell is disabled. vcm is within 8.5 mV of its level at 1.5 us and within 0.51 mV at 36 us at every
  corner, well before the band search's first count (own decks, outside CI). ``loop_tran`` starts from
  an operating point with ``en`` high, where the timer has already run out, so the filter is in and vcm
  starts at its level. The buffer's input pair runs at 80 uA a side with PMOS of 256/1 um, the mirror
  loads are 16/4 um, and the Miller capacitor is 7.2 pF with a 3.3 kOhm nulling resistor. The bias cell
  takes 0.26 mW more at tt.
- **vcm noise.** ``.noise`` on the bias cell with vcm loaded by the filter resistor and vp's capacitance
  gives 8.4, 11.3 and 7.0 nV/√Hz at 1 MHz at tt, slow and fast, against 148 before and against the
  filter resistor's 18. At slow it reaches 16.4 nV/√Hz near 10 MHz, where the buffer's loop gain has run
  out. It enters the model with the resistor's transfer, since vcm acts as a voltage in series with R.
- **Divider chain and PFD.** One transient of the chain gives each edge's slope and its inputs' levels at
  the crossing. Each of 22 edges then gets an operating point with its inputs held there (a servo holds
  each CMOS stage's input where its output crosses, and the CML master is held with its clock at the
  crossing and its data inputs at their switching level) and ``.noise`` on its output, and σt = σv /
  slope. The edges add in quadrature along the feedback and reference paths, and the sum, sampled once a
  reference cycle, is white phase noise passed by the loop's reference transfer. At tt the feedback path
  gives 1,345 fs and the reference path 413 fs, against the 356 fs the old floor stood for, and the
  minimum-size TSPC output stages dominate (554 to 663 fs each). Left out: the bias cell's noise on the
  tails, the tank's amplitude noise, the flops' internal latches, reset path and output drivers, the
  supply and any correlation between cycles. Holding a stage at its switching point likely overstates it a
  little: a hand estimate for one TSPC edge gives about 220 fs against 360 to 660 simulated.
- **An operating point that failed at slow.** The first feedback stage's operating point failed at slow
  (gmin and source stepping ran out, run ``build/run/loop1``), and the bench stopped, as it must. A 1 TOhm
  shunt on every node (``.option rshunt``) lets it converge. It also moved the buffer's second inverter to
  another operating point at the same output level, with 2.29 mV of noise in place of 0.46 mV at slow.
  The shunt is kept, since the larger figure errs high. Every other edge moved by at most 0.2%.
- **Noise in ``res_xhigh_po``.** The kit's ``res_xhigh_po`` shows no noise in ngspice's ``.noise``,
  because its body is an expression, so a design that used it for a noise-critical resistor would be
  understated. Every resistor on the noise paths is ``res_high_po``.
- **A buffer that rang.** The first low-noise buffer had a peaking of 11.7. The nulling resistor and the
  larger Miller capacitor bring it to at most 1.05 (closed-loop response from a current into the
  buffer's input, own decks).

.. list-table:: Jitter at tt by source (``loop``, model, ``signoff sim`` on 2026-12-23)
   :header-rows: 1

   * - Source
     - ps rms, 10 kHz to 50 MHz
   * - oscillator
     - 0.449
   * - proportional pump
     - 0.344
   * - integral pump
     - 0.346
   * - filter resistor
     - 0.083
   * - vcm
     - 0.040
   * - reference
     - 0.097
   * - divider chain and PFD
     - 0.394
   * - total
     - 0.782

The jitter row is judged at tt, and CI runs the estimate there alone. Single runs on 2026-12-23
(``signoff sim``, model) gave 0.813 ps at slow and 0.693 ps at fast, with 0.548 and 0.291 ps of it from
the divider chain and PFD and 0.042 and 0.041 ps from vcm.

Closed loop on transistors and the model
----------------------------------------

- **The proportional pump delivers less charge while vp moves.** In the first comparisons the
  transistors undershot deeper than the model (-458 against -366 ps at tt, -620 against -467 ps at slow).
  The oscillator was not the cause: ±5 uA injected into vp in the open loop gave 102.4 MHz/V against
  101.8 from the curves. At the undershoot the cycle-average vp sits 0.143 V below rest where the static
  currents predict 0.182 V, so long DN pulses deliver about 79% of the static current while vp moves,
  and the pump's trim loop trails the output by up to 0.2 V during acquisition (the pump notes above).
  ``pfd_charges`` forces vp and cannot see this. The gap stays within the 20% of ``model_agreement``.
- **Rectified ripple.** At rest the cycle-average vp sits 7 mV above vcm and vi 12 mV above vmid, so the
  model starts from the measured averages at release, not from vcm and vmid.
- **The idle pumps load vp.** The pumps' output capacitance (about 100 fF on vp and 19 fF on vi) was
  counted nowhere. ``loop`` now measures it and adds it to ``c_proportional`` and ``c_integral``.
- **Pump tables to the rails.** With tables from 0.3 to 1.4 V the model's lock-time run drove vp to
  -0.51 and 2.31 V on extrapolated currents. The tables now run from 0 V to vdd, where the currents
  collapse as the transistors' do, and the run stays between 0.02 and 1.77 V.
- **Half the time step (review C6).** One ``loop_tran`` run at tt at 6.25 ps against 12.5 ps, on band 7
  for both and on the netlist before the pumps' reference change: the settled error was 5.03 against
  4.15 ps and the static offset -20.3 against -21.6 ps, but the tank on the same band ran 0.40% faster
  (release error +0.87% against +0.47%), so the two e(k) sequences differ by up to 311 ps (28% of the
  step) at cycle 21 and by 2.1 ps over the last 20 cycles. The trapezoidal rule pulls the tank about
  0.5% low at 12.5 ps, not 0.13%, and at 6.25 ps the search would keep band 8. The curves and the loop
  share their step, so the comparison is unaffected, and CI stays at 12.5 ps because the 6.25 ps run
  took 1022 CPU seconds. ``make loop-fine`` repeats it. On the present circuits it kept band 8 with a
  -0.10% residual at release, settled to 0.94 ps with a static offset of -21.7 ps (against 4.50 ps and
  -21.4 ps on band 7 at 12.5 ps in CI), met the model within 6.3% of the step, and took 1443 CPU
  seconds, past the 20 minutes a corner that CI allows ``loop_tran``.
- **Scratch runs need the sign-off settings.** Outside ``signoff``, without its ``.spiceinit``
  (``ngbehavior=hsa``), vcm came out 13 mV low. A scratch run sets ``SPICE_USERINIT_DIR`` to a folder
  with that file.

Divider layout
--------------

The divider is drawn by ``layout/cml_div2.py`` (klayout.db only), 33.2 by 72.6 um (``cml_div2.area_um2`` =
2421.2 in run ``div_final``). The master is on the left and the slave on the right, mirrored about the
cell's centre line. Each pair's fingers run A B B A A B with one dummy finger at each end (every terminal
of a dummy on vss, so LVS drops them and the schematic leaves them out). The clock switches have 3 um
fingers, twelve for the data switch and eight for the latch switch, and the tails have 12 um fingers at
0.5 um, seven and eight of them, on either side of the reference diode, which is one such finger. The
clock lines gp and gn are fed exactly at the midpoint between the two latches' switches, the outputs
leave on four straight met3 wires of one length at the bottom edge, and a vss line runs between the I
and Q wires in the output channel. The coupling MIMs (10 by 19.2 um), the common-mode MIM (6 by 16.8 um)
between them, the bias resistors and the common-mode divider sit on the clock side at the top. The 0p35
resistors are drawn as two series segments each, with the schematic's total lengths. Two tap rows, one
between the pairs and the switches and one over the tails, join the ring.

The I rows of the output channel lie below the Q rows, so the gate drops of Q run on past their own row
to the row of their I twin, and the vdd riser on the left has an open twin on the right. The two keep I
and Q equally loaded.

The extraction (capacitance only) gives ``cml_div2.wiring_fF`` = 312.2 fF over the whole cell (run
``div_final``), against 201.9 fF for the first cut. Each output carries 7.9 to 8.5 fF to ground (ip
8.45, qp 8.47, in 7.94, qn 7.92 fF) and 1.1 to 1.3 fF to each output of the other latch.

DRC and LVS failures met while drawing the first cut, each fixed before its first clean run:

- **Ideal capacitors (LVS).** The schematic still held its wire estimates. They were removed, because the
  extraction gives them now.
- **nsdm.1.** The 0.27 um diffusion gaps next to the dummies left slivers of nsdm under 0.38 um. One nsdm
  box now covers each half of a pair row.
- **psdm.1.** The resistor block's psdm was 0.30 um from the tap ring's. The ring's top edge moved up.
- **licon.2 at the ring corners.** The side and end cut arrays overlapped. The side arrays stop short of
  the corners.
- **MIM spacing.** KLayout's capm.2b and capm.2b_a need 1.2 um between bottom plates and to other met3,
  and Magic's capm.11 needs 1.34 um from capm to unrelated met3. The MIMs are 1.2 um apart, the clock
  jogs are lower, and the common-mode tap and the vdd riser run on met4.
- **li.5, m1.5 and li.6.** li1 and met1 ended less than 0.08 and 0.06 um past the gate bars' end
  contacts, and the reference device's single-finger li1 bar was under the minimum area. The bars were
  extended.
- **mcon.2.** mcon was placed on the licon pitch (0.17 um spacing against 0.19). It has its own 0.36 um
  pitch.
- **Via1 enclosure.** The vss strap stopped short of the ring's via1. It reaches the ring's outer edge.
- **m3.6.** The met3 pads in the met2-to-met4 stacks were under the minimum area. They are 0.5 um squares.
- **I to Q coupling.** With the output channel ordered ip, in, qp, qn, the first extraction coupled in to
  qp by 3.35 fF against 1.5 fF for ip to qn. The vss shields between the pairs brought every I to Q
  coupling to about 1 fF.

Failures met while redrawing it with the larger switches and tails:

- **nsdm.1 between the tails.** The latch and data tails were first 0.6 um apart, which left 0.35 um
  between their nsdm boxes. They are 0.7 um apart.
- **LU.2 (Magic).** The reference diode's 12 um finger reached 15.6 um from the nearest tap. The tap row
  over the tails holds every diffusion within the limit.
- **Start-up residue.** With the coupling MIMs tripled and the first cut's 21 kOhm bias resistors, the
  gates' time constant rose from about 3 to over 8 ns, and the gates were still settling when the quadrature
  deck starts measuring at 7 ns. Without mismatch at tt the schematic gave -0.25° at 7 ns against -0.04°
  from a copy of the deck that measures from 25 ns (scratch run ``nom_sch``). The bias resistors are a
  third as long, so the time constant is about 4 ns again and the high-pass corner near 40 MHz.
- **I and Q unequally loaded.** The first clean extraction with the shorter bias resistors gave Q early
  by 0.25° without mismatch at tt, measured from 25 ns (scratch run ``nom_r2``). Adding the I outputs'
  extra 0.17 fF to ground and 0.13 fF between the pair to the Q outputs in the deck took 0.14° of it away
  (``nom_eq``). The vdd riser passed only ip's output wire and clkp's MIM, and the I gate drops were
  1.8 um longer than the Q drops. With the riser's twin and the longer Q drops the skew from 25 ns is
  0.05° (``nom_r5``).

LVS of the redrawn cell matched at its first run. Magic reads a MIM's w along x and its l along y, which
the schematic follows.

The planted layout fault (``tests/faults/layout_tail_contact.patch``) leaves out the via2 between the
slave latch tail's drain bus and its riser to the clock switch. LVS reports 21 nets against 20 and fails
(run ``div_final``).

The quadrature deck of ``signoff/cml_div2.toml`` (``benches/quadrature_div.sp``: the divider alone, 400 ohm a
side from a 3.2 GHz source with 0.875 V differential peak at the pins, the two ``cml2cmos`` inputs and their
loads) gave for the first cut, with ``signoff sim``:

.. list-table::
   :header-rows: 1

   * - Run
     - Schematic, no wire loads
     - Extracted layout
   * - error_deg without mismatch, tt / slow / fast
     - -0.034 / -0.059 / -0.013
     - -0.264 / -0.269 / -0.239
   * - Mean and sigma over 20 samples at tt (deg)
     - 0.023, 0.500
     - -0.136, 0.476
   * - Mean and sigma over 20 samples at slow and fast (deg)
     -
     - -0.157, 0.441 and -0.094, 0.742
   * - Highest input frequency that divides by 2 at slow (GHz)
     - 12.0 (fails at 12.5)
     - 8.25 (fails at 8.5)

The extraction shifts the quadrature error by about -0.23° and lowers the highest toggle frequency at slow
by a third, which still leaves more than twice the 3.6 GHz of the highest band. ``signoff sim`` drew the
20 samples at every corner, where the worst is -2.32° (mean less three sigma at fast), while ``signoff run``
judges the row at tt. The table's runs had the first buffers as the divider's load. With the present
buffers the CI run gives -1.57 and +1.32° at tt (mean less and plus three sigma). Without mismatch the error left in the
schematic (under 0.07°) is the bench's start-up residue, since the schematic is exactly symmetric. The
clock gates leave the operating point with a differential offset that decays in about 3.3 ns and skews I
and Q by up to 1° at first, so both quadrature decks wait 8 ns before the 16 measured cycles. Forcing the
clock pins to their steady state with ``.ic`` and a matching source phase did not remove it. Moving the
source's common mode from 0.985 V to 0.88 or 1.11 V changed error_deg by less than 1e-6°, because the clock
is AC-coupled inside the divider, so one common mode serves every corner. Halving the time step moved it by
under 0.001°.

The divider's open items from the first cut are settled as follows. It stays exactly symmetric in the
schematic and mirrored in the layout, and every deck still starts it with ``.ic`` on the master outputs.
Its mean current of about 1.6 mA (``power``) is half the 3 mA of the plan's budget because each tail
conducts only while its own clock switch is on. That is enough: the extracted outputs swing 0.62, 0.62
and 0.59 V peak differential at tt, slow and fast (the quadrature deck without mismatch) and the divider
toggles to 8.25 GHz at slow, so the tails were left as they are.

Once the buffers' duty errors are gone, the skew of Q against I is the worst spacing, and masking put most
of the divider's share on its clock switches and tails. The cell was resized for that skew:

- Clock switches three times as wide at the minimum length (data 36/0.15 with 12 fingers, latch 24/0.15
  with 8), with the pairs and loads as they were.
- Tails twice as wide and twice as long at the same current (data 84/0.5, latch 96/0.5), and the
  reference diode scaled alike (12/0.5), so the 100 uA reference still gives 700 and 800 uA.
- Coupling MIMs of 395 fF (10 by 19.2 um), about three times the first cut's 134 fF, which keeps them near
  four times the switch gates. The bias resistors went from 2 x 10 to 2 x 3 um (about 7.9 kOhm drawn),
  for the start-up residue above.

Figures of the resized cell, on the extracted layout through ``signoff/cml_div2.toml`` (``error_deg`` is
the divider's own worst spacing at its outputs), against the first cut in the same decks (runs
``base_r1`` and ``base_sf20`` on the tree before the resize):

.. list-table::
   :header-rows: 1

   * - Figure, run
     - Resized
     - First cut
   * - error_deg over 20 samples at tt: mean, sigma, mean less and plus 3 sigma (deg), ``div_final``
     - +0.003, 0.653, -1.96, +1.96
     - -0.093, 0.784, -2.45, +2.26
   * - Same at slow, ``div_sf20``
     - +0.040, 0.652, -1.92, +2.00
     - -0.070, 0.797, -2.46, +2.32
   * - Same at fast, ``div_sf20``
     - -0.021, 0.833, -2.52, +2.48
     - -0.459, 0.928, -3.24, +2.33
   * - outputs_error_deg at tt: mean, sigma (deg), ``div_final``
     - +0.79, 1.80
     - +0.01, 1.57
   * - error_deg without mismatch at tt (deg), scratch run ``nom_r5``
     - -0.155
     - -0.326 (``nom_base``)
   * - CPU seconds of a quadrature sample at tt, ``div_final``
     - 10.7 (8.8 to 13.7)
     - 9.6 (8.2 to 12.2)
   * - Highest input frequency that divides by 2 at slow, no mismatch (GHz), ``fmax_new`` and ``fmax_base``
     - 7.5 (fails at 7.75)
     - 8.0 (fails at 8.25)

At fast the first cut reached -3.24° (mean less 3 sigma), outside the row's ±3°, which ``signoff run``
judges at tt alone. The sigma of each of the four spacings fell from 0.49 to 0.58° to 0.34 to 0.52° at
tt. The loads and pairs were left as they were and keep their share of the mismatch. The buffers' duty
error at the outputs grew. Without mismatch at tt, measured from 25 ns, the outputs' worst spacing is 1.65° from a
short high time of out_i_p, against 0.64° with the first cut (scratch runs ``nom_r5`` and
``nom_base``). The frequency check is a scratch copy of the deck at slow with 40 input cycles that asks
for a ratio of 2 within 0.1% on both of the divider's outputs. It is stricter than the first cut's
check, which gave 8.25 GHz for the same cell.

In the IP's configuration (``signoff/amrpll.toml``, extracted divider) the tank sees the larger switch
gates and coupling MIMs:

.. list-table::
   :header-rows: 1

   * - Corner, run
     - f_low_ghz
     - f_high_ghz
     - overlap_min_mhz
     - oxide_max_v
   * - tt, ``vco_tt``
     - 2.851 (2.869)
     - 3.546 (3.583)
     - 125.8 (128.1)
     - 1.869
   * - slow, ``vco_sf``
     - 2.818 (2.837)
     - 3.489 (3.528)
     - 65.2 (67.0)
     - 1.809
   * - fast, ``vco_sf``
     - 2.875 (2.893)
     - 3.570 (3.604)
     - 172.5 (176.4)
     - 1.942

The first cut's figures are in parentheses. The bands moved down by 0.6 to 1.1% and every row keeps its
margin. ``divider_chain`` divides to 100 MHz at slow (run ``chain_slow``), and ``power`` is 22.02 mW at tt
(run ``power_tt``, 21.05 mW before), of which the divider and the buffers on its supply draw 12.19 mW.

Output buffers and quadrature
-----------------------------

The ``quadrature`` rows of ``signoff/amrpll.toml`` are judged at the IP's CMOS outputs, after the
``cml2cmos`` buffers (``benches/quadrature.sp``: the extracted divider, both buffers and their loads, and the
``bias`` cell). ``quadrature_corners`` is met with -0.32, -0.35 and -0.27° at tt, slow and fast (run
``b_d9_corners``). The mismatch row is not met. Its three attempts, each with 20 samples at tt from
``signoff sim`` with the seeds that CI uses:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Mean, sigma (deg)
     - Mean less and plus 3 sigma (deg)
   * - 1 (first cut, schematic divider)
     - amplifier with 400 uA and 1.2 kOhm loads, 0.5 V linear swing; first inverter 1/2
     - 1.03, 5.52
     - -15.5, +17.6
   * - 2 (replica buffers, kept until the duty servo)
     - l=1 mirror, 800 uA tail, 1.8 kOhm loads, so the pair clips near 1.2 V; first inverter 6/12 with
       242 fF coupling and 4.9 kOhm feedback; second and output inverters 6/12 and 12/24
     - -0.67, 0.96
     - -3.54, +2.20
   * - 3
     - input pair 12/0.3 (four times the gate area), seeds 1 to 10 only; first inverter 12/24 with 450 fF
       (two seeds)
     - -0.78, 0.96 (10 samples)
     - -3.66, +2.10
   * - reference, attempt 2 on seeds 1 to 10
     -
     - -0.79, 1.05
     - -3.95, +2.37

- **Amplitude to delay.** The first buffer's amplifier gave a 0.5 V linear swing that followed the
  divider's own edge (5.7 V/ns at the first inverter's input, 84 ps through it), so every error in the
  tail current or the loads changed the amplitude and with it the delay. The bias mirror (3/0.25 against
  the tail) was the largest term, and the first inverter's offsets the second. A stage-by-stage probe
  had blamed the second inverter, which is only where the skew shows. Removing one group's mismatch at a
  time (``mult=100`` on its devices, which in the kit scales only the mismatch term) found the sources.
  The clipped amplifier makes the edge at the first inverter 12 V/ns, and a 2% tail change moves the
  delay 0.3 ps instead of 1.5 ps. In a buffer-only scratch bench the buffers' own sigma fell from 6.5° to
  0.34° (10 samples).
- **Start-up drift.** With the first redesign's 31 kOhm feedback and 242 fF the self-bias settled in
  7.5 ns, so the outputs were still drifting at 8 ns and one sample divided by 1.997. The feedback is
  4.9 kOhm.
- **Longer first inverter.** l=0.25 in the first inverter raised the buffers' sigma from 0.34° to 0.46°,
  because its input edge is slow. It stays at the minimum length.
- **Where the rest comes from.** With the buffers' mismatch removed, two of the worst samples still move
  the outputs by 1.0 and 1.4°, against 0.35 to 0.57° from the buffers. The divider's own mismatch, as the
  buffers pass it on, is now the largest term, and a larger buffer pair only trades its offset against
  the divider's output slope (attempt 3 cut the slope at the crossing from 9.8 to 7.8 V/ns). The divider
  alone meets its own row (sigma 0.48° at tt), so the next step is larger data and clock devices in the
  drawn divider, with the toggle margin that the extraction left (8.25 GHz at slow).
- **Scratch runs need the sign-off settings.** A scratch rerun of one sample gave +1.16° against the
  sign-off's -2.34° until the folder held sign-off's ``.spiceinit``. With it, four seeds reproduced
  exactly.

The replica buffers raised the IP's power from 17.31 to 20.68 mW at tt (``power``, run ``b_d9_power``).
``divider_chain`` still divides to 100 MHz at tt, slow and fast, and ``loop_tran`` at slow with them
settled to 9.43 ps with 11.1% model error in 975 CPU seconds (``signoff sim``, outside CI).

Integral path and release residual
----------------------------------

``loop_tran`` releases vi from vmid on the band that the search keeps, so the oscillator starts off its
target by that band's own residual at vmid. A loop whose integral pump delivers nothing can hold that
residual only with a static phase offset, about 700 to 900 ps for each 1% in the model (review D1). The
row ``lock_offset`` holds ``static_offset_ps`` within ±100 ps, so it sees a dead integral path only if
the run releases with at least 0.2%.

The bench takes the open-loop frequency from its pre-run (vi held at vmid, the PFD in reset, feedback
edges from 10 to 42 ns) and picks the reference of the closed loop from it. With a residual of at least
0.25% against 3.2 GHz the reference stays at 100 MHz. Otherwise it moves in 1 kHz steps, rounded away
from 100 MHz, until the residual against 32 times the reference is 0.25% with the band's own sign. That
is under half a band step, so the band never changes. The logic, the pairing of edges and the model all
run on the same period and target, and the step stays feedback-late (review C12). The run stops before the
closed loop if the residual would be under 0.2%, or if the frequency lies more than 5% off 3.2 GHz. The
0.05% between the two limits covers the oscillator's drift over the pre-run: at tt the feedback period
still grows from 9.954 to 9.961 ns between 12 and 42 ns, so the last period's residual is 0.39% against
the 0.42% that the bench averages. ``loop_tran`` prints ``reference_mhz``, ``f_error_natural_pct``
(against 3.2 GHz) and ``f_error_release_pct`` (against 32 times the reference).

Runs through ``signoff sim``, schematic with the extracted divider and the RTL in the loop, one core a
corner:

.. list-table::
   :header-rows: 1

   * - Run
     - Reference (MHz)
     - Residual (%)
     - static_offset_ps
     - settled_error_ps
     - model_error_pct
     - CPU s
   * - ``clean_tt``
     - 100
     - 0.421
     - -24.27
     - 4.39
     - 9.74
     - 1211
   * - ``clean_slow_fast``, slow
     - 100
     - 0.323
     - -42.80
     - 9.81
     - 10.92
     - 927
   * - ``clean_slow_fast``, fast
     - 100
     - 0.256
     - -19.68
     - 0.98
     - 7.87
     - 1255
   * - ``moved_tt`` (a copy whose bench always moves the reference)
     - 100.170
     - 0.250
     - -25.18
     - 3.71
     - 7.30
     - 1295

The moved run's static offset lies within 1 ps of the run at 0.42%, as a live integral path must give,
and the logic's lock count stayed at 0 with no frequency alarm. At fast the band's own residual (0.256%)
is close to the point where the reference moves, so a change to the tank's load can put that corner on
a moved reference.

- **KLU in the closed loop.** The first ``clean_tt`` and ``moved_tt`` runs stopped in the closed loop with
  ``out of range for cosh`` in the proportional varactor and ``Timestep too small`` at node ``band0``,
  at 646 and 56 ns, while the shared block deck put KLU on every deck. The closed loop stays on Sparse
  (run time notes below), and both runs were repeated.

**Planted fault.** ``tests/faults/integral_path_cut.patch`` wires the integral pump's output pin in the
top level to a net that nothing else connects, in place of vi. Once the hold gate opens, vi floats on the
filter capacitor and only the proportional path pulls the oscillator onto the reference. It reruns
``loop_tran`` at three corners, so it is a make target outside CI (``make fault-integral-path``), which
copies the tree, applies the patch, draws the divider, runs ``signoff sim`` at tt, slow and fast and
prints sign-off's table. Its run on 2026-12-22 (28 minutes on 3 cores) gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Residual (%)
     - static_offset_ps
     - settled_error_ps
     - model_error_pct
     - ``lock_offset``
   * - tt
     - 0.418
     - -418.47
     - 0.12
     - 34.70
     - missed
   * - slow
     - 0.323
     - -373.42
     - 0.15
     - 28.76
     - missed
   * - fast
     - 0.257
     - -187.64
     - 0.16
     - 16.19
     - missed

The transistors hold 1000, 1160 and 730 ps of offset for each 1% of residual. ``lock_typical``,
``lock_corners`` and ``lock_step`` are met with the fault, because a loop without integral action settles
quickly and still, and ``model_agreement`` is missed at tt and slow but met at fast, as review D1 found
with the model. At fast ``lock_offset`` alone catches the fault.

Quadrature as four spacings
---------------------------

``error_deg`` is now the worst of the four quarter-period spacings of the outputs, with its sign: rising
``out_i_p`` to rising ``out_q_p``, then to falling ``out_i_p``, to falling ``out_q_p`` and back to rising
``out_i_p``, each the mean delay over the measured cycles times 360° over the measured period, less 90°
(review D3). The rails are read single-ended at half the supply, so a duty-cycle error on one rail moves
two spacings by equal and opposite amounts. The same run prints the divider's own error
(``divider_error_deg``) from the zero crossings of its differential outputs, and every spacing of both.
Every figure below is from ``signoff sim`` on the extracted divider with schematic buffers, unless a line
says otherwise.

- **Duty cycle of the buffers.** Read this way the design as it stood failed ``quadrature_corners``:
  without mismatch the worst spacing was +4.14, +1.22 and +5.22° at tt, slow and fast (runs ``v0_ref``
  and ``v0_corners``), because both rails were high for about 49% of the period, while the rising-edge
  skew that the former figure judged was -0.3°. The first inverter's feedback resistor held the mean of
  its input at the mean of its output, so the duty settled where the trip point sat against vdd/2, and
  the trip point moves with the corner. Six changes of the inverters' ratios (run ``b1_corners`` and the
  scratch runs ``v1`` to ``c2``) moved the tt offset but left a spread of about 5° from slow to fast.
  The fix biases both first inverters of a buffer from a shorted replica of themselves, so their input
  sits at the trip point itself. Without mismatch the worst spacing is then +0.68, +0.84 and +1.17° at
  tt, slow and fast (run ``b3_corners``), and the power of the analog blocks stays at 20.686 mW at tt
  (run ``d0_power``).
- **Start-up and run time.** One sample took 88.6 CPU seconds at tt (run ``base_nom``), 12,328 time
  points of 8 ns of start-up and 36 output periods at 200 steps a clock cycle. From the operating point
  the buffers' coupling capacitors held the divider's ``.ic`` imbalance for about 6 ns. The decks now
  start every divider output and each buffer's coupling nodes at their settled values for the instant at
  which the tank crosses zero upwards (taken from a 19 ns run at tt and scaled with vdd), leave the clock
  gates to the operating point, and measure 6 output cycles from 7 ns at 80 steps a clock cycle. At tt
  with mismatch seed 2, 100 and 50 steps a cycle moved the figure by +0.009 and +0.052°, and 8 cycles
  against 16 by 0.035°. Against a start at 12 ns the residue is +0.09, +0.31 and +0.07° at tt, slow and
  fast. The former 8 ns bench was not settled either (it moved another 0.04 to 0.06° by 12 ns). A sample
  now takes 12 to 29 CPU seconds, 16.3 at tt without mismatch (run ``d0_nom_final``). These figures count
  only the first of two transients that each sample then ran (CPU budget notes below).
- **CPU time of a deck.** ngspice's "Total analysis time" and "Total elapsed time" are both wall-clock
  time here: a run that shared its core printed 222.7 s for both against 120 s of user and system time.
  The decks therefore call ``benches/ngspice_cpu.py`` after the run, which prints ``cpu_seconds`` from
  the kernel's record of the ngspice process.
- **Where the mismatch comes from.** Masking (``mult=100`` on every kit device outside one group, seeds 1
  to 4 at tt) gave largest spacing changes of 0.44 to 1.64° from the divider, 0.34 to 0.44° from the
  buffers' amplifiers, 0.32 to 1.28° from the buffers' inverters and 0.10 to 0.27° from the bias cell,
  against 0.99 to 2.77° with every group. Inside the divider the clock switches and the tails move its
  spacings most (up to 1.2 and 0.6°, a skew of Q against I), the load resistors up to 0.5° (a duty
  error) and the pairs up to 0.3°.

The mismatch rows are not met. Attempts 1 to 3 are those of the output buffer notes above, on the
former rising-edge figure. Attempts 4 to 6 are judged on the four spacings, with 20 samples and the
sign-off seeds unless stated:

.. list-table::
   :header-rows: 1

   * - Attempt, run
     - Change
     - Corner
     - error_deg: mean, sigma, less and plus 3 sigma
     - divider_error_deg: mean, sigma, less and plus 3 sigma
   * - 4, ``d0_tt20`` (kept)
     - first inverters biased from a shorted replica, divider as drawn
     - tt
     - +0.26, 2.29, -6.60, +7.12
     - -0.04, 1.21, -3.67, +3.59
   * - 4, ``d0_sf20``
     - as above
     - slow
     - +0.70, 2.78, -7.64, +9.04
     - -0.33, 1.15, -3.78, +3.12
   * - 4, ``d0_sf20``
     - as above
     - fast
     - +0.76, 2.00, -5.25, +6.77
     - +0.07, 1.44, -4.24, +4.39
   * - 5, ``d1_tt20`` (dropped)
     - as 4, first inverters and replica twice as wide, 480 fF coupling, 2.5 kOhm bias resistors
     - tt
     - +2.19, 2.25, -4.57, +8.95
     - -0.06, 1.21, -3.68, +3.56
   * - 6, ``ds0`` and ``ds1`` (schematic divider, seeds 1 to 8, not drawn)
     - as 4, divider pairs and switches twice as wide, tails 84/0.5 and 96/0.5, loads twice as wide
     - tt
     - +0.32, 1.99, -5.66, +6.29 (sizes of attempt 4 +0.41, 1.76)
     - -0.03, 0.44, -1.34, +1.27 (sizes of attempt 4 -0.27, 0.61)
   * - 7, ``div_final`` (the divider's own deck, resized and redrawn divider)
     - as 4, clock switches three times as wide, tails 84/0.5 and 96/0.5, 395 fF coupling, 7.9 kOhm bias
       resistors (divider layout notes)
     - tt
     - +0.79, 1.80, -4.62, +6.20 (``outputs_error_deg``)
     - +0.00, 0.65, -1.96, +1.96
   * - 7, ``div_sf20``
     - as above
     - slow
     - +0.88, 2.76, -7.41, +9.16 (``outputs_error_deg``)
     - +0.04, 0.65, -1.92, +2.00
   * - 7, ``div_sf20``
     - as above
     - fast
     - +0.52, 1.91, -5.22, +6.27 (``outputs_error_deg``)
     - -0.02, 0.83, -2.52, +2.48
   * - 8, ``mcC_tt``
     - duty servo on each rail in place of the replica (notes below), attempt 7's divider in the IP's deck,
       first inverters 6/12 as before
     - tt
     - +0.11, 1.15, -3.35, +3.57
     - -0.12, 0.84, -2.64, +2.40
   * - 9, ``mcE`` (kept)
     - as 8, first and second inverters twice as wide (12/24), each servo preset by its corner's correction
     - tt
     - -0.17, 1.05, -3.32, +2.97
     - -0.12, 0.84, -2.64, +2.40
   * - 9, ``mcE``
     - as above
     - slow
     - +0.49, 1.27, -3.31, +4.29
     - -0.01, 0.67, -2.02, +2.00
   * - 9, ``mcE``
     - as above
     - fast
     - -0.28, 1.17, -3.79, +3.23
     - -0.15, 1.24, -3.87, +3.57
   * - 10, ``s10_tt`` (kept)
     - as 9, servo OTA with a 60/1.5 pair and low-threshold loads over bypassed 33 kOhm resistors, filter
       at half the impedance, 96 tank cycles to run in with the loads' sources preset as well
     - tt
     - +0.11, 1.01, -2.91, +3.13
     - -0.12, 0.85, -2.67, +2.42
   * - 10, ``s10_slow``
     - as above
     - slow
     - +0.19, 1.15, -3.24, +3.63
     - -0.09, 0.66, -2.08, +1.89
   * - 10, ``s10_fast``
     - as above
     - fast
     - +0.33, 1.18, -3.22, +3.88
     - -0.11, 1.26, -3.88, +3.65
   * - 10, CI run of 2026-12-24
     - as above, with vmid 0.42 V under the tank (drift at ss_cold)
     - tt
     - +0.10, 1.00, -2.91, +3.10
     - +0.11, 0.76, -2.17, +2.38
   * - 10, CI run of 2026-12-24
     - as above
     - slow
     - +0.13, 1.22, -3.52, +3.79
     - +0.05, 0.64, -1.88, +1.98
   * - 10, CI run of 2026-12-24
     - as above
     - fast
     - +0.17, 1.06, -3.02, +3.35
     - +0.15, 1.09, -3.13, +3.43

Attempt 6 lowered the divider's own sigma by about 1/√3, as the gate areas predict, but the outputs'
sigma hardly moved, because the buffers' first inverters pass on about as much as the divider. The worst
of four spacings with its sign flips between samples, so its sigma is about twice that of one spacing
(2.29 against 1.0 to 1.4° at tt). Attempts 7 to 9 are the design of the review's findings E1 and E2:
the divider sized for skew and redrawn, and a duty servo on every output rail. Every row of attempts 8
and 9 is from ``signoff sim`` of ``signoff/amrpll.toml`` (extracted divider, schematic buffers, 20
samples with the sign-off seeds). The divider's column of attempts 8 and 9 is the divider's own error in
the IP's deck, whose 400 ohm source gives the clock pins 0.77 V of swing against 0.86 V in the divider's
own deck.

The servo removes the duty errors as intended. Without mismatch every output is within 0.2% of 50% at
every corner, and under mismatch the outputs' duty spreads by 0.09 to 0.10% (1 sigma) against about 1%
with the replica. The rows are still missed, by 0.3 to 1.3°, because what is left is the skew and the
servos' own offsets. Masking the mismatch of one group of devices at a time (``mult=100``, 20 samples
at tt, runs under ``mask``) gave:

- with every buffer device masked, sigma 0.67° (attempt 8), which is the divider's skew as the
  buffers pass it on;
- with only the servo devices masked, sigma 0.77° (attempt 9), so the servos' offsets add about 0.71°
  in quadrature;
- with the amplifier alone left live, 0.57°, and with the alignment inverters masked, 1.05°, so
  neither adds measurably;
- with the inverter chain alone left live (attempt 8), 0.97°, which doubling the first and second
  inverters in attempt 9 brought down by about a tenth.

Each servo's offset in attempt 9 was its OTA's (1.19 mV at 1 sigma in a DC Monte Carlo of the OTA
alone, 40 seeds, 0.95 mV of it from the PMOS loads) and its reference's (0.4 mV), about 0.07% of duty,
and the servo's settling in the deck added the rest. Attempt 10 halved the OTA's share (servo offset
notes below) and runs the deck's servos in for 30 ns in place of 20 ns. Its rows are from ``signoff sim``
with the sign-off seeds, extracted divider and schematic buffers, on the same samples as attempt 9:

- The outputs' duty spreads by 0.07 to 0.09% (1 sigma) against 0.09 to 0.10%, and the largest duty
  error of any sample is 0.24, 0.40 and 0.28% at tt, slow and fast.
- The sigma of ``error_deg`` moved from 1.04, 1.36 and 1.17° to 1.01, 1.15 and 1.18°. Each single
  spacing has a sigma of 0.62 to 0.80°, which is now almost all skew of Q against I, so the servo
  cannot reach it.
- The means moved to +0.11, +0.19 and +0.33°. They follow the corner's duty centring (the samples'
  mean duty is 50.06, 49.84 and 50.10%), which moves spacings 2 and 4 against the skew of spacings 1
  and 3.
- The worst end is 3.13, 3.63 and 3.88° at tt, slow and fast, against 3.25, 4.70 and 3.80°.

Attempt 10's rows stood in ``signoff/pending`` with its figures from the clean-clone CI run of 2026-12-24,
whose samples are the same seeds as ``s10_*`` on the tree with the lower vmid (table above). In that run
every output's duty stayed within 0.35% of 50% in every sample, the largest servo move was 53.3 mV (fast),
and the divider's own term at its outputs was -2.17/+2.38° at tt, -1.88/+1.98° at slow and -3.13/+3.43° at
fast. The slow corner's spread grew from 1.15 to 1.22° against ``s10_slow``, which is within what 20
samples resolve. Attempt 10 is the fourth on this design.
What was left looked like the divider's skew and the inverter chain's, as the masking runs above showed,
and a corner spread of 0.26% in the duty's centring that one reference ratio cannot remove. Attempt 11
(below) found that part of that skew came from the deck's handover, and met both rows.

The drawn divider's own configuration judges the divider at its own outputs, loaded by the buffers, with
the same four spacings (``quadrature_error.py --divider``). Its buffers' servos have not settled in that
deck, so the outputs' figures are no longer printed there. ``vco_range``, ``divider_chain`` and ``power``
with the resized divider are in the divider layout notes above.

Duty servo in the output buffers
--------------------------------

Each rail of each ``cml2cmos`` buffer now has its own duty servo in place of the shorted replica. The
rail's output, at the pin with its load, is low-passed by two sections (2.2 kOhm and 15 fF in the first
cut), the second into the gate of the OTA's NMOS pair, and compared with vref from a poly divider. The
OTA's output integrates on its capacitor (1.15 pF in the first cut) and sets the rail's first-inverter
bias through the 4.9 kOhm resistor, so the rail's mean, and with it the duty at vdd/2, is held at 50%.
The first cut's OTA had a 30/1.5 pair and 8/1.5 PMOS diode-mirror loads on a 20 uA tail. Its loop has
about 21 MHz of bandwidth and 55° of margin at tt (an AC analysis of the OTA, filter and coupling node,
with the duty's gain of 1.35 V/V measured with the bias forced in a transient). Started at the first
inverter's DC trip point, where the duty is 2.7 to 6.1% off, it comes within 0.22% of its final duty by
20 ns at every corner, overshoots by up to 0.16% and is within 0.05% by 45 ns (runs ``qdbgD``, nominal,
60 ns run in). Without mismatch the servo moves each bias by 46, 42 and 49 mV from the first inverter's
DC trip point at tt, slow and fast. The four servos and their references take 0.5 mW, and the IP's
analog power is 23.99 mW at tt (run ``blk_tt``). The OTA of attempt 10, which replaced it, is described
under servo offset below.

Failures met while building it:

- **Mean against duty.** The servo holds the output's mean, which equals its duty at vdd/2 only where
  both edges have the same shape. With the first cut's 12/24 output inverter the duty sat 0.6% above
  the mean at tt (a 2.2° error on two spacings of every sample), because the rising edge had a slow tail.
  A 4.9 kOhm first filter resistor also pulled the output's levels by 12 and 22 mV. The output pfet is
  four times the nfet, which leaves 0.1, -0.04 and 0.16% at tt, slow and fast (runs ``p36`` to ``p60``).
- **Ripple at the OTA.** The OTA settles about 4.7 mV under vref with the 1.6 GHz ripple of 0.12 V on
  its input, the same at every corner, and a faster filter with a 20/1 pair (0.3 V of ripple, run
  ``qdbgA``) settled the duty 1.7% low. The filter is kept at 0.12 V, and the lower reference resistor
  is 0.75% longer, which centres the duty.
- **Margin.** The first loop, with the OTA integrating on the coupling node alone, had 20° of margin
  and rang at 95 MHz. A lead network on the OTA's output gave 50° but a slow tail from its doublet.
  The plain capacitor is kept.
- **Start of the measured run.** The deck runs the servos in at 12.5 ps and starts the measured run at
  6.25 ps from the state at the end, with every state node carried over by ``.ic``. With the OTAs'
  tails, the clock pins and the inverter chain's nodes left to the operating point, the first runs held
  a static imbalance that kicked each servo by about 10 mV and, on the buffer whose latch was switching
  at the handover, swapped 1% of duty between its rails. Every such node is now carried.
- **Reference.** A 90 kOhm divider let the pairs' gates kick vref by 24 mV at the start, which then
  settled over 30 ns. The divider is 10 kOhm a side.

The quadrature deck starts from the operating point, where each servo holds its first inverter at its
DC trip point, presets each servo by its correction without mismatch at the corner, runs the servos in
at 12.5 ps, and measures 6 output cycles after 1 ns of a run at 6.25 ps that starts from the state in
which the first ended. For attempt 9 a 96-cycle run in gave -3.32/+2.97° at tt (run ``mcE``) and a
64-cycle one -3.25/+2.98° (run ``mcF``), so the shorter was kept then. A sample took 29 to 42 CPU
seconds at tt with eight runs at once (``mcF``), past the plan's 30 s. The deck prints each output's
duty (``duty_i_p_pct`` and the others, and the largest as ``duty_error_pct``) and each servo's move from
the trip point (``servo_i_p_mv`` and the others) beside ``error_deg`` and the divider's own term.
Attempt 10 changed the run in and the solver (servo offset notes below).

Servo offset
~~~~~~~~~~~~

In the first cut's OTA the PMOS loads gave 0.95 of the 1.19 mV of offset, because their transconductance
was 0.43 times the pair's, and the pair gave 0.71 mV (the kit's 3.356 mV um for the nfet's threshold
over 45 um2). A plain mirror cannot trade much of this away. Its offset from the loads grows with the
mirror pole times the square root of the loads' area, and the pole (about 80 MHz) must stay well above
the loop's crossover. Attempt 10 therefore degenerates the loads at DC alone:

.. list-table::
   :header-rows: 1

   * - Part
     - First cut
     - Attempt 10
   * - Pair
     - nfet 30/1.5, 6 fingers
     - nfet 60/1.5, 12 fingers (0.50 mV at 1 sigma)
   * - Loads
     - pfet 8/1.5
     - low-threshold pfet 8/1.5 over ``res_high_po_0p69`` l=70 (33 kOhm, 0.25 to 0.32 V)
   * - Load bypass
     - none
     - 2.3 pF MIM (34 by 34 um) from each load's source to vdd
   * - Integrating capacitor
     - 1.15 pF (24 by 24 um)
     - 1.25 pF (25 by 25 um)
   * - Filter
     - 2 x 2.2 kOhm (``0p35`` l=1.5), 15 fF
     - 2 x 1.2 kOhm (``0p69`` l=1.5), 30 fF
   * - Reference, lower resistor
     - 0.75% longer
     - 1.55% longer (l=203.1)
   * - Tail and power
     - 20 uA
     - 20 uA, unchanged

The resistor divides each load's transconductance by about three at DC. The bypass capacitor turns the
mirror back into a plain one above about 8 MHz, so the mirror pole stays where it was. The low-threshold
pfet, whose threshold mismatch is twice the standard one's, is what leaves room for the resistor's drop.
The filter has half the impedance for the pair's doubled gate, so its poles and the 1.6 GHz ripple at the
pair are unchanged (0.33 V peak to peak at tt against 0.32 V, scratch runs ``ripple_new`` and
``ripple_old``). The reference was re-centred because the new OTA's own systematic offset is about
1.2 mV lower, which had left every duty about 0.15% low at tt.

Figures of the OTA alone (a DC Monte Carlo with the output held at its bias and the input servoed to zero
output current, 40 seeds, the kit's mismatch, scratch bench ``ota``) and of the loop (an AC model of the
OTA, filter and coupling node with the duty's gain of 1.35 V/V and an 80 fF inverter gate on the coupling
node, which gives 62° for the first cut where its own analysis gave 55°, so the model's differences are
what count):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - OTA offset at 1 sigma, first cut (mV)
     - 1.26
     - 1.32
     - 1.24
   * - OTA offset at 1 sigma, attempt 10 (mV)
     - 0.59
     - 0.62
     - 0.58
   * - Systematic offset, first cut and attempt 10 (mV)
     - 2.33, 1.10
     - 1.95, 1.45
     - 2.44, 0.52
   * - Crossover (MHz), first cut and attempt 10
     - 22.7, 23.1
     - 15.3, 15.6
     - 31.3, 31.8
   * - Phase margin (deg), first cut and attempt 10
     - 62.0, 60.0
     - 66.7, 65.0
     - 58.3, 55.8
   * - Output pfet's source to drain against its saturation voltage (V)
     - 0.62, 0.22
     - 0.54, 0.26
     - 0.71, 0.20

Every OTA device sees at most the supply (1.89 V at fast), inside the kit's 1.95 V. Without mismatch the
worst spacing is 0.41, 0.58 and 0.57° at tt, slow and fast (the nominal runs of ``s10_tt``, ``s10_slow``
and ``s10_fast``), so ``quadrature_corners`` stays met. With each servo preset, nominal runs of 60 ns come within 0.09,
0.14 and 0.14% of their final duty by 20 ns at tt, slow and fast, and within 0.07% by 25 ns. Without
mismatch the outputs' duty settles at 50.03 to 50.12% at tt, 49.83 to 49.94% at slow and 50.03 to 50.13%
at fast (scratch runs ``pset60``).

The servos' bias currents are unchanged. ``power`` gives 24.82 mW at tt (run ``s10_power``) against
23.99 mW with the first cut's OTA on the same tree (scratch run ``s9_power``), 0.76 mW of the difference
in ``vdd_div``. The bench's window also caught the tank at 3.238 GHz against 3.134 GHz, and the CMOS
stages' power follows the frequency, so the servos' own share was not separated from it. By estimate
the larger filter and pair gates take about 0.2 mW more from the outputs. ``divider_chain`` still
divides to 100 MHz at slow (99.99 MHz, run ``s10_chain``), and the divider's own deck gives -0.151°
without mismatch at tt (run ``s10_div``).

Failures met while building it:

- **Degenerated standard-threshold loads.** The standard pfet's threshold (1.04 V at l=1.5) left the
  pair's drain at 0.58 V, so a resistor of any use pushed the pair out of saturation. With 0.16 V of drop
  the systematic offset rose to 5.9 and 8.1 mV at tt and slow and the slow corner's sigma to 1.1 mV
  (scratch design ``r1``).
- **Unbypassed degeneration.** Without the bypass the mirror node sees the resistor, and by the operating
  point's figures its pole falls to 15 to 20 MHz, at the crossover.
- **First filter.** With the pair doubled and only the second section's resistor halved, the margin at
  tt fell from 62 to 53°, because the first resistor then drove the pair's doubled gate. Both sections
  are now at half the impedance.
- **Doublet.** With a 0.3 pF bypass and 16/1.5 loads the servos, started at the trip point, undershot
  their final duty by about 0.3% at 30 ns and came back only slowly (scratch runs ``set60``). The bypass
  is now fifteen times the mirror node and the loads are 8/1.5.
- **Loads' sources.** The ripple raises the loads' mean current, so their sources settle 12 mV under the
  operating point at every corner, as slowly as the bypass lets them. The deck presets them by -12 mV
  (``preset_load``) with the servos' own presets (scratch runs ``slow60``).
- **Run in at slow.** Even from presets at the corner's own corrections the slow corner's samples kept
  moving after 20 ns: seed 1 gave 1.75, 1.66, 1.62 and 1.52° with 64, 80, 96 and 160 cycles, seed 2
  0.88° with 80 and 0.72° with 160 (scratch runs ``c7`` and ``c8``). The first cut did the same (seed 1,
  1.29° with 64 cycles and 1.01° with 160, ``old_cyc64`` and ``old_cyc160``). At tt seed 1 moved from
  1.85 to 1.72° between 64 and 96 cycles (``c7`` and ``cpu``). The deck now runs in 96 cycles at every
  corner.
- **Handover.** Running the servos in at 6.25 ps in place of 12.5 ps moved seed 1 at tt by 0.03°
  (scratch run ``c7``), so the coarser run in stayed. The handover itself kicked the clock gates, which
  attempt 11 found and removed (quadrature met, below).

Quadrature met
--------------

Attempt 11 is the fifth on the servo design. It changed the quadrature deck and the buffers.

- **Handover kick.** The deck ran the servos in at 12.5 ps and started the measured run from the state
  in which that run ended, by ``.ic``. A node's ``.ic`` carries its voltage but not the current in the
  capacitors on it, and the handover fell on a zero crossing of the tank, where the current in the
  divider's clock coupling MIMs peaks. The restart kicked the clock gates, and the skew of Q against I
  that this left was -0.55° at the handover and decayed with the gates' 3 ns bias time constant
  (-0.24° at 2.9 ns, -0.01° at 12 ns, attempt 10's circuit without mismatch at tt, scratch run
  ``diag``). The measured window, 1 to 5 ns after the handover, read -0.23° of the divider's own skew,
  and the bare schematic divider with four equal capacitive loads gives 0.000° (``divonly``). The
  outputs' duty was still moving 12 ns after the handover. The deck now runs one transient at 6.25 ps
  and saves only the window after 31 ns. Against 100 steps a tank cycle the tt figure moved by 0.05°,
  and against 200 cycles of run in by 0.04° (``nom_f100``, ``s_fine200``).
- **Centring against corner.** On attempt 10's circuit the corrected deck put the samples' mean skew at
  -0.10° in place of -0.30° at tt, but the outputs' mean duty at 50.07, 49.87 and 50.12% at tt, slow and
  fast, which gave -2.74/+3.16, -3.40/+3.58 and -3.37/+3.39° (``f96``, same seeds as CI). The servo
  holds the output's mean, and its filter's first resistor (1.2 kOhm) draws up to 0.75 mA from the
  output, which pulls the output's levels by about 25 mV through the output devices. Their ratio moves
  with the corner, and the difference between mean and duty was -0.15, +0.15 and -0.29% at tt, slow and
  fast. With an ideal buffer in front of the filter it was -0.07, +0.04 and -0.11% (``nom_ebuf``). A
  4.2 kOhm first resistor left -0.11, +0.11 and -0.22% (``nomA``) and would have taken the filter's pole
  down to about four times the loop's crossover, so it was dropped.
- **Buffers at twice the area.** Every buffer device up to the output is now twice as wide: the
  amplifier's tail at 1.6 mA, its pair 12/0.15, its loads 900 ohm at twice the width, the coupling MIMs
  487 fF with 3.0 kOhm bias resistors, the three inverters 24/48, 24/48 and 24/96, and the alignment
  inverters 2/4. The output stage's lower on-resistance against the same filter current brought the
  difference between mean and duty to -0.03, +0.11 and -0.10% at tt, slow and fast (``nomX2``). The
  buffers' share of the skew of Q against I fell only from 0.53, 0.67 and 0.50° to 0.49, 0.60 and 0.48°
  at 1 sigma at tt, slow and fast (``f96`` against ``x2v``), so their delay mismatch does not come
  mainly from the devices that were doubled. The servo OTAs and their filters are unchanged. The
  reference's lower resistor is now 1.85% long (203.7 um) in place of 1.55%, which centres the duty
  between the corners. Without mismatch the outputs' duty is then 50.01 to 50.03% at tt, 49.99 to 50.01%
  at slow and 49.98 to 49.99% at fast, with each servo 35, 29 and 39 mV from its trip point
  (``x2vnom``).

Figures of attempt 11 from scratch runs of the quadrature deck (extracted divider, schematic buffers,
the sign-off seeds, eight runs at a time):

.. list-table::
   :header-rows: 1

   * - Corner, run
     - error_deg: mean, sigma, less and plus 3 sigma
     - divider_error_deg: mean, sigma, less and plus 3 sigma
     - Largest duty error, largest servo move
     - CPU seconds a sample, mean and largest
   * - tt, ``x2v``
     - -0.08, 0.79, -2.46, +2.29
     - -0.00, 0.69, -2.08, +2.08
     - 0.18%, 40.7 mV
     - 30.9, 35.0
   * - slow, ``x2v``
     - -0.15, 0.79, -2.51, +2.22
     - -0.10, 0.67, -2.10, +1.90
     - 0.17%, 33.7 mV
     - 29.6, 33.4
   * - fast, ``x2v``
     - -0.51, 0.59, -2.27, +1.24
     - -0.12, 0.96, -2.99, +2.75
     - 0.16%, 46.3 mV
     - 33.6, 39.0
   * - tt, CI run of 2026-12-24
     - -0.02, 0.79, -2.39, +2.34
     - -0.00, 0.69, -2.08, +2.08
     - 0.17%, 40.9 mV
     - 37.2, 45.2
   * - slow, CI run of 2026-12-24
     - -0.07, 0.80, -2.46, +2.32
     - -0.10, 0.67, -2.10, +1.90
     - 0.17%, 33.9 mV
     - 35.1, 41.8
   * - fast, CI run of 2026-12-24
     - -0.47, 0.62, -2.34, +1.40
     - -0.12, 0.96, -2.99, +2.75
     - 0.16%, 46.3 mV
     - 39.1, 43.8

Both quadrature rows are met by these runs and by the clean-clone CI run, whose presets are the servos'
corrections of ``x2vnom``, with 0.5° of margin or more. Without mismatch the CI run gives +0.08, -0.12
and -0.06° at tt, slow and fast, with every output's duty within 0.023% of 50%. The drawn divider's own
row gives -1.88/+2.01° at tt in the same CI run (-1.97/+1.97° before), so the doubled buffers' load
leaves it met. This is attempt 11, the fifth on this design. The same seeds with the
doubled buffers and the old reference gave -2.62/+2.14, -2.72/+2.71 and -2.98/+2.68° (``x2``), so the
re-centred reference is worth about 0.3° at slow and fast. The fast corner's mean of -0.51° with a sigma
of 0.59° is the sign of the worst spacing, which fell negative in 16 of its 20 samples, so that corner's
figure will move more than the others with other seeds.

- **Shorter run in.** With 64 cycles of run in in place of 96 the samples moved by up to 0.40° and
  their duty by up to 0.21% (``x2v64``, slow), so the servos have not settled under mismatch by 20 ns and
  the deck keeps 96 cycles. A sample takes about 31 CPU seconds at tt and 34 at fast, past the plan's 30.
- **Power.** ``power`` gives 31.63 mW at tt (scratch run ``pw1`` and the CI run) against 24.87 mW, inside
  the 36 mW row.
  The buffers' share is about 6.8 mW more, 2.9 mW of it in the two amplifiers' doubled tails.
- **Servo loop.** The coupling node's time constant grew from 1.2 to 1.4 ns and the first inverter's
  gate doubled. The servo's AC model was not rerun for it. The settling seen in the deck is the 96 and
  64 cycle comparison above.

CPU time of attempt 11
----------------------

- **vco_range on KLU.** Without the ``.nodeset`` on ``vi_o`` and with ``klu noopiter`` the deck took 210,
  205 and 220 CPU seconds at tt, slow and fast against 235, 233 and 262 on Sparse (scratch runs
  ``vco_new`` and ``vco_base``, two at once). Plain Newton failed at every one of its 58 operating points
  before, and gmin stepping found them, so ``noopiter`` changes no solution. The band edges and the
  least overlap moved by 0.3 MHz at most, the swing and oxide figures by up to 2 mV, Kvp at tt by 4.5% and
  Kvi at fast by 1.5%. The Sparse deck with only the ``vi_o`` entry removed moved Kvp at tt by 3.4% and a
  band edge at fast by 1.05 MHz (``vco_ctlrun``), because each gain is the difference of two 8-cycle
  frequencies about 10 MHz apart. Those moves are the deck's own repeatability, not KLU's.
- **Flow routing.** Global route now leaves 70% of met1 to the pins (``flow/fastroute.tcl``, the
  platform's script with one more layer adjustment), so detailed route starts from 1,179 violations in
  place of 1,783 and ends in four iterations in place of seven. Detailed route also reuses the access
  points that global route stored (``-no_pin_access``), which gave the same routes and saves about 120 s.
  With three flows at once the bench took 503 CPU seconds against 796 with the old settings, with 0.339
  and 0.104 ns of setup and hold slack and no violations (scratch runs ``fr70pa`` and ``base``). Lower
  placement density or utilisation saved less and cost area or setup slack (``d50``, ``u35d50``,
  ``u30d45``). The antenna repair after detailed route reruns it with the same arguments and has not yet
  had to insert a diode here, so a diode's routing without its own pin access is untested.

**The CI run of attempt 11.** The clean-clone run of 2026-12-24 (empty HOME, 8 cores, four sign-off runs at
a time, commit with the doubled buffers, ``vco_range`` on KLU and the flow's routing settings) passed in
80 min 12 s of wall time and took 243.3 user and 2.5 system CPU minutes, 245.8 in all, against 204.8 in
the run before. The benches printed these CPU seconds:

- ``loop_tran``: 1755, 1558 and 2094 at tt, slow and fast (1399, 1250 and 1608 before).
- ``loop``: 590, 271, 457, 590 and 592 at tt, slow, fast, ss_cold and ff_hot (498, 240, 346, 459, 473).
- ``quadrature``: 63 runs, 2,342 s in all (1,991 before). A mismatch sample took 28.9 to 45.2 s, on
  average 37.2 at tt, 35.1 at slow and 39.1 at fast.
- ``vco_range`` 269, 240 and 306 (267, 231 and 279 on Sparse before); ``pump`` 349; ``power`` 75;
  ``logic`` 115; ``flow`` 559 (710).
- ``cml_div2``'s 21 quadrature runs, 225 s in all.
- Faults: ``vco_range`` 301, 250 and 289; ``logic`` 123; ``loop`` 663 at tt and 435 at fast.

Every bench but ``power`` took 10 to 45% more CPU time than in the run before. The logic bench, which
holds no part that changed, took 13% more and its fault run 34% more, and ``vco_range`` on KLU took about
as long as it did on Sparse there. ``loop_tran`` at tt gave the same figures
as a scratch run of the same tree an hour earlier (``lt1``, with eight other simulations at once), which
took 1308 CPU seconds against 1755, and its closed loop ran 38% longer in wall time in CI with a load of
four. The nominal quadrature deck at tt, with the same figures to the last digit, took 26.3 CPU seconds
with eight simulations at once before the CI run (``x2vnom``) and 37.3 alone right after it (``speed``).
The machine was slower during the CI run, so the savings of ``vco_range`` and the flow cannot be read
from it. The single-transient quadrature deck has 5,769 time points at 6.25 ps against 2,400 at
12.5 ps and 960 at 6.25 ps before, and in scratch runs it took about as long a sample as the old deck
took in CI. The rows of attempt 11 are met, but the CI run is 46 minutes over its budget of 200 CPU
minutes and the plan's budget of 30 CPU seconds a quadrature sample is missed at every corner.

What was tried for the quadrature sample's CPU time and dropped:

- A shorter run in (64 cycles) leaves the servos unsettled under mismatch (``x2v64``).
- The four ``clkbuf_16`` loads with their 40 fingers merged into four devices gave the same figures
  within 0.001° and the same CPU time (``ldm``), because the time goes into the buffers, divider and bias.
- The operating points take about 5.5 of a sample's 29 CPU seconds at tt (``optime``), so neither the
  ``.ic`` nor the operating point is where the time goes.

CPU time with the duty servos
-----------------------------

The clean-clone run of this landing (2026-12-23, empty HOME, 8 cores, four sign-off runs at a time, the CI
run of the README and datasheet) passed in 4,581 s of wall time and took 232.5 user and 2.3 system CPU
minutes, past the 200 minutes within which CI on 2 cores must finish. An earlier run of the same circuits
with eight runs at a time stopped at the ``ss_cold`` rows, and its benches printed 206 CPU minutes
against 221 in this one, so running four at a time did not save CPU time. The benches printed these CPU
seconds (tt, slow, fast, ss_cold, ff_hot):

- ``loop_tran``: 1701, 1387, 2021 (3242 in all in the previous landing's run). The divider's extracted
  netlist grew with its threefold clock switches, and each buffer gained four OTAs and larger inverters.
- ``loop``: 500, 240, 367, stopped early at ss_cold, 508.
- ``quadrature``: 63 runs, 2,871 s in all. A mismatch sample took 30.9 to 69.7 s (45.8 on average),
  past the plan's 30 s, because the servos need their 20 ns run in before the measured run (1,129 s in
  all before the servos).
- ``vco_range`` 251, 209, 276; ``pump`` 311 at slow; ``power`` 112; ``logic`` 131; ``flow`` 879.
- ``cml_div2``'s 21 quadrature runs, 217 s in all.
- Faults: ``vco_range`` 267, 230, 298; ``logic`` 117; ``loop`` 350 at fast (it stops early at tt and
  slow with ``cal_fail``).

The benches printed 13,245 CPU seconds (221 minutes) in all. The run is over its budget by about 35
minutes. The largest shares that could come back are the quadrature run in (a faster servo, which the
offset budget resists, notes above) and ``loop_tran``. Neither was changed in this landing.

The quadrature deck was then cut down without changing its figures, and its run in was lengthened for
the slow corner (servo offset notes). On seeds 1 to 4 at tt with four runs at once and the same circuit
(scratch runs ``cpu``):

.. list-table::
   :header-rows: 1

   * - Deck
     - CPU seconds a sample
     - Figures
   * - Sparse, every vector kept, 64 cycles to run in
     - 45.6 to 48.1
     - reference
   * - KLU, ``noopiter``, only the carried nodes kept in the run in and the printed ones in the measured run,
       64 cycles
     - 26.8 to 33.6
     - identical to every printed digit
   * - as above, 96 cycles
     - 37.6 to 43.5
     - moved by the longer settling

The operating points are a large share of a sample. The first takes about 2,000 Newton iterations and 4
to 5 s at tt, and the start of each transient with its ``.ic`` about 950 and 1,650 more, against about
four iterations a time point in the transients. ``noopiter`` takes 10 to 15% off the first two. KLU
accepts every node of this deck's ``.ic``. A run in at a coarser step of 25 ps left the servos 1 to 2 mV
away from where the 12.5 ps run in leaves them and moved a sample by 0.05 to 0.1°, or by 0.8° where the
worst spacing changed (scratch runs ``c2`` and ``c3``), so the run in stays at 12.5 ps. One transient
with breakpoints from a marker source after the run in did not force the fine step (scratch run
``single_bp``). In the attempt 10 runs a mismatch sample took 25.9 to 56.7 s (40.8 on average) at tt, 27.8 to
46.4 s (33.5) at slow and 35.9 to 59.5 s (46.1) at fast (runs ``s10_tt``, ``s10_slow`` and ``s10_fast``,
four at once on a shared machine), about 2,530 s for the 63 runs of CI against 2,871 s. The plan's 30 s a
sample is still not met. The run in is what costs it, and 64 cycles would come near it at the price of
the slow corner's 0.2°.

**KLU in the closed loop.** The closed loop on transistors had stayed on Sparse since KLU diverged in
an earlier cut of the tt deck (a varactor's cosh overflow at 146 ns). On the present circuits the tt
loop deck cut to 300 ns ran on both solvers side by side with sign-off's start-up file: KLU took 211 CPU
seconds against 326, the feedback edges agreed within 0.07 ps and vi within 47 uV. ``loop_tran`` now runs
its pre-run and closed loop on KLU, and locked at every corner (scratch runs ``klu_lt_tt``, ``klu_lt_slow``
and ``klu_lt_fast``, schematic with the extracted divider, three runs at once on a shared machine):

.. list-table::
   :header-rows: 1

   * - Corner
     - Settled error (ps)
     - Static offset (ps)
     - Model gap (%)
     - Residual at release (%)
     - CPU seconds
   * - tt
     - 1.56
     - -7.9
     - 10.8
     - -0.251
     - 1474
   * - slow
     - 8.33
     - -29.9
     - 16.0
     - +0.599
     - 1317
   * - fast
     - 0.39
     - -2.1
     - 13.1
     - -0.250
     - 1810

The closed loop itself took 1166 of the 1474 seconds at tt. KLU then still broke ``vco_range``, whose first
operating point gave no vectors (scratch run ``vr_klu``). The cause was its ``.nodeset`` on ``vi_o``, a
node between two sources and nothing else, whose row in the matrix has no diagonal entry. Sparse adds
one and KLU cannot, so every analysis stopped. The two sources set that node anyway, and the deck now
runs on KLU with ``noopiter`` and without that entry (CPU time of attempt 11, below).

**A start-up file in the run folder.** Run by hand, ngspice loads its devices on two threads and the
waiting one spins, so a bare run of the ``vco_range`` deck took 625 CPU seconds against 383 on one
thread. ``blocks.ngspice`` was made to write a ``.spiceinit`` with one thread into each command bench's
folder. ngspice reads that file in place of the one sign-off passes through ``SPICE_USERINIT_DIR``, which
already sets one thread and also the kit's ``ngbehavior=hsa``, and without the latter the fast corner's
first tank deck stopped on the kit's parameter check (``u0`` not positive for a bin of the buffer's input
pair at -40 °C, in a sign-off fault run of ``loop``). The change was reverted before any CI run. The
benches run under sign-off were never on two threads, so it saved nothing there.

**The CI run of 2026-12-24.** The clean-clone run with the halved servo offset, the lower vmid and the
closed loop on KLU passed in 68 min 10 s of wall time on 8 cores, four sign-off runs at a time, and took
202.6 user and 2.2 system CPU minutes, 204.8 in all, against 234.8 in the run before. It is still over
the 200 minutes by 4.8. The benches printed these CPU seconds:

- ``loop_tran``: 1399, 1250 and 1608 at tt, slow and fast (1701, 1387 and 2021 on Sparse).
- ``loop``: 498, 240, 346, 459 and 473 at tt, slow, fast, ss_cold and ff_hot. ss_cold now runs to the
  end with its drift run, where it stopped early before.
- ``quadrature``: 63 runs, 1,991 s in all (2,871 before). A mismatch sample took 23.5 to 46.4 s, on
  average 30.5 at tt, 26.1 at slow and 38.2 at fast, 31.6 in all, so the plan's 30 s a sample is met at
  slow and missed at tt and fast.
- ``vco_range`` 267, 231 and 279; ``pump`` 292 at slow; ``power`` 81; ``logic`` 102; ``flow`` 710.
- ``cml_div2``'s 21 quadrature runs, 197 s in all.
- Faults: ``vco_range`` 235, 212 and 276; ``logic`` 92; ``loop`` 462 at tt and 359 at fast. The
  filter resistor at half length is now trimmed back at tt, so that run goes to the end, and it stops
  early at slow with ``cal_fail``.

The benches printed 12,057 CPU seconds (201 minutes). The rest is sign-off's own work, the layout
script, the package installation and the unit tests. What could still come back, none of it tried here:

- ``vco_range`` on KLU, once its first operating point gives vectors there. It runs six times in CI
  with its fault, about 1,500 CPU seconds.
- The quadrature deck's two operating points with ``.ic`` (about 2,600 Newton iterations a sample).
- The 30 ns run in, whose length the servos' slow tail at slow sets (servo offset notes).

Drift at ss_cold
----------------

**The band kept at -40 °C could not reach 3.2 GHz at 125 °C.** The first CI run with the resized divider
(2026-12-23) stopped the loop bench at ``ss_cold`` in its run at the far temperature, so none of the four
loop-gain rows got a figure there. The same rows were met at ``ss_cold`` before the divider was resized
(1.897 MHz at 125 °C). Scratch run ``drift_base_ss_cold`` (``loop`` on the schematic with the extracted
divider) stopped the same way: the search keeps band 7 at -40 °C, 3.187 GHz at vmid (0.730 V), and at
125 °C the model finds no vi that gives the target.

We measured f(vi) on the kept band at both temperatures with the tank deck of ``benches/blocks.py``
(vp at vcm, the corner's header with its ``.temp`` changed), at ``ss_cold`` on band 7 and at ``ff_hot``
on its own kept band 2 (scratch runs ``sweep_ss_cold_b7`` and ``sweep_ff_hot_b2``).

.. list-table:: Tank frequency against vi on the band kept before the change (GHz, schematic with the
   extracted divider)
   :header-rows: 1

   * - vi (V)
     - ss_cold, band 7, -40 °C
     - ss_cold, band 7, 125 °C
     - ff_hot, band 2, 125 °C
     - ff_hot, band 2, -40 °C
   * - 0.3
     - 3.1070
     - 3.0621
     - 3.0470
     - 3.0844
   * - 0.5
     - 3.1465
     - 3.0981
     - 3.0814
     - 3.1057
   * - 0.7
     - 3.1823
     - 3.1287
     - 3.1467
     - 3.1683
   * - 0.9
     - 3.2099
     - 3.1521
     - 3.2039
     - 3.2422
   * - 1.1
     - 3.2253
     - 3.1650
     - 3.2453
     - 3.2996
   * - 1.4
     - 3.2309
     - 3.1695
     - 3.2787
     - 3.3455
   * - vmid (V)
     - 0.730
     - 0.784
     - 0.870
     - 0.862

- **Cause.** At ``ss_cold`` the main varactor's curve is steep up to about 0.8 V (19 MHz per 0.1 V) and
  flat above 1.1 V, so with vmid at 0.73 V vi had only 1.4% of reach above it at -40 °C. Over the range
  the tank falls by 1.45% at vi = 0.3 V, 1.7% at 0.7 V and 1.9% at 1.4 V, and on band 7 the top of the
  range at 125 °C is 3.170 GHz, about 1% short of the target. No choice of band at the old vmid leaves
  room, because the search keeps the band nearest the target at vmid. The curve's knee sits at a fixed
  distance under the tank's level, and vmid was only 0.15 V under it. The drift grew when the divider
  was resized, most likely from the gate capacitance of its threefold clock switches, which the tank
  sees through the 395 fF coupling MIMs. No separate run checked that.
- **What the fix must give.** With half a band step (0.65%) of residual either way, ``ss_cold`` needs
  f(125 °C, top of vi) at least 1.0065 times f(-40 °C, vmid), which on these curves puts vmid at or
  below 0.51 V there. ``ff_hot`` cools instead and its tank rises by 1.1% at vmid, so it needs f(-40 °C,
  0.3 V) at most 0.9935 times f(125 °C, vmid), which puts vmid at or above 0.575 V there. Both hold for
  a shift of vmid by 0.22 to 0.30 V. The ff curve is steeper (7.6% over 0.3 to 1.4 V, against 4.0% at
  ``ss_cold``), so the one shift serves both ends without a larger varactor. A larger main varactor
  would have raised Kvi and the tank capacitance together and needed the bank and the integral path
  re-sized.
- **Fix.** A third poly resistor (12 kOhm) under the vcm tap puts vmid 0.42 V under the tank common mode
  (0.15 V before), and vcm stays 0.30 V under it. vmid is 0.471 V at ``ss_cold``, 0.599 V at ``ff_hot``,
  0.566 V at tt, 0.519 V at slow and 0.666 V at fast, a shift of 0.26 to 0.30 V, which leaves about 0.25% over the half
  step at each crossing corner. At 0.47 V the vmid buffer's NMOS input pair had no room for its tail,
  so the buffer now has a PMOS input pair with NMOS mirror loads, an NMOS output stage that sinks
  freely and a cascoded 100 uA source, the same form as the vcm buffer. Its offset is under 0.3 mV at
  ``ss_cold`` and ``ff_hot`` from -40 to 125 °C (operating points of the bias cell, run outside CI). The
  benches hold the tank at vmid plus 0.42 V through the operating point (``TANK_ABOVE_VMID``,
  ``vco_range``), and the loop bench's vi curve now reaches 0.75 V above vmid, where the drift run locks.

.. list-table:: Loop after the change (``loop``, model on schematic blocks with the extracted divider,
   scratch runs ``drift_vmid_<corner>``)
   :header-rows: 1

   * - Corner
     - Band
     - f at vmid (GHz)
     - Code
     - Kvi at lock (MHz/V)
     - Bandwidth (MHz)
     - Phase margin (°)
     - Lock (us)
     - At the other temperature (MHz)
     - vi at lock there (V)
   * - tt
     - 5
     - 3.1951
     - 26
     - 226.8
     - 2.007
     - 69.3
     - 1.59
     -
     -
   * - slow
     - 4
     - 3.2185
     - 39
     - 196.8
     - 1.997
     - 69.2
     - 1.92
     -
     -
   * - fast
     - 5
     - 3.1917
     - 16
     - 265.7
     - 2.011
     - 68.7
     - 1.45
     -
     -
   * - ss_cold
     - 5
     - 3.2188
     - 43
     - 206.9
     - 2.037
     - 70.0
     - 1.83
     - 1.979 at 125 °C
     - 0.668
   * - ff_hot
     - 0
     - 3.1954
     - 3
     - 353.3
     - 2.003
     - 68.1
     - 2.26
     - 1.827 at -40 °C
     - 0.545

- Kvi at lock is now 197 to 353 MHz/V over the five corners, against 62.9 to 260.3 MHz/V at tt, slow
  and fast in the CI run, because vi now sits on the steep part of the curve. The phase margin stays at
  68 to 70° and the slow corner's lock time fell from 6.40 to 1.92 us, so the integral path was left as
  it was.
- The jitter estimate at tt is 0.731 ps (0.838 ps in the CI run), from ``drift_vmid_tt``.
- At ``ff_hot`` the search now keeps band 0, the top of the bank, 0.14% under the target at vmid, and
  the gain measurement gives a count difference of 205 and code 3 (162 and code 11 before), because
  Kvp at vcm is higher on band 0 (174 MHz/V). The code saturates at 0 from a difference of 234 (14%
  more) and ``cal_fail`` rises from 281. Moving the bank up by one step would give both margins back,
  and is left open.
- The band rows do not depend on vmid. ``vco_range`` (scratch run ``drift_vmid_vco``) gives 2.852, 2.817
  and 2.876 GHz for the lowest band, 3.546, 3.490 and 3.571 GHz for the highest, 125.3, 66.1 and
  172.7 MHz of least overlap and 1.866, 1.812 and 1.938 V of oxide at tt, slow and fast. ``power`` runs
  band 5, which the search now keeps at tt, and gives 24.00 mW (``drift_vmid_power_b5_tt``). The
  reference spur at slow is -59.68 dBc (``drift_vmid_pump_slow``). ``bias_check`` starts at every
  corner, with vmid at 0.566, 0.519 and 0.666 V (``drift_vmid_power_tt`` and ``drift_vmid_bias``).
- ``loop_tran`` at tt (scratch run ``drift_vmid_tran_tt``, schematic with the extracted divider) releases
  vi 0.25% under the target on band 5 and gives a step of 1095 ps, 0.48 ps of settled error, -7.2 ps of
  static offset and 10.0% between model and transistors (0.26 ps, -21.1 ps and 6.8% in the CI run). The
  lock detector's count was 0 at the end. It took 2143 CPU seconds with seven other runs on the machine.
- Re-centring the bank by 1% alone (a 14.85 um fixed MIM, scratch run ``loopx`` with ``vco_range`` run
  ``vcox``), tried first, left ``ss_cold`` failing the same way (3.184 GHz at vmid and 3.160 GHz at the
  top of vi at 125 °C).
- The clean-clone CI run of 2026-12-24 met the four rows at both crossings (``loop``, model on the
  schematic with the extracted divider): 1.993 MHz, 70.0°, 1.83 us and 1.934 MHz at 125 °C at ``ss_cold``
  (code 42), and 1.998 MHz, 68.1°, 2.25 us and 1.835 MHz at -40 °C at ``ff_hot`` (code 3 from a count
  difference of 204, 30 counts from the code's end).

Run time
--------

The whole of ``.ci/run`` on a clean clone with an empty HOME took 34 min 36 s of wall time on 8 cores on
2026-12-22, past the plan's 30 minutes. ``signoff/cml_div2.toml`` takes about 2.5 minutes, most of it the 20
mismatch samples of its quadrature deck. In ``signoff/amrpll.toml`` the extracted divider (about 100 devices
for the schematic's 13, and 127 wiring capacitors) raised ``loop_tran`` from 747, 735 and 811 CPU seconds to
1079, 1019 and 1036 at tt, slow and fast with a few other runs beside it, and to 1355, 1038 and 1217 in CI
with every core busy. ``loop`` took 567, 415 and 442 CPU seconds in CI, within its 15 minutes. The
sign-off command starts the benches in the order of the rows, so the 23 runs of ``quadrature`` start before
``loop_tran``, which began 9 minutes into the run and ended 20 minutes later. ``loop_tran``'s ``minutes``
is now 30, the specification's bound for one closed-loop corner, because its tt corner came within 5
minutes of the former 25 in CI. The plan's 20 minutes a corner is no longer met with every core busy. The
first cut's loop ran 1.0 us from a preset vi, and the first run of it with a 0.8 us loop met the lock rows
with 36 ps (tt) and 44 ps (fast) of settled error, because the phase error was still returning along the
loop zero's slow tail.

With the flow bench and two faults added, the whole ``.ci/run`` took 4,539 s and failed: ``loop`` at tt had
not finished after its 15 minutes, so every row that it measures at tt went unmeasured. Nothing in the
bench had changed. It took 8 min 8 s and 476 CPU seconds at tt through ``signoff sim`` with one other run
beside it (run ``loop_tt_check``), about half of which are the two oscillator sensitivity transients, and
in CI eight runs share the cores with the flow. Its ``minutes`` is now 25. The spec's 30 minutes is a
bound on one closed-loop corner, which this bench is not; the model bench is kept well under it.

The whole of ``.ci/run`` then ran on a clean clone with an empty HOME on 2026-12-22 in 62 min 24 s of wall
time on 8 cores and passed: ``signoff/cml_div2.toml`` ended in SIGNOFF PASS and ``signoff/amrpll.toml`` in
SIGNOFF OPEN with 22 of 23 rows met (``spec`` 2384 s, ``faults`` 1201 s). ``loop`` took 595, 562 and 736
CPU seconds, and ``loop_tran``, now with the logic through ``d_cosim``, 1442, 1330 and 1659, each in about
as many seconds of wall time. At fast it came within 2.3 minutes of its 30, where the CI run before the
logic took 1217 CPU seconds there. On the first 300 ns of the tt loop deck the logic itself added no time
(notes on the logic in the closed loop), so the spread is most likely the machine's load; the same
comparison at fast was not made (outside sign-off the fast deck stopped on the kit's parameter check).

CPU budget
~~~~~~~~~~

A later machine, and CI with it, may have 2 cores, and CI stops at 120 minutes, so the whole CI run must
stay within 200 CPU minutes, summed over every run of both configurations, faults included. Every bench
prints ``cpu_seconds``: the command benches from ``os.times`` or ``getrusage`` of themselves and their
children, the decks from the kernel's record of their ngspice process (``benches/ngspice_cpu.py``,
because ngspice's own "Total analysis time" is wall-clock time here). ``.ci/run`` ends with the shell's
``times``, the user and system time of every process that the run waited for.

- **Power deck and its CPU line.** The power deck had no ``.control`` section. With one added that runs
  the analysis and then calls the CPU script, ngspice evaluated every ``.meas`` a second time at the end
  of the batch run, the ``param`` lines failed there, and sign-off found no power figure (run
  ``cpu_check``). The section now ends with ``quit``, and the deck printed 20.686 mW and its CPU seconds.

The first clean-clone run of this landing (2026-12-23, empty HOME, 8 cores) passed in 2,634 s of wall
time and took 209.5 user and 2.4 system CPU minutes, over the 200. Three cuts followed, each checked
against that run at tt:

- ``vco_range`` measures each point over 8 tank cycles in place of 16 and stops its transients at 10 ns.
  The band edges and the least overlap moved by at most 0.4 MHz, and the printed Kvi and vi port
  capacitance by 2 to 4%. It saved about 70 CPU seconds a run (292 to 221 s at tt).
- The oscillator's ISF comes from 20 kicks in place of 32. The total jitter at tt moved from 0.653 ps
  (32 kicks) to 0.648 (24) and 0.646 ps (20), and the loop bench fell from 433 to 379 CPU seconds at tt.
- The loop bench leaves the jitter estimate out at ss_cold and ff_hot (``--no-jitter-at``), whose rows
  need none. That run fell from 455 to 193 CPU seconds at ss_cold.

KLU, which cuts a transient of the tank by about a quarter with the same figures, serves the tank decks
of the loop benches and the power deck. It broke ``vco_range`` (its ``.ic`` and ``.nodeset`` name nodes
that KLU cannot add to the matrix) and diverged in the closed loop (a varactor's cosh overflow and a time
step too small at 146 ns of the tt deck), so those stay on Sparse, as does every ``.noise`` deck. The
quadrature deck runs on KLU since attempt 10, with the same figures as on Sparse.

The second clean-clone run (2026-12-23, empty HOME, 8 cores, the CI run of the datasheet) passed in
2,260 s of wall time and took 176.6 user and 2.0 system CPU minutes. Its benches printed these CPU
seconds:

.. list-table::
   :header-rows: 1

   * - Bench
     - Budget a run
     - tt
     - slow
     - fast
     - ss_cold
     - ff_hot
     - Sum
   * - ``loop_tran``
     - 900
     - 1069
     - 916
     - 1257
     -
     -
     - 3242
   * - ``loop``
     - 300, 600 at the crossings
     - 379
     - 353
     - 493
     - 198
     - 173
     - 1596
   * - ``quadrature``, 63 runs
     - 30
     - 14
     - 14
     - 17
     -
     -
     - 1129
   * - ``vco_range``
     - 240
     - 225
     - 216
     - 242
     -
     -
     - 683
   * - ``pump``
     - 180
     -
     - 215
     -
     -
     -
     - 215
   * - ``power``
     - 180
     - 54
     -
     -
     -
     -
     - 54
   * - ``logic``, no corner
     - 180
     - 57
     -
     -
     -
     -
     - 57
   * - ``flow``, no corner
     - 180
     - 428
     -
     -
     -
     -
     - 428
   * - ``cml_div2`` quadrature, 20 runs
     - 30
     - 247 in all
     -
     -
     -
     -
     - 247
   * - faults: ``vco_range``, ``loop``, ``logic``
     -
     - 217, 375, 54
     - 210, 348
     - 236, 482
     -
     -
     - 1922

The quadrature row gives the runs without mismatch. The 60 mismatch samples took 13.5 to 24.4 CPU seconds
each. The benches printed 9,573 CPU seconds (160 minutes) in all. The other 19 minutes of the run are
sign-off's own work (netlisting, DRC, LVS, extraction and the copies for the faults), the layout script,
the package installation and the unit tests.

Where a bench misses its share of the plan, it is said here with its measured time. ``loop_tran`` takes
15 to 21 minutes a corner against 15: its closed loop (1.47 us of the whole IP on transistors at a
12.5 ps step) is about 80% of it, and the run length and step are set by reviews C10 and R3. ``loop``
takes 6 to 8 minutes at tt, slow and fast against 5, of which the ISF transients and the ``.noise``
runs are about 200 seconds and the block measurements the rest. ``vco_range`` at fast (242 s), ``pump``
(215 s) and the flow (428 s) are past their shares by a little. The whole run is within its 200 CPU
minutes with 21 to spare. On 8 cores its wall time is set by ``loop_tran``, which starts at once because
the closed-loop rows come first (the log shows it among the first eight runs), and by the faults, which
start once the clean rows are judged, so the aim of 30 minutes of wall time is missed by about 8.

Crossing runs
-------------

Two blocks' benches were run once on the first cut, outside CI, at crossings of the specification's
ranges, from scratch copies of the decks with the kit's corner loaded by hand (not through sign-off):

- ``bias_check`` at ss, 1.71 V, -40 °C with high passives, and at ff, 1.71 V, 125 °C with low passives.
  Every output stayed on its VDD over poly value, start-up worked, and vcm and vmid were 0.574 and
  0.713 V at the cold slow crossing, where the tank common mode itself drops.
- ``vco_range`` at ss, -40 °C, and at ff, 125 °C, 1.71 V. The band limits and overlap held at both
  (2.867 to 3.589 GHz with 63.6 MHz of overlap, and 2.890 to 3.617 GHz with 187.6 MHz), and Kvp reached
  139 MHz/V at the hot fast crossing.

With the present circuits, Kvp was measured at the lock band at four crossings through the shared tank
deck (outside CI): 113 and 94 MHz/V at tt at -40 and 125 °C, 93 at ss and -40 °C, and 122 at ff, 125 °C
and 1.71 V. The ``loop`` bench was run at three crossings of the resistor corner against the transistor
corner, from a scratch configuration with those corners (outside CI, model fitted on the schematic):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bandwidth (MHz)
     - Phase margin (deg)
     - Kvp (MHz/V)
     - Lock (us)
   * - ff, 125 °C, 1.71 V, high R and C
     - 3.03
     - 63.9
     - 125.8
     - 2.68
   * - ff, -40 °C, 1.89 V, high R and C
     - 2.61
     - 65.9
     - 153.4
     - 1.92
   * - ss, 125 °C, 1.71 V, low R and C
     - 1.98
     - 70.4
     - 80.5
     - 1.72

Both ff crossings with high resistance missed the 2.5 MHz bandwidth limit, as review P1 predicted by hand,
until the loop-gain calibration was built (figures at the end of this section).

``make crossings`` (``benches/crossings.py``) now runs each block's shortest bench through ``signoff sim``
on a scratch configuration that adds the crossings as corners, and writes every figure to
``build/crossings/crossings.csv`` with a summary beside it. The crossings are A: ss, 1.71 V, -40 °C with
high resistors and capacitors; B: ff, 1.71 V, 125 °C with low ones; C: ss, 1.71 V, 125 °C with low ones;
D: ff, 1.89 V, -40 °C with high ones; E: ff, 1.71 V, 125 °C with high ones. The coil's Q is 10 with high
resistors above 27 °C, 12 with low resistors below it and 11 otherwise, so 11 at A to D and 10 at E. On
the present circuits (runs of 2026-12-22, schematic with the extracted divider where the bench holds it,
the loop figures from the model fitted there):

.. list-table::
   :header-rows: 1

   * - Figure
     - A
     - B
     - C
     - D
     - E
   * - ``bias_check`` oscillator tail current (uA)
     - 66.7
     - 151.8
     - 151.2
     - 68.6
     - 117.9
   * - ``bias_check`` vcm and vmid (V)
     - 0.590, 0.729
     - 0.661, 0.807
     - 0.612, 0.755
     - 0.858, 1.019
     - 0.724, 0.870
   * - ``bias_check`` start-up (us)
     - 1.87
     - 1.37
     - 1.43
     - 1.57
     - 1.47
   * - ``pump_match`` mismatch (%)
     - 0.149
     - 0.242
     - 0.519
     - 0.099
     - 0.291
   * - ``divider_chain`` I/Q error (deg)
     - -0.365
     - -0.254
     - -0.298
     - -0.297
     - -0.273
   * - ``quadrature`` error without mismatch (deg)
     - -0.272
     - -0.233
     - -0.228
     - -0.289
     - -0.277
   * - ``vco_range`` lowest and highest band edge (GHz)
     - 2.884, 3.612
     - 2.893, 3.605
     - 3.085, 3.759
     - 2.707, 3.462
     - 2.689, 3.425
   * - ``vco_range`` least overlap (MHz)
     - 74.8
     - 171.9
     - 82.5
     - 152.2
     - 148.8
   * - ``vco_range`` largest gate-oxide voltage (V)
     - 1.758
     - 1.805
     - 1.806
     - 1.918
     - 1.805
   * - ``vco_range`` swing on the lock band (V)
     - 1.145
     - 1.308
     - 1.295
     - 0.977
     - 1.042
   * - ``loop`` bandwidth (MHz)
     - 1.439 (missed)
     - 3.082 (missed)
     - 1.893
     - 2.716 (missed)
     - 3.318 (missed)
   * - ``loop`` phase margin (deg)
     - 70.3
     - 67.3
     - 70.8
     - 65.4
     - 62.3
   * - ``loop`` lock time (us)
     - 2.18
     - 1.43
     - 1.81
     - 1.91
     - 2.64
   * - ``loop`` jitter estimate (ps)
     - 1.049
     - 0.505
     - 0.528
     - 0.561
     - 0.596

No row was missed at any crossing but the bandwidth at A, B, D and E, which the loop-gain calibration
now holds (the table at the end of this section). Two benches failed on the way, and both are mended:

- **vco_range at C.** The run was voided by ``out of range for cosh`` in the operating point of the first
  vi-lock step on band 14. The deck held the tank at 1.0 V through every operating point, 0.15 V above
  the tank's own common mode at C (0.848 V), and the operating point fell back to gmin stepping, in
  which the main varactor's ``log(cosh())`` overflowed. Fix: once vmid is known, the tank is held at
  vmid plus 0.15 V, as ``loop_tran`` already does. C then ran whole (figures above), and at tt, slow and fast the band rows moved by at
  most 3.1 MHz (overlap at slow 70.7 to 67.6 MHz; runs ``vco_tt_tankset`` and ``vco_sf_tankset``).
  ``make crossing-vco-range-c`` reruns the case.
- **loop at D.** The oscillator noise estimate failed: its kicks were placed from the frequency of a
  short run, taken between the 24th and 44th cycles, and at D the tank's frequency drifts 0.09% over the
  80 ns of the kicked run (3.2153 to 3.2125 GHz from 8 to 78 ns), so the kicks' phases bunched and left a
  gap of 0.14 cycle against the bench's 0.125. Fix: the period is now taken over 16 cycles in the middle
  of the kicks' span, from a run long enough to reach it. On D's quiet run that placement leaves a largest
  gap of 0.038 cycle (1/32 for evenly spread kicks), and at tt it moved the jitter estimate from 0.6526 to
  0.6527 ps (run ``loop_isf`` at tt, slow and fast: 0.6527, 0.6103 and 0.5723 ps). The loop figures
  above are from the run after the fix. ``make crossing-loop-d`` reruns the case.

The swing on the lock band is 25% under typical at D and 20% under at E (1.300 V at tt, run
``vco_tt_tankset``), past the ±15% that review R7 aimed at, with high resistors, whose reference current
feeds a smaller tail. No specification row bounds the swing, and the jitter estimate at E is 0.596 ps.

With the loop-gain calibration in, ``python3 benches/crossings.py --bench loop -j 5`` (the loop bench
alone, 2026-12-23, model fitted on the schematic with the extracted divider) reran all five crossings.
A and E are the limits file's ``ss_cold`` and ``ff_hot``, and only those two run the far temperature.
Every crossing now holds 1.5 to 2.5 MHz, and nothing failed:

.. list-table::
   :header-rows: 1

   * - Figure
     - A
     - B
     - C
     - D
     - E
   * - count difference at code 32
     - 80
     - 155
     - 86
     - 168
     - 165
   * - ``cp_trim`` code
     - 46
     - 12
     - 41
     - 9
     - 10
   * - bandwidth at code 30 (MHz)
     - 1.561
     - 2.863
     - 1.642
     - 3.135
     - 3.023
   * - bandwidth (MHz)
     - 1.997
     - 1.959
     - 1.958
     - 2.002
     - 1.986
   * - phase margin (deg)
     - 70.4
     - 68.2
     - 71.0
     - 68.2
     - 69.4
   * - lock time (us)
     - 2.00
     - 1.45
     - 1.80
     - 1.98
     - 2.90
   * - bandwidth at the other temperature (MHz)
     - 1.897 at 125 °C
     - not run
     - not run
     - not run
     - 2.026 at -40 °C
   * - jitter estimate (ps)
     - not run
     - 0.762
     - 0.761
     - 0.724
     - 0.862

At C the pump mismatch at its code (41) is 0.955%, the largest of the five and just inside the plan's 1%.

The figures of the earlier crossing table other than the loop's were run on the circuits and benches
before the output buffers' replica bias, the four-spacing quadrature figure, the ISF of 20 kicks, the
8-cycle window of ``vco_range`` and the trimmed pump reference, and were not repeated.

The clean-clone run after the loop-gain calibration (2026-12-23, empty HOME, 8 cores, the CI run of the
datasheet) passed with exit 0 in 3,085 s of wall time and took 266.7 user and 2.4 system CPU minutes,
past the 200. The clean-clone run an hour before it, on the tree before ``loop_tran`` got 40 minutes and
the filter-resistor fault was listed, failed: ``loop_tran`` at fast passed its 30 minutes (its closed
loop alone takes about 26 of them) and that fault was no longer caught. Its figures were the same as the
passing run's wherever both ran. The passing run's benches printed:

.. list-table::
   :header-rows: 1

   * - Bench
     - Budget a run
     - tt
     - slow
     - fast
     - ss_cold
     - ff_hot
     - Sum
   * - ``loop_tran``
     - 900
     - 1893
     - 1634
     - 2154
     -
     -
     - 5681
   * - ``loop``
     - 300, 600 at the crossings
     - 568
     - 256
     - 350
     - 496
     - 523
     - 2193
   * - ``quadrature``, 63 runs
     - 30
     - 33.5
     - 27.8
     - 32.8
     -
     -
     - 1852
   * - ``vco_range``
     - 240
     - 319
     - 319
     - 338
     -
     -
     - 976
   * - ``pump``
     - 180
     -
     - 328
     -
     -
     -
     - 328
   * - ``power``
     - 180
     - 76
     -
     -
     -
     -
     - 76
   * - ``logic``, no corner
     - 180
     - 80
     -
     -
     -
     -
     - 80
   * - ``flow``, no corner
     - 180
     - 735
     -
     -
     -
     -
     - 735
   * - ``cml_div2`` quadrature, 20 runs
     - 30
     - 310 in all
     -
     -
     -
     -
     - 310

The quadrature row gives the runs without mismatch, and the 60 mismatch samples took 23.6 to 44.2 CPU
seconds each (13.5 to 24.4 before). The faults took about 1,650 CPU seconds more (``vco_range`` and
``loop`` reruns and the logic bench). Against the run before the calibration, ``loop_tran`` rose by
about 2,400 CPU seconds, the quadrature samples by 720, the flow by 300 (3,034 cells), ``vco_range``
by 290 and ``loop`` by 600 (the far temperature at the crossings and the gain measurement, less the
jitter estimate at slow and fast, which CI now leaves out because the jitter row is judged at tt). A
60 ns piece of the tt closed-loop deck took 71.8 CPU seconds with the present cells, 64.7 with the
former pump (no calibration leg), 67.2 with the former bias cell and 56.2 with both (own runs, outside
CI), so the two cells' new devices explain about a third of the closed loop's rise and the rest came
from the load of the run. The loop bench at tt (568 s), ``loop_tran`` at every corner, ``vco_range``,
``pump``, the flow and the quadrature samples are past their shares, and the whole run is 69 CPU minutes
past its budget. The section below brings it back.

Back within the budget
~~~~~~~~~~~~~~~~~~~~~~

- **Transients run twice.** The quadrature decks of both configurations hold a ``.meas`` line and a
  control section that runs the analysis, without ``quit``. In batch mode ngspice then runs the deck's
  ``.tran`` a second time after the control section (a five-line RC deck runs once without the ``.meas``
  line and twice with it, the same fault as the power deck's above): each sample's log holds two "Initial
  Transient Solution" blocks, and the printed ``cpu_seconds`` counted only the first. The figures came from the first run's
  ``wrdata`` and were not changed by it, but every quadrature sample cost twice what the tables above
  say: about 3,700 CPU seconds for the 63 runs of the last CI run rather than 1,852, which accounts for
  the 33 minutes of that run that the benches' printed sum left unexplained. Both decks now write their
  data, print their CPU seconds and ``quit``, and one transient runs (run ``qd2_tt``). No other deck that
  CI runs has a ``.meas`` line: ``vco_range`` measures inside its control section, and the command benches'
  decks (``loop``, ``loop_tran``, ``pump``) write no ``.meas``, and their logs hold one solution a
  transient.
- **Quadrature at 50 steps a cycle** in place of 80. The tt figure without mismatch moved from +0.679 to
  +0.712°, samples 1 to 4 by 0.017° at most, and the 20 samples at tt gave -4.11/+5.39° again (run
  ``qd2_tt``, six other runs on the machine). The drawn divider's own deck takes the same step.
- **vco_range at 12.5 ps**, the step of the loop benches' curves, in place of 6.25 ps. The trapezoidal
  step pulls the tank about 0.4% lower at 12.5 ps (review R3), so at tt the band edges moved from 2.8771
  and 3.5976 GHz to 2.8695 and 3.5827, the least overlap from 129.33 to 128.08 MHz and the largest oxide
  voltage from 1.8748 to 1.8741 V (run ``vr_tt``, 180 CPU seconds against 319 in the CI run). The lock
  band that it prints now equals the loop benches' at slow and fast (6 and 8), where it was one band
  higher, and its lock point's vi and Kvi moved with it (0.850 to 0.912 V and 167 to 157 MHz/V at tt).
  At tt it still keeps band 8 in the CI run, where the loop keeps band 7, which sits 0.3% above 3.2 GHz
  at vmid. The two benches run at the same step, but ``vco_range`` loads the buffers with 20 fF each and
  the loop benches with the IP's loads. The loop bench measures its own curves, so the loop and its
  model agree.
- **ISF at 100 steps a cycle** in place of 200. The noise bench at tt gave an ISF rms of 0.4854 against
  0.4857 and phase noise at 1 MHz of -101.30 against -101.27 dBc/Hz, in 187 against 278 CPU seconds
  (runs ``noise100`` and ``noise200``). The CI run's oscillator jitter at tt moved from 0.4486 to 0.4478 ps.
- **The PFD buffers' skew from one cycle.** Every PFD charge measurement ran its five cycles once to find
  the skew of the clock buffers (about 10 ps) and again with the sources moved by it. A one-cycle run now
  finds the skew, because the buffers' delay is the same in the first cycle as in the last, and the
  five-cycle run then lands within 1 ps, so the second five-cycle run is left out. The pump bench at slow
  printed the same figures to five digits (e0 -6.3843 against -6.3822 ps, spur -60.256 dBc) in 256 against
  328 CPU seconds (run ``pump_slow``), and the loop bench at tt every figure the same in 442 against 568
  (run ``loop_tt``, before the ISF change).
- **Tried and left out.** On the tt closed-loop deck, outside sign-off: ngspice's ``reltol`` at 2e-3 took
  12% fewer iterations, but moved the phase-error sequence by up to 25 ps (2.3% of the step) against the
  default tolerance, which the model comparison would inherit; KLU with it diverged at 271 ns (a varactor's
  cosh overflow, as before); device bypass saved 6% (and gave a false operating point at slow before);
  ``chgtol`` at 1e-13 removed the rejected time points but not the time. None is used.
- **Load of the machine.** Two clean-clone CI runs of the same tree an hour apart (d70df62 and 1cb04c2)
  printed 16.8 and 33.5 CPU seconds for the same tt quadrature deck, 270 and 319 for ``vco_range`` at tt
  and 1,458 and 1,893 for ``loop_tran`` at tt, and on an idle machine four copies of one deck side by side
  each took about a quarter longer than one alone. The CPU seconds of a run therefore rise with the load
  on the host and on the machine's own cores, and a figure holds for the run that printed it. The power
  deck, whose circuit changed least, took 54, 76 and 55 CPU seconds in the three runs compared here.

The clean-clone CI run of 2026-12-23 on the tree with these cuts (empty HOME, 8 cores, the CI run of the
datasheet and README) passed with exit 0 in 1,823 s of wall time and took 151.0 user and 1.8 system CPU
minutes, 47 inside the 200. Its benches printed:

.. list-table::
   :header-rows: 1

   * - Bench
     - Budget a run
     - tt
     - slow
     - fast
     - ss_cold
     - ff_hot
     - Sum
   * - ``loop_tran``
     - 900
     - 1202
     - 1062
     - 1405
     -
     -
     - 3669
   * - ``loop``
     - 300, 600 at the crossings
     - 339
     - 175
     - 255
     - 340
     - 351
     - 1460
   * - ``quadrature``, 63 runs
     - 30
     - 13.3
     - 10.9
     - 12.7
     -
     -
     - 969
   * - ``vco_range``
     - 240
     - 175
     - 163
     - 191
     -
     -
     - 529
   * - ``pump``
     - 180
     -
     - 228
     -
     -
     -
     - 228
   * - ``power``
     - 180
     - 55
     -
     -
     -
     -
     - 55
   * - ``logic``, no corner
     - 180
     - 67
     -
     -
     -
     -
     - 67
   * - ``flow``, no corner
     - 180
     - 609
     -
     -
     -
     -
     - 609
   * - ``cml_div2`` quadrature, 20 runs
     - 30
     - 185 in all
     -
     -
     -
     -
     - 185
   * - faults: ``vco_range``, ``loop``, ``logic``
     -
     - 186, 349, 67
     - 169, no figure
     - 192, 259
     -
     -
     - 1222

The quadrature row gives the runs without mismatch; the 60 mismatch samples took 12.0 to 21.8 CPU seconds
each, and the divider's own 20 about 9. The filter-resistor fault's loop run at slow stops on
``cal_fail`` before it prints a figure. The benches printed 8,993 CPU seconds (149.9 minutes) in all, and
the other 2.9 minutes are sign-off's own work, the layout script, the package installation and the unit
tests. ``loop_tran`` (1,062 to 1,405 s a corner against 900; its closed loop is about 80% of it), the
loop bench at tt (339 s against 300: 176 s of block measurements and 163 s of jitter estimate, of which
the three ISF transients are 106), ``pump`` (228 s against 180) and the flow (609 s against 180) stay past
their shares of the plan. On 8 cores the wall time is set by ``loop_tran`` at fast (about 23 minutes),
which starts among the first runs, and the faults after it, so the aim of 30 minutes of wall time is
met by this run, within half a minute.

CPU budget on two cores
-----------------------

Held to two cores, ``make ci`` ran four sign-off runs at a time and ``loop_tran`` timed out at every
corner. ``make ci`` now runs one sign-off run a core (``nproc``), so each bench has a core to itself
and its time-out means the same on two cores as on eight. We then profiled every bench and cut where a
cut held the figures. Several benches are still over their share of the plan, and the entries below say
by how much. CPU figures of scratch runs were taken on a machine carrying 6 to 10 runs on 8 cores, which
inflates them by up to half, so they compare only between runs made side by side. Every figure is from
the schematic with the extracted divider unless it says otherwise.

Closed loop
~~~~~~~~~~~

- **Where loop_tran spends its time.** The tt run ``prof/loop_tran`` took, in CPU seconds of each ngspice
  run: bias levels 0.5, bank ends 12.7, bands 19.8, gain measurement 2.2, curves 155.9 (23 tank
  transients of 17 ns), port capacitance 27.1, filter 3.6, pump tables 26.8, PFD charges 51.8, pre-run
  46.2 and the closed loop 1,214. In a tank deck the bias cell's 144 devices are about half of the device
  evaluation (a scratch deck with the cell replaced by current sources, which no bench may use).
- **Where the closed loop's iterations go.** A 250 ns cut of the tt deck (scratch run ``cl/base``) took
  113,253 Newton iterations for 22,900 accepted and 4,394 rejected time points. Every rejection is a
  truncation-error rejection, not a failed solve. Only 13,131 steps reach the 12.5 ps limit, because the
  charge truncation error of the divider's, buffers' and PFD's edges holds the step at 6 to 12 ps for much
  of every tank cycle. The bench now prints ``loop_iterations``, ``loop_timepoints`` and ``loop_rejected``
  from ``rusage``, which do not grow with the machine's load as the CPU seconds do.
- **Looser Newton tolerances, landed.** ``abstol=1e-10`` and ``vntol=1e-5`` in the pre-run and the loop
  took 3.8% fewer iterations for the same time points (``cl/tol``), and moved the feedback edges and e(k)
  by at most 1.3 ps, vp by 1.0 mV and vi by 0.14 mV. Whole runs (``base_*`` against ``new*_*``): step
  1,095.72 to 1,094.83 ps at tt, settled error 3.70 to 3.56 ps, offset -14.74 to -14.90 ps, model error
  7.93 to 7.96%. At slow the divider left its free-running start 2.35 ns earlier, so the pre-run read its
  frequency over other edges, and the settled error moved from 8.18 to 9.45 ps and the model error from
  13.72 to 14.52%, while e(k) itself moved by 3.6 ps. At fast every figure moved by less than 0.05 ps or
  0.05 points. The saving is about 45 CPU seconds a corner, too small to show through the load.
- **Device bypass, rejected.** ``bypass=1`` cut the 200 ns deck from 155 to 115 CPU seconds but moved the
  feedback edges by up to 22 ps (``cl/base2``, ``cl/byp2``), where KLU had moved them by 0.07 ps, and it
  once gave a false operating point at slow. ``option bypass=1`` after a ``stop`` and ``resume`` left the
  device evaluation unchanged, and a ``resume`` after ``alter`` lost the altered source values.
- **Looser step control, rejected.** ``reltol=2e-3`` moved the edges by up to 91 ps (``cl/rel``).
  ``chgtol=1e-13`` removed every rejected point and 21% of the iterations, but it slowed the tank by about
  0.07%, which put the tt reference on the other side of 100 MHz (100.185 against 99.754 MHz) and changed
  every tt figure with the start (settled error 0.64 against 3.70 ps, model error 10.2 against 7.9%).
  ``xtrtol=14`` in place of 7 saved 13% and moved e(k) by up to 30 ps.
- **Shorter closed loop, rejected.** Over the last 20 cycles of the 1.5 us run the phase error still
  drifts by 0.33 ps a cycle at tt and 0.67 at slow. Read at 1.2 us, the same runs give settled errors of
  10.1 and 20.0 ps against 3.7 and 8.2 ps, and offsets of -31.4 and -64.5 ps against -14.7 and -30.6 ps.
- **Pre-run shared with the loop, not made.** The loop repeats the pre-run only up to its first early
  reference edge (14 ns at tt, about 15 CPU seconds), and a transient state cannot be kept between runs.

The closed loop stays at about 1,200 CPU seconds a corner, over the 800 that the plan leaves it.

Tank measurements of the loop benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Three slow modes at start-up.** Scratch runs of 45 to 70 ns (``e1``, ``e4``, ``ref_tt``,
  ``probe_slow``) showed that the varactor wells rise by about 90 mV while the tank builds up and fall
  back through their 2 kOhm feeds with 0.4 to 0.8 ns on vp and 1.0 to 1.9 ns on vi. The tail's step when
  the tank starts kicks the tail mirror's gate by 5 mV, and its 19 kOhm filter takes 30 to 40 ns to
  recover (about 1 MHz at band 5, tt). At slow the tank steps down once by 0.6 to 0.7 MHz, 30 to 60 ns
  in, when the buffers' duty servos settle. The curves' old window (7.5 to 13.75 ns) therefore read the
  lock band 1.2 MHz high at tt, 3.3 MHz high at fast and 3.5 MHz low at ss_cold.
- **References.** Each point ran 50 to 70 ns from the old start and again from the state the first run
  ended in, read over the last 50 cycles (two such runs agree within 0.1 to 0.4 MHz), and the slopes came
  from runs with 20 ns a level. Against them the old deck's Kvp was -2.8, +0.1, -4.7 and -8.9% off at tt,
  slow, fast and ss_cold, and its gain measurement -1.2, -0.3, -2.1 and -8.7%.
- **Curves and ports from one sweep, landed.** vi and vp are PWL staircases in one transient from one
  operating point: vi through every level at vcm, then vp through every level at vmid with the two gain
  levels in place. Each level is held until both wells are within 2.5 mV of it and read over 6 tank
  cycles, and the first level waits 40 ns for the mirror's gate and the servo at slow. The charge each
  source delivers over the windows at vcm and vmid plus and minus 50 mV gives the ports' capacitance, so
  the four port runs are gone. The tank and its tail start at their running levels, read on the bank
  ends. Against the references the new Kvp is +0.3, +0.2, +1.3 and +0.2% off and the gain measurement
  +0.0, -2.1, -0.3 and +0.6%, and the lock band's frequency within 0.15 MHz.
- **Band search from the bank ends, landed.** The ends are read 2 ns after the start over 4 cycles. The
  two codes either side of their prediction are measured (three when it falls within 0.3 of a code), and
  more only while the target is not bracketed.
- **Slow and ss_cold sit on band ties.** At slow band 4 reads 19.5 MHz over the target and band 5 19.4 to
  20 MHz under it, and at ss_cold bands 5 and 6 lie 19.55 and 19.78 MHz either side. The new deck keeps
  bands 5 and 6 where the old one kept 4 and 5. The search in silicon decides such a tie by its 1,024-cycle
  count (3.1 MHz a count), so either band is a valid result, but every figure after the band moves with it.
- **Cost and figures.** The runs that measure the tank took, in CPU seconds before and after (runs
  ``base_*`` and ``final_*``): 252.6 to 105.7 at tt, 227.2 to 79.7 at slow, 294.1 to 127.2 at fast, 252.4
  to 111.3 at ss_cold, and the drift run 183.6 to 70.0. On the old bands the model's figures moved with
  Kvp toward the references: bandwidth 1.979 to 2.041 MHz at tt, 1.972 to 2.036 at slow, 2.016 to 2.091 at
  fast, 1.991 to 2.024 at ss_cold, phase margin by at most 0.56°, lock time by at most 0.09 us. At ss_cold
  the old deck's low gain had set the trim five codes high, so the drift bandwidth at 125 °C fell from 1.928
  to 1.818 MHz. The ports' capacitance on vi rose by up to 3.1%, the well charge that the old port run
  missed. The share of 80 CPU seconds a corner for these runs is met at slow alone. At fast every tank
  operating point falls through to source stepping (about 4 s each).
- **Model agreement.** ``loop_tran`` at tt with the new curves (run ``tran_tt``) gave ``model_error_pct``
  9.36% (7.93% in the last CI run, 7.75% unanchored) with an anchor of 0.031%. The pre-run that sets the
  anchor still starts the tank 45 ns before release, so the start-up error that the curves no longer have
  comes back through it.

Pump runs
~~~~~~~~~

- **First cut.** The ripple run is on KLU and saves only the vectors that it reads, e0 comes from one probe
  run carried back to e = 0, the level tables are measured once for each set of levels, and the lock-vi and
  gain tank runs stop after the last crossing they read. Three corners at once took 360, 364 and 416 CPU
  seconds before and 213, 202 and 249 after (runs ``pump_base`` and ``pump_new``).
- **Operating points.** Every operating point of the table, leg and charge decks ends in gmin stepping,
  since Newton alone never converges there (the bias cell alone took 402 iterations, all of them gmin
  stepping). ``.option noopiter gminfactor=3`` gives the same answers to ten digits in about a third less
  time on the tables. A DC sweep took 620 iterations a point and was no faster.
- **Charge runs.** The skew run stops 1 ns after the later edge, every charge run stops 0.1 ns after its
  last window and lasts three cycles, and the idle currents are measured once. From cycle 5 to cycle 3 the
  mean net charge moves by at most 0.002 fC. A 20 ps step moved the phase offset by 1.9 ps and is not used.
  Timed alone with the loop bench's inputs, the two calls that the loop benches make took 81.1, 69.3 and
  105.8 CPU seconds before and 45.7, 42.7 and 60.5 after at tt, slow and fast, over the 35 aimed at. The
  loop bench gave the same bandwidth, phase margin, lock time, capacitances, reset pulse and leakage to the
  last printed digit, with the switching charges within 0.002 fC.
- **Pump bench, second cut.** The ripple run reads four cycles after four of settling and stops 0.5 ns
  after its window, and Kvi is the slope of the quadratic through the three lock-vi points. Side by side
  (runs ``pair_old_*`` and ``pair_new_*``) the bench took 243.0, 283.1 and 336.4 CPU seconds before and
  185.0, 210.8 and 237.1 after. ``spur_dbc`` moved from -62.47, -59.72 and -65.56 to -62.81, -59.76 and
  -65.89 dBc, inside its 1.8, 0.26 and 4.4 dB spread over windows of 3 to 6 cycles. A 3 + 5 window moved
  the spur at fast by 0.7 dB and was dropped. Kvi moved by -0.64, +0.47 and -0.80%.

Quadrature and vco_range
~~~~~~~~~~~~~~~~~~~~~~~~

- **Where a quadrature sample spends its time.** Parsing 1.1 CPU s, the first operating point 2.2 s, the
  ``reset`` 0.6 s, the operating point under ``.ic`` about 4.6 s (some 1,200 iterations of gmin stepping)
  and the transient the rest (5,770 points at 6.25 ps, 3.9 iterations a point).
- **Output loads as Liberty capacitance, landed.** The four ``clkbuf_16`` cells that loaded the outputs
  were 160 of the deck's devices. They are now their kit Liberty input capacitance (7.4 fF) beside the
  100 fF of wire, as in the loop decks. Side by side with the cells (scratch runs ``q_side`` and ``q_lib``,
  two samples and the run without mismatch at each corner) a run took 23.9 to 34.4 CPU seconds against
  32.7 to 51.0. The divider's own error moved by at most 0.012°. Spacings 2 and 4 moved by +0.03 to +0.06°
  and -0.02 to -0.04°, the others by at most 0.03°, and the runs without mismatch moved from 0.0807,
  -0.1204 and -0.0608° to 0.1150, -0.1196 and -0.0285°. Where two spacings tie, the worst one changes
  side (slow sample 2: spacing 2 at +0.847° now leads spacing 3 at -0.827°).
- **Transient stopped after the last edge read.** The transient stops 14.5 tank cycles after 31 ns in
  place of 16, and the servo biases are averaged over 14 cycles. Every ``error_deg`` of 15 runs was
  unchanged to the last digit, for 1.3% fewer time points.
- **Coarse run in, rejected.** A run in at the truncation error's own step took 23.7 against 34.8 CPU
  seconds but moved seed 1 at tt by up to 0.29° (0.19° with the fine part from 24 ns). With ``trtol=2``
  the figures held but the run cost more than the fixed 6.25 ps step.
- **Looser tolerances and operating-point options, rejected.** ``reltol=2e-3``, or ``vntol=1e-5`` with
  ``abstol=1e-10``, saved 3 to 5% and moved the tt figure by up to 0.026°. Without ``noopiter``, and with
  ``gminfactor`` between 1.5 and 30, the operating points took as long.
- **vco_range runs stopped after the cycles read.** Each run stops half a cycle after 9 cycles from 6 ns
  at the lowest frequency it can have. Every printed figure equals the last CI run's, and the deck
  simulates 9% less time, but side by side it was only 3% cheaper (337.6 against 326.8 CPU seconds), since
  the start-up and the 58 operating points (about 750 gmin iterations each) do not shrink.
- **vco_range's start-up error.** Band 0 and band 15 at vi of 0.3 and 1.4 V and band 0 at vmid ran 31 ns at
  every corner (``ref_tt``, ``ref_slow``, ``ref_fast``). The window from 6 ns reads ``f_low_ghz`` 2.59,
  0.46 and 0.18 MHz high at tt, slow and fast (the safe side), ``f_high_ghz`` 1.42 and 1.29 MHz high at tt
  and slow and 0.61 MHz low at fast, against 211 MHz of margin, and band 0 at vmid up to 8.6 MHz high. The
  swing at 6 ns lies within -0.1 and +2% of the settled one, so ``oxide_max_v`` is at most about 2 mV
  under. As the tank starts, the wells' charge leaves into vi and vp and the bias cell's vmid buffer takes
  it: vmid rises by 24 mV within 3 ns and recovers with about 5 ns. Start states that removed the step at
  tt (the tank started 0.04 to 0.1 V higher) overshot at slow and read ``f_low_ghz`` 2.15 MHz on the unsafe
  side, so the deck keeps its start.

Jitter estimate
~~~~~~~~~~~~~~~

- **Operating points from a solved one, landed.** ``isf_noise`` solves 64 operating points and
  ``edge_noise_op`` 44, all started cold: at tt every one needed gmin stepping, at fast source stepping,
  and at fast ``edge_noise_op`` had not finished after 26 CPU minutes. Each deck now starts from
  ``.nodeset`` values of one solved operating point, solved with the PFD held in reset, because a start
  with the PFD's flops set made their clock edges 5% quieter.
- **PFD flops held at their state, landed.** At a PFD clock edge the flop's clock sits at its threshold,
  where the flop can rest set or reset, and at slow the two identical flops gave 12.41 and 11.74 mV. Each
  flop's output is now held at its level at the crossing, and both give 11.02, 12.41 and 8.78 mV at tt, slow
  and fast.
- **Period run at 50 steps a cycle, landed.** The kicks' period comes from a run at 6.25 ps carried to the
  ISF's 3.125 ps through the trapezoidal rule's slowing, (2/h) atan(w h/2), within 2e-5 of the quiet run's
  own frequency at tt and slow and 1e-4 at fast. The ISF transients at 50 steps a cycle moved the
  oscillator's jitter by 0.6% and stay at 100.
- **Cost and figures.** Side by side with the old estimate the tt estimate took 180 against 255 CPU
  seconds (``old_tt``, ``new4_tt``) and slow 211 against 298. In the committed tree it printed
  ``jitter_cpu_seconds`` of 190, 213 and 218 at tt, slow and fast under load (``final_*``). The two ISF
  transients, about 50 CPU seconds each, are most of what is left. ``jitter_ps`` moved from 0.7414 to
  0.7409 ps at tt and 0.8217 to 0.8223 ps at slow, and is 0.5690 ps at fast. The phase noise at 1 MHz,
  now printed as ``phase_noise_1mhz_dbc``, is -104.71, -103.98 and -107.21 dBc/Hz.

Power deck and start states
~~~~~~~~~~~~~~~~~~~~~~~~~~~

- **Power deck start state, landed.** The operating point still holds vi at 0.84 V, because that converges
  at every corner. A switch fed from a unity copy of vmid pulls vi to vmid over the first 3 ns and then
  opens. The deck prints vmid over its window and vi at its start and end (runs ``power_new_*``): at tt
  vmid is 0.5346 V and vi 0.4918 to 0.4911 V, at slow 0.4933 and 0.5071 to 0.5116 V, at fast 0.6568 and
  0.6483 to 0.6574 V. The pumps, which run against the hold gate from the first reference edge, leave vi
  43 mV under vmid at tt. The power moved from 31.626 to 31.537 mW at tt (27.843 at slow, 36.926 at fast),
  and the tank from 3.1566 to 3.1369 GHz. In the running PLL vmid sits 31 mV under the bias cell's own
  level in ``bias_levels``.
- **Model anchored at the pre-run's frequency.** The fitted curves gave a release frequency 0.082% under
  the pre-run at slow and 0.082% over it at fast. The model's oscillator is moved by that gap, and
  ``model_error_pct`` fell from 8.98, 17.15 and 13.86% to 7.93, 13.72 and 9.34% at tt, slow and fast
  (scratch runs ``f4_ttfast`` and ``f4_slow``).
- **Servo presets at ff_hot.** The quadrature deck tells ff from ss by the kit's nfet threshold shift and
  gives ff at 1.71 V presets of 37.6 to 38.1 mV. At ff_hot without mismatch the servos settled at 37.8 to
  38.3 mV from that start, with 0.456° of error against 0.543° (``ffhot_before``, ``ffhot_after``).

The clean-clone run of this landing (``.ci/run`` with an empty HOME on 2026-12-24, held to two cores
with ``taskset -c 0,1``, so ``make ci`` ran two sign-off runs at a time) finished in 83.2 minutes of
wall time (4,992 s) and 157.4 CPU minutes (``times``: 155 min 33 s user and 1 min 53 s system), inside
CI's 120 minutes and the plan's 180 CPU minutes, with the jitter estimate now at slow and fast as well.
The benches printed, in CPU seconds:

.. list-table::
   :header-rows: 1

   * - Bench
     - Printed
     - Share of the plan
   * - ``loop_tran`` at tt, slow, fast
     - 1,314, 1,207, 1,666 (closed loop 1,479 at fast)
     - 1,000 a corner
   * - ``loop`` at tt, slow, fast (each with the jitter estimate), ss_cold, ff_hot (each with the drift run)
     - 366, 364, 393 (estimate 214, 192, 200), 298, 288
     - 400, 400, 400, 350, 350
   * - ``quadrature``, 63 runs
     - 1,507 (mean 22.3, 23.4 and 26.1 at tt, slow and fast, largest 37.9 at fast)
     - 30 a sample
   * - ``vco_range`` at tt, slow, fast
     - 228, 214, 273
     - 200 a corner
   * - ``pump`` at slow
     - 147
     - 180
   * - ``power`` at tt
     - 82
     - 180
   * - ``logic``
     - 110
     - 180
   * - ``flow``
     - 505
     - 500
   * - Faults (servo reference 65, monitor hysteresis 106)
     - 171
     - 600
   * - ``cml_div2`` configuration (20 quadrature runs)
     - 222
     - 350

The benches' sum is 9,356 s (155.9 min). ``loop`` and ``pump`` are inside their shares, and so are the
faults and the divider's configuration. ``loop_tran`` is over by a third (its closed loop alone takes 1,150
to 1,480 s, and at fast more than the 1,230 of the run before), ``vco_range`` by up to 37%, one quadrature
sample at fast of 63 went past 30 s, and ``flow`` is 5 s over. The bands moved at slow and ss_cold (band
ties above), so the slow figures of ``loop_tran`` belong to band 5: settled error 0.57 ps, offset -3.6 ps,
release error -0.55%, and ``model_error_pct`` 19.07%, inside its 20 by less than a point (next entry).

- **The anchor now widens the model's gap.** With the curves read after the tank has settled, the
  pre-run's frequency sits 0.029, 0.025 and 0.037% over the fitted curves at tt, slow and fast, and the
  anchored ``model_error_pct`` is 9.39, 19.07 and 11.23% against 7.87, 16.43 and 9.21% without the anchor
  (CI run above). The pre-run reads its frequency from 10 ns on, while the wells, the tail mirror's gate
  and at slow the duty servos are still settling, and the anchor carries that start-up error as a fixed
  offset through the whole step response. Measuring the pre-run's frequency after those modes have
  decayed, or starting the transistor deck from the running levels as the curves now do, is the next
  step. The row is met at every corner.


With the duty-cycle monitor
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The CI run of 2026-12-24 with the monitor's cell and bench (``.ci/run`` on a clean clone with an empty
HOME, held to two cores) passed in 84.4 minutes of wall time and 160.3 CPU minutes (158m13.6s user and
2m6.1s system), against 157.4 for the run without the monitor. ``signoff/amrpll.toml`` ended in SIGNOFF
PASS, 33 of 33 rows met, both faults caught. CPU seconds by bench, with the plan's shares:

========================= ======================================= ==========
Bench                     CPU seconds                             Share
========================= ======================================= ==========
``loop_tran``             1,363, 1,185, 1,427 at tt, slow, fast   1,000
``loop``                  306, 319, 366, 265 and 265              400 (350)
``vco_range``             228, 206, 261                           200
``pump``                  134                                     180
``quadrature``            1,600 for 63 runs, mean 30.5 at fast    30 a run
``duty``                  399 for 23 runs, 14.0 to 24.0 a run     30 a run
``power``                 97                                      180
``logic``                 125                                     180
``flow``                  527                                     500
faults                    about 170                               600
``cml_div2``              270 for its 20 runs                     350
========================= ======================================= ==========

- ``loop_tran`` at tt carries the monitor's filters on its outputs and gave 3.97 ps of settled error
  against 3.56 without them. It stays over its share as before.
- Twelve quadrature runs, those at fast, took more than 30 CPU seconds (at most 36.2). The filters
  added nothing that a side-by-side run of the same tt deck could see (22.96 and 23.52 CPU seconds with
  and without them).
- The flow took 527 CPU seconds with the counted halves and the held ``duty_sel``, against 505 in the
  run without the monitor.

Open problems
-------------

- **Filter-resistor fault absorbed.** The calibration measures the loop gain through the filter
  resistor, so a resistor at half length is trimmed back (planted faults below). The fault that the
  calibration cannot absorb, the calibration leg with its devices doubled, runs outside CI as
  ``make fault-calibration-leg`` and misses the bandwidth row at tt, slow and fast.
- **Pumps at the top trim codes.** At code 63 the pump mismatch at slow reaches 2.0% at 1.4 V. No corner
  uses codes past 46.
- **Integral pump switching charge.** It is 0.33 fC at fast and 0.25 fC at tt at their calibrated codes
  against the plan's 0.2 fC, after three attempts (pump notes above). It shifts the static offset by up to 20 ps, which the lock
  rows do not see.
- **Oscillator swing at slow.** The lock band's swing is 11% under typical at slow, 4% inside the ±15%
  of review R7.
- **Kvp at slow.** The replica in the bias cell misses the tank's common-mode drop under oscillation at
  slow (about 50 mV), so vcm sits away from the proportional varactor's steepest point there, and Kvp
  is 77 MHz/V.
- **Close-in oscillator noise.** Flicker from the tail's reference sets the free-running noise at
  1 MHz, and the estimate is probably 3 to 5 dB pessimistic (noise notes above).
- **Pump trim loop under large swings.** The pumps mismatch by 2 to 4% for a few hundred ns while vp
  swings during acquisition.
- **Bias cell operating point.** Every operating point that holds the bias cell needs gmin stepping, as
  Newton alone never converges there, and with gmin and source stepping turned off ngspice's transient
  fallback found vcm at 0.588 V in place of 0.697 V (pump runs above). The cell may have a second DC
  solution, which would need a start-up circuit. It has not been traced.
- **CPU shares.** ``loop_tran``, ``vco_range``, the quadrature runs at fast and ``flow`` are over their
  shares of the plan in the two-core CI run (CPU budget on two cores above), though the whole run is
  inside 180 CPU minutes.
- **Duty monitor at slow.** The comparison moves by about 4.7 mV at slow (duty-cycle monitor cell
  below), inside the rows' margins and not traced.

Logic flow
----------

``flow/run.py`` runs the stock OpenROAD flow on ``rtl/`` for sky130hd from a clean build folder, with Yosys
reading the sources through ``read_slang``. ``ref_clk`` is timed at 100 MHz and ``fb_clk`` as a clock of
its own, asynchronous to it, whose Gray count reaches the ``ref_clk`` domain only through the two-flop
synchronisers. The flow repairs and times the design at the kit's ss 1.60 V 100 °C and ff 1.95 V -40 °C
Liberty (the nearest views to the slow and fast corners) and a 5% derate on both, and the figures are read
from the flow's own reports. The first routed run of the earlier RTL missed setup by -5.29 ns at slow,
because one reference cycle held the Gray decode, the edge count, the window update, an absolute value and
the compare (hold +0.115 ns, no route violation, 2,729 cells, 28 minutes). The fix registers ``fb_edges``
in the edge sampler (one cycle of latency, the logic bench's 13 cases unchanged) and compares the window
with limits taken from the threshold, against a window base registered a cycle early. On that RTL the flow
gave +0.385 ns of setup slack (slow), +0.108 ns of hold (fast), no route violation, 2,223 cells and 22,741
um² in 21 minutes, run by hand from a copy. Through ``signoff sim signoff/amrpll.toml flow`` (run ``flow``,
a clean build folder, three ngspice runs beside it) it gave the same figures: setup +0.3847 ns at slow and
+3.635 ns at fast, hold +0.2869 ns at slow and +0.1078 ns at fast, no route violation, 2,223 cells, 22,740
um² of cells on a 52,980 um² die, in 596 s. The power in the flow's report is 3.36 mW at slow and 4.90 mW
at fast with OpenSTA's default switching activity, which the datasheet gives as an estimate. The whole CI
run of the last session, with this bench in it, took 4,539 s and failed because ``loop`` passed its 15
minutes at tt (run time notes).

Duty-cycle monitor logic
------------------------

The monitor is ``amrpll_duty_monitor`` in the reference domain. It drives the selection of the
``duty_monitor`` cell on ``duty_sel``, reads the cell's clocked comparator on ``duty_cmp``, and runs
while ``locked`` is high. Its status is register 0xC, DUTY_STATUS. The figures below come from the
RTL in Icarus against a behavioural model of the comparator, and from the stock OpenROAD flow on the
same RTL. No analog figure is involved.

Design
~~~~~~

- A slot counter (0 to 7) and a phase counter (0 to 71) set ``duty_sel``. Bits 1:0 and 2 are the
  slot's output and threshold, and bit 3 is the lowest phase bit, so the swap toggles every cycle.
- The comparator samples the selection of a phase at the end of that phase, and the logic reads the
  decision one edge later. We keep each selection for one more cycle (``sel_held``) and pair it with
  the decision on ``duty_cmp``. The counted phases are 7 to 70, which are the comparator samples 8
  to 71 edges after the slot's change, 64 of them and 32 swapped.
- The last decision of a slot is read on the first edge of the next slot, and the count closes
  there. The two cycles of latency therefore overlap the next slot's settling and never mix two
  slots.
- ``duty_sel`` and ``duty_alarm`` are gated by ``locked``, so both drop in the same cycle as lock.
  The counters clear on the next edge, and the monitor starts again from slot 0 at the next lock.
- The alarm is set at the close of a tripping slot. A flag records a trip within the pass, and at
  the close of slot 7 the alarm is cleared when neither that slot nor the flag shows a trip.
- DUTY_STATUS keeps the output and sign of the last trip through a lock loss. Its sticky bit follows
  the alarm sticky bit of STATUS.

With the comparator model following the duty at once, the worst onset is just after the 17th
counted decision of a slot (phase 24). That visit counts 47, one short, and the next visit flags
the error 576 + 72 − 24 = 624 cycles after the onset. Every other onset is flagged sooner.

Bench
~~~~~

``plant.DutyComparator`` holds the duty of each output as a number, the thresholds at 0.52 and
0.48 of VDD, the swap and an input offset on the + input. ``Bench.step`` asks it for a decision with
the ``duty_sel`` seen at each rising edge of the reference and drives ``duty_cmp`` 1 ns after that
edge. A sample taken fewer than 8 edges after a change of output or threshold is returned as beyond,
the worse answer for a false trip, so that a logic counting before the settling ends trips early
and misses its flag time.

The cases reach lock first, as the other cases do.

- ``duty_i_p_high`` to ``duty_q_n_low`` (8): one output at 55% or 45%, the others at 50%, with
  ±20 mV of offset. The error starts at the worst phase of its slot. Each case checks the flag time
  against 1,024 cycles and against the slot end (624), DUTY_STATUS (output, sign, alarm, running,
  sticky, bits 6:5), that a clear written during the alarm leaves the sticky bit set on every
  following cycle, that the alarm holds for a further whole pass, and that it falls exactly one
  pass after the duties return to 50% at a pass start. The sticky bit must then survive until its
  clear. The ``duty_sel`` schedule is checked on every cycle.
- ``duty_pair_same``: both Q rails at 45%. Slot 5 misses its first visit and slot 7 flags the
  error 192 cycles after the onset, reporting ``out_q_n`` below 48%.
- ``duty_offset_no_trip``: duties 50.5, 49.5, 51 and 49% with +50 mV of offset, more than the 36 mV
  from 50% to a threshold, for three passes. The alarm and sticky bit must stay low. The case also
  checks that the unswapped decision alone would say beyond.
- ``duty_lock_loss``: ``out_q_p`` at 55% from lock, then a removed feedback edge. The alarm and
  ``duty_sel`` must be low on every cycle without lock, and the monitor must flag again exactly 360
  cycles after the new lock, which shows it restarted from slot 0 with cleared counts.

The bench gives ``duty_flag_cycles``, the worst flag time over the nine tripping cases. It has no
row in the limits file, so it is printed only.

Mutations
~~~~~~~~~

We checked the cases on copies of ``rtl/`` with one change each (two scripts outside the tree, not kept as fault patches). The first script runs ``duty_i_p_high``,
``duty_q_n_low``, ``duty_pair_same`` and ``duty_offset_no_trip``, and the second runs
``duty_lock_loss``. Every change failed at least one case.

============================================================ =============================================
Change                                                       Failed cases
============================================================ =============================================
decision paired with the present ``duty_sel`` (latency 1)    all four
``duty_sel[3]`` held at 0 (no swap)                          all four, including the offset case
sign bit inverted                                            the three tripping cases
alarm cleared at the end of a pass whose slot 7 is clean     ``duty_i_p_high``
counting from phase 5 (settling of 6 samples)                ``duty_q_n_low``, ``duty_pair_same``
sticky clear acting for one cycle during the alarm           the three tripping cases
slots ordered by threshold first                             all four
alarm not gated by ``locked``                                ``duty_lock_loss``
counts not cleared while unlocked                            ``duty_lock_loss``
============================================================ =============================================

The first version of the bench missed two of these. Its comparator model was settled at every
sample, so counting from phase 5 added no beyond and the flag time stayed at 624. It read DUTY_STATUS
only two cycles after the clear written during the alarm, by which time a sticky bit cleared for one
cycle was set again. We gave the model its settling (unsettled samples say beyond) and read the
status on each of the three cycles after that write, and both changes were then caught.

A logic that starts counting later than phase 7 (fewer than 64 decisions, closing at the right
phase) is not caught. A model comparator cannot see which of the settled decisions were counted.

Runs
~~~~

All runs at tt, one sample, no mismatch.

- ``signoff sim signoff/amrpll.toml logic``: 32 of 32 cases pass, ``failures`` 0,
  ``reset_unknown_outputs`` 0, ``duty_flag_cycles`` 624, ``monitor_flag_cycles`` 560,
  ``lock_detect_cycles`` 768, 105 CPU seconds.
- ``signoff sim signoff/amrpll.toml flow``: 3,170 cells, 31,370 um², setup +0.273 ns (slow), hold
  +0.115 ns (fast), no route violation, 864 CPU seconds.
- ``python3 -m pytest -q tests``: 406 passed.

The flow before the monitor gave 3,034 cells in 29,620 um², +0.326 ns of setup at slow and
+0.107 ns of hold at fast. The monitor and its register add 136 cells. The worst setup path is
still in the band search (``search.edges``), not in the monitor. 

Halves counted apart and the selection's timing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**The swap was said to cancel the comparator's offset.** The logic notes (amrpll logic, Duty-cycle
monitor) said that the swap cancels the comparator offset. It does not: with the inputs swapped on
alternate decisions, a noise-free comparator with a residual offset Vos answers beyond in one half and
not beyond in the other for any output within Vos of its threshold, so that output counts exactly 32 of
64 and the trip point moves outward by the size of Vos for either sign. The cell now removes the offset
by auto-zero, and the logic counts the plain and swapped decisions apart (32 each). The 48-of-64 rule
still applies to their sum, so the trip and ``duty_alarm`` are unchanged. The plain count less the
swapped count of the last completed slot is kept in a new read-only register, DUTY_CHECK (0xD, signed,
-32 to +32, 0 after reset). The paragraph of the logic notes was rewritten. The new logic bench case
``duty_check_halves`` (comparator model with a residual offset of +20 mV, ``out_i_p`` at 52.5% and
``out_q_n`` at 47.5%, 9 mV past their thresholds, the error starting 24 cycles into slot 0) read
DUTY_CHECK as 24, 0, 0, 0, 0, 0, 0, -32 and then 32 for slots 0 to 7 and slot 0 again, equal to the
comparator model's own count, with no alarm (run ``build/logic_check``, ``signoff sim
signoff/amrpll.toml logic``, logic in Icarus against the behavioural comparator model, no circuit).

**duty_sel had no timing towards the cell.** The comparator decides on a rising edge of the reference
with the selection of the cycle before, and its input switches open only after that edge, so the cell
needs ``duty_sel`` to change no sooner than 1 ns after the edge. The constraints gave every output a
minimum output delay of 0 ns, so nothing held ``duty_sel`` past the edge. The SDC now sets
``set_output_delay -min -1.0`` against ``ref_clk`` on the four ``duty_sel`` ports, and the flow's hold
repair delays them. The flow script reads the final constraints and stops with an error unless every
``duty_sel`` port carries at least that hold (``duty_sel_hold_ns``). In the flow run with the pins off the right edge at a placement density of 0.60 (``signoff sim
signoff/amrpll.toml flow``, stock OpenROAD flow, sky130hd Liberty at the slow and fast corners with a
5% derate, routed layout) the worst hold path was ``duty_sel[2]`` at fast, arriving 1.06 ns after the
edge against 1.05 ns required (slack 0.0086 ns). Hold repair had met its 0.1 ns margin before detailed
route, and the routed parasitics took most of it. Hold repair did it by turning the port's output
buffer into a delay cell (``clkdlybuf4s15_1``).

**A duty_sel that moved off the edge would not have been seen.** The logic bench's comparator model
already took the selection that the pins held just before each rising edge, which is the selection set
on the previous edge. A ``duty_sel`` registered on the falling edge gives the model the same selections,
so every case passed, while the cell's inputs would switch in the middle of the cycle before a decision.
The testbench top now counts every change of ``duty_sel`` out of reset that does not fall in the time
step of a rising edge of ``ref_clk``, and a case fails when the count is not zero. The planted patch of
that falling-edge register failed ``duty_lock_loss`` with 860 changes off the edge and
``duty_check_halves`` with 688 (scratch run of the two cases against the patched RTL, Icarus), and the
unpatched RTL passes every case (run ``build/logic_check``).

**Pins at the right edge of the logic could not be routed.** With the new counters the synthesised
area grew from 28,387 to 29,762 um2 (ABC mapped the whole design differently, about 190 cells more), and
the die, which follows the area at 40% utilisation, grew from 268.4 to 274.8 um. The last met4 strap of
the power grid then lay at x = 271.98 to 273.58 um, next to the core's right edge, and the met3 pads of
its via stacks sat within met3 spacing of the pins placed on that edge. Detailed route was left with 6
met3 spacing violations (pins ``duty_alarm``, ``reg_wdata[0]``, ``reg_we``, ``reg_rdata[3]``,
``kv_step[0]`` and ``cp_trim[4]`` against VDD) that its stubborn-tile iterations did not clear, and the
run was stopped after 550 CPU seconds of detailed route (first flow run with the new constraints). No
pin is now placed on the right edge (``PLACE_PINS_ARGS = -exclude right:*``), and the next run routed
with no violation.

**The flow went over its CPU share.** With the pins off the right edge the flow closed (setup slack
0.6918 ns at slow, hold 0.0086 ns at fast on ``duty_sel[2]``, no route violation), but took 533 CPU
seconds against its share of 500, where the unchanged tree had taken 489 (the run with the pins off the
right edge at a density of 0.60, and run ``build/flow_before`` of the unchanged tree, routed layout, on
the same shared machine). Detailed route needed nine iterations (301 CPU seconds) in place of five (241), because a few congested spots kept 61, 12 and
then 2 or 3 violations through the later iterations. A placement density of 0.50 in place of 0.60
spreads the cells further over the same die, and the flow then routed in five iterations (253 CPU
seconds) and took 490 CPU seconds in all, with setup slack 0.5973 ns at slow, hold slack 0.0235 ns at
fast on ``duty_sel[1]`` and no route violation (run ``build/flow_density``, routed layout). The die
(75,500 um2) does not change, because it follows the utilisation.

The committed tree was run once more at the end (run ``build/flow_check``, routed layout). It gave the
same figures (setup slack 0.5973 ns at slow, hold slack 0.0235 ns at fast, no route violation, die
75,500 um2, 3,356 cells), but 573 CPU seconds, because the logic bench ran beside it on a machine shared
with other work. The same netlist and settings had taken 490 CPU seconds in ``build/flow_density``, so
the flow's CPU figure moves by about a sixth with the load, and its share of 500 is met only on a quiet
machine.

**CPU of the logic bench.** The unchanged tree's logic bench took 117.4 CPU seconds (run
``build/logic_before``, beside the flow). With the new case and the check of ``duty_sel`` it took 109.5
(run ``build/logic_check`` of the first commit, beside the flow), 150.5 (the same bench beside the last
flow run) and 132.7 (run ``build/logic_final``, alone on a machine shared with other work), all within
its share of 180. The new case ``duty_check_halves`` costs about 1.5 seconds of that. Cases that the
change does not touch moved by as much as half their time between these runs, so the spread is the
machine's load. Every case passed in each run.

Open
~~~~

- ``duty_cmp`` is timed as a data input of ``ref_clk``. The cell's decision changes 0.58 to 2.2 ns
  after the rising edge of ``ref_clk`` (duty-cycle monitor cell below), inside the constraints' 0.5
  and 4.0 ns.
- The bench's low-pass follows the duty at once. The settling of the cell's low-pass adds to the
  624 cycles and is the cell's to state.

Analog cell
^^^^^^^^^^^

The cell is built now (duty-cycle monitor cell below). The logic reads its ``duty_cmp`` in the top
level, and the closed-loop bench ties ``duty_cmp`` low in its wrapper, as the monitor does not act in
that bench.


Behavioural view
~~~~~~~~~~~~~~~~

``model/amrpll_behavioural.sv`` is a behavioural SystemVerilog model of the whole IP for chip-level
simulation, module ``amrpll`` with the top level's ports. It is not the design. It holds the register
file of ``amrpll_logic`` at the same addresses, with the same fields, reset values and access, and adds
DUTY_STATUS at 0xC. The supply pins are there for connection only and are not checked.

The sequence runs on ``ref_clk`` with the RTL's cycle counts, so every register and status output
follows the RTL cycle for cycle in the cases of the testbench below.

.. list-table::
   :header-rows: 1

   * - Step
     - Reference cycles
   * - Reset synchroniser and the off state
     - 3
   * - Bias, then oscillator
     - 64 + 64
   * - Band search, from its state to the measurement
     - 3 + 4 × (16 + 256 + 1) + 2 × (16 + 1,024 + 1) = 3,177
   * - Gain measurement, to the release
     - 1 + 2 × (256 + 16,384) + 63 + 2 = 33,346
   * - Release to ``locked``
     - 768

vi is released 36,654 cycles (366.5 us) after ``rst_n`` rises, and ``locked`` rises 768 cycles later.
``cal_done`` rises on the cycle of the release. Once locked, ``out_i_p`` and ``out_q_p`` run at 16 times
the measured reference frequency with a 50% duty cycle, I a quarter period ahead of Q, and the n outputs
are their complements. Each output period is cut from the last reference period, and the outputs start
10 ps (``OUTPUT_DELAY``) after the reference edge that raises ``locked``. Before lock all four are low.

The search and the measurement are timers. Their results are parameters, set by default to the tt figures
that the project has recorded:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Source
   * - ``KEPT_BAND``, ``KEPT_ERROR``, ``KEPT_FAST``
     - 7, 3 counts, fast
     - ``loop`` at tt in CI (schematic with extracted divider), band 7 at 3.2095 GHz at vmid, +0.30%
   * - ``GAIN_DIFFERENCE``, ``GAIN_CODE``
     - 105, 29
     - ``loop`` at tt in CI (schematic with extracted divider), datasheet table, and ``code_for`` of the
       trim table for 105

A kept error above FAIL_LIMIT ends the search in state 6 with ``cal_fail``, as in the RTL, and a
difference outside the table's bounds fails or saturates the measurement.

What the model leaves out
^^^^^^^^^^^^^^^^^^^^^^^^^

- The oscillator, the loop dynamics, jitter and phase noise. The closed loop settles in about 2 us,
  inside the 768 cycles of the lock qualification, so ``locked`` is a timer.
- The band. The outputs run at 16 times the reference on every band, including a manual one.
- The frequency monitor's counts. The window always holds 1,024 edges, so MONITOR reads 0 and only a
  threshold of 0 raises ``freq_alarm`` (at the first bin end after the release). A threshold of 1 or 2
  holds the alarm, as in the RTL.
- Loss of lock. ``locked`` never falls on its own, so a re-search starts only on ``freq_alarm``.
- The duty-cycle monitor. The outputs run at 50%, so no slot trips, ``duty_alarm`` stays low and
  DUTY_STATUS reads bit 4 (``locked``) alone. The sticky bit follows ``duty_alarm`` and clears on a write
  of 1 to bit 7, as the interface states.
- A manual band enabled in the middle of a search. Both the RTL and the model release at once, but the
  RTL's search runs on in the background and at its end rewrites ``cal_done`` and KEPT_BAND, which the
  model does not.

The check against the RTL
^^^^^^^^^^^^^^^^^^^^^^^^^

The testbench ``benches/behavioural/behavioural_check.sv`` runs the model beside ``amrpll_logic`` from
``rtl/`` with the same reference and register traffic, and compares ``reg_rdata``, ``locked``,
``cal_done``, ``cal_fail`` and ``freq_alarm`` on every cycle. It also checks the model alone against the
figures above.

The RTL's feedback clock is the reference itself after the release. While vi is held, it runs at a rate
set by ``band`` and ``kv_step``: band 7 runs 3 counts of 1,024 fast, each band step moves it 1.5%, and
the leg adds 53 and takes 52 counts of 16,384. The RTL then keeps band 7 with an error of 3 and measures
a difference of 105, the model's defaults. Edge times are computed from absolute times with the first edge
off the reference grid, so no count is rounded.

The cases run in one pass:

- A start with STATUS read on every cycle: the state codes 0, 1, 2, 3, 7, 4, 5 in order, ``cal_done``
  before ``locked``, the release within 12 cycles of 36,645 (the figures 3 + 64 + 64 + 4 × 272 + 2 × 1,040
  + 33,346) and ``locked`` 768 ± 2 cycles after it, no alarm, 1,600 rises of ``out_i_p`` in 100 reference
  cycles and ``out_q_p`` 156.25 ps behind it.
- Every address read after the calibration, then write 1 to clear: a threshold of 0 sets ``freq_alarm``,
  a clear written while it is high leaves the sticky bit, and a clear after the alarm has fallen takes
  it. The same for DUTY_STATUS bit 7.
- A restart with manual band 5 and manual code 40 with the skip bit.
- A reset, every address read, then four patterns (0xFF, 0x00, 0xA5, 0x5A) written and read back in each
  read/write register. CONTROL is written within the oscillator start, so its manual band bit cannot act.
- A start with the measurement skipped (code 12), a re-search on ``freq_alarm``, and a search that fails
  against a fail limit of 2.

The testbench connects ``duty_sel``, ``duty_cmp`` and ``duty_alarm`` of the RTL and compares 0xC and
``duty_alarm`` as well. Its comparator answers for outputs at exactly 50% (``duty_cmp`` is ``duty_sel[2] ^ duty_sel[3]`` of the
previous cycle), so every decision says "not beyond".

``tests/test_behavioural_model.py`` builds and runs it with ``iverilog -g2012`` and ``vvp`` and fails on
any mismatch, failed check or missing tool. ``make behavioural-view`` runs that file alone and prints the
testbench's log. A planted bug, ``tests/faults/behavioural_sticky_clear.patch`` (the model's STATUS sticky
bit clears on a write while the alarm is high), is applied to a copy of the model by the test and must
be caught.

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - ``python3 -m pytest tests/test_behavioural_model.py`` with the RTL's duty-cycle monitor (Icarus 13.0)
     - 0 mismatches, 0 failed checks, 0xC and ``duty_alarm`` compared, 5 tests passed
   * - Same testbench, planted bug
     - 1 mismatch (STATUS reads 0xAB against 0xBB at cycle 38,043), run fails

Release and lock cycles of the model (``make behavioural-view``):

.. list-table::
   :header-rows: 1

   * - Event
     - Cycle after ``rst_n`` rises
   * - State 1, 2, 3 first read
     - 4, 68, 132
   * - State 7 first read
     - 3,309
   * - Release (and ``cal_done``)
     - 36,654
   * - ``locked``
     - 37,422

The read data lags the state by one cycle. The band search of the RTL takes 3,177 cycles from its state to
the measurement, 9 more than 4 × 272 + 2 × 1,040 in the README's description, because each of the six
steps ends on a decision cycle and the start takes three cycles. The model follows the RTL, and the
release comes 36,654 cycles after ``rst_n`` rises against 36,645 from the description's figures.

Duty-cycle monitor cell
-----------------------

The analog half of the monitor is ``circuits/duty_monitor.spice`` with ``circuits/duty_filter.spice``.
It is placed in the top level on the four outputs, on ``vdd_div``, the outputs' own supply, and takes
its clock from ``ref_clk``. Figures in this section are from the schematic, from ``signoff sim`` runs
of the ``duty`` bench on 2026-12-24 (nominal tt, slow and fast, and 20 mismatch samples at tt) unless
a line names the CI run.

Design
~~~~~~

- Each output drives its own ``duty_filter``: 59 kOhm of high-resistance poly into 0.4 pF, then
  6 kOhm into 0.5 pF. The swing costs 14 uW an output in the first resistor, and 0.5 mV of ripple
  is left at the second capacitor at tt. Every output sees the same load, so the monitor costs no
  quadrature.
- A ladder of 25 equal units of 1.41 um poly from the supply gives 0.48 and 0.52 of it. The middle
  unit is split into two halves, which gives a mid-supply node. Each of the three taps gets the
  filter's 0.4 pF, 6 kOhm and 0.5 pF, and the ladder's 59 kOhm at a tap equals the filter's first
  resistor, in the same poly.
- Low-threshold nfets select the output (a tree of two) and the threshold (one device and an
  always-on device, so both paths have three switches), and a swap puts them on either input.
- The comparator has two phases. While clk is high (phi1) both 50 fF sampling capacitors sit on
  mid-supply, and inside phi1 each input of the preamplifier is tied to its own drain, so the
  capacitors store its offset. While clk is low (phi2) one capacitor takes the output and the other
  the threshold. A StrongARM latch fires three gates after phi2 has opened, and a NOR latch behind two
  equal inverters holds the decision for the next rising edge, where the logic reads it.
- The preamplifier is an nfet pair (2/1 um) with low-threshold pfet loads whose gates take the
  midpoint of two 590 kOhm resistors, on a 60 kOhm tail, about 10 uA. It gives a differential gain of
  about 15 in phi2.
- 84 transistors. The monitor takes 0.094 mW at tt, 0.060 mW from its supply and the rest in the
  filters' first resistors (CI run).

Failures
~~~~~~~~

- **Slow latch on a starved preamplifier.** Regular-threshold pfet loads needed 1.1 V of gate drive
  at 2 uA, so the drains sat at 0.7 V and the latch took 3 ns to decide. Low-threshold loads put the
  drains near 1.2 V, and the latch decides within 0.6 ns.
- **Reset switch that did not close.** An nfet between the preamplifier's input and drain at 1.2 V
  had 0.6 V of gate drive and left 9 to 15 mV between them at the end of the reset. The reset switch
  is a low-threshold pfet.
- **Hysteresis from the hold latch.** The first hold latch (two NAND gates on the latch's outputs)
  loaded the two outputs unequally according to the last decision, and the latch repeated its last
  decision for inputs of up to ±26 mV at the preamplifier's output. Two equal inverters now buffer
  the latch, and the decisions follow the input within 0.5 mV.
- **Charge carried from the threshold to the output.** With the sampling capacitors reset onto the
  threshold, their switches carried 0.34 to 0.47 fC a cycle from the threshold to the output. At tt
  this lifted the filter by 4 mV and pulled the tap down by 8 mV, so the monitor tripped 12 mV (0.7%
  of duty) early. The latch had fired before phi2 let go of the capacitors, and the reset closed and
  opened together with the threshold's switch, so the switches' charge split differently on the two
  sides. The latch now fires three gates after phi2 opens, the reset runs only inside phi1, and in
  phi1 the capacitors sit on a mid-supply node, so the output and the threshold each exchange the
  same charge with that node. The sources of both have equal impedance, so the same charge moves both
  by the same amount.
- **Unequal paths.** The preamplifier's inputs still move in phi2 as its common mode settles, so each
  sampling capacitor lags its source by that current through its path. The output's path had one
  switch more than the threshold's, and both thresholds tripped 2.7 mV outward at tt. The switches are
  twice as wide and both paths have three.
- **Offset under mismatch.** With a gain of 9 in the preamplifier and minimum latch devices, the
  residual offset had a sigma of 2.7 mV, and four of 20 samples tripped outside the bench's sweep. A
  longer pair and loads, 590 kOhm in place of 200 kOhm and larger latch devices bring the sigma to
  1.9 and 2.0 mV at the two thresholds.
- **Decision too early for the logic.** ``duty_cmp`` changed 0.42 ns after the rising edge at fast,
  where the logic's constraints take at least 0.5 ns. A slow first inverter ahead of the output now
  holds it until 0.58 ns.
- **Bench drivers.** The bench's first drivers, ``inv_4`` and ``inv_8``, could not drive 107 fF at
  1.6 GHz: the duty at their outputs came 10 to 25% under the duty set at their inputs. Of the kit
  inverters tried into 107.4 fF, ``clkinv_16`` has the least difference between its mean and its duty
  at half the supply (-0.28% of duty at tt, against -0.57% for ``clkinv_8`` and -0.99% for ``inv_16``),
  and the bench uses it. Its own difference moves both trip points, read at the pins, by that much.
- **Bench CPU.** The first cut's run took about 440 CPU seconds. With the cell's 85 devices at the
  time a reference cycle took 0.15 CPU seconds, and with 80 devices and a largest step of 1 ns it
  takes 0.07. The sweep's window was ±0.5% of duty at first, and at slow the low threshold's trip
  fell outside it. A window of ±0.8% then cost 31 CPU seconds at fast, over the plan's 30 for a
  sample. The window now runs from 0.4% inside to 0.7% outside each threshold, which holds every trip
  seen with its lag (the crossings lay from 5 mV inside to 9.2 mV outside), and the decks take the
  closed loop's abstol and vntol, which gave the same decisions at fast for 4% less CPU. A largest
  step of 2 ns in place of 1 ns saved no time points, because they gather at the clock's edges.

Bench
~~~~~

``benches/duty.py`` makes two runs for each corner or sample.

- The pins run drives the four filters through ``clkinv_16`` cells, each output loaded with 100 fF
  of wire and the Liberty input capacitance of a ``clkbuf_16`` as in the IP, at 1.6 GHz. The first
  set has both I rails at 52% and both Q rails at 48%, the second the reverse, so each output sees
  both duties and each pair has both rails at the same duty. The duty at half the supply and the mean
  over the last seven whole cycles give each output a line from its duty to its mean. The filter is
  all that an output sees of the monitor, so the comparator is left out of this run.
- The steps run drives the four filters' inputs with a level that steps by 0.1% of the supply every
  four reference cycles, from 0.4% inside to 0.7% outside a threshold and back, with two plain and two
  swapped decisions a step. The window leans outward because the residual offset moves every trip
  outward. The high threshold is read through ``out_i_p``'s selection and the low
  one through ``out_q_n``'s. A step trips when three of its four decisions say beyond, the 48-of-64
  rule. Each crossing is taken halfway between the levels on either side of it, and the mean of the
  crossing going out and the one coming back cancels the filters' lag. The same rule on the plain and
  on the swapped decisions alone gives their own trips, and half their difference is the residual
  offset.
- ``trip_high_pct`` and ``trip_low_pct`` are the trip levels through each output's line, the output
  furthest from 2% of the four. The bench also prints the plain and swapped trips, the offsets, the
  trip levels against the ideal taps, the power, the ripple and the delay of ``duty_cmp`` after the
  rising edge of the clock.
- ``tests/test_duty_bench.py`` checks the measurements: straight-edged waves of known duty and mean,
  unequal edges, both orders of the two points of a line, a comparator model with a known offset and
  lag in both directions, both orders where the worst output is picked, and garbled inputs (a missing
  value, too few cycles, a glitch, a level between the rails, a sweep that never trips or trips
  twice), each of which must fail.

Runs
~~~~

The figures are from the CI run of 2026-12-24 (clean clone held to two cores, schematic).

=========================================== ============ ============ ============ ============================
Figure                                      tt           slow         fast         20 samples at tt
=========================================== ============ ============ ============ ============================
``trip_high_pct`` (%)                       2.354        1.892        2.463        2.248 to 2.639 (3 sigma)
``trip_low_pct`` (%)                        1.857        2.372        1.695        1.705 to 2.165 (3 sigma)
High trip, plain and swapped (%)            2.396, 2.346 1.892, 1.892 2.454, 2.454 sigma 0.102, 0.100
Low trip, plain and swapped (%)             1.907, 1.857 2.362, 2.362 1.745, 1.695 sigma 0.122, 0.108
High trip against 0.52 of vdd (mV)          +0.9         -2.6         +0.9         +0.9 to +5.4, sigma 1.22
Low trip against 0.48 of vdd (mV)           -2.7         -6.8         -1.9         -6.3 to -2.7, sigma 1.21
Residual offset, high and low (mV)          +0.45, -0.45 0, 0         0, -0.47     sigma 1.77, 1.97
Power (mW)                                  0.094        0.085        0.113        0.092 to 0.095
``duty_cmp`` after the clock's edge (ns)    0.84 to 1.87 1.04 to 2.14 0.59 to 1.12 0.81 to 2.07
Ripple at a filter's output (mV p-p)         0.43         0.19         0.72
CPU seconds                                 19.1         16.8         24.0         14.0 to 21.5
=========================================== ============ ============ ============ ============================

- The trips at the pins are those against the taps plus the drivers' own -0.29% of duty between mean
  and duty, which moves the high trip out and the low trip in.
- The offset's resolution is a quarter step, 0.45 mV. The plain and swapped trips differ by at most
  one step without mismatch.
- The trip of a sample lies outward of both halves' trips, because a step needs both halves to say
  beyond. The residual offset therefore moves every trip outward by its size, as the review's E3
  expected, and 3 sigma of the offset (5.3 to 5.9 mV, about 0.3% of duty) is the largest part of the
  spread.

Open
~~~~

- At slow the comparison is moved by about 4.7 mV, the output's side reading high (the high trip
  2.6 mV inside, the low one 6.8 mV outside). It is inside the rows' margins. We have not found its
  cause; the preamplifier's common mode moves most at slow.
- The decisions carry a hysteresis of one to two steps on top of the filters' lag, and the bench
  reads the middle of it.

Planted faults
--------------

Each ``[[fault]]`` is a patch in ``tests/faults/`` that sign-off applies to a copy of the project, a slip a
designer could make, aimed at a short bench because a fault reruns its row at every corner. None of them
is a switch in the product.

- ``servo_reference_long.patch`` draws the lower resistor of the output buffers' servo reference at
  l=223.7 um in place of 203.7 um, which raises vref by about 2.4% of the supply. Every rail's servo then
  holds its duty near 52.4%. It must fail ``quadrature_corners``, three short decks without mismatch. On
  a patched copy (scratch run ``fault``, schematic buffers with the extracted divider) it gave +8.58,
  +8.44 and -8.36° at tt, slow and fast against ±3, each deck running to its end. With the outputs
  loaded by their Liberty capacitance the two-core CI run gave +8.59, +8.48 and +8.38°, caught.
- ``monitor_no_hysteresis.patch`` clears the frequency alarm as soon as the window falls under the
  threshold. It must fail ``logic_bench``. In the CI run before the three-count hysteresis it gave one
  failure (``alarm_no_chatter``), and on the present RTL it gives two (``alarm_no_chatter`` and
  ``alarm_two_counts``, frequency monitor notes above).
- ``bank_bits_reversed.patch`` declares the bank's bit ports MSB first while every instance lists them
  LSB first. It must fail ``band_overlap``. It reruns ``vco_range`` at three corners (about 660 CPU
  seconds), so it is the make target ``make fault-bank-bits`` outside CI. Its run of 2026-12-24 on the
  patched copy gave -109.68, -208.34 and -12.06 MHz of least overlap at tt, slow and fast against at least
  0 (schematic with the extracted divider, 222, 204 and 236 CPU seconds).
- ``filter_resistor_half.patch`` draws the filter resistor at half its length (about 10.5 kOhm). It was
  aimed at ``bandwidth``: before the calibration it gave 1.220, 1.084 and 1.381 MHz at tt, slow and
  fast against 1.5 to 2.5. The calibration now measures the gain through that resistor and trims it
  back, so the slip is absorbed or flagged by the design's own measurement. It reruns the loop bench at
  three corners, so it is the make target ``make fault-filter-resistor`` outside CI. Its run of
  2026-12-24 (model fitted to the schematic) read count differences of 61 and 72 at tt and fast, chose
  codes 63 and 54 and gave 1.915 and 2.160 MHz, inside the row, and at slow the count difference of 48 is
  past the trim's reach, so the bench stops on ``cal_fail`` (490 and 331 CPU seconds at tt and fast). The
  circuit fault that must move a row of the model is therefore still to come, and ``signoff/pending``
  lists it as ``model_fault``. The tenth of its length that a designer might also draw is refused by
  the bench's own check on the resistance, which stops the run rather than failing a row.
- ``integral_path_cut.patch`` wires the integral pump's output to an unconnected net in place of vi. It
  must fail ``lock_offset``, and because it reruns ``loop_tran`` at three corners it is the make target
  ``make fault-integral-path`` outside CI (integral path notes above: -418.5, -373.4 and -187.6 ps).
- ``calibration_leg_double.patch`` doubles the calibration leg's current devices and halves its
  degeneration sections, so the gain measurement reads too much loop gain and the table trims the pumps
  too far down, a fault that the calibration cannot absorb because it is in the calibration itself. It
  must fail ``bandwidth``. It reruns the loop bench at three corners (807 CPU seconds), which CI's margin
  under its 200 CPU minutes is kept for (the duty-cycle monitor's bench still to come, and the machine's
  load, CPU budget notes), so it is the make target ``make fault-calibration-leg`` outside CI. Its run on
  2026-12-23 (``signoff sim`` of ``loop`` at tt, slow and fast on the patched copy) read count differences
  of 183, 148 and 229 in place of 105, 84 and 133, chose codes 7, 14 and 0 in place of 29, 43 and 18, and
  gave 1.245, 1.163 and 1.235 MHz of bandwidth, each past the row's 1.5 to 2.5, while the bandwidth at
  the nominal code stayed near its clean value (2.102, 1.622 and 2.623 MHz against 2.090, 1.603 and
  2.617).
- The divider's layout fault of ``signoff/cml_div2.toml`` leaves out a via2 on a latch tail, which LVS
  catches (divider layout notes).

``signoff run ... --only faults`` cannot check them alone here: it first runs a clean copy of every row,
which did not finish within the 60 minutes that sign-off gives it with other runs beside it. The whole
CI run checks the servo, monitor and layout faults against its own clean run.

Logic in the closed loop
------------------------

``loop_tran`` runs the RTL of ``rtl/`` in ngspice through ``d_cosim`` (Icarus, ``simulation="ivlng"``),
wrapped by ``benches/loop_logic.sv`` with one input vector and one output vector. ``ref_clk`` and
``fb_clk`` reach it through an ``adc_bridge`` with its threshold at vdd/2 and 20 ps of delay, and its
``vi_hold``, ``cp_en`` and four band bits leave 100 ps after the clock edge through a ``dac_bridge`` with
50 ps edges into kit ``buf_2`` cells, which drive the IP. The ``adc_bridge`` sees an edge at the first
time point past its threshold, so the logic samples up to one time step (12.5 ps) late; that moves the
logic's outputs alone, never the loop's own edges. The start-up and the band search are skipped by a
preset: a reset pulse, then the state after a restart with manual band deposited by force and release,
with the band that the search would give, and the edge sampler's Gray samples, last count and edge count
of a running loop. The wrapper prints a line each reference cycle, from which the bench prints
``lock_count`` (the lock detector's running count at the end), ``freq_alarm_high``, the band the logic
drove, the times of the release and of ``cp_en``, and how far the PFD's reset release lies from the
enable edge and from the feedback edge before it.

The sequencer releases ``vi_hold`` on one reference edge and raises ``cp_en`` on the next, and the first
counted reference edge comes 1.1 ns ahead of its feedback edge. The run lasts 1.47 us, and the model is
started from the same state. In the CI run every corner kept 100 MHz, and the band that the logic drove
was the preset one at each corner (7, 6 and 8). The lock detector's count ended at 0 and ``freq_alarm``
never rose at any corner, and the PFD's reset was released 250, 297 and 239 ps after the reference edge
that raises ``cp_en`` at tt, slow and fast, and 750, 797 and 740 ps after the feedback edge before it
(CI run after the CPU cuts, schematic with extracted divider and RTL). A separate run of ``loop_tran`` at tt, slow and fast with
the logic in the loop (``signoff sim ... loop_tran --corner tt,slow,fast -j 3`` on 2026-12-22) gave the
same lock count, alarm and reset-release figures. On a locked loop the lock detector's count stays within
±1, since ``locked`` itself needs 768 cycles.

Failures met on the way, each with its fix:

- **Hang.** ngspice hangs when an ``op`` precedes the ``tran`` in a deck with ``d_cosim``, so the
  decks run the transient alone, as before, with ``.ic``.
- **Time step.** With any XSPICE device in the deck ngspice lowers ``trtol`` to 1 for the whole circuit,
  which raised the time points of a test circuit from 10,963 to 27,194. The decks set ``xtrtol=7``, the
  default that every other deck uses, and the same test circuit then took 10,963 again.
- **First counted edge.** The PFD leaves reset a few hundred ps after the edge that raises ``cp_en``,
  and counts whichever edge comes next. With a periodic reference that was the feedback edge before the
  paired one, an 8.9 ns early step. The loop's first reference cycle is now shortened so that the
  enable edge falls 0.5 ns after that feedback edge, and the bench fails unless both margins are
  positive.
- **Lock count off by one.** Once ``fb_edges`` was registered for the flow's slow corner, the preset left
  that register at its reset value, so the lock detector counted -1 in its first cycle and held -1 for
  the whole run at tt (run ``lt_logic``), inside ±1 only by accident of the preset. The preset now sets
  the sampler's last count and edge count as well; in Icarus alone, with a feedback edge every reference
  cycle, the count then reads 0 at all 39 reference edges of a 400 ns run.
- **Run time.** An earlier ``signoff sim ... loop_tran --corner tt`` ran past its 30 minutes, and the
  hand-off between ngspice and Icarus was suspected. It is not the cost: ``d_cosim`` steps Icarus at each
  accepted time point, which took about 25 us a time point on a test circuit, and the first 300 ns of the
  tt loop deck gave 28,024 time points and 156 s of analysis with the logic against 28,026 and 162 s with
  six PWL sources in its place (one run each, side by side, two threads each as ngspice chose outside
  sign-off). The whole tt ``loop_tran`` with the logic took 20 min 48 s and 1,226 CPU seconds through
  ``signoff sim`` with three other runs beside it (run ``lt_logic``).

