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
| `lna` | `circuits/lna.spice` | M1 (400 um, L = 0.13 um) with a 400 um cascode, M2 (PMOS noise feedback), Rd = 120 ohm, DC block, M2 gate coupling, Cc = 0.49 pF |
| `mixer` | `circuits/mixer.spice` | two switches of two 16 um units each (A B B A), 1 pF LO coupling, 10 kohm gate bias to VGP and VGN |
| `ota` | `circuits/ota.spice` | two-stage Miller OTA, 200/1 um NMOS input pair, CMFB from CMP/CMN against VDD/2, common-mode start-up |
| `tia_fb` | `circuits/tia_fb.spice` | Rf = 3.37 kohm, Cf = 9.45 pF (5 MHz), Cin = 6 pF |
| `bias` | `circuits/bias.spice` | core A with the 4-bit rppd trim, core C as its code-8 copy, a squarer (A squared over C) into the cascoded VB1 replica; core B for VB2 and IBOTA |
| `rxfe` | `circuits/rxfe.spice` | top level: Lg = 9 nH and Ls = 0.4 nH as lumped Q = 10 models, the five cells, VGP/VGN to VDD |

## Results

Every figure below comes from the schematic netlists (no layout is drawn yet, and the model is not built)
in the `signoff run` of commit 573ae4c, made by `make check` on a clean clone on 2026-12-22. The verdict
of that run was SIGNOFF OPEN, with the rows in `signoff/pending` open.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
| --- | --- | --- | --- | --- | --- |
| Conversion gain after trim (dB) | 32 to 34 | 33.06 | 32.88 | 33.02 | 33.09 |
| Selected code (reading at code 8, dB) | | 8 (33.06) | 6 (34.18) | 7 (33.75) | 10 (32.03) |
| Gain at code 8, untrimmed (dB) | 29.5 to 36.5; 32 to 34 at tt | 33.06 | 34.18 | 33.75 | 32.03 |
| Gain after trim, five mismatch samples (dB) | 32 to 34 | 32.90 to 33.31 | | | |
| LNA noise figure, code 8 (dB, estimate) | at most 4.5 | 3.04 | 2.58 | 3.56 | 2.45 |
| LNA noise figure at the selected code (dB, estimate) | at most 4.5 | 3.04 | 2.95 | 3.81 | 2.20 |
| S11 at the selected code, 2.40 to 2.48 GHz (dB) | at most -7 | -17.7 | -14.1 | -18.7 | -15.5 |
| Trim reach down / up (dB) | at least 3.5 each | 4.56 / 4.44 | 4.72 / 4.33 | 5.00 / 4.16 | 3.75 / 4.09 |
| OTA differential phase margin (deg) | at least 55 | 81.2 | 82.5 | 87.9 | 73.1 |
| OTA common-mode phase margin (deg) | at least 55 | 75.4 | 79.3 | 73.3 | 72.4 |
| Start-up ratio | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 |
| Power, code 8 (mW) | at most 6 | 3.93 | | | |
| Input 1 dB compression (dBm, stretch) | at least -30 | -21.7 | | | |
| Largest switch VGS / VGD (V) | at most 1.65 | 1.20 / 1.20 | 1.04 / 1.04 | 1.11 / 1.11 | 1.26 / 1.26 |
| LNA loop, least distance of T from -1 | at least 0.5 | 0.92 | 0.92 | 0.92 | 0.92 |
| Noise feedback, Re(Zin) closed over open | at least 1.2 | 1.00 | 0.99 | 0.99 | 1.02 |
| DSB noise figure (dB), model agreement (dB) | 7, 1 | not built | | | |

The LNA noise figures come from `.noise` with one switch held on, so they are estimates for the clocked
circuit. The OTA's common-mode margin at ff with 85 C and 1.08 V, a crossing outside the four corners, is
58.0 degrees (row `ota_cm_pm_hot_low_supply`). The same run printed M1's and the cascode's Vds minus Vdsat
at code 15: 0.062 and 0.271 V at ss_cold, 0.089 and 0.185 V at ss_hot.

The noise-feedback row is the one open row that is measured: M2 senses a drain voltage nearly in
quadrature with M1's current, so its feedback moves only the reactance of the input. The design review
(`doc/design_review.rst`) keeps it open; `doc/failures.md` has the failures met on the way.

## Running it

On a fresh machine with the kit, ngspice and signoff installed:

```
make          # the receiver at typical, code 8: conversion gain, power and switch stress
make check    # unit tests, then signoff run on every configuration in signoff/
```

`make` creates a Python environment in `.venv` with numpy and pytest from PyPI. Other targets:
`make table` regenerates the trim table `trim/table.csv` from the lna bench at tt, and `make review` runs the
one-off records outside CI (M1's saturation margin at code 15, Re(Zin) with M2 active and grounded).

The project needs `signoff`, the sign-off command installed on the machine. It runs every bench at the
corners of `signoff/rxfe.limits.toml` and holds each figure to its limit. Only a last line of SIGNOFF PASS
is signed off. Rows and parts not yet met or built are listed in `signoff/pending`, which `make check`
prints; while any stand there the verdict is at best SIGNOFF OPEN.

## CI time

`.ci/run` on a clean clone of commit 573ae4c took 706 s of wall time on this 8-core machine, of which the
`signoff run` took about 11 minutes. The slowest bench was `p1db` at tt (664 s, four levels of three 200 ns
transients each), then the `trim` runs (193 to 336 s for each corner or sample). Bench times were taken
from the first and last file times of each run folder, because `report.json` gives only the check's total.
A second `make check` on a clean clone of commit 3694c25, after comment and refactoring changes, gave the
same figures and verdict in 757 s.
