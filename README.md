# amrpll

amrpll is a 3.2 GHz LC clock synthesiser IP in SKY130 for a network-switch fabric chip. A 100 MHz reference is multiplied by 32 in an integer-N charge-pump loop whose filter has two paths: a proportional pump drives a 20 kOhm resistor to a common-mode bias (vcm), shunted by a ripple capacitor, and that node tunes a small varactor, while an integral pump charges a 4 pF capacitor that tunes the main varactor. The oscillator is an NMOS-PMOS cross-coupled LC core with a 4-bit switched MIM bank, and a CML master-slave divide-by-2 gives 1.6 GHz I and Q clocks. It runs from 1.8 V ±5% over -40 to 125 °C.

```
 ref_clk ─▶ PFD ─ up/dn ─┬─▶ CP_P ─▶ vp ─ R ─ vcm        ┌──── coil (pi model, Q 10-12) ───┐
 100 MHz   ▲             │          └ Cr                   │                                 │
           │             └─▶ CP_I ─▶ vi ─ Ci               VCO core + vp/vi varactors + bank[3:0]
           │                       (hold to vmid)          │ 3.2 GHz diff
           │                                               ▼
         fb_clk ◀── TSPC ÷16 ◀── CML2CMOS(I) ◀── I ── CML ÷2 ── Q ──▶ CML2CMOS(Q) ──▶ out_q_p/n
         100 MHz                     └────────────────▶ out_i_p/n        1.6 GHz quadrature
```

## Results

Every figure is from the schematic (transistors with junction areas and estimated wire loads, no layout
extracted), from the `signoff run signoff/amrpll.toml` that `make ci` ran on a clean clone of this tree
on 2026-12-21. It ended in SIGNOFF OPEN, with 7 of 22 rows met and every other row on the pending list.
Corners: tt (1.8 V, 27 °C, coil Q 11), slow (ss, 1.71 V, 125 °C, high passives, Q 10), fast
(ff, 1.89 V, -40 °C, low passives, Q 12).

| Row | Limit | tt | slow | fast | Bench | Status |
|---|---|---|---|---|---|---|
| Lowest frequency of the lowest band | at most 3.12 GHz | 2.872 | 2.837 | 2.898 | `vco_range` | met |
| Highest frequency of the highest band | at least 3.28 GHz | 3.596 | 3.553 | 3.600 | `vco_range` | met |
| Least overlap of adjacent bands | at least 0 MHz | 130.6 | 79.7 | 166.0 | `vco_range` | met |
| Power of the analog blocks | at most 36 mW | 16.5 | | | `power` | met |
| Settled phase error, closed loop on transistors | at most 50 ps | 11.2 | 11.4 | 8.9 | `loop_tran` | met |
| Initial phase step of that run | at least 1000 ps | 1099.7 | 1099.6 | 1099.2 | `loop_tran` | met |
| Bandwidth, phase margin, lock time, jitter | | | | | `loop` | not built |
| Reference spur | | | | | `pump` | not built |
| Quadrature error | | | | | `quadrature` | not built |
| Model against transistors | | | | | `loop_tran` | model not built |
| Logic bench, reset test, monitor, calibration failure | | | | | `logic` | not built |
| Setup and hold slack, routing | | | | | `flow` | not built |

The closed loop starts from the band that the search would keep and the vi that gives 3.2 GHz on it, with
the reference edge 1.1 ns ahead of the feedback edge, and runs 1.0 us on every analog block as
transistors. The settled error is the largest deviation of t(fb) - t(ref) from its mean over the last 20
reference cycles. That mean (the static offset) is -54, -87 and -41 ps at tt, slow and fast, still
returning along the loop zero's slow tail. One `loop_tran` corner took 768, 729 and 782 CPU seconds.

![Lock transient at tt](doc/lock_transient_tt.png)

Rows of the specification that are not met or not built yet are listed, each with its reason, in `signoff/pending`, which CI prints.

## Running it

The project needs `ngspice` (45), the SKY130 PDK under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and the sign-off command `signoff`, which judges every figure against the specification. Only a last line of `SIGNOFF PASS` from `signoff run` means the IP is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

```
python3 -m pip install -r requirements.txt
make ci
```

`make ci` runs the unit tests, then `signoff run signoff/amrpll.toml` whole at the typical, slow and fast corners, and prints `signoff/pending`. `.ci/run` installs the packages and calls it. While designing, `make sim BENCH=vco_range CORNER=tt` runs one bench at one corner.

## Layout of the tree

| Folder | Content |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block, and the top level `pll.spice` |
| `benches/` | sign-off decks and bench scripts, and the behavioural loop used as a development aid |
| `model/` | measurements written here (phase error of a closed-loop run) |
| `signoff/` | the sign-off configuration, the locked limits and `pending` |
| `tests/` | unit tests, with `cases/` written here and `fixtures/` from elsewhere |
| `doc/` | datasheet, design review and design notes |
