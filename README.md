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

RESULTS_TABLE

## Running it

On a fresh machine with the kit, ngspice and signoff installed:

```
make          # the receiver at typical, code 8: conversion gain, power and switch stress
make check    # unit tests, then signoff run on every configuration in signoff/
```

`make` creates a Python environment in `.venv` with numpy, pytest and matplotlib from PyPI. Other targets:
`make table` regenerates the trim table `trim/table.csv` from the lna bench at tt, and `make review` runs the
one-off records outside CI (M1's saturation margin at code 15, Re(Zin) with M2 active and grounded).

The project needs `signoff`, the sign-off command installed on the machine. It runs every bench at the
corners of `signoff/rxfe.limits.toml` and holds each figure to its limit. Only a last line of SIGNOFF PASS
is signed off. Rows and parts not yet met or built are listed in `signoff/pending`, which `make check`
prints; while any stand there the verdict is at best SIGNOFF OPEN.

CI_TIMES
