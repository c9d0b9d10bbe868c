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

The figures below come from one `make signoff` on 2026-12-20 (`signoff run
signoff/chapip.toml` and `signoff run signoff/core.toml`), at the four corners of the
specification (tt: 1.5 V, 27 C; ss_cold: 1.425 V, 0 C; ss_hot: 1.425 V, 85 C; ff_hot:
1.575 V, 85 C). The core (input stage and gain stage A) is drawn by `make core` and
simulated from its extracted netlist; gain stage B, the follower and the bias are
schematic. Every bench runs at 0, 60 and 110 uA of average photocurrent where it has light,
the wake bench from four power-down cases and the op bench from those and a 40 ns pulse
(doc/benches.rst). The mismatch rows use ten
fixed-seed samples; at tt their ranges lie on both sides of the nominal figures.

| Row | Limit | tt | Worst, and where | Source | Status |
|---|---|---|---|---|---|
| Midband transimpedance | at least 50 dBOhm | 54.56 to 55.16 | 53.08, ss_hot | extracted core | met |
| -3 dB bandwidth, 80 fF photodiode | at least 17 GHz | 25.15 to 25.24 | 20.72, ss_hot, 110 uA | extracted core | met |
| Gain peaking | at most 2 dB | 0.11 | 0.85, ff_hot | extracted core | met |
| Input noise density | at most 40 pA/rtHz | 27.3 to 27.6 | 32.0, ff_hot | extracted core | met |
| Supply power (tt only) | at most 60 mW | 38.1 | | extracted core | met |
| Power-down current (ff_hot only) | at most 10 uA | | 0.147, ff_hot | extracted core | met |
| Wake-up, four cases | at most 100 ns | 56.2 after 500 ns | 1000 (not settled within 1 us), every corner, unbounded and light-change cases | extracted core | missed |
| Largest HBT Vce in operation at 1.575 V | at most 1.3 V | 1.346 | 1.390, ss_cold, first 1 us of the lit-to-dark wake-up | extracted core | missed, also later in a long wake-up and when the light falls (below); no figure at ss_hot |
| Highest HBT base in power-down | at most 50 mV | 22.1 | 31.4, ss_hot, 110 uA | extracted core | met |
| Bias headroom (ss_cold only) | at least 0 mV | | 29.3, ss_cold | extracted core | met |
| Eye height, PRBS7, 100 uApp, tt | at least 25 mV | 54.7 to 56.4 | | extracted core | met |
| Eye height, every corner | at least 20 mV | 54.7 | 45.3, ss_hot | extracted core | met |
| Loop phase margin | at least 45 deg | 69.3 | 69.3, tt | extracted core | met |
| Loop gain margin | at least 10 dB | 21.3 | 21.3, tt | extracted core | met |
| Start-up current ratio | 0.98 to 1.02 | 0.999 to 1.000 | 0.996, ss_hot | extracted core | met where measured; no lit figure at ss_cold |
| Transimpedance over mismatch (tt) | at least 50 dBOhm | 53.62 to 55.96 | | extracted core | met |
| Bandwidth over mismatch (tt) | at least 17 GHz | 24.76 to 25.94 | | extracted core | met |
| Peaking over mismatch (tt) | at most 2 dB | 0.11 | | extracted core | met |
| Model bandwidth error | at most 10% | | | | not built yet |
| Drawn core: bandwidth (core.toml) | at least 17 GHz | 25.15 to 25.24 | 20.72, ss_hot | extracted core | met |
| S22 to 15 GHz (stretch) | at most -10 dB | -15.5 | -12.3, ss_hot | extracted core | met |
| Group-delay ripple to 17 GHz (stretch) | at most 5 ps | 8.6 to 9.2 | 10.6, ff_hot | extracted core | missed |
| Trim corner (own row) | at most 100 kHz | 53.2 to 65.8 | 95.8, ff_hot | extracted core | met |
| Stage currents after start-up (own row) | at most 2% | 1.14 to 2.58 | 10.8, ss_hot, 110 uA; no lit figure at ss_cold | extracted core | missed |
| Stage currents after wake-up (own row) | at most 2% | 1.13 after 500 ns | 268 at 1 us, ss_cold, unbounded case | extracted core | missed |
| Flatness 1 MHz to 0.5 GHz (own row) | at most 1 dB | 0.81 to 0.90 | 1.21, ff_hot | extracted core | missed at ff_hot |
| Bias headroom, every corner (own row) | at least 0 mV | 46.7 | -38.3, ff_hot | extracted core | missed |
| Bandwidth over mismatch, slow corners (own row) | at least 17 GHz | | 19.52, ss_hot | extracted core | met |
| Transimpedance over mismatch, slow corners (own row) | at least 50 dBOhm | | 52.10, ss_hot | extracted core | met |

Drawn core (`signoff run signoff/core.toml`): DRC clean, LVS match, extraction with 66 fF
of wiring, and the planted layout fault caught by LVS (doc/layout.rst).

The chain meets its gain, bandwidth, noise and eye rows at every corner, at 0 to 110 uA, and
under mismatch with the extracted core, but the run is far from signed off. The version 2
bias holds its feed gate, pass gate and trim on capacitors, so a wake-up after a long
power-down or a light change during power-down has not settled when the wake cases end, 1 us
after PWDN falls: the trim, whose corner lies below 100 kHz, takes longer than that, and no
bench runs long enough to time it. Two replacements were tried (versions 3 and 4,
doc/bias.rst) and neither closes. Released headers (VCCS and a VCCF rail for the follower's
collector) and a cascode on the bias core keep every HBT within 1.3 V of Vce on power-down
entry, in a 40 ns pulse and in the first nanoseconds of every wake-up. The Vce row is missed
in the first microsecond of the light-change wake-ups, whose stage currents have not
returned by then (the listed 1.390 V); later in a wake-up from a long power-down, at ff_hot
after that first microsecond, by more than the listed figure; and in operation at 1.575 V at
the cold corners and at 27 C, when the light falls from the top of the input range to dark,
until the trim follows. The op bench runs neither of the last two cases. VB1 at twice Q1's
size and a faster VCCR loop brought the response within 1 dB of its midband below 0.5 GHz
except at ff_hot. The trim corner at ff_hot, 95.8 kHz, is close to its 100 kHz row. The
operating-point search is fragile with the kit's HBT self-heating
(doc/failures/core-ff-hot-op.rst): in this run the op bench at ss_hot and 1.575 V and the
lit startup run at ss_cold had no operating point. `signoff/pending` lists every open row
with its best figure and reason, and CI prints it.

### Input range and overload

The stated input range is 0 to 110 uA of average photocurrent with 100 uApp of signal. The
overload limit lies between 100 and 200 uApp of signal and between 300 and 500 uA of average
photocurrent, both set by the chain's Vce at 1.575 V (1.349 V at 200 uApp at ff_hot). Above it
the eye stays open up to 1 mApp, but an HBT of the chain runs above the specification's 1.3 V
of Vce, and at 1 mA of average the trim runs out of range (doc/overload.rst, schematic,
`make overload`, run before the released headers and the VB1 and VCCR changes, and not
run again since). Crossed corners are in doc/crossed_corners.rst.

## Running it

The kit comes from `PDK_ROOT` (default `/opt/pdk`); the Makefile sets `PDK=ihp-sg13g2`.

| Command | What it does |
|---|---|
| `make bench CORNER=tt` | every bench at one corner (`tt`, `ss_cold`, `ss_hot`, `ff_hot`, or `typical`, `slow`, `fast`) |
| `make test` | the pytest tests, then `signoff run` on every configuration in `signoff/` |
| `make tables` | npn13G2 and sg13_hv tables that size the cells |
| `make crossed` | each block's shortest bench at the crossed corners (outside CI) |
| `make overload` | eye and Vce at large signals and averages (outside CI) |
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
| `sweeps/` | `crossed.toml` and `overload.toml`, the configurations of `make crossed` and `make overload` |
| `tests/` | pytest tests, `cases/` (inputs we wrote), `faults/` (planted-fault patches) |
| `doc/` | design notes, the review table and notes on each design failure |
