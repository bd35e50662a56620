# amrpll

amrpll is a 3.2 GHz LC clock synthesiser IP in SKY130 for a network-switch fabric chip. A 100 MHz reference is multiplied by 32 in an integer-N charge-pump loop whose filter has two paths: a proportional pump drives a 20 kOhm resistor to a common-mode bias (vcm), shunted by a ripple capacitor, and that node tunes a small varactor, while an integral pump charges a 4 pF capacitor that tunes the main varactor. The oscillator is an NMOS-PMOS cross-coupled LC core with a 4-bit switched MIM bank, and a CML master-slave divide-by-2 gives 1.6 GHz I and Q clocks. SystemVerilog logic on the reference clock starts the loop, searches the band, detects lock and monitors the frequency. It runs from 1.8 V ±5% over -40 to 125 °C.

```
 ref_clk ─▶ PFD ─ up/dn ─┬─▶ CP_P ─▶ vp ─ R ─ vcm        ┌──── coil (pi model, Q 10-12) ───┐
 100 MHz   ▲             │          └ Cr                   │                                 │
           │             └─▶ CP_I ─▶ vi ─ Ci               VCO core + vp/vi varactors + bank[3:0]
           │                       (hold to vmid)          │ 3.2 GHz diff
           │                                               ▼
         fb_clk ◀── TSPC ÷16 ◀── CML2CMOS(I) ◀── I ── CML ÷2 ── Q ──▶ CML2CMOS(Q) ──▶ out_q_p/n
         100 MHz                     └────────────────▶ out_i_p/n        1.6 GHz quadrature
 logic (ref_clk): sequencer, band search, lock detect, frequency monitor, registers
```

Both pumps take their current from the oscillator's self-biased reference, so Ip·R follows the filter's poly resistor, which is high at the slow corner and low at the fast one and offsets the proportional varactor's gain there. The top level has one supply pin for each domain (`vdd_osc`, `vdd_div`, `vdd_fb`, `vdd_cp`, `vdd_bias`) and `vss`.

## Results

The figures below are from the `signoff run signoff/amrpll.toml` that `make ci` ran on a clean clone of this tree with an empty HOME on 2026-12-22 (16 min 33 s of wall time on 8 cores). It ended in SIGNOFF OPEN, with 18 of the 23 rows met and the other five, which wait for the drawn divider and the logic's flow, on the pending list. The third column of the table says where each figure comes from: the schematic (transistors with junction areas and estimated wire loads, no layout extracted), the loop model fitted at each corner to block measurements on the schematic, or the logic bench (RTL in Icarus around the model). Corners: tt (1.8 V, 27 °C, coil Q 11), slow (ss, 1.71 V, 125 °C, high R and C, Q 10), fast (ff, 1.89 V, -40 °C, low R and C, Q 12).

| Row | Limit | From | tt | slow | fast | Bench | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency of the lowest band (GHz) | at most 3.12 | schematic | 2.879 | 2.845 | 2.903 | `vco_range` | met |
| Highest frequency of the highest band (GHz) | at least 3.28 | schematic | 3.603 | 3.549 | 3.619 | `vco_range` | met |
| Least overlap of adjacent bands (MHz) | at least 0 | schematic | 130.3 | 71.0 | 176.3 | `vco_range` | met |
| Largest gate-oxide voltage (V) | at most 2.07 | schematic | 1.876 | 1.847 | 1.941 | `vco_range` | met |
| Open-loop bandwidth (MHz) | 1.5 to 2.5 | model | 2.050 | 1.886 | 2.282 | `loop` | met |
| Phase margin (deg) | at least 55 | model | 69.4 | 70.6 | 68.3 | `loop` | met |
| Lock after band search (us) | at most 10 | model | 1.72 | 2.39 | 1.28 | `loop` | met |
| Integrated jitter, 10 kHz to 50 MHz, estimate (ps rms) | at most 1.5 (stretch 1.2), tt | model | 0.651 | 0.606 | 0.571 | `loop` | met, stretch met |
| Reference spur at the tank (dBc) | at most -40, slow | schematic | | -59.5 | | `pump` | met |
| Power of the analog blocks (mW) | at most 36, tt | schematic | 17.29 | | | `power` | met |
| Settled phase error, closed loop (ps) | at most 50 | schematic | 4.50 | 9.91 | 1.33 | `loop_tran` | met |
| Initial phase step (ps) | at least 1000 | schematic | 1099.8 | 1099.4 | 1099.7 | `loop_tran` | met |
| Model against transistors (% of the step) | at most 20 | model and schematic | 11.5 | 14.7 | 7.6 | `loop_tran` | met |
| Failed logic bench cases | 0 | logic bench | 0 | | | `logic` | met |
| Outputs unknown after reset | 0 | logic bench | 0 | | | `logic` | met |
| Cycles from a 0.5% error to the alarm | at most 1024 | logic bench | 560 | | | `logic` | met |
| Calibration failure reported | at least 1 | logic bench | 1 | | | `logic` | met |
| Quadrature error, with and without mismatch | within ±3° | extracted divider | | | | `quadrature` | not built |
| Setup and hold slack, routing violations | | flow | | | | `flow` | not built |

The closed loop on transistors starts as the sequencer starts it: the band that the search would keep is set, vi is held at vmid through the filter's hold gate while the tank starts, and `vi_hold` and `cp_en` are released together with the reference edge 1.1 ns ahead of the feedback edge. The run lasts 1.48 us on every analog block as transistors. The settled error is the largest deviation of t(fb) - t(ref) from its mean over the last 20 reference cycles, and that mean (the static offset) is -21.4, -41.0 and -19.6 ps at tt, slow and fast, where the model started from the same state ends at -42.6, -72.5 and -26.9 ps. One `loop_tran` corner took 747, 735 and 811 CPU seconds, and one `loop` corner 297, 288 and 390. The loop settles in 1.72 us (model), and the logic raises `locked` 768 reference cycles (7.7 us) after the release (logic bench), because lock is qualified over 768 cycles.

![Lock transient at tt](doc/lock_transient_tt.png)

![Phase noise by source at tt](doc/phase_noise_tt.png)

![Tuning curves](doc/tuning_curves.png)

Rows that are not met or not built yet, and parts of the specification still to come, are listed with their reasons in `signoff/pending`, which CI prints.

## Running it

The project needs `ngspice` (45), Icarus Verilog (`iverilog` and `vvp`, 13 here; `.ci/run` installs Debian's when none is present), the SKY130 PDK under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt` (numpy, pytest, cocotb 2.1 for the logic bench, matplotlib for the plots), and the sign-off command `signoff`, which judges every figure against the specification. Only a last line of `SIGNOFF PASS` from `signoff run` means the IP is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

```
python3 -m pip install -r requirements.txt
make ci
```

`make ci` runs the unit tests, then `signoff run signoff/amrpll.toml` whole at the typical, slow and fast corners, and prints `signoff/pending`. `.ci/run` installs the packages and calls it. While designing, `make sim BENCH=vco_range CORNER=tt` runs one bench at one corner. `make plots` redraws the three figures above from the last `make ci`, and `make loop-fine` runs the closed loop at tt at half the CI time step (about 17 CPU minutes), outside CI.

## Layout of the tree

| Folder | Content |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block, and the top level `pll.spice` |
| `rtl/` | the logic in SystemVerilog, with its own notes (`rtl/README.md`) |
| `benches/` | sign-off decks and bench scripts (`loop.py` serves both `loop` and `loop_tran`), the shared block deck `blocks.py`, the logic bench, and the behavioural loop used as a development aid |
| `model/` | the sampled loop model, the noise sum and the phase-error measurement |
| `signoff/` | the sign-off configuration, the locked limits and `pending` |
| `tests/` | unit tests, with `cases/` written here and `fixtures/` from elsewhere |
| `doc/` | datasheet, design review, design notes, and the plots with their generator `plots.py` |
