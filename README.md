# Chapip

Chapip is a 25 Gb/s receiver front end for a short-reach optical link, built on IHP SG13G2.
It is a single-ended transimpedance amplifier (TIA): an input common-emitter stage, two
common-emitter gain stages and an emitter follower with a 50 Ohm back-termination, all
npn13G2, with a pi-type inductor peaking network (PIP) at the input and at every
interstage node. A delta-Vbe PTAT bias sets the stage currents so that gm stays put over
temperature, and a PWDN pin powers the whole receiver down and wakes it up in a defined
time. The specification asks for 17 GHz of bandwidth at 50 dBOhm with an 80 fF photodiode,
at the worst corner after extraction.

```
                 VCC ─┬──────────────┬─────────────────────────────┬────────────┐
                      │              │ VCCR (regulated)            │ VCCS       │
           PWDN ─► bias ── VB1 ──┐   │                             │ (switched) │
                      ▲          │   │                             │            │
                      └─ SENSE ──┼───┼──────────────────────┐      │            │
  photodiode ─► IN ─ R_T + L_T ──┘  Rd1,Rd2 + Ld1,Ld2       │ Rd1,Rd2 + Ld1,Ld2  │
                 └─ L_in ─ Q1 ─ X1 ─ Ls1 ─ QA ─ X2 ─ Ls1 ─ QB ─ X3 ─ Ls1 ─ QF ─ 50 Ohm ─► OUT
                   input stage      gain stage A     gain stage B        follower
                └──────────── core ───────────┘
```

## Results

The figures below come from one `signoff run signoff/chapip.toml` on 2026-12-19, on the
schematic at the four corners of the specification (tt: 1.5 V, 27 C; ss_cold: 1.425 V,
0 C; ss_hot: 1.425 V, 85 C; ff_hot: 1.575 V, 85 C), and the mismatch rows from its ten
fixed-seed samples at tt.

| Row | Limit | tt | Worst, and where | Status |
|---|---|---|---|---|
| Midband transimpedance | at least 50 dBOhm | 54.45 | 50.23, ss_hot | met on the schematic |
| -3 dB bandwidth, 80 fF photodiode | at least 17 GHz | 27.3 | 17.28, ss_cold | met on the schematic |
| Gain peaking | at most 2 dB | 0.16 | 1.51, ff_hot | met on the schematic |
| Input noise density | at most 40 pA/rtHz | 24.1 | 29.4, ff_hot | met on the schematic |
| Supply power (tt only) | at most 60 mW | 33.7 | | met on the schematic |
| Power-down current (ff_hot only) | at most 10 uA | | 0.108, ff_hot | met on the schematic |
| Wake-up | at most 100 ns | 52.1 | 68.5, ss_cold | met on the schematic |
| Largest HBT Vce at 1.575 V | at most 1.3 V | 1.231 | 1.277, ss_cold | met on the schematic |
| Highest HBT base in power-down | at most 50 mV | 0.0002 | 0.016, ss_hot | met on the schematic |
| Bias headroom (ss_cold only) | at least 0 mV | | 41.8, ss_cold | met on the schematic |
| Eye height, PRBS7 at 25 Gb/s, 100 uApp, tt | at least 25 mV | 52.4 | | met on the schematic |
| Eye height, every corner | at least 20 mV | 52.4 | 29.2, ss_hot | met on the schematic |
| Loop phase margin, every loop | at least 45 deg | 67.4 | 67.4, tt | met on the schematic |
| Loop gain margin, every loop | at least 10 dB | 24.1 | 24.1, tt | met on the schematic |
| Start-up current ratio | 0.98 to 1.02 | 1.001 | 0.998, ss_hot | met on the schematic |
| Transimpedance over mismatch | at least 50 dBOhm | 54.50 to 56.37 | | met on the schematic |
| Bandwidth over mismatch | at least 17 GHz | 23.1 to 28.1 | | met on the schematic |
| Peaking over mismatch | at most 2 dB | 0.157 to 0.165 | | met on the schematic |
| Model bandwidth error | at most 10% | | | not built yet (pending) |
| S22 up to 15 GHz (stretch) | at most -10 dB | -19.4 | -16.1, ss_hot | met on the schematic |
| Group-delay ripple to 17 GHz (stretch) | at most 5 ps | 10.0 | 12.7, ff_hot | missed on the schematic |
| Low corner of the VCCR trim loop (own row) | at most 100 kHz | 54.2 | 83.2, ff_hot | met on the schematic |
| Stage currents back after start-up (own row) | at most 2% | 0.78 | 2.83, ss_hot | missed on the schematic (pending) |
| Stage currents back after wake-up (own row) | at most 2% | 0.93 | 1.90, ss_cold | met on the schematic |

The two rows with the least margin are the transimpedance at ss_hot and the bandwidth at
ss_cold. The last three rows are the project's own. The trim corner keeps the VCCR trim,
which senses stage B, from cancelling the data. The other two fail a bias that does not come
back to the operating point that the AC and eye runs start from.

Every figure above is from the schematic: the cells of `cells/` with estimated wire loads,
on the kit's models, with no layout drawn yet. What is not met stands in `signoff/pending`
with its best figure and its reason, and is being worked on. The design notes are in
`doc/`: `chain.rst` for the signal chain, `bias.rst` for the bias, `benches.rst` for the
benches and their figures, `tables.rst` for the device tables, `design_review.rst` for the
review of the plan, and `failures/` for each design failure met so far, with its cause and
fix.

## Running it

The kit comes from `PDK_ROOT` (default `/opt/pdk`); the Makefile sets `PDK=ihp-sg13g2`.

| Command | What it does |
|---|---|
| `make bench CORNER=tt` | every bench at one corner (`tt`, `ss_cold`, `ss_hot`, `ff_hot`, or `typical`, `slow`, `fast`) |
| `make test` | the pytest tests, then `signoff run` on every configuration in `signoff/` |
| `make tables` | npn13G2 and sg13_hv tables that size the cells |
| `make core` | the drawn core, `build/core.gds` (`doc/layout.rst`); `make core-picture` redraws `doc/core_layout.png` |

`make model`, `make eye-long` and `make datasheet` are not built yet and fail with a pointer
to `signoff/pending`.

The project needs ngspice 45, the IHP SG13G2 kit, Python 3 with the packages of
`requirements.txt`, and `signoff`, the sign-off tool installed on the design machines. Its
last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`, which CI prints.
`.ci/run` installs what the project uses and calls `make tables` and `make test`, which
draws the core first. `make core` needs gdstk and KLayout's Python module (the `klayout`
package of `requirements.txt`), so run it with the Python of `build/venv` or another that
has both.

## Layout of the project

| Path | Holds |
|---|---|
| `cells/` | one block a file: `tia_in`, `gain_stage`, `out_ef`, `bias`, `coil`, `core`, `chapip` |
| `benches/` | ngspice decks, `harness.sp`, and `figures.py`, the measurement code of the post scripts |
| `tables/` | `make tables` and its CSV tables |
| `layout/` | `core.py`, the drawing of the core |
| `signoff/` | `chapip.toml`, `core.toml` (the drawn core), the copied limits and `pending` |
| `tests/` | pytest tests, `cases/` (inputs we wrote), `faults/` (planted-fault patches) |
| `doc/` | design notes, the review table and notes on each design failure |
