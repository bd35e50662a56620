# amrpll

amrpll is a 3.2 GHz LC clock synthesiser IP in SKY130 for a network-switch fabric chip. A 100 MHz reference is multiplied by 32 in an integer-N charge-pump loop whose filter has two paths: a proportional pump drives a 20 kOhm resistor to a common-mode bias (vcm), shunted by a ripple capacitor, and that node tunes a small varactor, while an integral pump charges a 4 pF capacitor that tunes the main varactor. The oscillator is an NMOS-PMOS cross-coupled LC core with a 4-bit switched MIM bank, and a CML master-slave divide-by-2 gives 1.6 GHz I and Q clocks. SystemVerilog logic on the reference clock starts the loop, searches the band, measures the loop's gain and trims both pumps, detects lock and monitors the frequency and the duty cycle of the four outputs. It runs from 1.8 V ±5% over -40 to 125 °C.

```
 ref_clk ─▶ PFD ─ up/dn ─┬─▶ CP_P ─▶ vp ─ R ─ vcm        ┌──── coil (pi model, Q 10-12) ───┐
 100 MHz   ▲             │          └ Cr                   │                                 │
           │             └─▶ CP_I ─▶ vi ─ Ci               VCO core + vp/vi varactors + bank[3:0]
           │                       (hold to vmid)          │ 3.2 GHz diff
           │                                               ▼
         fb_clk ◀── TSPC ÷16 ◀── CML2CMOS(I) ◀── I ── CML ÷2 ── Q ──▶ CML2CMOS(Q) ──▶ out_q_p/n
         100 MHz                     └────────────────▶ out_i_p/n        1.6 GHz quadrature
         out_i_p/n, out_q_p/n ──▶ duty monitor (ref_clk, duty_sel[3:0] from the logic) ──▶ duty_cmp ──▶ logic
 logic (ref_clk): sequencer, band search with gain measurement, lock detect, frequency and duty monitors, registers
 logic to pumps: cp_trim[5:0] sets both pumps' current, kv_step drives the calibration leg on CP_P
```

After the band search the logic measures the loop's own gain on the kept band: a 1/40 copy of the proportional pump's current sources into vp and then sinks from it, with vi held and the PFD in reset, and the difference of two 16,384-cycle counts of feedback edges picks the code of `cp_trim` from one table that the RTL, the model and the loop bench share. Both pumps then run at (24 + code)/54 of their nominal current. vi is released 333.5 us after the band search ends, and the lock time is counted from that release. Their reference mixes a vdd-over-poly current with the oscillator's self-biased one, which offsets part of the loop gain's change with temperature at a fixed code. The top level has one supply pin for each domain (`vdd_osc`, `vdd_div`, `vdd_fb`, `vdd_cp`, `vdd_bias`) and `vss`.

## Results

`.ci/run` ran on a clean clone of this tree with an empty HOME on 2026-12-24, held to two cores (`taskset -c 0,1`), so `make ci` ran one sign-off run a core. It passed in 84.4 minutes of wall time and 160.3 CPU minutes for both configurations, inside CI's 120 minutes and the 180 CPU minutes of the plan, with the jitter estimate at tt, slow and fast and the duty bench. `loop_tran`, `vco_range`, 12 of the 63 quadrature runs (those at fast average 30.5 CPU seconds) and `flow` are over their own shares (design notes, CPU budget on two cores). The table gives its `signoff run` of `signoff/amrpll.toml`, which ended in SIGNOFF PASS with all 33 of its spec rows met and both of its planted faults caught. `signoff/pending` still lists one part of the specification that is not built, the circuit fault that must move a row of the model. The From column says whether a figure comes from the loop model, the schematic (transistors with junction areas and estimated wire loads) with the CML divider's extracted netlist in every bench that holds it, the logic bench (RTL in Icarus around the model) or the logic's OpenROAD flow. The corners are tt (1.8 V, 27 °C, coil Q 11), slow (ss, 1.71 V, 125 °C, high R and C, Q 10) and fast (ff, 1.89 V, -40 °C, low R and C, Q 12).

| Row | Limit | From | tt | slow | fast | Bench | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency of the lowest band (GHz) | at most 3.12 | schematic with extracted divider | 2.853 | 2.818 | 2.876 | `vco_range` | met |
| Highest frequency of the highest band (GHz) | at least 3.28 | schematic with extracted divider | 3.547 | 3.491 | 3.571 | `vco_range` | met |
| Least overlap of adjacent bands (MHz) | at least 0 | schematic with extracted divider | 125.3 | 66.2 | 173.2 | `vco_range` | met |
| Largest gate-oxide voltage (V) | at most 2.07 | schematic with extracted divider | 1.867 | 1.811 | 1.938 | `vco_range` | met |
| Open-loop bandwidth (MHz) | 1.5 to 2.5 | model | 2.041 | 1.976 | 2.091 | `loop` | met |
| Phase margin (deg) | at least 55 | model | 69.2 | 70.5 | 69.1 | `loop` | met |
| Lock after the release of vi (us) | at most 10 | model | 1.58 | 2.42 | 1.50 | `loop` | met |
| Integrated jitter, 10 kHz to 50 MHz, estimate (ps rms) | at most 1.5 (stretch 1.2), tt | model | 0.748 | 0.815 | 0.576 | `loop` | met, stretch met |
| Phase noise at 1 MHz, estimate (dBc/Hz) |  | model | -104.7 | -104.1 | -107.3 | `loop` | printed |
| Reference spur at the tank (dBc) | at most -40, slow | schematic with extracted divider |  | -60.7 |  | `pump` | met |
| Quadrature error under mismatch, worst of four spacings, mean less and plus 3 sigma of 20 samples (deg) | within ±3 | schematic with extracted divider | -2.52, +2.29 | -2.50, +2.31 | -2.49, +2.11 | `quadrature` | met |
| Quadrature error without mismatch, worst of four spacings (deg) | within ±3 | schematic with extracted divider | +0.13 | -0.12 | +0.02 | `quadrature` | met |
| Power of the analog blocks (mW) | at most 36, tt | schematic with extracted divider | 31.65 |  |  | `power` | met |
| Duty trip above 50% (%) | 1 to 3 | schematic | 2.35 | 1.89 | 2.46 | `duty` | met |
| Duty trip below 50% (%) | 1 to 3 | schematic | 1.86 | 2.37 | 1.69 | `duty` | met |
| Duty trip above 50% under mismatch, mean less and plus 3 sigma of 20 samples (%) | 1 to 3, tt | schematic | 2.25, 2.64 |  |  | `duty` | met |
| Duty trip below 50% under mismatch, mean less and plus 3 sigma of 20 samples (%) | 1 to 3, tt | schematic | 1.71, 2.16 |  |  | `duty` | met |
| Settled phase error, closed loop with the logic acting (ps) | at most 50 | schematic with extracted divider and RTL | 3.97 | 0.49 | 0.49 | `loop_tran` | met |
| Initial phase step (ps) | at least 1000 | schematic with extracted divider and RTL | 1095.2 | 1098.4 | 1091.5 | `loop_tran` | met |
| Static offset of the settled loop (ps) | within ±100 | schematic with extracted divider and RTL | -15.4 | -3.5 | -1.8 | `loop_tran` | met |
| Model against transistors (% of the step) | at most 20 | model and schematic with extracted divider | 9.4 | 19.3 | 11.1 | `loop_tran` | met |
| Failed logic bench cases | 0 | logic bench | 0 |  |  | `logic` | met |
| Outputs unknown after reset | 0 | logic bench | 0 |  |  | `logic` | met |
| Cycles from a 0.5% error to the alarm | at most 1024 | logic bench | 560 |  |  | `logic` | met |
| Calibration failure reported | at least 1 | logic bench | 1 |  |  | `logic` | met |
| Setup slack of the routed logic, worst of slow and fast, 5% derate (ns) | at least 0 | flow | 0.597 |  |  | `flow` | met |
| Hold slack of the routed logic, worst of slow and fast, 5% derate (ns) | at least 0 | flow | 0.024 |  |  | `flow` | met |
| Violations after detailed routing | 0 | flow | 0 |  |  | `flow` | met |

| Row at the crossing corners | Limit | From | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| Open-loop bandwidth after calibration (MHz) | 1.5 to 2.5 | model | 2.024 | 2.027 | `loop` | met |
| Phase margin (deg) | at least 55 | model | 70.4 | 68.0 | `loop` | met |
| Lock after the release of vi, after calibration (us) | at most 10 | model | 1.99 | 2.30 | `loop` | met |
| Bandwidth at the other end of the temperature range, same code, coil Q held (MHz) | 1.5 to 2.5 | model | 1.869 | 1.965 | `loop` | met |

Two crossings of the specification's ranges are corners of sign-off for the loop-gain rows, ss_cold (ss, 1.71 V, -40 °C, high R and C, Q 11) and ff_hot (ff, 1.71 V, 125 °C, high R and C, Q 10). At ss_cold the gain measurement gives a count difference of 88 and code 40, which moves the bandwidth from 1.723 MHz at the nominal code to 2.024 MHz, and at ff_hot 207 and code 3, from 3.744 MHz to 2.027 MHz. With the same code and the coil's Q held, the bandwidth at the other end of the temperature range is 1.869 and 1.965 MHz. At slow and ss_cold the two nearest bands lie almost equally far from the target, and the search keeps bands 5 and 6 there (design notes, tank measurements of the loop benches). At ff_hot the code of 3 leaves the gain measurement 27 counts from the trim's end, and the search keeps band 0 there, the top of the bank.

The quadrature error is the worst of the four quarter-period spacings of `out_i_p` and `out_q_p`, read single-ended at half the supply, with its sign. Each rail of the output buffers has a duty servo, which holds it within 0.04% of 50% without mismatch and within 0.19% in every mismatch sample, every buffer device up to the output is twice the first servo design's size, and the divider's clock switches and tails were grown for skew and the cell redrawn. Under mismatch the sigma is 0.77 to 0.80°, and the rows are met with 0.48° of margin or more. The quadrature deck loads each output with its 100 fF of wire and the kit Liberty input capacitance of its `clkbuf_16`, as the loop decks do, and the power deck with the cells themselves. Every deck that holds the outputs also holds the duty-cycle monitor's four filters on them, and the power deck the whole monitor. The quadrature deck runs its servos in and measures in one transient, because a handover between two runs had kicked the divider's clock gates and read a skew that the divider does not have (design notes, quadrature met). The drawn divider alone meets its own row at its own outputs.

The duty-cycle monitor low-passes each output in its own filter and compares it with 0.52 or 0.48 of `vdd_div` in an auto-zeroed comparator, one output and threshold at a time. The `duty` bench drives the filters through kit `clkinv_16` cells at 1.6 GHz and steps their inputs across each threshold and back. The trip points include the drivers' own difference of -0.29% of duty between mean and crossing duty, and the residual offset of the comparator (sigma 1.8 and 2.0 mV at the two thresholds under mismatch) moves every trip outward. The monitor takes 0.094 mW at tt, and a sample of the bench took 14 to 24 CPU seconds in this run (design notes, duty-cycle monitor cell).

In the closed loop the RTL runs in ngspice through `d_cosim`: its sequencer releases `vi_hold` and raises `cp_en`, and at the end of each corner's run the lock detector's count was 0 and `freq_alarm` had never risen. The run releases vi with at least 0.2% of frequency error (0.25, -0.55 and -0.25% here, each corner at the trim code of its own gain measurement), so that the static offset's row sees a dead integral path. `make fault-integral-path`, outside CI, cuts the integral pump from vi on a copy and runs `loop_tran` at the three corners, which gave static offsets of -418.5, -373.4 and -187.6 ps before the duty servos, missing the row at every corner. It was not rerun with them. The flow's rows are the worst of its own slow and fast Liberty corners, in the tt column because the bench runs once. The routed logic has 3,356 cells in 32,530 um². Of the planted faults of CI, the servo reference resistor drawn long, which the quadrature rows without mismatch must catch at every corner, and the monitor's hysteresis left out are aimed at short benches (in this run the servo fault gave +8.61, +8.47 and -8.41° at tt, slow and fast, and the monitor fault two failed cases, so both were caught). The bank's bits reversed and the filter resistor at half length rerun long benches at three corners, so they are make targets outside CI. Their runs of 2026-12-24 gave least overlaps of -109.68, -208.34 and -12.06 MHz at tt, slow and fast (`make fault-bank-bits`, schematic with extracted divider), and for the filter resistor bandwidths of 1.915 and 2.160 MHz at tt and fast, trimmed back by the calibration, and `cal_fail` at slow (`make fault-filter-resistor`, model). The circuit fault that must move a row of the model is still to come, and `signoff/pending` lists it as `model_fault`.

The same `make ci` ran `signoff/cml_div2.toml`, the drawn divider alone, which ended in SIGNOFF PASS. DRC, LVS, the extraction (312.2 fF of wiring, 2,421 um²), the planted layout fault and its quadrature row at the divider's own outputs (mean less and plus 3 sigma of -1.88 and +2.01° over 20 samples at tt, worst of four spacings, extracted layout) all passed.

The datasheet in `doc/` gives every figure as min, typ and max over the corners, with the ports, the registers, the tuning curves, the lock transient, the phase noise by source and the divider's layout. `signoff/pending`, which CI prints, lists every row not met and every part not built, with its reason.

## Views

| View | Where | Notes |
|---|---|---|
| Transistor netlists | `circuits/` | one hand-written SPICE subcircuit a block and the analog top level `pll.spice`, with the drawn divider's layout script `layout/cml_div2.py` (`make layout` writes its GDS) |
| RTL | `rtl/` | the logic `amrpll_logic` in SystemVerilog, with its own notes |
| Behavioural model | `model/amrpll_behavioural.sv` | module `amrpll` in SystemVerilog with the IP's ports, registers and start-up timing, for the chip team's own simulations. `make behavioural-view` checks it against the RTL in Icarus |
| Loop model | `model/` | the sampled loop model, the noise sum, the phase-error measurement and the trim table's generator |
| Documents | `doc/` | the datasheet, the design notes and the design review table |
| Sign-off configurations | `signoff/` | `amrpll.toml` for the IP and `cml_div2.toml` for the drawn divider, with their locked limits and the pending list |

## Running it

On a fresh machine with the tools below, these two commands install the Python packages and then run the unit tests and the sign-off:

```
python3 -m pip install -r requirements.txt
make ci
```

`make ci` runs the unit tests, draws the divider (`make layout`, which writes `build/layout/cml_div2.gds`), then `signoff run` whole, one run a core (`JOBS`, by default the machine's `nproc`), on `signoff/cml_div2.toml` and on `signoff/amrpll.toml` at the typical, slow and fast corners, with the logic's flow and the planted faults, and prints `signoff/pending`. `.ci/run` does the same in CI after installing `make`, and Debian's `iverilog` where none is present, and checks that every tool it needs is on the path.

The project needs `ngspice` (45) with its `d_cosim` model and Icarus's `ivlng` library, Yosys with `read_slang` and OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` (for the logic's flow), Magic and Netgen (which `signoff` runs for DRC, LVS and the extraction), Icarus Verilog (`iverilog` and `vvp`, 13 here), the SKY130 PDK under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt` (numpy, pytest, cocotb 2.1 for the logic bench, matplotlib for the plots, klayout for the divider's layout script), and the sign-off command `signoff`, which judges every figure against the specification. `PYTHON_EXE` names the Python that has the `klayout` module when `python3` does not. Only a last line of `SIGNOFF PASS` from `signoff run` means the IP is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

While designing, `make sim BENCH=vco_range CORNER=tt` runs one bench at one corner. `make plots` redraws the datasheet's four figures from the last `make ci` and the layout. Outside CI, `make loop-fine` runs the closed loop at tt at half the CI time step (about 17 CPU minutes), `make flow` runs the logic's OpenROAD flow alone, `make crossings` runs each block's shortest bench at the five crossings (`make crossing-vco-range-c` and `make crossing-loop-d` rerun the two cases that failed there and were mended), `make pump-supply-offset` runs the pump bench with the two supplies 10 mV apart, `make fault-integral-path` runs `loop_tran` at tt, slow and fast on a copy of the tree whose integral pump is cut from vi (about 28 minutes on 3 cores), which must miss the static offset's row at every corner, and `make fault-calibration-leg` runs the loop bench at the same corners on a copy whose calibration leg has its devices doubled (about 6 minutes on 3 cores), which must miss the bandwidth row at every corner. `make fault-bank-bits` runs `vco_range` at the same corners on a copy whose bank bits are declared in reverse order, which must miss the band overlap's row at every corner, and `make fault-filter-resistor` runs the loop bench on a copy whose filter resistor is drawn at half length, which the calibration trims back or flags with `cal_fail`.

## Layout of the tree

| Folder | Content |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block, and the top level `pll.spice` |
| `rtl/` | the logic in SystemVerilog, with its own notes (`rtl/README.md`) |
| `flow/` | the script, settings, SDC and corner report that run the logic through the stock OpenROAD flow for sky130hd |
| `benches/` | sign-off decks and bench scripts (`loop.py` serves both `loop` and `loop_tran`, whose logic wrapper is `loop_logic.sv`), the shared block deck `blocks.py`, the logic bench, the crossing runs, and the behavioural loop used as a development aid |
| `model/` | the sampled loop model, the noise sum and the phase-error measurement |
| `layout/` | the klayout.db script that draws the CML divider, and the generator of its PNG |
| `signoff/` | the sign-off configurations (`amrpll.toml` for the IP, `cml_div2.toml` for the drawn divider), the locked limits and `pending` |
| `tests/` | unit tests, with `cases/` written here and `fixtures/` from elsewhere, and the planted faults' patches in `faults/` |
| `doc/` | datasheet, design review, design notes, and the plots with their generator `plots.py` |
