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
in `benches/blocks/`. An eighth cell, `arita_tank_lin`, is the first cut of a
linear tank for stage 2, drawn and signed off on its own
(`signoff/arita_tank_lin.toml`, row tank_lin_re_ohm from
`benches/tank_re_lin.sp`) but not yet instantiated in the amplifier (design
notes, section 34). The layout views below are made by `layout/plot.py`
(KLayout), one a block.

| arita_bias | arita_gm_in | arita_tank |
|---|---|---|
| ![arita_bias layout](doc/arita_bias_layout.png) | ![arita_gm_in layout](doc/arita_gm_in_layout.png) | ![arita_tank layout](doc/arita_tank_layout.png) |

| arita_tank_bias | arita_gm_mid | arita_loads | arita_buffer |
|---|---|---|---|
| ![arita_tank_bias layout](doc/arita_tank_bias_layout.png) | ![arita_gm_mid layout](doc/arita_gm_mid_layout.png) | ![arita_loads layout](doc/arita_loads_layout.png) | ![arita_buffer layout](doc/arita_buffer_layout.png) |

| arita_tank_lin (not yet in the amplifier) |
|---|
| ![arita_tank_lin layout](doc/arita_tank_lin_layout.png) |

## 2 Results

The corners are tt (27 C, 1.8 V), ss_1v7_m20 (slow, 1.7 V, -20 C, res and
cap high) and ff_1v9_85 (fast, 1.9 V, 85 C, res and cap low).

The first table holds every row of the specification. Its figures come from
the clean-clone `.ci/run` of 329f27f on 2026-12-25 (09:13 to 09:21 UTC),
with an empty HOME and ../shared beside it, on 8 cores (the commit after it
changes only this README, the datasheet and two sentences of its
generator, the design notes and the open items). It passed the 161
pytest tests, and `signoff run` ended with SIGNOFF PASS on
`signoff/arita.toml` (all 15 items of its spec check met at every corner,
the lock equal to the shared copy, both planted circuit faults caught) and
on each of the seven block configurations, `signoff/arita_tank.toml` with
its tank_re row judged on the extracted tank and bias cells and its planted
layout fault caught. That `.ci/run` exited 0 in 7.0 minutes (spec group of
the amplifier 4.5 minutes, faults 1.0), against 31.2 minutes for the run of
3d77fa5 with the same circuits, before the simulated netlists had their
parallel fingers merged (design notes, section 30). It was not a
`--release` run. Every figure is taken with all seven leaf cells simulated
from their extraction (Magic, capacitance only, parallel fingers merged by
`make pex`), joined by the top level's estimated wire loads. Centre,
bandwidth, gain, rejection, noise and clock gain are taken at the codes
that the trim search found at each corner. The same figures, with the
model's fits, budget, the layout table and plots, are in the datasheet,
which `make datasheet` wrote from the clone's run folders after its
`.ci/run`.

| Row | Limit | tt | ss_1v7_m20 | ff_1v9_85 |
|---|---|---|---|---|
| Centre after trim (MHz) | 196 to 204 | 197.92 | 200.66 | 199.31 |
| Centre after trim, 8 mismatch samples at tt (MHz) | 196 to 204 | 198.16 to 200.40 | | |
| -3 dB bandwidth after trim (MHz) | 24 to 36 | 30.15 | 31.62 | 31.34 |
| Midband gain into 200 fF (dB) | at least 20 | 29.28 | 25.78 | 29.09 |
| Rejection at 100 MHz (dB) | at least 30 | 37.60 | 38.99 | 36.23 |
| Rejection at 400 MHz (dB) | at least 30 | 38.59 | 39.25 | 36.77 |
| Input noise at 200 MHz, source excluded (nV/rtHz) | at most 20 | 10.30 | 11.51 | 11.29 |
| Least inductor Re(Z), 10 MHz to 2 GHz, every code (ohm) | at least 0 | 3.16 | 2.97 | 4.63 |
| Supply power (mW) | at most 7 | 3.51 | | |
| Clock gain, 300-cycle transient of make typ (dB) | at least 20 | 25.41 | | |
| Clock gain, transient at the trimmed codes (dB) | at least 20 | 27.61 | 24.84 | 27.79 |
| Ringing decay after a step, every gm code (dB) | at least 20 | 57.79 | 34.92 | 63.18 |
| Reverse transmission below forward, own row (dB) | at least 30 | 72.44 | 58.95 | 67.74 |
| Bias settled after 10 us and 1 ms ramps (us) | at most 20 | 2.09 | 3.99 | 1.30 |
| Model against transistors, midband gain (dB) | at most 1 | 0.10 | 0.18 | 0.03 |
| Centre error before trim, stretch (%) | none | 6.57 | -11.13 | 27.28 |
| Output 1 dB compression, stretch (mV peak) | at least 100 | 53.53 (missed) | | |
| Model trim over 200 mismatch samples, stretch (%) | at most 2 | 1.22 | | |

The codes found by the same run were gm 3, ca 6, cb 5 at tt, gm 5, ca 7,
cb 6 at ss_1v7_m20 and gm 2, ca 9, cb 9 at ff_1v9_85, each bank five or
more codes from its end stop. Over the 8 mismatch samples at tt the
untrimmed centre spread from +6.21% to +7.42%, and the search picked gm 3
and bank codes 4 to 7, four or more codes from the stops, in every sample.
These samples differ from those of the run of 3d77fa5 (+3.91% to +8.82%),
because a merged device draws one offset for its fingers, with the same
spread (design notes, section 30). The reverse transmission figures are read from the typ_ac run logs
of each corner, at the nominal codes. Every open item is listed in
`signoff/pending`.

### Each block on its own

Each leaf cell has its own configuration, `signoff/<cell>.toml`, which
passed DRC (Magic and KLayout), LVS (netgen) and extraction and judged one
row on that block alone from its extraction, in the same `.ci/run`. The
limits are the project's own, from the budgets of the plan. The area is the
drawn bounding box and the wiring the extracted capacitance of the cell's
nets; the amplifier's area is the sum of its cell instances (arita_tank and
arita_tank_bias twice), without the wiring between them.

| Cell | Area (um2) | Wiring (fF) | Own row | Limit | tt | ss_1v7_m20 | ff_1v9_85 |
|---|---|---|---|---|---|---|---|
| arita_bias | 35907 | 4146.4 | Reference current at gm code 4 (uA) | 6.5 to 15 | 9.92 | 7.37 | 13.80 |
| arita_gm_in | 11180 | 701.9 | Transconductance at 200 MHz into tank 1's level (mS) | 3.4 to 5.6 | 4.35 | 3.87 | 4.90 |
| arita_tank_bias | 5249 | 277.7 | Tank current at gm code 4 (uA) | 230 to 560 | 359.2 | 269.9 | 496.2 |
| arita_tank | 11429 | 733.5 | Least inductor Re(Z), tank_re (ohm) | at least 0 | 3.16 | 2.97 | 4.63 |
| arita_loads | 5123 | 335.7 | R2/R1 at 200 MHz | 0.78 to 0.84 | 0.813 | 0.813 | 0.813 |
| arita_gm_mid | 10372 | 274.3 | Transconductance at 200 MHz into tank 2's level (mS) | 0.6 to 1.0 | 0.808 | 0.724 | 0.911 |
| arita_buffer | 3013 | 204.2 | Loss at 200 MHz into 200 fF (dB) | at most 3 | 2.28 | 2.34 | 2.24 |
| arita (sum of instances) | 98951 | 7685.1 | | | | | |

### Before and after drawing the other blocks

The least Re(Z), the centre after trim and the midband gain after trim at
each corner, with only the tank drawn (clean-clone `.ci/run` of c84f21b,
2026-12-24) and with every cell drawn (the run above):

| Figure | Netlist | tt | ss_1v7_m20 | ff_1v9_85 |
|---|---|---|---|---|
| Least Re(Z), ai_re (ohm) | tank drawn | 3.53 | 3.43 | 4.79 |
| Least Re(Z), ai_re (ohm) | every cell drawn | 3.16 | 2.97 | 4.63 |
| Centre after trim (MHz) | tank drawn | 198.72 | 201.34 | 200.52 |
| Centre after trim (MHz) | every cell drawn | 197.92 | 200.66 | 199.31 |
| Midband gain after trim (dB) | tank drawn | 27.07 | 22.94 | 29.27 |
| Midband gain after trim (dB) | every cell drawn | 29.28 | 25.78 | 29.09 |
| Trim codes (gm, ca, cb) | tank drawn | 4, 9, 9 | 6, 9, 9 | 2, 8, 8 |
| Trim codes (gm, ca, cb) | every cell drawn | 3, 6, 5 | 5, 7, 6 | 2, 9, 9 |

Drawing the other six cells added little load to the tanks (-0.4% on each
tank's loaded resonance at the nominal codes, from the model bench), but the
tank-bias tail mirror, drawn and then given in the schematic in equal
fingers, raised the tank current by 3.0% on the schematic and its
extraction by 1.3% more, which moved the untrimmed centre at tt from +3.5%
to +6.5% (design notes, sections 25 and 28). The trim takes that back with
one gm code less at tt and ss_1v7_m20, where the gain after trim is 2.2 and
2.8 dB higher. The least Re(Z), taken over every code, fell by 0.16 to 0.46
ohm and stays 2.97 ohm or more. The failures met in drawing (buffer sink
ratio, tank-bias tail fingers, the core resistor's width, MIMs over the
generator's side, sign-off time, the simulated netlists' parallel fingers)
are in the design notes, sections 24 to 30.

### Nominal codes

The second table gives the figures of `make typ` (typ_ac) at tt and the
nominal codes (gm 4, ca 7, cb 7), from the typ_ac run at tt of the same
`.ci/run` (the same deck as `make typ`). At these codes the centre is 6.5%
high; the trim brings it back (first table).

| Figure | Value |
|---|---|
| Midband gain (dB) | 26.87 |
| Centre, mean of the -3 dB edges (MHz) | 213.09 |
| -3 dB bandwidth (MHz) | 36.53 |
| Stage 1 alone, centre and bandwidth (MHz) | 226.01, 27.34 |
| Stage 2 alone, centre and bandwidth (MHz) | 199.89, 23.29 |
| Rejection at 100 and 400 MHz (dB) | 39.41, 36.13 |
| Reverse transmission, tank 2 to tank 1, below forward (dB) | 72.44 |
| Input noise at 200 MHz (nV/rtHz) | 13.50 |

### Range and drift

The crossings of the supply, temperature and process ranges are in
`doc/crossings.rst` and the drift with the codes held in `doc/retrim.rst`.
Both were run again on 2026-12-25 with every cell extracted and its fingers
merged. One trim is meant to hold over the whole range. The bias
reference's core resistor is 69% n-diffusion, so that the tanks' gm at a
fixed code holds over temperature (design notes, section 17). The banks
move the centre by about +-13% (5.5 um units), each gm code step is 1.15 to
1.18 in current with 17/16 of the 10 uA feed at gm code 4, Cff is a 4.2 um
square and both Q resistors are 10% higher than in the first drawn tank
(sections 19 to 21).

`make crossings` trimmed each of the seven crossings and 8 fixed-seed
mismatch samples at each. Six crossings meet every whole-range goal, the
least gain after trim being 23.56 dB (ff_1v9_m20_rc_high). At
ss_1v7_85_rc_low, where the untrimmed centre is +40%, the trim picks gm
code 0 at the DAC's stop and the least Re(Z) is -0.42 ohm at gm code 0 and
bank code 0 with the tank alone, against 2.18 ohm at gm code 3 before the
other cells were drawn. A slightly larger Cff restores the real part but
costs gain at the cold crossing (design notes, section 33), so both goals
are open in `signoff/pending` (crossings) until the linear second tank is
sized. At the three locked corners every row is met.

`make retrim` trimmed at -20 C, 27 C and 85 C and held each trim's codes
from -20 C to 85 C. At tt the centre moved at most 1.64% (0.63% before the
other cells were drawn), at the hot crossing (ss, 1.7 V, res and cap low)
up to 2.75% and at the cold crossing (ff, 1.9 V, res and cap high) up to
10.55%, so a die must be trimmed again after its temperature moves 19 K.
The goal of 1.2% stays open in `signoff/pending` (retrim).

### Model

The model picked the transistor trim's codes at tt and ss_1v7_m20; at
ff_1v9_85 it picked cb 8 where the transistor search picked cb 9. Its
predicted centre, gain and noise beside the transistors' at the model's
codes are given below from the same run's model bench (centre in MHz, gain
in dB, noise in nV/rtHz).

| Corner | Model's codes (gm, ca, cb) | Centre, model / transistors | Gain, model / transistors | Noise, model / transistors |
|---|---|---|---|---|
| tt | 3, 6, 5 | 198.24 / 197.92 | 29.38 / 29.28 | 10.94 / 10.30 |
| ss_1v7_m20 | 5, 7, 6 | 200.60 / 200.66 | 25.96 / 25.78 | 11.84 / 11.51 |
| ff_1v9_85 | 2, 9, 8 | 200.92 / 200.59 | 29.81 / 29.77 | 11.93 / 11.29 |

## 3 Set-up

Two commands do all the set-up on a fresh machine with the tools below:

| Command | Does |
|---|---|
| `make typ` | Runs the whole amplifier on transistors at typical: AC response, .noise and the 300-cycle clock transient |
| `make test` | Installs the Python packages in `build/venv`, draws and extracts the eight cells, runs pytest, then `signoff run` on `signoff/arita.toml` and on each block's configuration side by side |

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
amplifier from every extraction. `make pex`, which `make test` and every
simulation target call first, extracts each drawn cell through `signoff
extract` (Magic, capacitance only, matched to its schematic by netgen) and
merges its parallel fingers into one device each (`arita/merge.py`), writing
`build/pex/<cell>.spice`. Every configuration simulates these netlists
(design notes, section 30). GDS and extracted netlists stay in `build/`.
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
| `layout/` | Magic Tcl of each leaf cell, their shared helpers, the plot script of the views, and the configuration through which `make pex` extracts them |
| `arita/` | ngspice runner, measurements, trim search, model and its bench, post-processing, datasheet |
| `signoff/` | Locked limits, the amplifier's configuration, one configuration a block, the corners of the block configurations, open items |
| `runs/` | Configurations of the recorded runs outside CI |
| `tests/` | pytest, with its inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | Datasheet and its plots, design review table, design notes, crossing and re-trim tables, layout views |
