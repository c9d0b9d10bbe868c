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

RESULTS_TABLE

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

`make core`, `make model`, `make eye-long` and `make datasheet` are not built yet and fail
with a pointer to `signoff/pending`.

The project needs ngspice 45, the IHP SG13G2 kit, Python 3 with the packages of
`requirements.txt`, and `signoff`, the sign-off tool installed on the design machines. Its
last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`, which CI prints.
`.ci/run` installs what the project uses and calls `make tables` and `make test`.

## Layout of the project

| Path | Holds |
|---|---|
| `cells/` | one block a file: `tia_in`, `gain_stage`, `out_ef`, `bias`, `coil`, `core`, `chapip` |
| `benches/` | ngspice decks, `harness.sp`, and `figures.py`, the measurement code of the post scripts |
| `tables/` | `make tables` and its CSV tables |
| `signoff/` | `chapip.toml`, the copied limits and `pending` |
| `tests/` | pytest tests, `cases/` (inputs we wrote), `faults/` (planted-fault patches) |
| `doc/` | design notes, the review table and notes on each design failure |
