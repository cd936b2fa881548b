# Design failures

Each entry is a failure met while building rxfe, with its cause and the fix. The figures come from schematic
runs of the design as it stood at that step: the project's benches through `signoff sim` at the corner named,
or a block testbench with ideal sources for the neighbouring blocks. Noise figures are estimates from
`.noise` with one switch held on. The final figures are in the README.

## Noise source at 290 K read about 317 K

The first NF measurement gave the bench's 50 ohm source resistor the instance parameter `temp` for 290 K.
A matched 3 dB pad at 85 C then read 3.65 dB instead of 3.49 dB, and at 27 C the source resistor made the
noise of about 317 K. ngspice does not hold a plain resistor at its instance `temp` in `.noise`.
The fix: the source resistor is noiseless (`noisy=0`) in every noise bench, and `rxfe.noise` adds its
4kT0R with T0 = 290 K. The pad case (`tests/cases/pad3db.sp`) now reads 3.49 dB at 85 C and 2.56 dB at -40 C.

## LNA

- **Bias replica set the wrong current.** With 26 uA in an 8 um replica (3.25 uA/um), M1 drew 2.0 mA
  instead of 1.3 mA, and M2 drew 1.07 mA instead of 0.7 mA at 5 uA/um. The replicas run at Vds near 0.45 V
  while M1 and M2 see near 1 V, and drain-induced barrier lowering at L = 0.13 um makes up the difference.
  Fix: M1 uses 4 um fingers like its replica, and the bias cell's replica densities were recalibrated
  against the LNA (1.8 uA/um for VB1, 3 uA/um for VB2 in the first cut).
- **NF of 9.8 dB at ss_cold with the held-on switch at gate = VDD.** With only 0.54 to 0.6 V of gate
  drive the switch had 121 ohm at tt, 349 ohm at ss_hot and 1.44 kohm at ss_cold, and its noise swamped the
  LNA. Fix: the noise benches hold the on switch's gate at its level in the LO's high half (VDD + 0.55 V),
  where it has the 25 to 30 ohm it has while commutating.
- **First "M2 gate grounded" run was wrong.** A large capacitor behind the probe also grounded the
  coupling capacitor's plate and loaded the drain with 2 pF (|Zd| fell from 75 to 26 ohm). Fix: break the
  gate with a large resistor and ground only M2's gate in that run.
- **Gain about 6 dB below plan with Rf = 1.6 kohm.** M1 at 1.3 mA in 400 um sits near weak inversion, so
  wT/w is about 2.1, not 3.5, and alpha into the pair is about 0.5. Fix: Rf was raised (see the TIA entries).

## Switch pair and TIA

- **First-stage loads too weak.** At 12u/1u the OTA's PMOS loads could not carry the pair current, the CMFB
  saturated and the output CM sat 53 mV high. Fix: loads of 60u/2u.
- **OTA input noise 6.9 nV/sqrt(Hz) at 1 MHz.** Flicker noise of a 48u/0.5u pair and of the loads
  dominated. Fix: a 200u/1u pair at about 175 uA and longer, larger loads (3.9 nV/sqrt(Hz) at tt).
- **OTA DC gain 48 to 53 dB.** Long-channel NMOS in weak inversion have gm/gds near 24 even at L = 1 um.
  Fix: a small cross-coupled PMOS pair on the first stage and 4 um output sinks (60.6 dB at tt; ss_hot still
  reads 57.4 dB).
- **CM phase margin of -3.5 degrees.** With the whole load current steered by the CMFB the CM loop crossed
  near 100 MHz, above the 8 MHz pole of the load gates. Fix: split CMFB tails with a 12.5 kohm degeneration
  resistor between them, 40 uA branches and smaller loads.
- **Split load latched the output CM at 0.29 V.** A fixed 75% share of the load current exceeded the pair
  current once the input CM fell. Fix: loads wholly set by the CMFB.
- **Second CM path through Rf.** Output CM returns through Rf to the input CM and through the tail's output
  conductance to the output, with a gain above 1. A CM probe at CMP/CMN alone leaves it closed and reads a
  loop gain that starts at -180 degrees. Fix: the ota bench breaks the CM loop at the OTA outputs, where
  every CM path passes.
- **Differential PM of 45 degrees with a 390 ohm nulling resistor.** Fix: 1.5 kohm puts the zero near the
  output pole (56 to 78 degrees over the corners).
- **CM phase margin of 54.4 degrees at ff, 85 C, 1.08 V.** The crossing run outside the four corners found
  the CM loop short of 55 degrees, with the CMFB crossing near 8.5 MHz close to the pole of the load gates.
  Fix: sense bypass capacitors of 1.35 pF (phase lead) and a 20 kohm degeneration, giving 58.0 degrees there
  and 72 to 79 degrees at the four corners. The case stays as the row ota_cm_pm_hot_low_supply.
- **Dead state confirmed.** Without the CM start-up pull-downs, a 100 us ramp at ss_cold ended with the
  output CM at 6.8 mV. With them, every corner and both ramps end at the operating point.

## Bias cell

- **Trim too flat with a plain mirror.** With the LNA without cascode, gm1 went only as R^-0.9, so steps of
  at most 0.8 dB forced x(15) to about 3.3 (6 to 7 mA at ss_hot). M1 in moderate inversion has gm going as
  I^0.65 and the strong-inversion core's current goes as R^-1.5. Fix: a weak-inversion squarer (core A
  squared over core B) before the replica, and refitted segments.
- **Core A lost headroom at low R.** MNA2 went into triode and the core current stopped rising, so the
  top trim steps did nothing. Fix: wide, long PMOS and a resistor range kept above that point.
- **Start-up pull-up too strong.** At large R (code 0, cold) the start-up node rose to 0.2 to 0.5 V and the
  kick device stayed partly on. Fix: a 0.15u/20u pull-up, which leaves the node at 2 to 12 mV.
- **First squarer too weak.** With loop devices at W/L 20 the output rose only as core A to the power 1.27.
  Fix: W/L 80 (the output device at 240 um).
- **Bench node clash.** ngspice node names ignore case, so the code pin D1 merged with a bench drain node
  d1 and the matrix went singular. Fix: the bench nodes were renamed (a bench fault, not the cell's).
- **Trim overshoot at ss_cold.** The strong-inversion core's current goes as 1/(mu R^2), so M1 carried only
  0.47 mA at ss_cold against 1.18 mA at tt. The compressive gain law then moved the gain twice as far per
  code there: a 31.3 dB reading picked code 14 from the tt table (+1.71 dB) and landed at 34.44 dB. Fix:
  the bias cell reworked for a gm1 that holds over the corners (below).
- **Constant-gm core with short devices.** A K = 4 core of L = 0.13 um devices left the ss_cold gain 1.7 dB
  low: gm times R fell from 1.17 to 1.08, and the wcs rppd took another 10%. Fix: core A now holds the Vgs
  of one M1 finger minus the Vgs of a long weak-inversion device across the trimmed rppd, a difference that
  rises at ss and with temperature about as much as M1 needs to hold its gain.
- **Replica without a cascode.** The M1 to replica ratio moved from 54 to 80 over the corners, because the
  replica sat at Vds = Vgs while M1 sits at 0.25 to 0.58 V behind its cascode. Fix: every short diode in
  the cell gets a cascode whose gate is at 0.78 VDD from the cell's own divider, the LNA's ratio.
- **A 1/R core alone.** Levels held within 0.5 dB, but a current going as 1/R needed a 6x resistor span
  with steps 6x apart in dB. Fix: a squarer (core A squared over core C, a copy of core A at its code-8
  resistance) needs only a 2.75x span with near-even steps.
- **NMOS squarer.** Its exponent was only 1.35 to 1.55 and its output 2.8x too high, from body effect on
  the raised sources, DIBL and moderate inversion. Fix: a PMOS translinear loop with each well on its own
  source.
- **Plain mirror into the squarer.** It was 5% low to 14% high over the corners, because the stack bottom
  sits at 0.26 V at ss_cold and 0.68 V at ff_cold. Squared, that moved the gain +1 dB at ff_cold and
  -0.8 dB at ss. Fix: a cascoded long mirror (error 1% or less).
- **A weak-inversion core for the LNA without cascode.** Tried in parallel: a PTAT/R core held the offsets
  within 0.45 dB over the corners only after a supply-dependent share was added to the squarer's divisor,
  because that LNA needed a replica current going as about T^0.5 VDD^-1.5, and its reach fell to
  -2.2/+1.8 dB. Set aside once the cascode made the gain law steep.
- **Offsets at ff_cold, still 0.6 to 0.8 dB off tt's at codes 0 to 2.** The LNA's gain grows less with
  current there. A wider range is capped by M1's current at code 15 at ss_hot (3.54 mA). The trim still
  lands within 0.1 dB of 33 dB at every corner, so this was left.

## Trim reach

The lna bench at tt reads -3.13 dB at code 0 and +1.93 dB at code 15 against the required 3.5 dB each way,
although the bias cell alone moves gm1 from 0.53 to 1.99 times its code-8 value in place. Re(Zin) at code 8
is 53 ohm even with Ls near zero. Most of the input's real part comes from M1's Cgd into a strongly
capacitive drain (Rd in parallel with M1's drain capacitance, M2's gate path and the Cc branch). That
part grows with gm1 like the Ls term, so the gain saturates as gm1 rises. Cgs also grows about 30% from
code 8 to code 15 and detunes the input (Im(Zin) from -47 ohm at code 0 to +18 ohm at code 15).

- **Attempt 1: more current at the top codes.** Shortening the fixed part of core A's resistor to 0.7 and
  0.5 of its length raised the code-15 current to 5.4 and 7.5 mA. The reach up fell to +1.61 and
  +1.12 dB, because code 8 moved up into the flat part of the gain curve (G8 rose only 0.7 dB for 2.4 dB
  more current), and M1's Vds at code 15 fell to 0.56 and 0.30 V. Reverted.
- **Attempt 2: a narrower M1.** At 300 um and 200 um (same current, replica scaled) with Lg retuned for the
  match, the reach was no better (+2.0/-2.9 dB at 300 um, Lg 10 nH). The larger reach seen with Lg well
  below resonance came only from detuning and cost S11 (-4 to -6 dB at code 8). Reverted.
- **Lg and Ls.** Lg from 7.5 to 10 nH and Ls from 0.15 to 0.3 nH trade the reach up (+2.3 to +1.3 dB)
  against S11 at code 0. Without the cascode Lg = 8.2 nH and Ls = 0.2 nH were the best (S11 -8.9, -17.6 and
  -10.0 dB at codes 0, 8 and 15 at tt).
- **Attempt 3: a cascode on M1.** A 400 um cascode with its gate on an rppd divider from VDD took Cgd off
  the drain, and the reach opened to +6.8/-7.2 dB at tt with S11 at -19 dB (Lg 9 nH, Ls 0.4 nH). It cost
  2.7 to 4.4 dB of gain at code 8, and the LNA noise figure at tt rose from 2.5 to between 4.1 and 5.2 dB
  (cascode 100 to 400 um, gate at 0.8 to 0.9 VDD). Rd (28%) and the cascode (17%) made most of the noise.
  Reverted at first.
- **Attempt 4: the cascode with M1's current restored.** The cause of attempt 3's loss was M1's own
  current: behind the cascode its Vds fell from 1.05 V to 0.45 V, and the VB1 replica, which mirrors with a
  DIBL error, then gave only 0.78 mA. With the replica narrowed 1.7 times M1 is back at 1.25 mA, the gain at
  code 8 matches the design without cascode, the NF is 3.17 dB at tt, and the reach is -4.97/+5.12 dB
  (4.28 to 7.87 dB over the corners). Adopted, with the cascode gate at 0.78 VDD so that M1 and the cascode
  both keep headroom at the top codes. The change went through its own review (doc/design_review.rst).

## Noise feedback (open)

With M2's gate AC-grounded and a dummy M2 keeping the drain load, Re(Zin) at code 8 is the same as with the
loop closed (41.99 against 41.99 ohm at tt, ratio 0.99 to 1.02 over the corners in the run of commit
573ae4c), where the plan expects the feedback to multiply the degeneration by 1.7 to 2. Without the cascode
it added only 3.9 ohm. M2 senses a drain voltage nearly in quadrature with M1's current, because the drain
node is strongly capacitive, so the returned current moves only Im(Zin). A phase-lead coupling into M2's gate
(0.3 and 0.6 pF with 200 and 500 ohm) and a doubled M2 were tried in a scratch copy at tt and moved only the
reactance. No fix yet; the row noise_feedback stays in the pending list.

## Noise feedback that sets the match

The landed LNA's feedback moved only Im(Zin) (see above). The LNA was redesigned to the phase budget: the
switch branch made resistive and low in impedance (Cc 5.4 pF, switches of 10 um), M2 widened to 280 um at
about 1.8 mA, and Ls cut to 0.3 nH. The figures are schematic runs of the lna, lna_feedback and lna_loop
benches (`signoff sim`), or scratch decks with ideal gate-bias sources where so marked.

- **Scratch map (ideal gate bias, tt).** Cc 5.4 pF, 10 um switches, M2 at 1.62 mA and a 200 um cascode gave an
  Ls ratio of 1.35 (NF 3.47 dB); a 100 um cascode 1.38 at 3.74 dB. Switches of 16 um fell to 1.24, because
  Re(Zd) falls. A phase-lead R-C at M2's gate gained at most 0.03 and cost 0.2 to 0.9 dB of NF, because its
  conductance loads the drain. Dropped.
- **Attempt 1: the scratch sizes in the cells** (cascode 160 um at 0.78 VDD, M2 at 1.48 mA). Ls ratio 1.31 to
  1.41, but the largest trim step was 0.75 dB and M1's Vds minus Vdsat at code 15 was -0.009 V at ss_cold,
  because the narrower cascode needs more Vgs. M2 fell to 0.81 mA at ss_cold. Fix: the cascode gate at
  0.84 VDD in the LNA and in the bias cell, M2 at 1.8 mA, and trim segments scaled by 0.9.
- **Attempt 2: reach up at a crossing.** With those changes and Lg 8.2 nH the ratio was 1.36 to 1.47, but ss
  transistors with bcs passives at 85 C and 1.08 V gave a reach up of 3.51 dB. Core A's long NMOS ran out of
  drain voltage at code 15 (0.049 V against a Vdsat of 0.15 V), so the code-15 current was only 2.21 times
  code 8's and the top steps flattened to 0.41 dB.
- **Attempt 3: wider PMOS in cores A and C.** At 64/8 um the crossing's reach up rose to 3.87 dB, but the
  start-up bench's operating point at ss_cold did not converge and ngspice fell back to the dead state (core A
  at -0.15 mV). 48/8 and 40/8 um failed the same way. Fix: the same PMOS at 32/4 um, shorter in place of
  wider, which converge at the four corners and every crossing (reach up 3.85 dB at that crossing).
- **Result.** Ls ratio 1.41 to 1.50 at code 8 (1.31 to 1.52 at codes 0 and 15), NF 2.59 to 3.98 dB, reach at
  least 3.68 dB each way, largest step 0.66 dB, loop modulus margin 0.80 or more. Two angle budgets are
  still missed at tt: Zd at -20.7 degrees (budget 10), because M2's gate (about 0.3 pF at an fT2 of 10 to
  15 GHz) turns Zd by about 11 degrees, and M1's lag of 12.3 degrees beyond 90 (budget 8), mostly its Cgd
  feeding through to the drain current. The ratio still meets 1.3 because |fb| is 0.88 to 0.98.
- **noise_feedback stays missed.** Re(Zin) closed over open is 1.10 to 1.14 against 1.2. About 17 ohm of the
  40 ohm input resistance is the loss of Lg and Ls, and part of the rest does not scale with the feedback,
  so the whole-input ratio stays near 1.1 even where the Ls ratio is 1.5. With the three recorded attempts
  above and the first cut's (a phase-lead coupling and a doubled M2), the row stays open with 1.14 as its
  best figure.
- **A half-drawn OTA in the shared tree.** While the OTA was being drawn its schematic briefly had the CMFB
  loads at two fingers and a split tail, which put the TIA common mode at 0.83 V and the LNA NF at 12.9 dB at
  ss_cold. The drawn OTA keeps every finger width of the schematic (above), and the lna bench was rerun.

## Drawn cells

Figures from `signoff extract` and `signoff run` of each cell's own configuration (`signoff/ota.toml`,
`signoff/mixer.toml`), and from `signoff sim` of its bench with and without `--schematic`.

- **Finger width moved the OTA's operating point.** The first floor plan split the tail (256/4, 8 um fingers)
  into two halves of 16 um fingers and redrew the sinks and CMFB loads with fewer fingers. The extracted
  output common mode rose to 0.742 V at tt (0.574 V on the schematic) and the DC gain fell to 35.4 dB at
  ss_cold, because the kit's model gives more current per width for wider fingers (418 uA in the tail against
  350 uA). Fix: every device keeps the schematic's finger width, so the tail halves are 128/4 with ng = 16.
  Extracted and schematic DC gain then agree within 0.001 dB at the four corners.
- **A failed layout script left make going.** `klayout -zz` exits with status 0 on `raise SystemExit`, so the
  OTA script's own clash check would have let make go on with no GDS. Fix: the check raises RuntimeError.
- **Open resistor ends in the OTA.** LVS reported VDD short of one rppd end and SENSE, TAILC1 and TAILC2
  unmatched: the Metal2 jog from a resistor head to its lane missed the head's via whenever the lane lay to
  its left. Fix: the jog spans from the smaller to the larger x.
- **DRC in the OTA.** Two Via2 cuts of one net overlapped into a cut that was not 0.19 um square (V2.a), and
  pin boxes stuck out of their Metal3 (Pin.f_M3). Fix: ties joined beyond the rows' ends, a wider input-pair
  gap, a clash check for close drops of one net, and tracks that run under each whole pin box.
- **DRC in the switch pair.** A 1 x 1 and a 2 x 1 via stack on the gate-bias resistor left too little metal
  on the middle layers (M2.d to M4.d), and the IF buses were 0.20 um apart (M3.b). Fix: a 2 x 2 stack and
  0.3 um between the buses.
- **RF to IF wiring capacitance of 18 fF in the switch pair.** With 16 um units and Via1 along every strip,
  the Metal2 of neighbouring strips ran side by side over each finger (9.3 fF from RF to IFP, 9.0 fF to
  IFN). Fix: RF strips take Via1 on the top half of the finger and IF strips on the bottom half (3.9 and
  3.7 fF at 16 um units, 1.3 and 1.25 fF at the present 5 um units).
- **Wiring resistance of the switches, seen only with "rc".** A scratch configuration with `parasitics = "rc"`
  read 88.8 ohm at tt against 80.2 ohm on the schematic. Fix: strips widen to 0.8 um outside the active with
  2 x 2 Via2 at the buses (86.8 ohm at tt, 109.6 ohm at ss_hot, the two switches within 0.27%). The signed-off
  extraction is capacitance only, so `switch_ron` and `switch_ron_mismatch` read the schematic's resistance.
- **Off-grid vias on the LNA's source bus.** The first drawn LNA failed DRC with 512 Via2 to Via4 and 64
  TopVia1 shapes off the 5 nm grid: the stacks along the source bus were placed at an even step of the bus
  length, which is no multiple of 5 nm. Fix: every placement and box is snapped to 5 nm.
- **Minimum metal area at the LNA's VSS rail.** A 2 x 1 stack from Metal1 to Metal5 at Ccas's bottom plate
  failed M2.d to M4.d, as on the switch pair. Fix: a 2 x 2 stack.
- **LNA cell bench errors.** `.param w0={2*pi*2.44e9}` stopped with "Undefined parameter [pi]", and values of
  a first `op` were no longer vectors after a second one. Fix: the number written out, and the first step's
  values kept in `set` variables.
- **The drawn LNA input moved the match in its own bench.** With Lg 8.2 nH and OUT loaded by 80 ohm and 6 pF,
  Zin at tt went from 39.9 - j3.7 ohm (schematic) to 36.3 + j15.3 ohm (Magic's netlist), S11 from -18.5 to
  -12.6 dB. About 9.5 ohm of the reactance came from the devices written finger by finger and 5.5 ohm from
  41 fF of the input MIM's bottom plate to VSS; the other plate order was worse (35.9 + j17.2 ohm). The
  cell's row keeps its own Lg, and the receiver's Lg is set on the receiver (below).

## Receiver on the drawn core

- **The chain read its gain before it settled.** At 200 ns the three-phase gain at tt was 0.18 dB low. Two
  runs of one phase each (0 and 180 degrees, 400 ns, every node saved) showed the tone's baseband level
  at 200 ns 3.2% under its final value, with a tail of about 50 ns, while the OTA's first-stage outputs had
  settled within 50 ns and the Miller nodes had not. A differential current step into the TIA alone settled
  with Rf·Cf (30 ns). The rest is the switch branch's share of the LNA current, which settles through the
  OTA's finite gain-bandwidth: the virtual ground looks like about 5 uH (Rf over the gain-bandwidth in
  radians). Halving the Miller capacitors brought the tail to 40 ns but the CM margin to 49 to 54 degrees,
  and faster gate-bias networks in the LNA (Rg1 and Rg2 at 1 kohm) only sped the first 100 ns. Because the
  5 MHz corner alone needs about 250 ns to settle within 0.05 dB over the last 50 ns, the fix is a 400 ns
  run (0.006 dB at tt and 0.019 dB at ss_hot, `signoff sim` of the chain bench with the extracted core).
- **Finger-by-finger extraction made the receiver three times slower.** Magic writes one device a finger,
  so the extracted OTA has 168 devices for the schematic's 40, and one 100 ns phase of the chain took 81 s
  against 31 s with the parallel fingers joined. A whole CI run would have taken over an hour. Fix: the
  receiver simulates Magic's netlist with each group of parallel fingers (same gate, bulk, length, width
  and diffusion nets) joined into one device of that many fingers (`rxfe/merge.py`, built by
  `make layout`). The chain's baseband level moved 0.2% and the OTA's differential margin 1.3 degrees.
- **Joined fingers have less gate capacitance than single fingers.** The kit's model gives each device
  about 1.6 fF of gate capacitance that does not scale with its fingers: 100 devices of one 4 um finger read
  580 fF at M1's bias, one device of 100 fingers 422 fF (a deck of M1 alone, kit-computed junctions). On
  the drawn LNA in the receiver at tt with Lg 8.2 nH, Magic's netlist as written read S11 -11.5 dB, NF
  3.93 dB and a gain into the IF node of -21.0 dB; with joined fingers -8.7 dB, 3.00 dB and -18.3 dB. The
  receiver keeps the joined form, which is how the kit's PCell and model describe a multi-finger device;
  the LNA's own configuration keeps Magic's netlist as written.
- **The drawn input was detuned.** With the extracted LNA in the receiver, Im(Zin) at code 8 was -31 ohm
  and S11 over the band -8.7 dB at tt with Lg 8.2 nH. Lg of 7.2 and 7.6 nH made it worse (-6.1 and -7.0 dB);
  8.8, 9.4 and 10 nH gave -11.0, -14.4 and -20.0 dB at tt (-17.9 dB at ss_hot, -22.2 dB at ff_cold) with the
  NF unchanged within 0.05 dB. Fix: Lg of 10 nH, above the plan's 6.5 to 9.5 nH.
- **Gain 1.5 dB high on the extracted core.** The chain read 34.46 dB at tt (function_typical, 32 to
  34 dB). Fix: Rf from 2.45 to 2.07 kohm and Cf from 13 to 15.4 pF (two MIM units a side, each under the
  kit's 8 pF), so the corner stays near 5 MHz.
- **The start-up bench's reference fell dead.** With the extracted core, the operating point that the ramps
  are held against failed to converge at ss transistors with bcs passives and -40 C (`signoff run
  signoff/crossings.toml`), and every node came out near zero, although both ramps reached the live state.
  A 1 Tohm shunt on every node mended that corner but broke ss_cold the same way, and `.nodeset` hints near
  the live state for the three cores and the OTA mended both on the extracted core but not ss_cold on the
  schematic, where gmin stepping, source stepping and more iterations all failed. Fix: the hints and the
  shunt together, which converge at the four corners on both netlists and at every crossing; the ramps run
  with `uic` and do not see the hints, and the shunt carries under a picoampere.

## Model and baseband

- **The TIA's corner sat at 3.3 MHz, not 5 MHz.** The baseband bench, driven from the translated source
  resistance (573 ohm across the IF nodes at tt), read a -3 dB corner of 3.27 MHz with Cf of 15.4 pF, and
  5.10 MHz with the source left open. The OTA's loop gain at a noise gain of about 8 puts a second pole near
  the Rf·Cf pole, which is also the 50 ns tail of the chain's settling. Fix: Cf of 6.5 pF, one MIM unit a
  side. The corner is 5.00 MHz at tt and 4.09 to 6.55 MHz at the other corners (model bench), the OTA's
  differential margin rose to 87 to 99 degrees and the common-mode one to 73 to 80 degrees (ota bench,
  extracted core, `signoff sim` on the working tree).

## Trim reach at the fast, hot, high-supply end

At ff transistors with bcs passives, 85 C and 1.32 V the trim reached only 3.15 dB down and 3.28 dB up
(`signoff sim` of the lna bench on the extracted core of commit 983f351, at a crossing corner added for the
run). The same corner at 1.08 V reached 3.67 and 3.84 dB. Metering the squarer's output and M1's current
(the drop across Rd) at codes 0, 4, 8, 12 and 15 showed the cause: the squarer held its square law within
4% at every corner, but M1's current over the squarer's rose 15% from 1.08 to 1.32 V and fell 26% from code 0
to code 15 at 1.32 V (12% at tt). The VB1 replica was tied as a diode through its cascode, so the cascode sat
in triode with its drain at VB1 (0.34 to 0.53 V), while M1 runs at the LNA's cascode gate (0.84 VDD) less a
Vgs, 0.55 to 0.66 V. The replica therefore ran at a lower Vds than M1, and the gap grew with VDD and shrank
with the code. Bench figures are from scratch copies of the bias cell in the lna bench at that corner.

- **Attempt 1: less M2 current.** M2's current rises from 2.2 to 2.8 mA between 1.08 and 1.32 V (its VB2
  replica is a diode at a Vsd near 0.5 V while M2 sits at about VDD). Cutting it by 25% moved the reach
  only to 3.19 and 3.34 dB. Reverted.
- **Attempt 2: less M1 current at every code.** A 15% narrower squarer output moved the reach to 3.31 and
  3.48 dB, short of 3.5 dB, at a cost in gain and noise everywhere. Reverted.
- **Attempt 3: the replica held at M1's Vds.** The squarer now feeds the cascode's drain, and a long
  low-threshold NMOS follower drives VB1 from there, so the cascode saturates and the replica's drain sits at
  the cascode gate less a Vgs, as M1's does. The reach at that corner became 3.61 and 3.80 dB, M1's current
  there at code 8 fell 14%, and its rise from 1.08 to 1.32 V fell from 20% to 10%. The new loop rang (an
  impedance peak of 2.07 times its low-frequency value at code 15, ss_hot) with the old 1.35 pF at VB1 and
  2 pF at the follower's gate. Fix: 8 pF at the follower's gate as the dominant pole, 0.3 pF at VB1 and a
  9 uA pull-down, which leave a peak of 1.21 at most (bias_loop bench). The start-up bench's reference
  operating point needed a hint for the new node at ss transistors with bcs passives at -40 C. With this
  cell the reach is at least 3.62 dB at every crossing and 4.09 dB at the four corners, and the largest
  step 0.67 dB (schematic bias cell with the extracted LNA of commit 983f351, before the second channel).

## OTA at 0.6 mA for two channels

The OTA was redesigned for two instances inside the power row: at most 0.6 mA each with its CMFB, start-up
and a 10 uA reference, at most 5 nV/sqrt(Hz) at its input at 1 MHz, and a class-AB output that carries the
zero-IF baseband current at the compression point. Figures are from the cell's own benches (`signoff sim
signoff/ota.toml`), schematic unless marked.

- **CM phase margin of 24 degrees at tt.** CMFB branches of 10 uA with a mirror ratio of 11 put the pole of
  the load gates too low. Fix: 20 uA branches, a ratio of 5.5 and 60 kohm of degeneration (ota_tia bench).
- **Unity-gain frequency of 186.5 MHz at ss_hot.** The 1.35 pF sense capacitors loaded each output
  differentially in the open-loop bench (198.2 MHz at ss_hot and 190.3 MHz at ss_bcs_hot extracted). Fix:
  0.6 pF sense capacitors and a retuned nulling resistor (ota_open bench).
- **Differential margin of 51 degrees at ff transistors with wcs passives, -40 C, with Rz of 3.2 kohm.** The
  zero held the TIA's loop gain near 10 dB up to about 100 MHz. Fix: Rz of 2.2 kohm (ota_tia bench).
- **Output drive of 131 uA with a 40 um output PMOS and 10 um sink copies.** Each output had only 0.19 V to
  either rail. Fix: a 60 um PMOS and 15 um sinks (ota_drive bench).
- **Quiescent current of 850 uA.** The class-AB sink mirrors a 1/6 copy of the opposite output PMOS three
  times, and the two ratios must multiply to the fixed split; a mismatched pair of ratios set the wrong
  output current. Fix: ratios of 1/6 and 3 (ota_open bench).
- **CM loop gain of 2.3 dB at ss_hot, output common mode 67 mV high.** Loads of L = 2 um needed 0.83 V of
  gate drive, which left the CMFB pair in triode (40 mV of Vds). Fix: loads of L = 1.5 um, 20 to 24 dB of CM
  loop gain (ota_tia bench at ss_hot).
- **A second operating point.** Two variants that were dropped (a 60 um output PMOS with 1/4 copies) settled
  with the TIA's output common mode at 0.874 V at ss_hot, ss_bcs_hot and ff at 85 C and 1.08 V. Its cause was
  not traced. The design kept lands at VDD/2 at all ten corners of its configuration, from the operating
  point and from both supply ramps (ota_startup bench).
- **Drive read 178 uA or 139 uA with the same circuit.** The first figure took a 1 dB drop of the incremental
  gain, which dips to 0.84 near 140 uA where an output PMOS cuts off. Fix: the drive is the output current
  at 1 dB compression of the large-signal transimpedance, as for the receiver's compression point, and the
  bench also prints the compression at 150 uA.

## Receiver with two channels

Figures are from `signoff sim` of the benches named, on the extracted lna, mixer and ota with their fingers
joined and the schematic bias, gatebias and tia_fb, at tt unless marked.

- **Gain 3.4 dB low with the 25% LO.** With the in-phase receiver's Rf of 2.07 kohm the chain read
  29.64 dB. The 25% factor sqrt(2)/pi takes 3 dB, and the commutating switches lose about 0.36 dB more. Fix:
  Rf of 3.0 kohm (32.99 dB with the first OTA).
- **Gain 0.33 dB low after the new OTA and the bias fix.** The chain read 32.67 dB with Rf of 3.04 kohm.
  The commutating RF transfer fell from 32.2 to 30.6 mS while the held-switch transfer fell only from 33.65
  to 33.19 mS. Fix: Rf of 3.16 kohm, 32.99 dB.
- **Baseband corner of 6.0 MHz with the new OTA.** Its wider bandwidth moved the corner with Cf at 6.5 pF.
  Fix: Cf of 8.2 pF in two MIM units a side (each under the kit's 8 pF), 4.8 MHz at tt (baseband bench with
  a 1.15 kohm source), with the chain settled to 0.016 dB over its last 50 ns at ss_hot.
- **Two ngspice traps in the lna bench.** A loop variable followed by a dot in a file name is dropped, so
  `noise_summary_h$k.txt` was written as `noise_summary_h`; and a frequency kept with `let` vanishes once an
  `ac` run opens a new plot, so the next noise run stopped with "Frequency of 0 is invalid". Fix: the
  harmonic runs are written out with literal frequencies and file names.
- **An extra `ac` before the noise runs broke `setplot noise1`** in the baseband bench. Fix: the 1 MHz
  noise-gain run comes after the noise runs.
- **The LNA noise figure read 1.1 dB high.** The cells whose RF noise is left out of the LNA figure were still
  named by the in-phase receiver's instances (`.xota.`, `.xfb.`), so the new `xotai`, `xotaq`, `xfbi` and
  `xfbq` counted in the LNA figure (4.21 dB against 3.06 dB on the same run). Fix: the names of both
  channels' instances.
- **A baseband bench held at the rail.** While the OTA was being redrawn, its extracted netlist and its
  schematic briefly disagreed, and the TIA's inputs and outputs sat at 0.996 V with a transimpedance of 22
  to 44 ohm. The bench was run again once the cell's configuration passed.
- **Gate bias over the bias budget.** With a 10 uA divider, the bias cell and the gate bias drew 0.205 mA
  against 0.2 mA (chain bench). Fix: a 4 uA divider, 0.199 mA in all.
- **A planted fault that is caught at one corner only.** Rf left at the 50% LO's 2.07 kohm moves the
  model's reading at the middle code about 3.4 dB down, to 29.63 dB at tt, 29.52 dB at ss_hot and 29.47 dB at
  ff_cold against the row's 29.5 dB. It is kept, and a second fault that the row catches at every corner was
  added: Rf drawn 1 um wide with the 2 um device's length (39.35 dB at tt). With the model's commutation
  factors the first fault reads 29.08 to 29.40 dB at tt, ss_hot and ff_cold and 30.41 dB at ss_cold (run D).

## Model with two channels

- **The model reads the gain 0.36 to 0.53 dB high** (trim bench, four corners), against 0.15 to 0.36 dB for
  the in-phase receiver. The commutating RF transfer at code 8 is 0.922 of the held switch's (0.956 with the
  50% pair). With 25% phases the switches up-convert part of the baseband current to the LO harmonics, which
  acts as a shunt on the rf node that the held switch does not have. The trimmed gain then lands low by the
  same amount (32.17 to 32.88 dB). Not fixed: model_agreement (1 dB) and conversion_gain (32 to 34 dB) are
  met, and the shunt is not in the model.
- **The start-up bench's reference fell dead again.** The first clean-clone run of the two-channel receiver
  failed the crossings' startup row at ss transistors with bcs passives and -40 C: the operating point that
  the ramps are held against did not converge (gmin and source stepping failed) and came out with core A at
  -49 uV, although both ramps reached the live state. The 4 uA gate-bias divider had tipped it; the 10 uA
  divider converged, and so did neither a 6 uA cascode-gate divider in the bias cell alone nor more
  iterations and steps. Fix: hints near the live state for the squarer, the VB1 follower, the three cores'
  resistors, the cascode gate and the gate bias, with the 4 uA gate bias and the 6 uA cascode-gate divider;
  the reference converges at the four corners and the seven crossings (`signoff sim` of the startup bench).

## Yield run

- **Two mismatch samples gave no figures.** `make yield` on the clone of commit 783bbe2 ran 30 samples at tt;
  in samples 12 and 21 the lna bench stopped with "timestep too small", so the model bench printed nothing
  for them. Cause: every operating point of the lna bench, one for each code after `reset`, failed Newton and
  both kinds of gmin stepping and was found only by source stepping. In sample 21 (seed 21) source stepping
  failed too at one code, and the transient operating point that ngspice falls back to stopped. Sample 12
  failed the same way at another code. The lna bench of that commit, run alone with the sample's seed in the
  header, reproduced both. Fix: the lna bench carries the startup bench's live-state hints (`.nodeset` on the
  bias cores, the squarer, the VB1 follower and both OTAs' outputs and CMFB). Every operating point then
  converges by Newton alone, in samples 12 and 21 of both that commit and the drawn quad, and the transfers
  of the nominal and sample runs agree with those found by source stepping to six digits.

## Drawn tia_fb

- **Wiring resistance in Rf.** The first drawing had single Via1 cuts, 0.3 um Metal1 risers and 2x2 via
  stacks. A one-off extraction with wire resistance showed 68 ohm (2.1%) added to each Rf, which a
  capacitance-only netlist never shows. Fix: full-width risers, eight cuts at each link end, 4x3 stacks at the
  port ends and 1 um Metal2 links, which leave 17.5 ohm (0.54%) a side and 0.01% between the sides.
- **Metal2 minimum area.** The single-cut Metal1 to Metal3 via at the VSS tie failed M2.d. Fix: a Metal2 pad.
- **One Rf device against four drawn units.** LVS joins series units and compares the total length, so one
  24.6 um device failed by 3.3%, and one 23.78 um device matched but simulated 3.3% low, because four units
  have three more pairs of end contacts. Fix: the schematic lists the four units, 5.945 um each, which give the
  old device's 3.21 kohm at tt within 0.03% (-0.5% to +0.6% at the corners, row rf_split).
- **via_stack sizes.** The kit's via_stack PCell raises a TypeError when vn_columns and vn_rows come as
  strings, unlike the other PCell parameters. They are given as integers.

## Drawn switch quad

- **RF bus short of the outer gate risers.** In the first drawing the RF bus ended at the I+ units' RF vias,
  so I+'s gate crossed no RF wire and coupled 0.38 fF to RF against 0.80 to 0.89 fF for the other three
  (capacitance-only extraction). Fix: the RF bus runs past the outer risers, so all eight cross it.
- **Gate couplings set by the track order.** The first order of the Metal5 feeds ran I+ and Q+ side by side,
  and the couplings between adjacent phases came out 2.56, 1.20, 0.93 and 0.12 fF. Fix: the order I-, I+ |
  Q-, Q+ at 2 um, with the short steps out to the feeds on Metal4; every bus keeps four crossings, and the
  couplings are 1.05 to 1.75 fF.
- **IF via resistance.** With 2x2 via arrays each unit's IF path was 3.2 ohm, mostly cuts at 9 ohm each.
  Fix: 3x3 arrays and 1.2 um wires, 1.8 ohm a path, and Ron at tt from 87.2 to 86.3 ohm.

## Model's commutation factors

- **The TIAs settle too slowly for a short quad bench.** With only the TIAs on the IF nodes, the switch
  currents had not settled after 100 ns a phase: k_rf read 0.877 at 41 ns and 0.921 at 98 ns, on its way to
  about 0.930 (a time constant near 32 ns). Until the TIA outputs have charged Cf, the IF nodes carry a
  baseband voltage that the switches translate back to RF. Fix: 100 nH across each channel's IF nodes in the
  quad bench, which takes the DC current within about 1 ns and is 1.5 kohm at the LO frequency against Cin's
  11 ohm. The factors are then those of the quad into a baseband short, and the baseband bench's
  transimpedance, driven from the translated source resistance, counts the share that the source takes.
  At 20 ns a phase, k_rf times k_bb is within 0.04% of a 41 ns run at tt and ff_cold.
- **The factors against the commutating receiver.** The commutation bench (`signoff sim` at the four corners,
  300 ns a phase, extracted quad and tia_fb) meters the whole receiver's switch currents; its k_rf is its RF
  transfer over the lna bench's held transfer at code 8. The model bench gives the quad bench's factors.

  | Corner | k_rf, quad | k_rf, receiver | k_bb, quad | k_bb, receiver | Model at code 8 (dB) | Receiver at code 8 (dB) |
  | --- | --- | --- | --- | --- | --- | --- |
  | tt | 0.9355 | 0.9202 | 0.4575 | 0.4550 | 32.964 | 32.959 |
  | ss_cold | 0.9161 | 0.9049 | 0.4595 | 0.4581 | 33.983 | 33.987 |
  | ss_hot | 0.9169 | 0.8962 | 0.4594 | 0.4564 | 32.676 | 32.698 |
  | ff_cold | 0.9469 | 0.9380 | 0.4560 | 0.4544 | 32.927 | 32.910 |

  The receiver's gains at code 8 come from its runs at the 4 ps step ceiling. On schematic cells at tt, with the TIAs as the only load
  and 300 ns a phase, the Norton network, the real LNA and the whole receiver gave k_rf of 0.9308, 0.9299
  and 0.9295 and k_bb of 0.4554, 0.4549 and 0.4549.
- **A Norton network fitted at the LO frequency alone.** A series R and C that matched the LNA side at fLO
  was 61 - j17 ohm at 3 fLO against the real 15 - j41 ohm, and read k_rf 1.5% low. Fix: a series C into R in
  parallel with C, exact at fLO and fitted at 3 and 5 fLO.
- **Factors metered into the TIAs alone count a loss twice.** The receiver's own factors (commutation bench)
  read 1 to 2% below the quad bench's, because part of the baseband current is lost in the translated source
  resistance before the meters, and the baseband bench's transimpedance already removes that share. Used
  with it, they would leave the model about 0.18 dB low at tt.
- **Bench limits on a loaded machine.** With 13 to 17 jobs on 8 cores, signoff stopped the commutation bench
  (30 minutes) and a trim run (45 minutes), and the project's own 30-minute limit inside `spice.run` stopped a
  chain. The runs were repeated on a quiet machine, and `spice.run` has no limit of its own any more.

## CI time

- **Attempt 1: a 6 ps step ceiling.** The long transients kept 300 ns a phase and went from a 4 ps to a 6 ps
  step ceiling. The gain moved by at most 0.010 dB and chain_settling stayed at 0.0155 dB or less at tt,
  ss_cold and ss_hot, and a 30 ns cut of the chain deck took 6965 time points against 9380. `.ci/run` on a
  clean clone of commit 353efb6 still took 3654 s and 413 CPU minutes, against 25 minutes and 170 CPU minutes
  and twice the CPU time of the earlier clean-clone run (203 minutes). The chain's cost per time point with
  the extracted quad and tia_fb is about 1.1 times that of the earlier netlists in the same cut, and the
  quad bench and the faults' rebuilds add about 40 minutes, so most of the rise is not explained yet. Not
  fixed; the row stays in `signoff/pending`.
- **Cause of the doubled CPU time: the machine under load.** Run D's tt chain deck, rerun alone on this
  machine, took 640 s of CPU against 1381 s of wall time in run D. A 100 ns, one-phase cut of the same deck
  took 58 to 61 s alone or two side by side, and 84 to 89 s each with four, 81 to 86 s with six and 82 to 115 s
  (mean 101 s) with eight side by side. Eight runs at once therefore cost 1.47 times the CPU time of one, and
  the machine gives about 4.8 times the throughput of one run, not 8. The earlier clean-clone runs' chain
  times (480 to 653 s at 4 ps) cannot be reached by these netlists on this machine under load, whose 4 ps run
  of the same deck took 678 to 781 s with eight side by side.
- **Bench options that never took effect.** `reset` drops every option set in a control block, which ngspice
  does silently. The chain and quad benches set `method=gear reltol=1e-4` before their phase loops, so every
  chain, trim, p1db and quad figure so far came from ngspice's defaults (trapezoidal, reltol 1e-3): a 5 ns cut
  of the chain deck gave the same 1170 time points and 3020 iterations with and without the line, and 1706 and
  5029 with the options on a `.options` line. The void lines are gone, and the decks say which integration
  they use. The slow ramps of the startup and ota_startup benches run after a `reset` too and now say that
  they run at the defaults; their rows are met there.
- **Attempt 2: the solver, the netlist and the scripts.** The figures stay the same in each step.
  - KLU in place of Sparse in the chain and quad decks, which have no `.noise`: the same iterations and the
    same figures to every printed digit, in 0.85 of the time (a 20 ns profile with `perf` put 17% of the time
    in Sparse's factorization; the quad bench at tt took 53.4 s against 62.1 s).
  - Dummies with all four terminals on one net carry no current and their capacitances are shorted, yet each
    was a PSP evaluation at every time point. `rxfe/merge.py` leaves them out (one in the quad, one in each
    OTA, 3 of 113 devices). Mismatch draws follow the device order, so each fixed-seed sample is a new draw.
  - The quad bench takes a 6 ps step ceiling instead of 4 ps: 37.4 s against 53.4 s at tt, with k_rf·k_bb
    0.1% higher (8 ps: 34.6 s and 0.17%).
  - The lna bench's script summed the noise shares with a search over every pair of device names: 167 s for
    the 19 noise summaries of one run, on every corner and crossing. A search over each name's own prefixes
    gives the same figures in 0.9 s.
  - The lna and quad benches' live-state hints were set at tt, so at the cold corners and crossings every
    operating point of the lna bench went through gmin stepping, some also through source stepping (45 and
    4 at ss_cold, 45 and 25 at ss_bcs_cold). With nb2 following vdd more steeply and hints on the OTAs'
    first-stage outputs, all four corners and seven crossings converge directly: ss_cold 59.0 to 9.4 s,
    ff_wcs_cold 74.0 to 8.5 s and ss_bcs_cold 101.4 to 9.4 s, the quad bench at ss_cold 38.1 to 30.6 s.
    ngspice cannot use the temperature in a `.nodeset` value. The figures agree with the earlier runs within
    2.3e-5 except at ss_cold, ff_hot_low and ff_wcs_cold (up to 1.5e-3, for example nf_code_5_db 3.0167 to
    3.0122 at ff_wcs_cold), where a run with reltol 1e-5 showed that both solutions lie within the
    operating point's tolerance.
- **Attempt 3: a 10 ps step ceiling and the configurations side by side.** The tt, ss_cold and ss_hot chain
  decks of run D ran at 4, 8, 10 and 12 ps, eight at a time with KLU. Against 4 ps the I gain moved by
  +0.0091, +0.0216 and +0.0189 dB at 8 ps, +0.0075, +0.0197 and +0.0182 dB at 10 ps and +0.0084, +0.0140 and
  +0.0208 dB at 12 ps (Q by at most 0.0136 dB), with chain_settling at 0.0156 dB or less. The change does not
  fall steadily with the ceiling, because the LO sources' eight breakpoints a period set most time points
  (93,700 a phase at 4 ps, 57,850 at 8, 49,800 at 10, about 47,000 at 12). Only 10 ps meets the 0.02 dB
  gate at all three corners, by 0.0003 dB at ss_cold, and it was adopted. The six configurations also run
  side by side. `.ci/run` on a clean clone of commit 4af0e52 (run E) then took 2043 s and 201 CPU minutes
  and failed: two planted faults rebuilt the layouts at once, and the kit's PCell library, which writes its
  preprocessed modules under fixed names in the temporary folder and deletes them once loaded, broke one
  KLayout run (`/tmp/bondpad_code_pre.py` missing). Each KLayout run and each configuration now has a
  temporary folder of its own. Run F, on a clean clone of commit 2eeeaa5, was green in 1933 s and 188 CPU
  minutes, while another worker's short runs took about 800 s of CPU beside it. The 16 long transients took
  7979 s of it, about 500 s each with eight or more runs side by side. Still missed; the row stays in
  `signoff/pending`. Not tried: the three phases of the trim and p1db runs side by side (the long path, not
  the CPU time), and p1db with two levels instead of three.
- **Attempt 4: an LO without breakpoints (not adopted).** In a 30 ns cut of the tt chain deck, 4990 time
  points took 13,810 iterations, 0.72 ms of device evaluation each; a period took 68 points, of which the
  10 ps ceiling alone asks 41. The other 27 follow the PWL sources' eight corners a period, after each of
  which ngspice restarts with a first-order step a tenth of the last. Four B-sources of time alone, each the
  same trapezoid with its corners rounded over 3 ps (the linear edges convolved with a logistic pulse),
  needed 3011 points and 8533 iterations, about 0.7 of the time with their own evaluation. But the I gain
  moved by -0.105, -0.152 and -0.136 dB at tt, ss_cold and ss_hot (32.8616, 33.8547 and 32.5801 dB against
  32.9665, 34.0066 and 32.7161 with the PWL sources at 10 ps), far over the 0.02 dB gate. The same B-sources
  at a 4 ps ceiling gave 32.8684 dB at tt, so that description is settled in its step, and the 0.1 dB lies
  between the two descriptions of one LO: the 3 ps rounding, or the first-order restarts at the PWL corners.
  Which is nearer the circuit was not settled; the quad bench, and so the model, uses the same PWL LO as the
  receiver runs. The PWL sources stay.
- **Attempt 5: identical runs made once, and all long runs started at once.** Three of the 16 long
  transients repeated another: the p1db's -50 dBm level and the trim at tt (code 8) are the chain bench's tt
  run, and the trim at ff_cold (code 8) is the chain bench's ff_cold run. The model bench also ran the same
  lna, baseband and quad decks as the trim at every corner and sample. `rxfe/store.py` keys each ngspice run
  by all that it reads (the deck, every included file followed through `.include` and `.lib` with whole-line
  comments left out, the `.spiceinit` with its OSDI models, ngspice's version); a run whose key has finished
  takes that run's files, and runs of one key side by side wait on a lock. The chain bench became a command,
  as trim and p1db are, to take part. And signoff, which gives a configuration one run slot a core and
  starts the runs in the order of its rows, started the five trim samples only after the corners' long runs
  had ended; the receiver now gets 16 slots. `.ci/run` on a clean clone of commit 338514b (run G) was green in
  1389 s and 169.4 CPU minutes (10,042 s user, 120 s system), with every figure of every configuration equal
  to run F's. The 13 long transients took 6971 s of CPU (about 530 s each, with more runs than cores), the
  model bench 48 s against 546 s. Both targets were met, the CPU time by 0.6 minutes only.
- **Attempt 6: the slow supply ramps at a 100 ns ceiling.** The startup benches' 100 us ramps ran at the
  10 ns ceiling that their `tran 10n` line sets, 12,015 points each, on Magic's netlist of the OTA as written
  (151 devices) in the OTA's own configuration. At 100 ns every slow_ figure of the 22 startup runs of run G
  (OTA at its eleven corners, receiver at four corners and seven crossings) agreed within 7e-7 (relative),
  in about a third of the time (the OTA's at tt: 15.8 s against 45 s alone). Those runs took 1087 s of CPU in
  run G. Adopted. `.ci/run` on a clean clone of commit aea94a1 (run H) was green in 1383 s and 172.5 CPU
  minutes (10,226 s user, 126 s system): the startup runs took 556 s against 1087 s, but every other part
  took 5 to 10% more CPU than in run G on the same work (the 13 long transients 7461 s against 6971 s), so
  the CPU time missed by 2.5 minutes. A last run on commit 964e10e (run I), whose only change to a bench
  routes the p1db's levels through the same function as the others with the same decks, took 1583 s and 194.0
  CPU minutes for the same work: its 13 long transients took 8538 s against 7461 s. The load of the machine
  moves a whole run by more than 10%, so both targets were met once (run G) and missed in the last run.
- **Two faults of the store, found by its tests before use.** The first key held the include lines' paths,
  which differ between benches for the same content; each include's name is now replaced by the digest of its
  text. A file's digest was then kept while the file was unchanged even when a file that it includes had
  changed; a kept digest is now used only while every file below it is unchanged too.
- **Attempt 7: the PWL LO as B-sources (not adopted).** The same PWL pattern of each phase, written as a
  B-source of the time folded into one period, carries no breakpoints, so it shows what the restarts at the
  corners do apart from attempt 4's rounding. A 30 ns cut took 3011 points and 8627 iterations against 4990
  and 13,810. Against the PWL sources at 10 ps the I gain moved by -0.0158, -0.0333 and -0.0261 dB at tt,
  ss_cold and ss_hot (Q by at most 0.0174 dB), with chain_settling at 0.0154 dB or less: over the 0.02 dB
  gate at ss_cold and ss_hot. Against the PWL sources at 4 ps it lies -0.0083, -0.0136 and -0.0079 dB off,
  nearer than today's 10 ps (+0.0075, +0.0197 and +0.0182). So most of attempt 4's 0.1 dB was the 3 ps
  rounding of the corners, to which the gain is that sensitive, and the restarts make 0.02 to 0.03 dB.

## OTA loop with the LO stopped

- **Differential margin of 54.1 degrees at ff_cold with the LO stopped.** The ota bench held I+ on, so both
  loop margins were measured with one switch conducting. A conducting switch ties its TIA input through Cc
  to the LNA, which adds to Cin and lowers the feedback factor above a few MHz. With the LO stopped every gate
  rests at VG and no switch conducts, so the loop crossed over at 144 MHz against 124 MHz with I+ held on,
  nearer the OTA's output pole. The new ota_lo_stopped bench read 54.1 degrees at ff_cold (64.4 at tt) and
  55.1 degrees at ff transistors with wcs passives, -40 C and 1.32 V (`signoff sim` of `signoff/rxfe.toml`
  and `signoff/crossings.toml`, extracted core, bias and gatebias as schematics).
- **A shorter nulling resistor (not adopted).** Rz of 14 um (1.8 kohm) moves the zero up and gave 61.9
  degrees at ff_cold, but the OTA's open-loop unity-gain frequency fell to 187.6 MHz at ss transistors with
  bcs passives at 85 C (row `ota_ugf` of `signoff/ota.toml`, 200 MHz; 212.5 MHz before). At 16 um it is
  205.5 MHz there; its margin was not run. A Miller capacitor of 44 um gave only 55.6 degrees at ff_cold;
  its unity-gain frequency was not run.
- **Fix: Cin of 7.8 pF a side (72 um, was 6 pF).** The margin with the LO stopped is 59.5 degrees at ff_cold
  and 61.2 at the wcs crossing, and with I+ held on 67.6 at ff_cold (63.6 before). The baseband bench at tt
  moved its corner from 4.81 to 4.84 MHz and its output noise at 1 MHz by 0.05%. The trim table moved by at most
  0.0012 dB (`make table`). The ota_tia bench of the OTA's own configuration keeps its 6 pF, the harder case.
