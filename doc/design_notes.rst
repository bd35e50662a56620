Design notes
============

These notes keep each design failure met while building the first transistor cut of the loop, with its
cause and fix, and the problems that are still open. Figures are from the schematic unless a note says
otherwise, and each names the bench that gave it.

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

Run time
--------

The whole of ``.ci/run`` on a clean clone with an empty HOME took 13 min 18 s of wall time on 8 cores
on 2026-12-21, with the three ``loop_tran`` corners running in parallel. ``loop_tran`` took 768, 729 and
782 CPU seconds at tt, slow and fast, within the plan's 20 minutes a corner, and its ``minutes`` is set
to 25. The first run of the same tree with a 0.8 us loop met the lock rows with 36 ps (tt) and 44 ps
(fast) of settled error, because the phase error was still returning along the loop zero's slow tail,
so the loop now runs 1.0 us.

Crossing runs
-------------

Two blocks' benches were run once, outside CI, at crossings of the specification's ranges, from scratch
copies of the decks with the kit's corner loaded by hand (not through sign-off):

- ``bias_check`` at ss, 1.71 V, -40 °C with high passives, and at ff, 1.71 V, 125 °C with low passives.
  Every output stays on its VDD over poly value, start-up works, and vcm and vmid are 0.574 and 0.713 V
  at the cold slow crossing, where the tank common mode itself drops.
- ``vco_range`` at ss, -40 °C, and at ff, 125 °C, 1.71 V. The band limits and overlap hold at both
  (2.867 to 3.589 GHz with 63.6 MHz of overlap, and 2.890 to 3.617 GHz with 187.6 MHz), but Kvp reaches
  139 MHz/V at the hot fast crossing, as listed below.

The other blocks' benches and the passives-against-transistors crossings have not been run, and stand
in ``signoff/pending``.

Open problems
-------------

- **Pump mismatch.** Up and down differ by up to 2.5% from 0.4 to 1.3 V and 4.0% at 1.4 V at slow,
  against the plan's 1%. The drain of the PMOS reference's NMOS copy sits at 0.55 V against 0.77 V on the
  input diode. At 0.9 V the proportional pump's up current is 1.5% below its down current, which over
  the reset pulse offsets about 2 fC of its switching charge, so its small net charge is two errors
  cancelling. The pump bench that judges the spur is not built yet.
- **Oscillator swing over corners.** At the lock band the swing is -18% at slow and +12% at fast against
  typical (``vco_range``), outside the ±15% that the design review asks for (R7), and the least swing at
  slow is 0.78 V. The tail follows the same VDD over poly reference as the pumps. A reference that raises
  the tail when hot is the fix.
- **Kvp at fast and hot with a low supply.** Kvp reaches 139 MHz/V at the ff, 125 °C, 1.71 V crossing,
  because there the DC tank common mode that the replica copies sits 63 mV above the oscillating one.
- **Divider power.** The divider draws 1.6 mA, not the 3 mA of the budget, because each tail is
  switched by its own clock transistor.
