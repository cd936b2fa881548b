# rxfe

rxfe is the in-phase channel of a 2.4 GHz receiver front end, a hard macro for a wireless sensor-node chip
on IHP SG13G2 at 1.2 V. An inductively degenerated LNA with single-loop noise feedback drives a passive
current-commutating switch pair, whose current a fully differential TIA turns into the baseband voltage.
A constant-gm bias cell sets the LNA current, and four static code pins trim it so that the conversion gain
is 33 dB in production. Every block is a hand-written SPICE subcircuit on the kit's sg13_lv MOS, rppd
resistors and cap_cmim capacitors, simulated in ngspice.

```
            Lg (Q=10)                  Cc                          Cf
 RFIN ──────/\/\/──┬─[ lna ]──── OUT ──||──┬─[ mixer ]─ IFP ──┬──||──┬── BBP
                   │  M1 + M2 + Rd         │   S1  S2   IFN ──┼──||──┼── BBN
                  Ls (Q=10)                │   ▲   ▲          │ Rf   │
                   │                       │  LOP LON        [ ota ]─┘ 2 pF each
                  VSS                      │                  Cin to VSS
 D0..D3 ──[ bias ]── VB1 (M1), VB2 (M2), IBOTA (ota)
```

M2 senses the voltage across M1's drain resistor and drives M1's source, which multiplies the degeneration
by (1 + gm2·Zd), so a small Ls gives the 50 ohm match. The switch gates are AC-coupled to the LO and biased
at VDD through their own ports (VGP, VGN), and the TIA's virtual grounds take the commutated current.

## Blocks

| Cell | File | Contents |
| --- | --- | --- |
| `lna` | `circuits/lna.spice` | M1 (400 um, L = 0.13 um) with a 160 um cascode at 0.84 VDD, M2 (280 um PMOS noise feedback at 1.8 mA), Rd = 120 ohm, DC block, M2 gate coupling, Cc = 5.4 pF; drawn |
| `mixer` | `circuits/mixer.spice` | two switches of two 5 um units each (A B B A between dummies), 1 pF LO coupling, 10 kohm gate bias to VGP and VGN; drawn |
| `ota` | `circuits/ota.spice` | two-stage Miller OTA, 200/1 um NMOS input pair in a common-centroid row, CMFB from CMP/CMN against VDD/2, common-mode start-up; drawn |
| `tia_fb` | `circuits/tia_fb.spice` | Rf = 2.07 kohm, Cf = 6.5 pF (5 MHz with the OTA's own pole), Cin = 6 pF |
| `bias` | `circuits/bias.spice` | core A with the 4-bit rppd trim, core C as its code-8 copy, a squarer (A squared over C) into the cascoded VB1 replica; core B for VB2 and IBOTA |
| `rxfe` | `circuits/rxfe.spice` | top level: Lg = 10 nH and Ls = 0.3 nH as lumped Q = 10 models, the five cells, VGP/VGN to VDD |

The drawn core is `lna`, `mixer` and `ota`, each drawn by one klayout.db script in `layout/` on the kit's
PCells. `make layout` builds the GDS into `build/gds/`, has Magic extract it (`signoff extract`), and joins
each group of parallel fingers of Magic's netlist into one device of that many fingers (`rxfe/merge.py`,
into `build/merged/`). The receiver's configurations simulate the joined netlists. Magic writes one device a
finger, which made the receiver's transients about three times slower, and the kit's model gives each
device about 1.6 fF of gate capacitance that does not scale with its fingers (finding R11 of
`doc/design_review.rst`). Each drawn cell also has its own configuration, which checks DRC and LVS and
simulates Magic's netlist as written.

| Cell | Size (um) | Matching | Own rows (`signoff/CELL.toml`) |
| --- | --- | --- | --- |
| `lna` | 169.0 x 100.0 | M1 and M2 in one row over a short source bus on Metal2 and TopMetal1, the cascode over M1's end, Rd and Cc at the cascode drain | S11 and Re(Zin) at 2.44 GHz between lumped Lg and Ls |
| `mixer` | 59.6 x 38.2 | dummy A B B A dummy, RF in the middle, mirrored gate buses, LO capacitors and gate resistors | on-resistance of each switch and their difference |
| `ota` | 204.6 x 191.7 | input pair A B B A B A A B between dummies, loads, output devices, Miller branches and CMFB mirrored about one axis | open-loop DC gain and unity-gain frequency with 2 pF loads |

## Results

The datasheet, `doc/datasheet.md`, has the ports, operating conditions, trim procedure, model and plots.
The extracted columns below come from the `signoff run` of commit 217e251 made by `.ci/run` on a clean
clone with an empty HOME on 2026-12-22 (drawn core extracted as above, `bias` and `tia_fb` schematic). Its
verdict was SIGNOFF OPEN, with only the row in `signoff/pending` open. The schematic columns come from
`signoff sim` of every bench of `signoff/rxfe.toml` with `--schematic` on the working tree that became
commit 217e251, with the same circuits and benches. Lg was tuned for the drawn input, so the schematic runs
are detuned by the same 10 nH.

| Row | Limit | Extracted tt | ss_cold | ss_hot | ff_cold | Schematic tt | Schematic worst |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Conversion gain after trim (dB) | 32 to 34 | 33.02 | 33.47 | 33.10 | 33.22 | 32.90 | 32.82 (ff_cold) |
| Model's reading at code 8 (dB) and selected code | 29.5 to 36.5 | 32.84, 8 | 32.50, 9 | 32.23, 9 | 33.08, 8 | 30.92, 11 | 30.35, 12 (ss_cold) |
| Model gain minus transistor gain (dB) | at most 1 | 0.18 | 0.36 | 0.25 | 0.15 | 0.21 | 0.44 (ss_cold) |
| Gain at code 8, untrimmed (dB) | 29.5 to 36.5; 32 to 34 at tt | 33.02 | 32.86 | 32.49 | 33.22 | 31.13 (missed) | 30.71 (ss_hot) |
| Gain after trim, five mismatch samples (dB) | 32 to 34 | 33.05 to 33.27 | | | | 33.00 to 33.48 | |
| Trim yield, five samples (model) | 1 | 1 | | | | 1 | |
| DSB noise figure at 1 MHz (dB, model estimate) | at most 7 | 5.31 | 4.06 | 5.90 | 4.09 | 5.34 | 5.91 (ss_hot) |
| SSB noise figure at 1 MHz (dB, model estimate) | | 8.32 | 7.07 | 8.91 | 7.10 | 8.35 | 8.92 (ss_hot) |
| LNA noise figure, code 8 (dB, estimate) | at most 4.5 | 3.02 | 2.52 | 3.60 | 2.36 | 3.60 | 4.24 (ss_hot) |
| LNA noise figure at the selected code (dB, estimate) | at most 4.5 | 3.02 | 2.38 | 3.41 | 2.36 | 3.04 | 3.40 (ss_hot) |
| S11 at the selected code, 2.40 to 2.48 GHz (dB) | at most -7 | -20.0 | -19.6 | -18.7 | -22.2 | -9.9 | -8.6 (ss_cold) |
| Trim reach down / up (dB) | at least 3.5 each | 4.13 / 4.36 | 4.47 / 4.09 | 4.50 / 4.26 | 3.69 / 3.96 | 3.87 / 4.32 | 3.53 / 4.04 (ff_cold) |
| Largest trim step (dB) | at most 0.7 | 0.65 | 0.61 | 0.63 | 0.61 | 0.65 | 0.65 (tt) |
| OTA differential phase margin (deg) | at least 55 | 94.1 | 96.2 | 98.5 | 87.3 | 93.6 | 86.6 (ff_cold) |
| OTA common-mode phase margin (deg) | at least 55 | 76.1 | 79.9 | 74.9 | 73.1 | 76.5 | 73.4 (ff_cold) |
| TIA -3 dB corner (MHz, baseband bench) | | 5.00 | 4.55 | 4.09 | 6.55 | 5.04 | 4.11 (ss_hot) |
| Start-up ratio | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 (ss_cold) |
| Chain settling over the last 50 ns (dB) | at most 0.05 | 0.0005 | 0.0011 | 0.0015 | 0.0001 | 0.0006 | 0.0016 (ss_hot) |
| Power, code 8 (mW) | at most 6 | 5.28 | | | | 5.28 | |
| Input 1 dB compression (dBm, stretch) | at least -30 | -23.1 | | | | -21.0 | |
| Largest switch VGS / VGD (V) | at most 1.65 | 1.22 / 1.22 | 1.06 / 1.06 | 1.12 / 1.12 | 1.28 / 1.28 | 1.23 / 1.23 | 1.29 / 1.29 (ff_cold) |
| LNA loop, least distance of T from -1 | at least 0.5 | 0.85 | 0.84 | 0.84 | 0.84 | 0.81 | 0.80 (ss_cold) |
| Ls ratio (stretch 1.5) | at least 1.3 | 1.51 | 1.51 | 1.48 | 1.57 | 1.44 | 1.41 (ss_hot) |
| Noise feedback, Re(Zin) closed over open | at least 1.2 | 1.13 | 1.13 | 1.11 | 1.16 | 1.10 | 1.09 (ss_hot) |

The noise figures come from `.noise` with one switch held on, so they are estimates for the clocked circuit.
The DSB and SSB figures are the model's, which cascades the LNA's figure at the selected code with the
TIA's output noise from the baseband bench (90% of it from the OTA), referred through the model's own gain
with the source at 290 K. The OTA's common-mode margin at ff with 85 C and 1.08 V is 60.8 degrees (row
`ota_cm_pm_hot_low_supply`). The crossings of `signoff/crossings.toml` (ff at 85 C and 1.08 V, ss
transistors with bcs passives at -40 C and at 85 C, ff transistors with wcs passives, tt with wcs and with
bcs passives) run the lna, ota and startup benches on the drawn core, and every row there was met in the
same clean-clone run. `make yield` put 30 of 30 mismatch samples at tt inside 33 +- 1 dB through the model
(trimmed gain 32.72 to 33.29 dB, on the same clone).

The noise feedback sets a good part of the match. With M2's gate AC-grounded, the Ls that gives the same
Re(Zin) is 1.48 to 1.57 times the design's 0.3 nH at code 8 (row `ls_ratio`, at least 1.3). Re(Zin) closed
over open over the whole input stays at 1.11 to 1.16 (row `noise_feedback`, 1.2), because about 16 ohm of
the 45 ohm input resistance is the loss of Lg and Ls and part of the rest does not scale with the feedback.
The row stays in `signoff/pending` with its analysis and three recorded attempts (`doc/failures.md`). The
lna_feedback bench prints the factors of the fed-back term (Zd, the cascode transfer, fb, M1's current
gain, gm2 and fT2) with their angles at every corner, and the lna bench the noise shares.

## Running it

On a fresh machine with the kit, ngspice and signoff installed:

```
make          # the receiver at typical, code 8: conversion gain, power and switch stress
make layout   # the drawn core: GDS, Magic's netlists and their joined fingers in build/
make check    # unit tests, the layouts, then signoff run on every configuration in signoff/
```

`make` creates a Python environment in `.venv` with numpy, matplotlib and pytest from PyPI. Other targets:

| Target | What it does |
| --- | --- |
| `make table` | regenerates the trim table `trim/table.csv` from the lna bench at tt |
| `make yield` | runs 30 fixed-seed mismatch samples at tt through the block simulations and the model, into `build/signoff/yield` |
| `make plots RUN="..."` | redraws the datasheet's plots in `doc/plots/` from the sign-off run in `build/signoff/rxfe` and the yield run, naming the run on each |
| `make review` | the one-off records outside CI: M1's saturation margin at code 15, Re(Zin) with M2 active and grounded, and the switch currents of the commutating receiver |

The project needs `signoff`, the sign-off command installed on the machine, and KLayout and Magic beside
it. It runs every bench at the corners of `signoff/rxfe.limits.toml` and holds each figure to its limit;
`signoff/crossings.toml` does the same at the crossings, and `signoff/lna.toml`, `signoff/mixer.toml` and
`signoff/ota.toml` check each drawn cell alone. Only a last line of SIGNOFF PASS
is signed off. Rows and parts not yet met or built are listed in `signoff/pending`, which `make check`
prints; while any stand there the verdict is at best SIGNOFF OPEN.

## CI time

`.ci/run` on a clean clone of commit 217e251 took 1020 s of wall time on this 8-core machine (114 CPU
minutes), of which the `signoff run` of `signoff/rxfe.toml` took 863 s for its rows and 60 s for its two
planted circuit faults; the crossings and the three drawn cells took under a minute each. The slowest runs
were the `trim` runs, each with one 400 ns three-phase chain run at the selected code (437 to 503 s at the
corners, 314 to 372 s for the mismatch samples), then `p1db` at tt (499 s, its four levels side by side)
and the `chain` runs (439 to 443 s). Bench times were taken from the first and last file times of each run
folder, because `report.json` gives only the check's total. From its CPU time, a 2-core machine would need
about an hour; that was not run.
