# ARITA

ARITA is an inductorless 200 MHz tuned amplifier IP on SKY130 1.8 V devices.
It selects the forwarded reference clock of an optical-link transceiver, adds
at least 20 dB of gain into a 200 fF load and strips harmonics and spurs
ahead of the clock multiplier. The tanks are differential-cascode active
inductors, so the die carries no spiral. Two stagger-tuned stages form a
maximally flat pair about 30 MHz wide, and the host trims both tanks' 4-bit
capacitor banks and a shared 3-bit gyrator bias code at power-up.

## 1 Block diagram

```
                 arita_bias  (beta multiplier, start-up, exponential gm DAC, vcm replica)
         one current leg per block | vcm                         gm2..gm0
          +---------------+--------+-----------------+--------------+
          v               v                          v              v
in --> arita_gm_in ==> t1 ----------> arita_gm_mid ==> t2 --> arita_buffer --> out (200 fF)
       (gm 3 mS)        |                (gm 0.8 mS)    |     (source follower)
                   arita_tank                      arita_tank
                   ca3..ca0                        cb3..cb0
                        |                               |
                        +-------- arita_loads ----------+
                     (R1 to vq1, R2 to vq2, stagger MIM on t2)
```

Every block is a hand-written SPICE subcircuit in `cells/`, one a file, on
kit devices only (nfet_01v8, pfet_01v8, res_high_po, cap_mim_m3_1).
`cells/arita.spice` holds the top level and its estimated wire loads.

## 2 Results

The table below gives the figures of the schematic at each corner, each from
the run named beside it. All runs were made on 2026-12-23. The corners are
tt (27 C, 1.8 V), ss_1v7_m20 (slow, 1.7 V, -20 C, res and cap high) and
ff_1v9_85 (fast, 1.9 V, 85 C, res and cap low).

RESULTS_TABLE

## 3 Set-up

Two commands do all the set-up on a fresh machine with the tools below:

| Command | Does |
|---|---|
| `make typ` | Runs the whole amplifier on transistors at typical: AC response, .noise and the 300-cycle clock transient |
| `make test` | Installs the Python packages in `build/venv`, runs pytest, then `signoff run signoff/arita.toml` |

`make trim CORNER=ss_1v7_m20` runs the trim search at one corner and prints
the codes that centre the band, with the untrimmed error. `make layout`,
`make model` and `make datasheet` are not built yet and exit with an error.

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
| `arita/` | ngspice runner, measurements, trim search, post-processing |
| `signoff/` | Locked limits, configuration, open items |
| `tests/` | pytest, with its inputs in `tests/cases/` |
| `doc/` | Design review table and design notes |
