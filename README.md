# rxfe

rxfe is a 2.4 GHz zero-IF receiver front end with in-phase and quadrature outputs, a hard macro for a
wireless sensor-node chip on IHP SG13G2 at 1.2 V. An inductively degenerated LNA with single-loop noise
feedback drives four passive current-commutating switches, clocked by four 25% LO phases, whose currents two
fully differential TIAs turn into the I and Q baseband voltages. A constant-gm bias cell sets the LNA current,
and four static code pins trim it so that the conversion gain is 33 dB at the corner where the reading is
taken; one code sets both channels. Every block is a hand-written SPICE subcircuit on the kit's sg13_lv MOS,
rppd resistors and cap_cmim capacitors, simulated in ngspice.

```
                                            ┌─ I+ (LO0) ─┐                     Rf, Cf
 RFIN ─ Lg ─┬─[ lna ]── OUT ─ Cc ─ rf ──────┤            ├─ IFIP/IFIN ─[ ota ]─[ tia_fb ]── BBIP BBIN
            │  M1 + M2 + Rd                 ├─ I- (LO180)┘
           Ls                               ├─ Q+ (LO90) ─┐
            │                               └─ Q- (LO270)─┴─ IFQP/IFQN ─[ ota ]─[ tia_fb ]── BBQP BBQN
           VSS
 D0..D3 ─[ bias ]─ VB1 (M1), VB2 (M2), IBI, IBQ (otas)      [ gatebias ]─ VG (0.75 VDD) to the four gates
```

M2 senses the voltage across M1's drain resistor and drives M1's source, which multiplies the degeneration
by about (1 + gm2·Zd), so a small Ls gives the 50 ohm match. The LNA's output current is AC-coupled into the
common node of the four switches. With 25% phases exactly one switch conducts at a time, so each channel
takes the LNA current for half the period and its conversion factor is √2/π against 2/π for a 50% pair.
The switch gates are AC-coupled to the LO and biased at VG, so an off switch has a VGS near 0 V and an on
switch near 1.2 V. The switch drains are the TIAs' virtual grounds.

## Blocks

| Cell | File | Contents |
| --- | --- | --- |
| `lna` | `circuits/lna.spice` | M1 (400 um, L = 0.13 um) with a 160 um cascode at 0.84 VDD, M2 (280 um PMOS noise feedback at 1.8 mA), Rd = 120 ohm, DC block, M2 gate coupling, Cc = 5.4 pF; drawn |
| `mixer_quad` | `circuits/mixer_quad.spice` | four switches of two 5 um units each in one row (dummy I+ Q+ I- Q- Q- I- Q+ I+ dummy), a 1 pF LO capacitor and a 10 kohm gate resistor to one bias port a switch; drawn |
| `ota` | `circuits/ota.spice` | two-stage Miller OTA, 0.58 mA with its 10 uA reference: 200/1 um NMOS input pair in a common-centroid row, class-AB outputs (a fixed sink plus a mirrored sixth of the opposite output device), CMFB from CMP/CMN against VDD/2, common-mode start-up; two instances; drawn |
| `tia_fb` | `circuits/tia_fb.spice` | Rf = 3.16 kohm as four rppd units a side, Cf = 8.2 pF (two MIM units a side), Cin = 7.8 pF; two instances; drawn |
| `bias` | `circuits/bias.spice` | core A with the 4-bit rppd trim, core C as its code-8 copy, a squarer (A squared over C) into the cascoded VB1 replica, held at M1's Vds by a follower; core B for VB2 and 10 uA into each OTA |
| `gatebias` | `circuits/gatebias.spice` | rppd divider for VG = 0.75 VDD at 10 uA, with 2 pF |
| `rxfe` | `circuits/rxfe.spice` | top level: Lg = 10 nH and Ls = 0.3 nH as lumped Q = 10 models, the cells above; `rxfe_core` brings out each switch's gate bias, each channel's switch, TIA-input and loop ports and each block's supply |

The drawn core is `lna`, `mixer_quad`, `ota` and `tia_fb`, each drawn by one klayout.db script in `layout/` on the kit's
PCells. `make layout` builds the GDS into `build/gds/`, has Magic extract it (`signoff extract`), and joins
each group of parallel fingers of Magic's netlist into one device of that many fingers (`rxfe/merge.py`,
into `build/merged/`). The receiver's configurations simulate the joined netlists, because the kit's model
gives each separate device about 1.6 fF of gate capacitance that does not scale with its fingers and
Magic's one-device-a-finger form made the transients about three times slower (finding R11 of
`doc/design_review.rst`). Each drawn cell also has its own configuration, which checks DRC and LVS and
simulates Magic's netlist as written. The quad's own configuration extracts wire resistance as well, because
its four switches are the same PCell device and only the wiring can set them apart; the receiver simulates
the same GDS extracted with capacitance only (`signoff extract -D parasitics=c`).

| Cell | Size (um) | Matching | Own rows (`signoff/CELL.toml`) |
| --- | --- | --- | --- |
| `lna` | 169.0 x 100.0 | M1 and M2 in one row over a short source bus on Metal2 and TopMetal1, the cascode over M1's end, Rd and Cc at the cascode drain | S11 and Re(Zin) at 2.44 GHz between lumped Lg and Ls |
| `mixer_quad` | 67.4 x 80.9 | one row, dummy I+ Q+ I- Q- Q- I- Q+ I+ dummy, so all four centroids sit at its centre; nested gate buses on Metal4 fed at the centre, each with four crossings and the same length from its capacitor to both units; IF buses stepped so every unit's path is the same length; the four capacitors in a square above the row | on-resistance of each switch at the LO-high gate level and the largest difference among the four, wire resistance extracted, at the four corners |
| `ota` | 204.6 x 170.7 | input pair A B B A B A A B between dummies; sinks, loads, output devices, Miller branches and CMFB mirrored about one axis | DC gain, unity-gain frequency, input noise, supply current, output drive, both loop margins in the TIA and start-up, at the four corners and seven crossings |
| `tia_fb` | 148.2 x 201.6 | Rf units in one row, dummy A B B A B A A B dummy, centred on the axis; each side's Cf, Cf and Cin in a column, the two columns mirror images | each side's Rf against one undivided rppd, the two sides' Rf and their RC corners, at the four corners |

## Results

The datasheet, `doc/datasheet.md`, has the ports, operating conditions, trim procedure, model and plots.
Every figure below comes from the `signoff run` of commit 8a39898 made by `.ci/run` on a clean clone with an
empty HOME on 2026-12-24 (run J), with `lna`, `mixer_quad`, `ota` and `tia_fb` extracted from their layouts
(capacitance, fingers joined) and `bias` and `gatebias` as schematics. Its verdict for `signoff/rxfe.toml` was
SIGNOFF OPEN, with only the noise-feedback row of `signoff/pending` open, and the five other configurations
gave SIGNOFF PASS. No schematic-only run was made of this version. The I/Q figures come from the same three
tone phases as the gain of each channel. The table error is the trim table's offset minus the model's own
step from code 8 at that corner.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
| --- | --- | --- | --- | --- | --- |
| Conversion gain after trim, I (dB) | 32 to 34; 32.4 to 33.6 | 32.98 | 32.84 | 33.35 | 32.92 |
| Conversion gain after trim, Q (dB) | 32 to 34; 32.4 to 33.6 | 32.98 | 32.83 | 33.34 | 32.94 |
| Image rejection (dB) | at least 30 | 70.5 | 64.2 | 70.0 | 62.3 |
| I/Q gain error (dB) | -0.05 to 0.05 | 0.0042 | -0.0090 | -0.0026 | 0.0131 |
| I/Q phase error (deg) | -0.5 to 0.5 | -0.019 | -0.039 | -0.032 | -0.015 |
| Model's reading at code 8 (dB) | 29.5 to 36.5 | 32.98 | 34.01 | 32.71 | 32.95 |
| Selected code |  | 8 | 6 | 9 | 8 |
| Model gain minus transistor gain, I (dB) | at most 1; 0.2 | 0.0000 | 0.017 | 0.011 | 0.023 |
| Model gain minus transistor gain, Q (dB) |  | 0.0042 | 0.0079 | 0.0086 | 0.010 |
| Commutation factors k_rf / k_bb (quad bench) |  | 0.934 / 0.457 | 0.916 / 0.459 | 0.917 / 0.459 | 0.945 / 0.456 |
| Gain at code 8, untrimmed, I (dB) | 29.5 to 36.5; 32 to 34 at tt | 32.98 | 34.02 | 32.73 | 32.92 |
| Gain at code 8, untrimmed, Q (dB) |  | 32.98 | 34.01 | 32.72 | 32.94 |
| DSB noise figure at 1 MHz, with folding (dB, model estimate) | at most 7 | 5.37 | 5.05 | 5.94 | 4.25 |
| DSB noise figure without folding (dB, model estimate) |  | 5.20 | 4.89 | 5.79 | 4.10 |
| SSB noise figure (dB, model estimate) |  | 8.38 | 8.06 | 8.95 | 7.26 |
| Folded term of F |  | 0.126 | 0.114 | 0.136 | 0.093 |
| Baseband share of F |  | 1.27 | 1.20 | 1.58 | 0.79 |
| OTA input noise at 1 MHz (nV/sqrt(Hz)) |  | 4.57 | 4.27 | 5.63 | 3.51 |
| LNA noise figure, code 8 (dB, estimate) | at most 4.5 | 3.12 | 2.45 | 3.63 | 2.50 |
| LNA noise figure, selected code (dB, estimate) | at most 4.5 | 3.12 | 2.75 | 3.44 | 2.50 |
| S11, 2.40 to 2.48 GHz, selected code (dB) | at most -7 | -19.5 | -20.1 | -18.4 | -22.4 |
| Trim reach down (dB) | at least 3.5 | 4.49 | 4.57 | 4.63 | 4.31 |
| Trim reach up (dB) | at least 3.5 | 4.51 | 4.21 | 4.40 | 4.34 |
| Largest trim step (dB) | at most 0.7 | 0.67 | 0.63 | 0.65 | 0.65 |
| OTA differential phase margin, I+ held on (deg) | at least 55 | 75.6 | 77.9 | 80.1 | 67.6 |
| OTA differential phase margin, LO stopped (deg) | at least 55 | 69.0 | 73.1 | 75.3 | 59.5 |
| OTA common-mode phase margin, I+ held on (deg) | at least 55 | 82.1 | 80.2 | 78.4 | 80.2 |
| OTA common-mode phase margin, LO stopped (deg) |  | 80.8 | 79.0 | 77.1 | 78.9 |
| Start-up ratio | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 |
| Chain settling over the last 50 ns (dB) | at most 0.05 | 0.0040 | 0.0149 | 0.0151 | 0.00084 |
| Power, code 8, both channels (mW) | at most 6 | 5.40 |  |  |  |
| Largest switch VGS (V) | at most 1.65 | 1.20 | 1.17 | 1.15 | 1.23 |
| Largest switch VGD (V) | at most 1.65 | 1.20 | 1.16 | 1.15 | 1.23 |
| LNA loop, least distance of T from -1 | at least 0.5 | 0.85 | 0.86 | 0.85 | 0.85 |
| VB1 follower loop, impedance peaking | at most 1.3 | 1.19 | 1.20 | 1.21 | 1.17 |
| Ls ratio (stretch 1.5) | at least 1.3 | 1.50 | 1.41 | 1.44 | 1.57 |
| Noise feedback, Re(Zin) closed over open | at least 1.2 | 1.12 | 1.10 | 1.10 | 1.15 |
| TIA -3 dB corner (MHz) |  | 4.82 | 3.90 | 3.91 | 6.10 |
| Translated source resistance (ohm) |  | 1125 | 1194 | 1308 | 1005 |
| TIA transimpedance (ohm) |  | 3132 | 3430 | 3416 | 2850 |
| Baseband output noise at 1 MHz (nV/sqrt(Hz)) |  | 31.1 | 29.4 | 35.8 | 24.6 |
| Table error at code 0 / 15 (dB) |  | 0.32 / -0.34 | 0.40 / -0.03 | 0.46 / -0.22 | 0.14 / -0.16 |
| Gain after trim, five mismatch samples at tt, I / Q (dB) | 32.4 to 33.6 | 32.61 to 33.22 / 32.69 to 33.11 | | | |
| Model error, five samples (dB) | at most 0.2 | 0.041 to 0.094 | | | |
| Image rejection, five mismatch samples (dB) | at least 30 (budget 40) | 44.1 to 66.4 | | | |
| Trim yield, five samples (model) | 1 | 1 | | | |
| Input 1 dB compression, both channels (dBm) | at least -24 (stretch -30) | -20.2 | | | |

The noise figures come from `.noise` with one switch held on (I+, the other three off), so they are estimates
for the clocked circuit. The DSB and SSB figures are the model's, which cascades the LNA's figure at the
selected code, the LNA's noise folded from 3 and 5 times the LO frequency, and the TIA's output noise from the
baseband bench, referred through the model's own gain with the source at 290 K. The DSB figure at ss_hot is
the closest to its limit, because the OTA's input noise rises to 5.63 nV/sqrt(Hz) there (4.57 at tt).

The trim now lands on 33 dB. The model carries two commutation factors from the quad bench: k_rf, the RF
current into the switches with the LO running over that into the held-on switch, and k_bb, the baseband
current per RF current. The LO crossings leave two switches part-on four times a period, so the switches take
only 0.92 to 0.95 of the held switch's RF current, and each channel passes 0.456 to 0.459 of it to baseband
against the ideal √2/π (0.450). With both factors the model reads within 0.03 dB of the transistors at the
four corners (0.36 to 0.53 dB before), and the trimmed gain is 32.84 to 33.35 dB at the corners and 32.61 to
33.22 dB over the five samples.

The drawn quad and `tia_fb` leave the I/Q balance within 0.014 dB and 0.04 degree at the
four corners, against 0.05 dB and 0.5 degree for the wiring, so the image rejection is 62.3 to 70.5 dB without
mismatch and 44.1 to 66.4 dB over the five samples. The quad's four on-resistances differ by at most 0.21%
with wire resistance extracted (`signoff/mixer_quad.toml`), and the two sides of `tia_fb` by less than 0.01%
in Rf and RC corner (`signoff/tia_fb.toml`).

The OTA's loop margins are given for two switch states. With I+ held on (ota bench) the conducting switch
ties its TIA input through Cc to the LNA, which adds to Cin. With the LO stopped (ota_lo_stopped bench) every
gate rests at VG and no switch conducts, as before the LO starts or while it is off. Each TIA input then sees
only Cin and the off switches, so the loop crosses over higher, and the differential margin is lowest there:
59.5 degrees at ff_cold, with its crossover at 124 MHz. Cin is 7.8 pF a side for this state.

Power at tt, code 8, is 5.40 mW from 1.2 V: the LNA draws 3.18 mA, each OTA 0.56 mA, the bias cell
0.188 mA with the OTAs' 10 uA references and the gate bias 0.004 mA (chain bench, one supply meter a block).
The input 1 dB compression point at tt is -20.2 dBm with both channels running (row
`input_p1db_both_channels`, at least -24 dBm); the LNA's RF current into the switches compresses first.

The crossings of `signoff/crossings.toml` run the lna, ota, ota_lo_stopped and startup benches on the drawn
core at ff with bcs passives at 85 C and both 1.08 V and 1.32 V, ss transistors with bcs passives at -40 C
and at 85 C, ff transistors with wcs passives, and tt with wcs and with bcs passives. Every row there was met in run J: the
trim reach is at least 3.71 dB (ff at 85 C and 1.32 V, 3.71 dB down and 3.86 dB up), the OTA's differential
margin at least 70.2 degrees with I+ held on and 61.2 degrees with the LO stopped (both at ff transistors with
wcs passives), and its common-mode margin at least 74.0 degrees with I+ held on. The trim bench was not run
at the crossings in this version.

The noise feedback sets a good part of the match. With M2's gate AC-grounded, the Ls that gives the same
Re(Zin) is 1.41 to 1.57 times the design's 0.3 nH at code 8 (row `ls_ratio`, at least 1.3). Re(Zin) closed
over open over the whole input stays at 1.10 to 1.15 (row `noise_feedback`, 1.2), because about 16 ohm of the
45 ohm input resistance is the loss of Lg and Ls and part of the rest does not scale with the feedback. The row is out of
reach with three recorded attempts (`doc/attempts/`) and stays in `signoff/pending` with its best figure.

## Running it

On a fresh machine with the kit, ngspice and signoff installed:

```
make          # the receiver at typical, code 8: both channels' gain, power and switch stress
make layout   # the drawn core: GDS, Magic's netlists and their joined fingers in build/
make check    # unit tests, the layouts, then signoff run on every configuration in signoff/
```

`make` creates a Python environment in `.venv` with numpy, matplotlib and pytest from PyPI. Other targets:

| Target | What it does |
| --- | --- |
| `make table` | regenerates the trim table `trim/table.csv` from the lna bench at the four corners and the seven crossings |
| `make yield` | runs 30 fixed-seed mismatch samples at tt through the block simulations and the model, into `build/signoff/yield` |
| `make plots RUN="..."` | redraws the datasheet's plots in `doc/plots/` from the sign-off run in `build/signoff/rxfe` and the yield run, naming the run on each |
| `make review` | the one-off records outside CI: M1's saturation margin at code 15, Re(Zin) with M2 active and grounded, and the switch currents of the commutating receiver |

The project needs `signoff`, the sign-off command installed on the machine, and KLayout and Magic beside
it. It runs every bench at the corners of `signoff/rxfe.limits.toml` and holds each figure to its limit;
`signoff/crossings.toml` does the same at the crossings, and `signoff/lna.toml`, `signoff/mixer_quad.toml`,
`signoff/ota.toml` and `signoff/tia_fb.toml` check each drawn cell alone. Only a last line of SIGNOFF PASS is signed off. Rows and
parts not yet met or built are listed in `signoff/pending`, which `make check` prints; while any stand there
the verdict is at best SIGNOFF OPEN.

## CI time

`.ci/run` on a clean clone of commit 8a39898 (run J, the last), under `/usr/bin/time -v` with an empty HOME
on this 8-core machine, took 882 s of wall time and 107.8 CPU minutes (6342 s user, 126 s system), against the
25 minutes and 170 CPU minutes aimed at. Its work was run I's with Cin at 7.8 pF and eleven short runs of the
ota_lo_stopped bench added, and `signoff run` of `signoff/rxfe.toml` took 771 s for its rows (run H 1222 s).
Run I (commit 964e10e) took 1583 s and 194.0 CPU minutes (11,486 s user, 152 s system), run H (aea94a1)
1383 s and 172.5 CPU minutes (10,226 s user, 126 s system), and run G (338514b) 1389 s and 169.4 CPU minutes
(10,042 s user, 120 s system) with 530 s more of startup runs. Run I's 13 long transients took 8538 s of CPU
against run H's 7461 s for the same decks, so the machine's load moves a whole run by more than 10%, and runs
I and J, of nearly the same work, differ by a factor of 1.8. Both targets were met in runs G and J and missed
in runs H (CPU time only) and I, so the row `ci-wall-time` stays in `signoff/pending`. Runs F, G, H and I gave
the same figure for every row of every configuration.

Of run H's CPU time, the 13 long transients (the chain bench at four corners, the trim's receiver runs at
ss_cold, ss_hot and five samples, and two p1db levels) took 7461 s, about 570 s each with more runs than
cores, and everything else about 2500 s (each process's CPU time read every 2 s from /proc while the run went
on). `signoff run` of `signoff/rxfe.toml` took 1222 s for its rows and 104 s for its three planted faults.

Against run F (commit 2eeeaa5, 1933 s and 188 CPU minutes) three changes cut the time, each recorded in
`doc/failures.md` (CI time, attempts 5 and 6) with the comparison that allowed it:

- Runs with the same inputs are made once (`rxfe/store.py`). The chain bench's run at tt is also the p1db's
  -50 dBm level and the trim's run wherever the trim selects code 8 (tt and ff_cold in these runs), and the
  model bench runs the same block decks as the trim. Each ngspice run is keyed by all that it reads; a run
  whose key has finished takes that run's files (its folder holds a `.stored` note naming the first run), and
  runs of one key side by side wait on a lock. The chain bench runs as a command, as trim and p1db do.
- signoff starts a configuration's runs in the order of its rows, one a core, so the trim's five mismatch
  samples started only after the corners' long runs had ended. The receiver gets 16 run slots
  (`RECEIVER_SLOTS` in the Makefile), and all its long runs start in the first three minutes.
- The startup benches' slow 100 us supply ramps take a 100 ns step ceiling in place of 10 ns, with every
  figure the same within 7e-7 (relative) at every corner and crossing.

Before those, against run D (commit 353efb6, 3654 s and 413 CPU minutes), the step ceiling of the long
transients went from 4 to 10 ps with the run length kept at 300 ns a phase (the I gain moved by +0.0075,
+0.0197 and +0.0182 dB at tt, ss_cold and ss_hot, chain_settling 0.0041 to 0.0156 dB), KLU solves the chain
and quad decks in 0.85 of the time with the same figures, the dummies with every terminal on one net left the
merged netlists, the lna bench's noise shares are summed in 0.9 s instead of 167 s, the benches' hints converge
every operating point directly, and the configurations run side by side. The options that the chain and quad
decks set in their control blocks never took effect, because `reset` drops them; every figure came from
ngspice's defaults (trapezoidal, reltol 1e-3), and still does.

The cost of a long run is set by the LO's PWL corners: 68 time points a period, of which the 10 ps ceiling
asks 41. Breakpoint-free LO sources took 0.6 to 0.7 of the time but moved the gain by 0.016 to 0.15 dB, over
the 0.02 dB gate (attempts 4 and 7). Eight runs side by side cost about 1.4 to 1.5 times the CPU time of one
run alone on this machine, so the CPU time of a whole run depends on the load; a 2-core machine would need
roughly two hours, which was not run.
