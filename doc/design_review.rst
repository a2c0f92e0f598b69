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
     - The primary is fed through an 80 ohm rppd bypassed by 2 pF of
       cap_cmim, so the collectors sit 0.3 to 0.45 V below vcc.
     - chain prints vce_max_v, held by the row vce_max (at most 1.6 V at
       every corner and frequency). Mean base current of the doubler pair
       at fast_hot: see section 2.
   * - 2
     - An output buffer that does not limit, with a PTAT tail that falls
       to 7.7 mA in the cold, gives CG of -5.6 dB at slow_cold and
       9.5 GHz before extraction.
     - serious
     - Nx = 8 pair with a tail of at least 10 mA at every corner. The
       gain budget carries a slow_cold column.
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

RECORDED_RUNS
