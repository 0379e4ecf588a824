# ARITA

ARITA is an inductorless 200 MHz tuned amplifier IP on SKY130 1.8 V devices.
It selects the forwarded reference clock of an optical-link transceiver, adds
at least 20 dB of gain into a 200 fF load and strips harmonics and spurs
ahead of the clock multiplier. The tanks are differential-cascode active
inductors, so the die carries no spiral. Two stagger-tuned stages form a
maximally flat pair about 30 MHz wide, and the host trims both tanks' 4-bit
capacitor banks and a shared 3-bit gyrator bias code at power-up.
Its ports, trim, specification rows and figures at each corner are given in
the datasheet, [doc/datasheet.rst](doc/datasheet.rst), which `make datasheet`
generates from the sign-off runs.

## 1 Block diagram

```
                 arita_bias  (beta multiplier, start-up, exponential gm DAC, vcm replica)
         one current leg per block | vcm                         gm2..gm0
          +---------------+--------+-----------------+--------------+
          v               v                          v              v
in --> arita_gm_in ==> t1 ----------> arita_gm_mid ==> t2 --> arita_buffer --> out (200 fF)
       (gm 4.5 mS)      |                (gm 0.8 mS)    |     (source follower)
                   arita_tank                      arita_tank
                   arita_tank_bias                 arita_tank_bias
                   ca3..ca0                        cb3..cb0
                        |                               |
                        +-------- arita_loads ----------+
                     (R1 to vq1, R2 to vq2, stagger MIM on t2)
```

Every block is a hand-written SPICE subcircuit in `cells/`, one a file, on
kit devices only (nfet_01v8, pfet_01v8, res_high_po, res_generic_nd,
cap_mim_m3_1). `cells/arita.spice` holds the top level and its estimated
wire loads between the blocks. Each of the seven leaf cells is drawn in
Magic by its own script in `layout/` from the kit's device generators, with
the helpers that two scripts share in `layout/common.tcl`, and every
figure of the amplifier is simulated from the seven extractions joined by
the top level's wire loads (arita_tank and arita_tank_bias in both
instances). Each block also has its own sign-off configuration,
`signoff/<cell>.toml`, with one row on that block alone from a short bench
in `benches/blocks/`. The layout views below are made by `layout/plot.py`
(KLayout), one a block.

| arita_bias | arita_gm_in | arita_tank |
|---|---|---|
| ![arita_bias layout](doc/arita_bias_layout.png) | ![arita_gm_in layout](doc/arita_gm_in_layout.png) | ![arita_tank layout](doc/arita_tank_layout.png) |

| arita_tank_bias | arita_gm_mid | arita_loads | arita_buffer |
|---|---|---|---|
| ![arita_tank_bias layout](doc/arita_tank_bias_layout.png) | ![arita_gm_mid layout](doc/arita_gm_mid_layout.png) | ![arita_loads layout](doc/arita_loads_layout.png) | ![arita_buffer layout](doc/arita_buffer_layout.png) |

## 2 Results

The corners are tt (27 C, 1.8 V), ss_1v7_m20 (slow, 1.7 V, -20 C, res and
cap high) and ff_1v9_85 (fast, 1.9 V, 85 C, res and cap low).

The first table holds every row of the specification. Its figures come from
the clean-clone `.ci/run` of c84f21b on 2026-12-24 (19:23 to 19:44 UTC),
with an empty HOME and ../shared beside it, on 8 cores. It passed the 136
pytest tests, and `signoff run signoff/arita.toml` ended with SIGNOFF PASS:
all 15 items of its spec check met at every corner, the lock equal to the
shared copy, and both planted circuit faults caught. `signoff run
signoff/arita_tank.toml`, run beside it, ended with SIGNOFF OPEN on the one
row listed in `signoff/pending`. The whole `.ci/run` took 21.0 minutes and
exited 0 (spec group 18.5 minutes, faults 1.9). A run of e2655a7 an hour
before, with the same circuits, took 36.5 minutes, because the p1db bench,
started last, ran 16.5 minutes alone; its step and length were then set by
a study that moved its figures by thousandths of a dB (design notes,
section 23). This run was not a `--release` run.
Every figure is from the schematic of the other blocks with the drawn tank
simulated from its extraction in both instances (signoff labels such a run
schematic because most of its cells are). Centre, bandwidth, gain,
rejection, noise and clock gain are taken at the codes that the trim search
found at each corner. The same figures, with the model's fits, budget and
plots, are in the datasheet, which `make datasheet` wrote from that clone's
run folders after its `.ci/run`.

| Row | Limit | tt | ss_1v7_m20 | ff_1v9_85 |
|---|---|---|---|---|
| Centre after trim (MHz) | 196 to 204 | 198.72 | 201.34 | 200.52 |
| Centre after trim, 8 mismatch samples at tt (MHz) | 196 to 204 | 198.31 to 200.72 | | |
| -3 dB bandwidth after trim (MHz) | 24 to 36 | 29.62 | 30.65 | 31.00 |
| Midband gain into 200 fF (dB) | at least 20 | 27.07 | 22.94 | 29.27 |
| Rejection at 100 MHz (dB) | at least 30 | 37.32 | 37.59 | 35.52 |
| Rejection at 400 MHz (dB) | at least 30 | 38.00 | 37.50 | 35.69 |
| Input noise at 200 MHz, source excluded (nV/rtHz) | at most 20 | 12.28 | 14.13 | 11.40 |
| Least inductor Re(Z), 10 MHz to 2 GHz, every code (ohm) | at least 0 | 3.53 | 3.43 | 4.79 |
| Supply power (mW) | at most 7 | 3.65 | | |
| Clock gain, 300-cycle transient of make typ (dB) | at least 20 | 25.61 | | |
| Clock gain, transient at the trimmed codes (dB) | at least 20 | 25.96 | 22.53 | 28.02 |
| Ringing decay after a step, every gm code (dB) | at least 20 | 65.22 | 43.74 | 81.42 |
| Reverse transmission below forward, own row (dB) | at least 30 | 72.70 | 66.37 | 70.44 |
| Bias settled after 10 us and 1 ms ramps (us) | at most 20 | 1.85 | 3.83 | 1.15 |
| Model against transistors, midband gain (dB) | at most 1 | 0.01 | 0.01 | 0.03 |
| Centre error before trim, stretch (%) | none | 3.54 | -15.88 | 26.30 |
| Output 1 dB compression, stretch (mV peak) | at least 100 | 46.52 (missed) | | |
| Model trim over 200 mismatch samples, stretch (%) | at most 2 | 1.07 | | |

The codes found by the same run were gm 4, ca 9, cb 9 at tt, gm 6, ca 9,
cb 9 at ss_1v7_m20 and gm 2, ca 8, cb 8 at ff_1v9_85, each bank six or more
codes from its end stop. Over the 8 mismatch samples at tt the untrimmed
centre spread from +1.46% to +4.83% (the first cut's schematic spread from
-10.3% to +8.4%), and the search picked gm 4 and bank codes 6 to 10 in every
sample. The reverse transmission figures are read from the typ_ac run logs
of each corner. The drawn-tank configuration, signed off beside it, passed
DRC (Magic and KLayout), LVS and extraction, caught the planted layout
fault, and measured the tank's own Re(Z) row as listed in `signoff/pending`.

The least inductor Re(Z) before and after extraction is given below. The
schematic figures are from `signoff sim signoff/arita.toml ai_re` at each
corner on 2026-12-24 with the 35 fF Cff, the first cut's bias cell and the
17 um fixed MIM (the fixed MIM does not enter the inductor's impedance). The
extracted ones are from the `.ci/run` of c84f21b above, on the final design.

| Least Re(Z) (ohm) | tt | ss_1v7_m20 | ff_1v9_85 |
|---|---|---|---|
| Schematic, ai_re | 3.01 | 3.53 | 4.75 |
| Extracted tank, ai_re | 3.53 | 3.43 | 4.79 |
| Extracted tank alone, tank_re | 3.53 | 3.43 | 4.79 |

The second table gives the figures of `make typ` (typ_ac) at tt and the
nominal codes (gm 4, ca 7, cb 7), with the extracted tank, from the typ_ac
run at tt of the same `.ci/run` (the same deck as `make typ`). At these
codes the centre is 3.5% high; the trim brings it back (first table).

| Figure | Value |
|---|---|
| Midband gain (dB) | 26.89 |
| Centre, mean of the -3 dB edges (MHz) | 207.05 |
| -3 dB bandwidth (MHz) | 33.12 |
| Stage 1 alone, centre and bandwidth (MHz) | 218.59, 31.78 |
| Stage 2 alone, centre and bandwidth (MHz) | 195.44, 27.24 |
| Rejection at 100 and 400 MHz (dB) | 37.59, 35.89 |
| Reverse transmission, tank 2 to tank 1, below forward (dB) | 72.70 |
| Input noise at 200 MHz (nV/rtHz) | 12.85 |

The crossings of the supply, temperature and process ranges are in
`doc/crossings.rst` and the drift with the codes held in `doc/retrim.rst`.
One trim is meant to hold over the whole range. The bias reference's core
resistor is 69% n-diffusion, so that the tanks' gm at a fixed code holds
over temperature (design notes, section 17). The banks move the centre by
about +-13% (5.5 um units), each gm code step is 1.15 to 1.18 in current
with 17/16 of the 10 uA feed at gm code 4, Cff is a 4.2 um square and both
Q resistors are 10% higher than in the first drawn tank (sections 19 to 21).

`make crossings` (2026-12-24, schematic with the extracted tank in both
instances) trimmed each of the seven crossings and 8 fixed-seed mismatch
samples at each. Every trim picked a gm code from 1 to 6 with every bank at
least 2 codes from its stops, the least Re(Z) at a crossing is 2.18 ohm
(ss_1v7_85_rc_low, gm 3, bank 0) and the least gain 21.12 dB
(ff_1v9_m20_rc_high). At ss_1v7_85_rc_low the ringing after a step decays
by 64.27 dB.

`make retrim` (2026-12-24, same netlists) trimmed at -20 C, 27 C and 85 C
and held each trim's codes from -20 C to 85 C. At tt the centre moved at
most 0.63%, so one trim holds 200 MHz +-2% there. At the hot crossing (ss,
1.7 V, res and cap low) it moved up to 4.63% and at the cold crossing (ff,
1.9 V, res and cap high) up to 8.10%, so a die at those corners must be
trimmed again after its temperature moves 11 K. That goal stays open in
`signoff/pending`.

The reverse transmission row is the project's own, taken from typ_ac at
the nominal codes. Every open item is listed in `signoff/pending`.

The model picked the same codes as the transistor trim at all three
corners. Its predicted centre, gain and noise beside the transistors' are
given below from the same run's model bench (centre in MHz, gain in dB,
noise in nV/rtHz).

| Corner | Codes (gm, ca, cb) | Centre, model / transistors | Gain, model / transistors | Noise, model / transistors |
|---|---|---|---|---|
| tt | 4, 9, 9 | 198.92 / 198.72 | 27.06 / 27.07 | 12.81 / 12.28 |
| ss_1v7_m20 | 6, 9, 9 | 201.55 / 201.34 | 22.93 / 22.94 | 14.62 / 14.13 |
| ff_1v9_85 | 2, 8, 8 | 200.89 / 200.52 | 29.24 / 29.27 | 11.98 / 11.40 |

## 3 Set-up

Two commands do all the set-up on a fresh machine with the tools below:

| Command | Does |
|---|---|
| `make typ` | Runs the whole amplifier on transistors at typical: AC response, .noise and the 300-cycle clock transient |
| `make test` | Installs the Python packages in `build/venv`, draws the seven cells, runs pytest, then `signoff run` on `signoff/arita.toml` and on each block's configuration side by side |

`make trim CORNER=ss_1v7_m20` runs the trim search at one corner and prints
the codes that centre the band, with the untrimmed error.

Two recorded runs stay outside CI. `make crossings JOBS=4` runs the trim
search, ai_re and the start-up bench at the seven crossings of the supply,
temperature and process ranges (corners in `runs/crossings.toml`), repeats
the trim search on 8 fixed-seed mismatch samples at each crossing, takes the
saturation margins at the codes found, and writes `doc/crossings.rst` with
every sample's codes, their distance to the end stops and the whole-range
goals (gm code 1 to 6, banks two or more codes from their stops, least
Re(Z) at least 1 ohm, gain at least 21 dB).
`make retrim` trims at -20 C, 27 C and 85 C at tt and at the hot and cold
crossings (corners in `runs/retrim.toml`), holds each trim's codes over the
range, and writes `doc/retrim.rst` with each trim's largest excursion and
the re-trim interval (`RETRIM_JOBS=2` runs at once). `make layout` draws every
block, renews its layout view in `doc/`, runs Magic and KLayout DRC, netgen
LVS and capacitance-only extraction through `signoff run
signoff/<cell>.toml --only drc,lvs,pex`, and runs the block's own bench on
its extraction at `CORNER` (tt by default); ai_re then runs on the whole
amplifier from every extraction. GDS and extracted netlists stay in
`build/`.
`make model CORNER=ss_1v7_m20` runs the model bench at one corner. It fits
each tank's L, Rs, Rp and Cp from block runs on the real bias with the
driving transconductor attached, trims on the model, simulates the whole
amplifier on transistors at the model's codes, and prints the fits, the
predicted and simulated centre, bandwidth, gain and noise, the noise by
block and the centre error budget (design notes, section 16).
`make datasheet` writes `doc/datasheet.rst` and its plots from the folders
that `make test` leaves in `build/signoff`, and fails on any missing run
record, model record included.

The project needs ngspice 45, Python 3 with the packages in
`requirements.txt`, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the
sign-off tool. `signoff run` judges every row of the specification. Its
last line must read `SIGNOFF PASS` for the design to be signed off. A last
line of `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which `.ci/run` prints.

## 4 Files

| Path | Contents |
|---|---|
| `cells/` | Leaf subcircuits and the top level |
| `benches/` | ngspice decks; `benches/blocks/` holds the block benches |
| `layout/` | Magic Tcl of each leaf cell, their shared helpers, and the plot script of the views |
| `arita/` | ngspice runner, measurements, trim search, model and its bench, post-processing, datasheet |
| `signoff/` | Locked limits, the amplifier's configuration, one configuration a block, the corners of the block configurations, open items |
| `runs/` | Configurations of the recorded runs outside CI |
| `tests/` | pytest, with its inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | Datasheet and its plots, design review table, design notes, crossing and re-trim tables, layout views |
