..  ---------------------------------------------------------------------------
..  design_review.rst
..  Review findings on the tripler architecture and their cover
..  ---------------------------------------------------------------------------

=============================
Design review of the tripler
=============================

1 Findings
==========

The architecture was read by reviewers who had only the specification and
the plan, each working concrete failing cases through it. Every finding
below was fixed in the plan before design started, or is covered by the run
named beside it. Severity is serious where a binding row would be missed,
and moderate where a check would judge wrongly.

The findings, their failing cases, fixes and cover are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the doubler's collectors fed straight from vcc, VCE reaches vcc
       plus the primary's swing, 1.62 to 1.72 V at fast_hot, above the
       npn13G2 rating of 1.6 V. Avalanche current then reverses the base
       current near each peak.
     - serious
     - The primary is fed through a 100 ohm rppd bypassed by 2 pF of
       cap_cmim, so under drive the collectors sit about 0.5 V below vcc.
     - chain prints vce_max_v, held by the row vce_max (at most 1.6 V at
       every corner and frequency). Mean base current of the doubler pair
       at fast_hot: see section 2.
   * - 2
     - An output buffer that does not limit, with a PTAT tail that falls
       to 7.7 mA in the cold, gives CG of -5.6 dB at slow_cold and
       9.5 GHz before extraction.
     - serious
     - Nx = 8 pair with a tail of at least 10 mA at every corner (10.9 mA
       at slow_cold, 15.1 mA at tt). The buffer is degenerated rather than
       limiting (section 3), so its gain is set by its load and
       degeneration. The gain budget carries a slow_cold column.
     - rows cg at every corner and frequency; the slow_cold run at
       9.5 GHz of section 2.
   * - 3
     - HRR1 has under 1 dB of margin at slow_cold and 9.5 GHz, because the
       lower sideband lands on f at up to +4 dB against 3f.
     - serious
     - A series trap at f across the quad load, with the 27 GHz tank
       retuned around it. HRR2 is treated as a balance figure.
     - rows hrr1, hrr1_mismatch and hrr2; the slow_cold run at 9.5 GHz of
       section 2.
   * - 4
     - A configuration of kind models runs no DRC, LVS or extraction, so a
       drawn core with a short or extra wiring capacitance would pass.
     - serious
     - Each drawn leaf gets a configuration of kind analog, and its layout
       key in signoff/tripler.toml puts the extracted core into every
       chain, startup and model run.
     - the doubler and quad configurations, once the core is drawn. Until
       then the core stands on signoff/pending.
   * - 5
     - The bias outputs settle as soon as the core does, while a block's
       mirror gate may still be slewing, so a bench that reads only the
       outputs passes with tails 5 percent off at 30 ns.
     - serious
     - The startup bench also reads both follower sinks, the doubler's
       replica, the quad tail and the output buffer's tails. Every mirror
       gate holds under 1 pF.
     - row startup at every corner.
   * - 6
     - Judged against its own last 10 ns, a core that never starts reads
       0 percent, and a slow tail reads small. A 0 dBm input can also
       start a core whose start-up circuit is broken.
     - serious
     - The reference is the operating point solved with a nodeset on the
       on-state. The bench prints 100 when the last 10 ns differ from it by
       more than 1 percent or a current ends below half of it, and it runs
       the ramp with the input on and with it absent.
     - row startup; the planted fault that removes the start-up device.
   * - 7
     - In a balanced chain P(2) is numerical residue that moves by several
       dB between windows, so a 0.2 dB window rule on hrr2 fails a correct
       design.
     - moderate
     - The 0.2 dB rule holds for cg_db, lead_db and power_mw, and for a
       rejection only within 10 dB of its limit.
     - chain prints window_db, held by the row window (at most 0.2 dB);
       tests/test_chain_post.py.
   * - 8
     - A 150 ns start-up run at 0.5 ps and the unbudgeted faults put CI at
       25 to 31 minutes before layout checks.
     - moderate
     - The start-up run ends at 60 ns with a 4 ps step when the input is
       on, and the faults are budgeted.
     - CI wall time, recorded in the README.
   * - 9
     - A 10 ns ramp can start the PTAT core through displacement current
       alone, so the startup row passes with a dead start-up circuit that
       would leave the block off on a slow board supply.
     - serious
     - The bias block is also ramped over 1 ms from the off state with no
       nodeset, and its four outputs must reach their operating point.
     - row startup_slow at every corner (bench bias_ramp).
   * - 10
     - The doubler has no tail. Its bias reaches the pair through rppd and
       the MIM coupling, which the replica does not see, so a slow base RC
       leaves the pair's current 19 percent low at 30 ns unseen.
     - serious
     - The base feed is 2 kohm against 0.5 pF (1 ns), and the input-absent
       ramp holds the pair's summed collector current to its operating
       point.
     - row startup (current pair in the input-absent run).

2 Recorded runs
===============

The runs that the findings call for were made once on the first cut and
are recorded below. Each comes from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Run
     - Result
     - Finding
   * - chain, slow_cold, 9.5 GHz
       (``signoff sim signoff/tripler.toml chain --corner slow_cold``)
     - cg_db = -2.685 dB, hrr1_dbc = 39.120 dBc
     - 2 and 3
   * - chain, fast_hot, with the doubler's base currents saved
       (copies of the same decks)
     - mean base current of each doubler device +4.09 uA at 8.5 GHz,
       +4.13 uA at 9.0 GHz and +4.17 uA at 9.5 GHz, so it does not reverse
       on average. Peak VCE on the doubler 1.556 V at 8.5 GHz.
     - 1
   * - startup and bias_ramp with the start-up device removed (copy of the
       project with tests/faults/no_startup_device.patch)
     - the core starts in the 10 ns ramp at tt and slow_cold, and in a
       quasi-static DC ramp at all three corners, so the fault is not
       caught. It stays listed in signoff/pending.
     - 6 and 9

3 Changes after the review
==========================

Six changes were made while the first cut was built, each recorded with
its cause in doc/notes/. They are listed in the following table with the
case that showed them.

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failing case
     - Change
     - Covered by
   * - A limiting output buffer mixes 3f and 5f into f (2(3f) - 5f), so
       HRR1 at the load was 21 dBc while the quad's output held 39 dBc.
     - The output pair is degenerated by 60 ohm between split tails, and
       its drive is cut by 74 fF coupling capacitors.
     - rows hrr1 and hrr1_mismatch
   * - With no resistive load the quad's tank had a Q near 10 and sat off
       centre, and the trap's loss limited HRR1 at the collectors.
     - 200 ohm rppd loads set the Q near 3, and the trap coil is the main
       inductance of the 27 GHz tank.
     - rows cg and hrr1
   * - The phase of the 2f current against the quad's switching put the
       lower sideband near its worst case, and HRR1 at slow_cold and
       9.5 GHz was 29.7 dBc.
     - 150 fF tunes the primary, and the worst HRR1 rose to 34.9 dBc.
     - rows hrr1 at every corner and frequency
   * - With a PTAT tail at 1.36 times typical, the output pair's VCE
       reached 1.717 V at fast_hot.
     - The load coils are fed through 14 ohm inside the output buffer,
       which drops most at fast_hot. The doubler's feed is 100 ohm.
     - row vce_max
   * - The output buffer's tail copied 13 times its mirror input instead
       of 15, and was 7.3 mA at slow_cold against the 10 mA of finding 2.
     - The tails are 21 times the mirror input, 10.9 mA at slow_cold.
       Supply power at tt rose to 47.3 mW.
     - row power; startup operating points
   * - The drive moves some block currents off their DC values (the
       doubler's replica by 10 percent), so a start-up run with the input
       on can't be held to the DC operating point.
     - With the input on, the reference is a driven run of 40 ns from the
       on-state, read over its last 10 ns. The input-absent ramp keeps the
       DC operating point as its reference.
     - row startup; tests/test_startup_post.py

4 Findings on the first cut and the drawn core
==============================================

The first cut and the plan for its drawn core were read again for cases
that would come out wrong or unjudged. The findings, their fixes and their
cover are listed in the following table. Figures come from the extracted
core (doubler and quad drawn, the other blocks schematic) in the sign-off
run ``signoff run signoff/tripler.toml`` unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - At ff, 1.575 V, -20 C and 8.5 GHz the chain printed vce_max_v =
       1.641 V. The peak was on the doubler, whose swing on the 0.6 nH
       primary is largest fast and cold (doc/notes/doubler-vce-cold.md).
       With the extracted quad, the output pair then reached 1.641 V at
       the same corner and 9.5 GHz, because its feed drops a PTAT current.
     - serious
     - The primary is 0.4 nH, tuned by 225 fF, and the output coils' feed
       is 19 ohm instead of 14. The largest VCE over every corner, both
       temperature ends and the band is 1.571 V.
     - row vce_max at every corner at -20 and 85 C; the crossings
       configuration.
   * - 12
     - The doubler pair's B-C junction is forward biased by up to 0.45 V
       at the bottom of the primary's swing, and nothing printed it.
     - moderate
     - The chain prints vbc_max_v over every npn13G2 in the chain. Three
       attempts are recorded in doc/notes/forward-bc-bias.md. The output
       pair and the bias core's mirror stay above 0.3 V, so the row is
       unmet at 0.663 V and carried in signoff/pending.
     - row vbc_max (unmet, pending).
   * - 13
     - Idle stability had no run. A limiting output buffer oscillated
       near 31 GHz in a block run, and the extracted core adds coupling.
     - serious
     - The quiet bench kicks the quad's collectors in common and
       differential mode, the primary and the output with the input
       absent, and prints the decay of each ringing as early over late
       swing in dB. The worst decay is 88.2 dB at slow_cold.
     - row quiet at every corner.
   * - 14
     - Supply power at tt had 2.7 mW of margin before the repairs and the
       extraction.
     - moderate
     - Power is read again on the extracted core: 47.1 mW at 9 GHz.
     - row power.
   * - 15
     - Once the cells are drawn, a fault that patches only a drawn cell's
       schematic changes nothing that is simulated.
     - serious
     - slow_doubler_bias lengthens the base feeds in the schematic and in
       layout/core.tcl alike and rebuilds both, so the extracted doubler
       carries it. secondary_in_phase patches spice/, which stays a
       SPICE model.
     - both faults caught on the extracted core (spec:startup and
       spec:main_tt).
   * - 16
     - The startup bench read the quad's tail through its NMOS by name,
       which extraction renumbers.
     - serious
     - The tail is read as the current that the two secondary halves
       carry into the centre tap. npn13G2 probes keep their names.
     - row startup at every corner on the extracted core.
   * - 17
     - Under a layout fault only nets labelled in a drawn cell's top can
       be probed, and the chain reads inner nets of both cells.
     - serious
     - b1 and b2 in the doubler, and vbq, xb, bp and bn in the quad, are
       labelled on metal in the top cell. The layout fault is aimed at
       lvs in the quad's own configuration.
     - the fault quad_collector_swap in signoff/quad.toml.
   * - 18
     - A block bench holding an unlisted drawn cell, or an undrawn one
       from an xschem netlist, loses a next stage.
     - serious
     - signoff/doubler.toml lists the drawn quad with its layout. Undrawn
       neighbours are included from build/sub/, where make writes each
       netlist with its .subckt line whole.
     - rows i2f and quad_third in the doubler and quad configurations.
   * - 19
     - A case kept at a crossing corner would put every locked row there
       if it were added to signoff/tripler.toml.
     - moderate
     - The crossing corners live in signoff/crossings.toml with the
       project's own chain rows only.
     - CI runs signoff/crossings.toml; doc/crossings.rst.
   * - 20
     - Late swing over early swing in dB is negative for a stable
       circuit, so a row of at least 40 dB would fail every stable case.
     - moderate
     - decay_db is early swing over late swing, with the late swing held
       above 1 uV so that a silent node gives a finite figure.
     - tests/test_quiet_post.py; row quiet.

5 Changes from the crossings and the extraction
===============================================

The crossing runs and the first runs on the extracted core called for the
changes listed in the following table. Every crossing figure is in
doc/crossings.rst.

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failing case
     - Change
     - Covered by
   * - The output pair's VCE reached 1.634 V at fast_cold_high and
       9.5 GHz on the schematic, and 1.641 V on the extracted core.
     - The output coils' feed is 19 ohm (rppd 40 x 2.6 um).
     - rows vce_max in both configurations
   * - The bias ramp stopped at its first time point at fast_hot_low,
       because uic solves that point from 0 V on every node
       (doc/notes/bias-ramp-initial-point.md).
     - The ramp starts from its operating point at 0 V of supply.
     - row startup_slow
   * - The extracted wiring on the quad's collectors (6 fF on outp, 13 fF
       on outn) moved the 27 GHz tank down, and CG at slow_cold and
       9.5 GHz fell from -2.6 to -5.2 dB.
     - The quad's tank capacitor is 32 fF (4.6 um square) instead of
       37 fF, which puts the worst CG over the locked corners at -3.46 dB
       and at the passives crossing at about -4.5 dB.
     - rows cg in both configurations

6 Findings on the model
=======================

The plan for the model was read for cases in which the comparison with
the transistors would pass a wrong model or miss a change in the design.
The findings, their fixes and their cover are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - cg_error_db written as model less transistors prints -5 dB for a
       model 5 dB below the transistors, which meets a row of at most
       1.5 dB.
     - serious
     - cg_error_db is the largest absolute difference over 8.5, 9.0 and
       9.5 GHz, from chain runs that the model bench makes at the same
       corner.
     - tests/test_model.py (a model 1.2 dB above and one 1.2 dB below
       the transistors give the same figure, and both orders of a mixed
       set pick the largest); row model_agreement at every corner.
   * - 22
     - A model that types the transformer's L, k and Q again moves only
       the chain when a fault or an imbalance changes spice/, and the
       comparison then fails, or passes for the wrong reason.
     - moderate
     - The model types no passive value. Its block runs take the
       transformer, coils and trap from spice/tripler.sp and
       spice/passives.sp, and its chain runs use the same copy of
       spice/passives.sp, into which the imbalance record writes the
       secondary's imbalance.
     - the fault trap_coil_short, a slip in spice/ caught by spec:flatness
       at every corner (4.21 to 4.48 dB in the CI run of commit fd25509);
       the imbalance record doc/records/imbalance.csv, model and chain side
       by side.

7 Findings on the margins of the drawn core and the power-down mode
===================================================================

The drawn core was run at further corners and over more mismatch samples,
and the plan for the power-down pin was read against its CI share. The
findings, their fixes and their cover are listed in the following table.
Figures before the fix come from runs of commit 68aa286, and figures after
it from runs of commit fe760d0, with the doubler and quad extracted and the
other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - ss, 1.425 V, 85 C with wcs passives had no run. There the chain
       gave CG -4.86 dB and HRR2 33.9 dBc at 9.5 GHz, the worst CG of any
       case (``signoff sim signoff/crossings.toml chain --corner
       slow_hot_low``).
     - serious
     - The corner slow_hot_low is in signoff/crossings.toml and in
       ``make crossings``.
     - rows of signoff/crossings.toml at slow_hot_low.
   * - 24
     - Over 60 mismatch samples at tt and 9.5 GHz the supply power ran
       from 34.8 to 58.9 mW. The bias outputs spread by about 15 percent:
       a bipolar copy of the unit Q1 fed the output line (9.8 percent) and
       the PTAT core added 6.9 percent (doc/notes/bias-output-matching.md).
     - serious
     - The output line is fed from the core's PMOS through a long-channel
       NMOS copy, and Q1 runs at about 9.5 times the current density of
       the Q2 bank, so delta-VBE is 112 mV. Power over 20 samples at tt and
       9 GHz is 45.8 to 49.0 mW.
     - row power_mismatch.
   * - 25
     - The quad's tank and trap capacitors put their bottom plates on
       outn (13 fF against 6 fF), and HRR2 was 36.2 dBc at slow_cold and
       33.9 dBc at slow_hot_low on the extracted core.
     - serious
     - The tank and trap capacitors are split into halves with opposite
       bottom plates, and the trap is fed by one 0.4 nH coil from each side
       (doc/notes/quad-load-symmetric.md). Each output carries 6.1 to
       6.2 fF, and HRR2 is at least 75 dBc at every corner.
     - row hrr2_balance in both configurations.
   * - 26
     - CG spread up to 3.1 dB across the band at one corner, and 0.4 um of
       tank-capacitor side moved a band edge by 1.5 dB.
     - serious
     - The quad tank is widened to a loaded Q near 3, with more of its
       inductance from the trap coils. The worst CG over every corner and
       crossing is -3.0 dB.
     - row cg_margin in both configurations.
   * - 27
     - With PYTHON_EXE unset, ``make layout`` stopped inside Magic with
       "can't read ::env(PYTHON_EXE)".
     - moderate
     - The Makefile takes the first Python on its list that imports
       klayout.db, or stops with one line that names what is missing.
     - ``env -u PYTHON_EXE make layout`` and the same with no such Python
       on the list, run once; CI runs without PYTHON_EXE.
   * - 28
     - spice/tripler.sp called its wire loads estimates "until the core is
       drawn", after the core was drawn.
     - moderate
     - The comment says that they stand for the top-level routes only.
     - read in spice/tripler.sp.
   * - 29
     - The bias core's stability had no run. The quiet bench kicked only
       RF nodes, and the start-up figure reads settling, not ringing.
     - serious
     - The quiet bench kicks the core's base line and reads the decay from
       Q1's collector current.
     - row quiet at every corner; tests/test_quiet_post.py.
   * - 30
     - Power-down benches read 200 ns after en falls, with a dwell and the
       input on, would cost 75 CPU minutes in CI.
     - moderate
     - pd reads 100 ns after en falls, the harsher reading because leakage
       only falls later, at a coarse step once the block is off. wake
       starts from the powered-down operating point with no dwell.
     - CI wall time, README section 5.
   * - 31
     - With the symmetric quad load, the fault secondary_in_phase cancels
       every output tone alike. lead_db stayed at 13.4 dB while CG fell to
       -68.5 dB, so main_tt no longer caught it (CI run of commit 3a0533f).
     - moderate
     - The fault is aimed at spec:cg. The design was not changed.
     - the faults check of signoff/tripler.toml.

8 Findings on the bias core and the doubler's wake
==================================================

The bias block was run alone, and the wake and start-up benches were read
current by current. The findings, their fixes and their cover are listed
in the following table. Figures come from the schematic of the bias block
and, for the chain, wake and start-up, from runs with the doubler and quad
extracted. Runs before the fix are of commit ceec4fb, and runs after it of
commit 9682fd2 (wake, start-up, pd) and f53612a (bias_dc).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - The bias outputs move 16.8 to 21.6 percent of their 1.5 V value over
       1.425 to 1.575 V, and the core current at 85 C is 0.98 to 1.00 times
       that at -20 C (bias_dc at the three corners). The Q2 bank's
       collectors sit 0.18 to 0.27 V below their bases.
     - serious
     - Not mended. Three rebuilt cores met both rows (0.11 to 2.47
       percent and 1.41 to 1.42), and each lost a row that the landed core
       holds: wake and start-up at slow_cold (attempt 1), power_mismatch
       and startup_slow (attempt 2), and wake at slow_cold, 43.4 percent
       (attempt 3, commit cf34f81 under the tag bias-core-attempt-3). None
       was landed (doc/notes/bias-core-supply.md).
     - rows bias_line and bias_ptat at every corner, pending as out of
       reach after three recorded attempts.
   * - 33
     - After en rose the doubler's replica reached 95 percent of its
       current only 25.8 ns after the edge at tt (wake 100, 100 and
       12.1 percent at tt, slow_cold and fast_hot), and after the supply
       ramp the pair was 4.67 percent off at ss, 1.575 V, -20 C.
     - serious
     - A timed window after en rises lets a 14 um sg13_hv PMOS drive about
       3.5 times idbl into the doubler's bias line (doc/notes/wake-doubler.md).
       Wake is 0.97, 4.34 and 0.31 percent, start-up 1.21, 2.26 and 0.86.
     - rows wake and startup_margin at every corner.
   * - 34
     - No caught fault moved a figure of the model, because trap_coil_short
       stays under the flatness row since the quad tank was widened.
     - serious
     - trap_coil_decimal enters both trap coils as 0.04 nH. The model's
       flatness at tt is 15.96 dB against 1.24 dB clean. trap_coil_short
       stays as a listed miss.
     - the faults check of signoff/tripler.toml.
   * - 35
     - A follower on the replica needs about 1.8 V at ss, -20 C, and a
       level held while en is low leaves the pair on through the primary
       feed. A detector on the idbl node released within 2 ns, because the
       replica clamps the node while the bases still lag behind their feeds
       and the input buffer's outputs fall about 0.66 V after the edge.
     - serious
     - The boost is timed by an rppd and MIM RC (7 to 13 ns over the
       corners), and idbl and the pair's bases stay at gnd while en is low.
       pd_current is 0.87, 0.99 and 5.87 uA.
     - rows wake, startup_margin and pd_current.
   * - 36
     - The first inverter of en (sg13_hv NMOS, 0.3/3 um) had little
       overdrive at en = 0.7 vcc, and on rose 9.6 ns after the edge at
       slow_cold.
     - serious
     - The pull-down is 1/1 um, and on rises 2.5 ns after the edge. The
       weak pull-up keeps the 2 ns filter on the falling edge, checked at
       tt, slow_cold, fast_hot and ff, 1.575 V, -20 C on a scratch deck.
     - row wake at slow_cold.
   * - 37
     - The hardest start-up cases (ss, 1.575 V, -20 C and sf, 1.425 V,
       -20 C) were corners of no configuration.
     - serious
     - Both are corners of signoff/crossings.toml (slow_cold_high and
       sf_cold_low), and ``make crossings`` runs startup and wake at every
       crossing corner. In the crossings record of commit 93fafb6
       start-up there is 3.17 and 2.38 percent and wake 1.14 and 2.62
       percent (doc/crossings.rst).
     - rows of signoff/crossings.toml at both corners; ``make crossings``.
   * - 38
     - A core held against the supply would raise the typical current by
       about a quarter and the supply power to nearly 59 mW.
     - serious
     - The rebuilt core of attempt 1 was centred at 199.0 uA for ibuf at
       tt, and the chain drew 47.4 mW there. It was not landed.
     - rows power and power_mismatch, once the core lands.
   * - 39
     - bias_dc would pass a dead core, whose leakage hardly moves with the
       supply.
     - serious
     - bias_dc prints line_pct = 100 and ptat_ratio = 0 when any output is
       below half its typical value over the sweep or at either
       temperature. The check has not yet been run on a dead core.
     - rows bias_line and bias_ptat.
   * - 40
     - The chain, startup, wake and quiet benches read the core by name.
     - moderate
     - The rebuilt core kept xq1, vb, pcore, e2 and pout with their
       meanings and changed the benches' guesses with it. The powered-down
       operating point of wake then needed its guess to follow en, which
       the attempt's note records.
     - the benches at every corner, once the core lands.

9 Findings on the cost of CI
============================

The clean-clone CI run was timed stage by stage and each bench at tt was
timed on its own. The findings, their fixes and their cover are listed in
the following table. Figures before the fix come from commit 727cf3e and
after it from commit 93fafb6, with the doubler and quad extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 41
     - CI took 4046 s on 8 cores against its 30 minute aim. The model ran
       its 15 block transients, noise run and 3 chain runs in series, and
       the fault aimed at it ran three corners one after another. At
       reltol 1e-4 the truncation-error control held the input-on
       transients of startup, wake and pd near 1.3 to 2.5 ps and
       rejected a quarter of their points (startup at tt: 46937 points
       for 40 ns at a 4 ps step).
     - serious
     - The model runs its independent decks side by side in folders of
       their own (4.4 minutes a corner). startup, wake and pd set
       trtol = 70 and take their own steps, and the driven reference
       ends at 25 ns. startup falls from 365 to 109 s of CPU at tt, wake
       from 268 to 135 s and pd from 125 to 63 s. The chain (46 s, 114
       runs) is unchanged. The clean-clone CI run of commit 97ebb95 took
       2756 s against 4529 s for commit 0d1886d, so the 30 minute aim is
       still missed and stands in signoff/pending (ci_wall_time).
     - README section 5, cost table; CI wall time.
   * - 42
     - ``make`` in a clean clone with an empty HOME stopped with an error
       after the chain run, because ``signoff sim`` exits 1 on vbc_max,
       a row pending as out of reach.
     - moderate
     - tripler/typical.py runs the chain, names every missed row with its
       reason from signoff/pending and fails only on a failed run, an
       unmeasured row or a miss that the list does not hold. ``make`` on
       a clean clone with an empty HOME and PYTHON_EXE unset exits 0.
     - tests/test_typical.py (a listed miss, an unlisted miss, a failed
       run, a cut output).
   * - 43
     - A speed-up judged at tt only could move the tight figures at other
       corners, such as wake at slow_cold (4.34 percent).
     - serious
     - startup, wake and pd were compared at tt, slow_cold and fast_hot
       before and after. The largest moves are 0.04 percentage points
       (wake with input on, slow_cold) and 0.64 percent (pd_ua,
       fast_hot). Of the 156 worst values per row and corner of the CI
       run of 0d1886d, 6 moved in the CI run of 97ebb95, by at most
       0.64 percent (pd_current) and 0.005 percentage points (startup,
       wake). That run's spec/values.csv, sample by sample, was kept in
       doc/records/ci-97ebb95/, which doc/records/ci-3532b5f/ has since
       replaced.
     - README section 5, before and after tables.

10 Findings on device ratings and the documents
===============================================

The terminal voltages of the sg13_lv devices were read over the wake
runs, and the README and datasheet were read against the landed circuit.
The findings, their fixes and their cover are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 44
     - At wake MN_copy reached 1.47 V and the input sinks 1.31 V (fast_hot).
     - serious
     - C_copy holds ncopy; MB_ibuf boosts ibuf in the wake window.
       1.10 V at fast_hot.
     - lv_rating on the wake bench; doc/notes/lv-wake-overvoltage.md.
   * - 45
     - The documents called the bias PTAT, gave old crossing figures, a
       short misses table, an unqualified vce_max and a sub-nanosecond
       wake.
     - moderate
     - Texts follow the landed circuit.
     - README section 1; datasheet sections 1, 3.2, 4.1, 8, 9.1.
   * - 46
     - The ramp and wake VCE statement named the quad alone; the doubler
       pair also exceeds 1.6 V.
     - moderate
     - Texts name both pairs.
     - README section 2.0; datasheet 4.1, 9.1; pending quad_vce_ramp.
