Design review
=============

The plan was reviewed before design work by reading and hand calculation, and the plan was then fixed.
A second review of the plan added cases A to C. The table keeps each failing case, its severity, the fix
(or the reason for none) and the test or run that covers it. The failing cases carry the reviews' own
figures; the figures in the fixes come from the ``signoff run`` of commit 573ae4c, or, where they describe a
step on the way, from the schematic runs described in ``doc/failures.md``. Rows and benches are those of
``signoff/rxfe.toml``; a row still missed is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The gain follows x/((Rs+Rg)+(Rs-Rg)x) with x = gm1(code)/gm1(8), not R(8)/R(code). Linear segments
       reach only +2.2/-2.5 dB at tt, and a 30.0 dB reading at ss_hot trims to 31.9 dB.
     - high
     - Per-code table from the lna bench at tt (``make table``), an error where no code brings the gain within
       0.5 dB, binary segments after a squarer in the bias cell, and a cascode on M1 (change review below),
       without which the reach was only -3.1/+1.9 dB.
     - Rows ``trim_reach_down`` and ``trim_reach_up`` (lna bench, every corner), the trim bench, and
       ``tests/test_trim.py`` (a 29.6 dB reading against a +2.2 dB table must fail).
   * - 2
     - At ss_hot, code 15, 4.5 to 4.9 mA through a 166 to 221 ohm Rd leaves M1's drain at 0.01 to 0.27 V.
     - high
     - M1 at 1.4 mA at code 8 in weak to moderate inversion (400 um), 3.5 mA at code 15 at ss_hot, and Rd of
       120 ohm. With the cascode both M1 and the cascode must keep their margin at code 15.
     - Row ``trim_reach_up`` at ss_hot, and M1's and the cascode's Vds minus Vdsat at code 15 printed by the
       lna_feedback bench at every corner (``make review`` for the slow corners).
   * - 3
     - With every output at 0 V the input pair, loads and output stage of the OTA are off: a dead state.
     - high
     - Common-mode start-up in ``ota`` that pulls the first-stage outputs down until the sensed output common
       mode rises. Without it a 100 us ramp at ss_cold ended with the output CM at 6.8 mV.
     - Row ``startup`` (startup bench, 1 ns and 100 us ramps, both cores and the OTA output CM, every corner).
   * - 4
     - ngspice gives the source resistor 4kTR at the circuit's temperature, so NF reads low hot and high cold.
     - high
     - The source resistor is noiseless and the measurement adds 4kT0R with T0 = 290 K. The instance
       parameter ``temp`` was tried first and does not hold a resistor at 290 K in ngspice.
     - ``tests/test_noise.py``: a matched 3 dB pad reads 3.49 dB at 85 C and 2.56 dB at -40 C through ngspice.
   * - 5
     - With both gates biased at VDD inside the cell, the benches cannot hold one switch on.
     - high
     - Gate-bias resistors end at VGP and VGN. The noise, loop and OTA benches hold the on switch's gate at its
       level in the LO's high half (VDD + 0.55 V) and the other at 0 V, because at VDD the on switch has only
       0.6 V of drive (121 ohm at tt, 1.4 kohm at ss_cold).
     - lna bench figures ``switch_on_vgs_v`` and ``switch_off_vgs_v``; ``model_agreement`` waits for the model.
   * - 6
     - With the CMFB sense inside the OTA, a probe at the outputs leaves the CM loop closed.
     - high
     - Sense inputs CMP and CMN. Output CM also returns through Rf to the input pair, so the ota bench breaks
       the CM loop at the OTA outputs with common-mode injection, where every CM path passes.
     - Row ``ota_cm_pm`` and the planted fault ``tests/faults/cmfb_degeneration.patch``, which must fail it.
   * - 7
     - The switch branch loads the drain, so M2 senses less than Rd and alpha is higher than planned.
     - medium
     - Cc of 0.49 pF. Rf was refitted to 3.37 kohm for 33 dB because wT/w came out near 2.1.
     - Re(Zin) with M2 active and with its gate AC-grounded (below), row ``s11`` at the selected code, row
       ``function_typical``.
   * - 8
     - The LNA noise output at M1's drain over-weights the switch's noise and counts it twice.
     - medium
     - Output at the held-on switch's IF node. The OTA's and the feedback network's own noise there at
       2.44 GHz is left out of the LNA figure, because it does not reach baseband and the baseband estimate
       counts them.
     - Row ``lna_nf`` (lna bench); the baseband noise bench comes with the model.
   * - 9
     - Linear segments force a 0.9 dB top step, and a model reading 1 dB off passes into the trimmed gain.
     - medium
     - Budget of 0.4 dB quantization, 0.2 dB table and 0.4 dB model error; largest step 0.67 dB at tt.
     - Rows ``conversion_gain`` (four corners) and ``gain_mismatch`` (five samples).
   * - 10
     - CPU time was under-counted; a long p1db search or faults on trim rows would not fit CI.
     - medium
     - p1db uses four levels with its minutes set; the planted fault aims at the ota bench.
     - One timed ``signoff run``, with the bench times in the README.
   * - 11
     - An LO starting at 0 V or before the TIA settles overstresses the switches.
     - medium
     - The bench LO starts at its mean level; the datasheet states that the LO starts once the supply has
       settled.
     - Rows ``switch_gate_source`` and ``switch_gate_drain`` (chain bench, every corner).
   * - A
     - An ota bench with both switches on joins INP to INN, the loop crosses near 1.4 MHz and the margin reads
       above 90 degrees.
     - high
     - The ota bench holds one switch on and the other off through VGP and VGN.
     - Row ``ota_pm``.
   * - B
     - The DSB figure used the LNA noise of the middle code, while a chip trimmed to code 0 has 1/x more
       M1 noise.
     - medium
     - The trim bench runs the LNA noise analysis at the selected code and prints it against the 4.5 dB
       limit; the model's DSB figure will take that F_LNA.
     - Row ``lna_nf_selected`` (trim bench); ``dsb_nf`` waits for the model.
   * - C
     - The LNA's noise-feedback loop had no stability check; an out-of-band oscillation at code 15 would pass
       every row.
     - medium
     - A double-injection probe at M2's gate, swept from 1 MHz to 100 GHz at codes 0, 8 and 15.
     - Row ``lna_loop_stability`` (least distance of T from -1 at least 0.5, every corner).

Records from the ``signoff run`` of commit 573ae4c (schematic, lna_feedback bench): M1's Vds minus Vdsat at
code 15 is 0.062 V at ss_cold and 0.089 V at ss_hot (the cascode's 0.271 and 0.185 V); Re(Zin) at tt, code 8
is 41.99 ohm with M2 active and 41.99 ohm with its gate AC-grounded.

Change review: a cascode on M1
------------------------------

The first cut could not trim 3.5 dB either way (finding 1), so a cascode was added to ``lna``, with its gate at
0.78 VDD from an rppd divider. Because this changes the LNA's contents, the change was reviewed again by a
reviewer with no part in it, from the requirements, the plan and the change with its first results. The
figures in CR1 to CR3 come from schematic runs of a separate testbench with ideal bias sources at the corners
named, and CR1's ratio also from the lna_feedback bench in the run of commit 573ae4c.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR1
     - With the loop opened at M2's gate (a dummy M2 keeping the drain load), Re(Zin) at tt, code 8 is
       41.8 ohm against 41.7 ohm closed: the noise feedback does not set the match, where the plan expects
       a factor of 1.7 to 2. Without the cascode it added only 3.9 ohm. The drain voltage that M2 senses is
       nearly in quadrature with M1's current, because the drain node is strongly capacitive, so the
       returned current moves only Im(Zin).
     - high
     - None yet. A phase-lead coupling into M2's gate and a larger M2 were tried in a scratch copy and moved
       only the reactance. Making the sensed voltage resistive without an on-chip inductor is a plan-level
       question.
     - Row ``noise_feedback`` (lna_feedback bench, every corner), which fails and stands in
       ``signoff/pending``.
   * - CR2
     - Behind the cascode M1's Vds (MID) no longer equals the VB1 replica's, and the two move apart over the
       corners: M1 carries 0.79 times its mirrored current at ss_cold and 1.24 times at ff_cold.
     - medium
     - Every short diode in the bias cell, the VB1 replica among them, has a cascode whose gate is at 0.78 VDD
       from the cell's own divider, the LNA's ratio. M1 then follows its replica within about 6%, with no new
       port.
     - Rows ``function_corners`` and ``conversion_gain``; lna bench ``gain_code_8`` at every corner.
   * - CR3
     - The plan's gain law no longer holds: at x = 0.56 and 2.15 the law gives -3.55/+3.67 dB, the circuit
       -4.4/+4.4 dB, because the input's active real part hardly moves with gm1.
     - medium
     - The per-code table already comes from transistor runs; the model's G(code) must too.
     - The model's G(code) comes from the lna bench's switch current at every code; row ``model_agreement``.

Review of the first cut and of the revised LNA plan
---------------------------------------------------

The first cut was read as netlists and run at tt, code 8, with meters in series with the LNA's devices, and the
revised LNA plan was then reviewed by reading and hand calculation. The failing cases carry the review's own
figures. The fixes name the runs behind their figures: ``signoff sim`` of the benches named on the working
tree of this change, and the whole ``signoff run`` recorded in the README. Rows are those of
``signoff/rxfe.toml`` and ``signoff/crossings.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Re(Zin) is 41.99 ohm with the loop closed and with M2's gate AC-grounded. Zd is 52.5 - j52.4 ohm and
       the fed-back current lands nearly in quadrature with the input current, so it moves only Im(Zin).
     - high
     - The LNA follows the phase budget: Cc of 5.4 pF and switches of 10 um make the switch branch resistive
       and low in impedance, M2 is 280 um at 1.8 mA, the cascode 160 um with its gate at 0.84 VDD, and Ls
       0.3 nH. On the extracted LNA at tt the Ls ratio is 1.51 and Zd is 45.9 ohm at -19.9 degrees. The
       whole-input ratio stays near 1.1 because the loss of Lg and Ls does not scale with the feedback.
     - Rows ``ls_ratio`` (at least 1.3), ``ls_ratio_stretch`` and ``noise_feedback``, which is missed and
       listed in ``signoff/pending`` with three recorded attempts (lna_feedback bench, every corner).
   * - R2
     - The chain reads 0.18 dB low at 200 ns at tt, with a time constant near 50 ns against Rf·Cf of
       32 ns.
     - medium
     - A differential current step into the TIA alone settles with Rf·Cf (30 ns). In the chain the switch
       branch's share of the LNA current settles through the OTA's finite gain-bandwidth, which makes the
       virtual ground inductive (about Rf over the gain-bandwidth in radians, 5 uH), and the tail grows to
       50 ns at tt. Halving the Miller capacitors took it to 40 ns but cost the CM margin (49 to 54 degrees).
       The 5 MHz corner alone needs about 250 ns for 0.05 dB, so the chain runs 400 ns. R12 later found the
       tail to be the TIA's own corner with the translated source, and moved it back to 5 MHz.
     - Row ``chain_settling`` (at most 0.05 dB, every corner): 0.005 dB at tt and 0.015 dB at ss_hot in
       the clean-clone run of commit 6131cb4, 0.0005 and 0.0015 dB in that of commit 217e251.
   * - R3
     - The held-switch benches stand in for the commutating circuit at the input.
     - found sound
     - The input's fundamental with the LO running gives 42.0 + j4.9 ohm against 42.0 + j4.5 ohm held.
     - None needed.
   * - R4
     - With most of Re(Zin) in the fed-back term, the match scales with gm1 and the gain compresses. At 2 mA
       for code 8, code 15 needs 7.2 mA and leaves the drain at 0.24 V at 1.08 V.
     - high
     - M1 at 1.42 mA at code 8 and 3.68 mA at code 15 (tt); the cascode keeps Re(Zin) steady over the codes.
       The lna bench prints the source current, the drain voltage and S11 at code 15.
     - Rows ``trim_reach_down``, ``trim_reach_up`` and ``trim_step`` (lna bench, every corner and every
       crossing).
   * - R5
     - M2's gate loads the node that it senses. A wide M2 near weak inversion has fT2 near 2 GHz, which alone
       turns Zd by about 44 degrees.
     - high
     - M2 at 1.8 mA with gm2 of 23 mS and fT2 near 21 GHz at tt (extracted LNA). Zd still sits at -20
       degrees against a budget of 10, about 11 of them from M2's gate by the schematic's figures.
     - Row ``ls_ratio`` at ss_hot and ff_cold; gm2 and fT2 printed by the lna_feedback bench.
   * - R6
     - The phase allocations added to 40 degrees against 30, and M2's own lag had none.
     - medium
     - Budget of 8, 7, 10 and 5 degrees and the Ls ratio as the target. On the extracted LNA at tt M1 lags
       10.0 degrees beyond 90 (mostly Cgd feeding through), the cascode 10.6, Zd 19.9 and M2 3.2, so M1, the
       cascode and Zd are over budget. The ratio is met because |fb| is 0.94.
     - Each angle printed by the lna_feedback bench at every corner.
   * - R7
     - Quantization, table and model errors spent the whole ±1 dB, and settling came on top.
     - medium
     - Budget of 0.35 dB quantization (no step above 0.7 dB), 0.15 dB table, 0.35 dB model and 0.05 dB
       settling.
     - Rows ``trim_step``, ``chain_settling``, ``conversion_gain`` and ``gain_mismatch``.
   * - R8
     - The squarer and its VB1 replica have no start-up of their own, and the start-up bench did not watch
       them.
     - medium
     - The start-up bench watches M1 by the drop across Rd and the LNA's source current (M1 and M2) through
       Ls, read from nets so that the extracted LNA serves.
     - Row ``startup`` at both ramps, every corner and every crossing.
   * - R9
     - Without the cascode the Ls ratio reaches 1.5 but the trim collapses; with it, 1.27 to 1.38. The
       whole-input ratio stays near 1.1 even at an Ls ratio of 1.5.
     - high
     - The cascode stays. The Ls ratio is held at 1.3 with 1.5 as a stretch, and ``noise_feedback`` stays a
       listed miss with this analysis.
     - Rows ``ls_ratio`` and ``ls_ratio_stretch``.
   * - R10
     - At ss transistors with bcs passives, 85 C and 1.08 V the reach up is 3.44 dB.
     - medium
     - Core A's and core C's PMOS at 32/4 um give the long NMOS of core A its drain voltage back at code 15.
     - Row ``trim_reach_up`` of ``signoff/crossings.toml`` at ``ss_bcs_hot``.
   * - R11
     - Magic writes each finger as a device of its own, and the kit's model then gives about 1.6 fF more gate
       capacitance a finger than one device of the same fingers (M1: 580 fF against 422 fF at 1.5 mA), so
       the extracted LNA with Lg 8.2 nH reads 2.8 dB less gain and 0.9 dB more NF at tt than the same
       netlist with its fingers joined.
     - medium
     - The receiver simulates Magic's netlist with each group of parallel fingers joined into one device of
       that many fingers, as the kit's PCell and its model have them; every wiring capacitor and junction area
       of Magic's is kept. The LNA's own configuration simulates Magic's netlist as written.
     - ``tests/test_merge.py``; row ``lna_cell_s11`` of ``signoff/lna.toml``.
   * - R12
     - Driven from the translated source resistance (573 ohm across the IF nodes at tt), the TIA's corner is
       3.27 MHz with Cf of 15.4 pF, against 5.10 MHz with the source left open (baseband bench, ``signoff
       sim`` at tt on the working tree). The OTA's loop gain at a noise gain of about 8 puts a second pole
       near the Rf·Cf pole; this is also the 50 ns tail of R2.
     - medium
     - Cf of 6.5 pF, one MIM unit a side. In the clean-clone run of commit 217e251 the corner is 5.00 MHz at
       tt and 4.09 to 6.55 MHz over the corners, the OTA's margins are 87.3 to 98.5 degrees (differential)
       and 73.1 to 79.9 degrees (common mode), and the chain settles to 0.0015 dB over its last 50 ns.
     - The baseband bench inside the trim bench (``baseband_corner_mhz``, every corner); rows ``ota_pm``,
       ``ota_cm_pm``, ``ota_cm_pm_hot_low_supply`` and ``chain_settling``.
   * - R13
     - The model reads the gain 0.15 to 0.36 dB below the transistors (32.84 against 33.02 dB at tt, code 8,
       in the clean-clone run of commit 217e251), just over the plan's 0.35 dB for the model at ss_cold. The
       commutation bench at tt splits it: the RF current into the pair while it commutates is 33.2 mA/V
       against 34.4 mA/V held, and the DC current into the TIA is 0.652 of the RF current against 2/pi less
       the 3% that the translated source takes. A DC current driven into the IF nodes with the LO running
       reads 2010 ohm against the model's 2006 ohm, so the translated source itself holds.
     - low
     - None. The conversion gain after trim is still 33.02 to 33.47 dB, inside 32 to 34 dB.
     - Row ``model_agreement`` (at most 1 dB, every corner); the commutation bench (``make review``).
   * - R14
     - At ss_hot the LNA's noise figure rises to 5.5 dB at code 0 and passes 4.5 dB below code 4. Only a part
       whose middle-code reading is about 2 dB above the corner's (32.2 dB, with a sigma of 0.5 dB over the
       mismatch samples at tt) would pick such a code there.
     - found sound
     - None needed.
     - Row ``lna_nf_selected`` (the noise figure at the selected code, every corner); ``nf_code_N_db``
       printed by the lna bench.

Review of the extracted receiver and of the quadrature plan
-----------------------------------------------------------

The extracted in-phase receiver of commit 983f351 was run at four crossings of the whole receiver and with
the held switch's noise metered at the odd LO harmonics, and the quadrature plan was reviewed by reading and
hand calculation. The fixes name the runs behind their figures: ``signoff sim`` of the benches named on the
working tree of this change (extracted ``lna``, ``mixer`` and ``ota`` with their fingers joined, schematic
``bias``, ``gatebias`` and ``tia_fb``), and the clean-clone ``signoff run`` of commit 783bbe2 recorded in the
README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - At ff transistors with bcs passives, 85 C and 1.32 V the trim reaches 3.15 dB down and 3.28 dB up, and
       the tt table overstates the end offsets there by about 1 dB, so a part that needs code 0 or 15 is
       trimmed about 1 dB off.
     - high
     - The VB1 replica ran at a lower Vds than M1, because its cascode sat in triode with its drain at VB1;
       M1's current over the squarer's rose 15% from 1.08 to 1.32 V and fell 26% from code 0 to code 15 there.
       A follower now drives VB1 from the cascode's drain, so the replica sits at M1's Vds (three attempts in
       ``doc/failures.md``). In the clean-clone run of commit 783bbe2 the reach there is 3.71 / 3.86 dB,
       and at least 3.71 dB at every corner and crossing. The trim table is now halfway between the extremes of every corner's and crossing's
       offsets, so no corner's end code is more than 0.47 dB from it (0.78 dB with the tt table).
     - Rows ``trim_reach_down`` and ``trim_reach_up`` of ``signoff/crossings.toml`` at the new corner
       ``ff_hot_high``; row ``bias_replica_loop`` (bias_loop bench) for the new loop; the trim bench once at
       that corner (README); ``tests/test_trim.py`` for the midpoint table.
   * - H2
     - The DSB estimate leaves out the LNA's noise folded from the odd LO harmonics: the noise current into
       the held-on switch at 3 and 5 fLO (1.3e-11 and 1.4e-11 A/sqrt(Hz) at tt) is as large as at fLO, which
       adds about 0.12 to F.
     - medium
     - The lna bench meters the noise current and the signal transfer at 3 and 5 fLO, and the model adds
       them to F with their 1/k^2 weights. The held-on switch's own noise is counted at full weight, so the
       term is an upper bound; harmonics above the fifth are left out. At tt the term is 0.13.
     - Row ``dsb_nf`` (trim bench, every corner), which now carries the folding; ``tests/test_model.py``
       (a known folding sum, a swapped weight and a factor of 2 fail).
   * - H3
     - ``signoff``'s ``table.md`` and ``values.csv`` label every row "schematic", while the netlists simulated
       for ``lna``, ``mixer`` and ``ota`` are the joined extracted ones.
     - low
     - None in the project: this is the sign-off command's labelling. The README and datasheet state which
       netlist each run simulated.
     - Tool note; the verdict and the figures are not affected.
   * - Q1
     - One gate-bias port for four AC-coupled switches puts all four at the same DC gate voltage, so a
       held-switch bench has either all four off or all four on, which halves Zd and drops the Ls ratio to
       about 1.2.
     - high
     - One gate-bias port a switch out of ``rxfe_core`` (VG0, VG90, VG180, VG270); ``rxfe`` ties them to VG
       from the ``gatebias`` divider at 0.75 VDD. The held-switch benches hold I+ at the LO's high gate level
       and the other three at its low level.
     - Rows ``ls_ratio``, ``lna_nf`` and ``lna_nf_selected`` with I+ held on and the other three off; the lna
       bench prints the on switch's VGS and the largest of the three off switches'.
   * - Q2
     - The plan took the OTA's noise gain as 1 + Rf/Rsrc, half the real 1 + 2 Rf/Rsrc, which would have
       allowed 8.4 nV/sqrt(Hz) at the OTA's input and a DSB figure near 7.2 dB.
     - medium
     - The OTA is sized for 5 nV/sqrt(Hz) at its input at 1 MHz (4.57 at tt); the baseband bench prints the
       noise gain (6.4 at 1 MHz at tt with a 1.13 kohm source) and the OTA's input-referred noise, and the model the
       baseband share of F.
     - Row ``ota_input_noise`` of ``signoff/ota.toml``; ``dsb_nf`` at every corner.
   * - Q3
     - At 400 ns a phase, two channels and four LO phases would put CI near 29 minutes on 8 cores.
     - medium
     - The chain runs 300 ns a phase, guarded by the settling row.
     - Row ``chain_settling``; the CI wall time in the README.
   * - Q4
     - An OTA cut to 0.6 mA with a class-A output of 0.1 mA a side would compress near -28 dBm, since each
       output carries about 0.15 mA of zero-IF baseband current through Rf at the in-phase receiver's
       compression point.
     - medium
     - A class-AB output: each sink has a fixed part and a part mirrored from a sixth-size copy of the
       opposite output device, which works down to DC. The OTA draws 0.58 mA at tt with its 10 uA reference
       and carries 0.20 mA at 1 dB of compression in its TIA (``signoff/ota.toml``); the receiver's input
       compression point at tt is -20.2 dBm with both channels running.
     - Rows ``ota_drive`` and ``ota_supply`` of ``signoff/ota.toml``; row ``input_p1db_both_channels``
       (p1db bench at tt), which also prints the stage that compresses first.

R1 is closed without a fix. The ``noise_feedback`` row (Re(Zin) closed over open, at least 1.2) reads 1.10 to
1.15 in the clean-clone run of commit 783bbe2 while the Ls ratio is 1.41 to 1.56. About 16 ohm of the 45 ohm
input resistance is the loss of Lg and Ls, which no feedback scales, so 1.2 needs an Ls ratio near 2, which
R4, R5 and R9 put out of reach with the cascode. The row carries ``out_of_reach`` with its three attempts'
records (``doc/attempts/``) and stays printed as unmet in ``signoff/pending``, best 1.15 at ff_cold.

Review of the two-channel receiver and of the drawn-quad plan
-------------------------------------------------------------

The two-channel receiver of commit 1f9f261 was run from a clean clone (1839 s wall, 203 CPU minutes), and
its trim bench at crossings held out of CI and on three samples of another seed; the plan section "Drawn
quadrature core" was then reviewed by reading and hand calculation. T1 and T2 come from the runs, D1 to D5
from the plan. The figures in the fixes come from ``signoff sim`` on the working tree of this change (quad
and ``tia_fb`` extracted, named in ``doc/failures.md``) and from the clean-clone run recorded in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The trim lands low everywhere: 32.17 to 32.88 dB at the four corners and 32.41 to 32.79 dB over the
       five samples, because the model reads the gain 0.36 to 0.53 dB high.
     - high
     - The model carries two commutation factors at each corner from the quad alone (D1, D2). At code 8 it
       now reads within 0.021 dB of the whole receiver at the four corners, and the trim at tt lands on
       32.96 dB with a model error of 0.0005 dB (trim bench, ``signoff sim`` at tt with five samples: 32.84 to
       33.11 dB, model error at most 0.084 dB).
     - Rows ``model_agreement_budget`` (0.2 dB), ``trimmed_gain_centred`` and ``q_trimmed_gain_centred``
       (33 +- 0.6 dB at every corner) and their mismatch rows over five samples; the review's rerun at the
       held-out crossings.
   * - T2
     - CI takes 30.7 minutes (1839 s) and 203 CPU minutes on 8 cores.
     - medium
     - The long transients keep 300 ns a phase and take a 10 ps step ceiling (D4), KLU, and netlists without
       void dummies; the configurations run side by side; runs with the same inputs are made once
       (``rxfe/store.py``), the receiver's long runs all start at once, and the startup ramps take a 100 ns
       ceiling. The clean-clone runs of the same work took 1389 s and 169.4 CPU minutes (commit 338514b, run
       G), 1383 s and 172.5 (aea94a1, run H) and 1583 s and 194.0 (964e10e, run I, the last): the machine's
       load moves a whole run by more than 10%, and both targets were missed in the last run, after seven
       recorded attempts (README, ``doc/failures.md``).
     - The wall and CPU times of ``.ci/run`` under ``/usr/bin/time -v`` in the README; the row
       ``ci-wall-time`` in ``signoff/pending``.
   * - T3
     - With the LO stopped no switch conducts, and the TIA's differential margin is 54.1 degrees at ff_cold.
     - low
     - Cin from 6 to 7.8 pF a side.
     - Row ``ota_pm_lo_stopped`` (ota_lo_stopped bench, the four corners and the crossings).
   * - D1
     - The harmonic shunt cannot give the commutating RF transfer of 0.922: the TIA's input impedance at
       zero IF is about 11 ohm against a 1126 ohm source, and the error is largest at ss, the reverse of a
       shunt. The loss follows the LO crossings.
     - high
     - ``benches/quad.sp`` runs the quad alone with the four 25% phases and 30 ps edges, driven through a
       Norton network fitted to the LNA side's impedance at 1, 3 and 5 fLO (lna bench), and gives k_rf, the
       RF current with the LO running over the held-on switch's: 0.936, 0.916, 0.917 and 0.947 at tt,
       ss_cold, ss_hot and ff_cold.
     - The model's factors against the commutation bench at the four corners (``doc/failures.md``, "Model's
       commutation factors"); ``tests/test_quad.py`` (a closed-form log, a factor of 2, swapped pairs, LO
       phases and projections, missing and garbled figures).
   * - D2
     - Correcting the RF current alone leaves the model about 0.29 dB low, because the baseband current per
       RF current is above sqrt(2)/pi.
     - medium
     - The same bench gives k_bb, the I channel's baseband current per RF current (0.456 to 0.460 against
       0.450), and the model takes G = transfer k_rf k_bb Zt.
     - Row ``model_agreement_budget`` at every corner and over the samples.
   * - D3
     - With capacitance only, the four switches of the quad are the same PCell device and read the same
       on-resistance whatever the wiring.
     - medium
     - ``signoff/mixer_quad.toml`` extracts wire resistance. The four switches read 86.19 to 86.35 ohm at tt,
       a largest difference of 0.14 to 0.21% over the corners, all of it from the RF bus.
     - Rows ``switch_ron`` and ``switch_ron_mismatch`` (1.5%) of ``signoff/mixer_quad.toml``; the LO90 fault
       caught by LVS.
   * - D4
     - A 250 ns phase would read chain_settling near 0.053 dB at ss_hot while the gain moves only 0.016 dB.
     - medium
     - 300 ns stays and the step ceiling goes from 4 to 10 ps. Against 4 ps the gain moved +0.0075, +0.0197
       and +0.0182 dB (I) at tt, ss_cold and ss_hot, and the settling read 0.0041 to 0.0156 dB (run D's chain
       decks at 4, 8, 10 and 12 ps; 8 and 12 ps moved the gain by more than 0.02 dB).
     - Row ``chain_settling`` at every corner.
   * - D5
     - Quantization 0.34, table 0.05 and model 0.25 dB do not fit the 0.6 dB of the trimmed-gain budget.
     - low
     - The model is held to 0.2 dB, and settling takes 0.01 dB.
     - Rows ``model_agreement_budget`` and ``trimmed_gain_centred``.
