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

RESULTS_TABLE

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
