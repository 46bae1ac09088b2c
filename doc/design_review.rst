Design review of the plan
=========================

The plan of shroudhold was reviewed before design work by readers who had no part in it and
worked concrete cases by hand. A second set of cases was raised later against the same plan.
Each fault that held is listed below with the fix taken and the bench, figure or test that
covers it. Figures quoted elsewhere come from the benches named here. The plan's later section
on work beyond the specification (watchdog, drawn buffers, power-down, time-interleaved pair) was
read the same way by one reviewer, by hand, and its findings are the rows WR-1 to WR-6. Where a
fix belongs to a part that is not built yet, its row says so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Input pair third harmonic at -59 dBc (-54 dBc cold) with I0·R_E = 1.0 V
     - serious
     - I0·R_E = 1.35 V (4.5 mA, 300 ohm), tails flat in I·R
     - ``record.sfdr_db`` at every corner; ``inbuf.hd3_dbc`` (design bench)
   * - DR-2
     - Two-junction replica strings conduct in track and compress the other side
     - serious
     - Collector on base, five junctions in series, five Nx=10 strings in parallel, driven from
       the opposite node A (RV-7)
     - ``stress.replica_max_v``; ``record.sfdr_db`` at the fast corner
   * - DR-3
     - Self-heating tails of Q5 and the output followers break acquisition
     - serious
     - Q5 collector on node A, Q5 built from four Nx=1 units, output followers split into eight
       Nx=8 devices
     - ``acquire.t_acq_ns`` against the value after 100 ns of tracking
   * - DR-4
     - A PTAT reference moves every I·R level by -22 % to +33 %
     - serious
     - th_bias adds a Vbe/R share, I·rppd flat within 0.6 %; clock levels from replicas of A
     - ``bias.ir_spread_pct`` (row ``bias_flat``); ``stress.vbc_max_v``, ``stress.off_be_max_v``
   * - DR-5
     - A 213 ns static hold droops the hold node out of its hold state
     - serious
     - Clock stopped for 42.6 ns from a tone zero crossing, fit of offset, ramp and tone
     - ``feedthrough.atten_db``, ``q5_off_margin_v``, ``sink_headroom_v``; the -80 dB read-back test
   * - DR-6
     - A mid-node resistor in the replica string removes the cancellation
     - serious
     - No resistor; mid-node levels printed
     - ``feedthrough.mid_*_v``
   * - DR-7
     - Bootstrapping Q5's collector breaks the 3.1 V stack
     - serious
     - Q5 collector returned to node A
     - ``stress.headroom_min_v`` at both supply ends
   * - DR-8
     - Q6 off in track sees 2.1 V; twice full scale takes Q5 to about 2 V
     - moderate
     - Q6 is an sg13_hv_nmos; Q7 is an npn13G2v; the over-range case is printed
     - ``stress.vce_max_v``, ``stress.vce_max_hv_v``, ``stress.x2_*``
   * - DR-9
     - Noise target of 200 uV cannot close
     - moderate
     - Target 300 uV; track bandwidth set by the load resistor, as Rs is gone
     - ``noise.total_uv`` (a ``.noise`` estimate, 295 uV at tt, 338 uV at the fast corner, over
       the target there); ``model.noise_uv``
   * - DR-10
     - The buffer inverts
     - moderate
     - AP is the collector side of the VINN device
     - ``record.gain`` (row ``gain``, sign checked); the swapped-edge test
   * - SR-1
     - A clock stopped low leaves Q5 at about 1.8 V once the hold node droops
     - serious
     - th_clkshift selects track when both clock inputs are low; a stopped clock must rest
       with CLK high or both inputs low
     - ``stopped_low.vce_max_v`` (row ``stopped_low``); ``stopped_hold.vce_max_v`` stays open
       after three attempts (design notes), and the datasheet forbids a clock at rest in hold
   * - SR-2
     - Charging heat of the two Q5 leaves about 1 mV differential at 4 ns
     - serious
     - Q5 from four Nx=1 units (one and two units take 11.7 and 6.8 ns at tt, three take 4.46 ns
       at the fast corner), with the replicas nulled again
     - ``acquire.t_acq_ns``
   * - SR-3
     - The track time constant includes the buffer load, about 0.62 ns, so acquisition takes 5 ns
     - serious
     - Rs removed, load resistors 150 ohm, steering tails 1.2 mA
     - ``acquire.t_acq_ns``
   * - SR-4
     - The 0.45 V off rule lets Q5 and Q7 forward bias in hold, against the requirement
     - serious
     - I_sw·R_B = 1.55 V, Q6 an sg13_hv_nmos, SAMP low under the tail
     - ``stress.off_be_max_v`` (row ``off_reverse``)

Review of the first cut
=======================

The first cut was read as a design review, with a whole CI run and a few extra runs to find
causes. The fixes below are in the circuit, and the figures come from the benches named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-1
     - Pedestal sigma 2.54 mV at tt (mean plus 3 sigma 8.6 mV) with one Nx=8 Q5 and B5-driven replicas
     - serious
     - Replicas driven from the opposite node A, Q5 and Q7 built from unit devices, R_B 2 um wide,
       and a budget table of the pedestal's own perturbation runs
     - ``pedestal.ped_mv`` over 30 samples at every corner (pending); the budget table in the
       design notes
   * - RV-2
     - Acquisition 4.51 ns at the slow corner
     - serious
     - Replicas driven from node A (RV-7)
     - ``acquire.t_acq_ns`` at every corner
   * - RV-3
     - The collector-emitter probes leave out the input pair, the reference's sense device and the
       buffer's clamp diodes
     - moderate
     - ``scripts/probes.py`` writes a probe for every npn13G2, npn13G2l and npn13G2v instance of the
       cells
     - ``tests/test_probes.py``; ``stress.x2_vce_max_v``
   * - RV-4
     - Sample 7 of the pedestal run fails its operating point
     - moderate
     - The pseudo-transient operating point skips gmin and source stepping and takes 1 ns steps
     - ``pedestal.ped_mv`` with 30 of 30 samples at every corner
   * - RV-5
     - Q5 reaches 1.50 to 1.56 V for 0.2 ns after the track edge
     - minor
     - None, a switching transient outside the row's steady operation
     - ``acquire.vce_max_v`` at every corner
   * - RV-6
     - No Q5 size meets both the pedestal and the acquisition rows
     - serious
     - Q5 sized for acquisition (four Nx=1 units), three recorded pedestal attempts and the floor
       they show
     - ``pedestal.ped_mv``; the attempts in the design notes and in the pending row
   * - RV-7
     - Replica leakage through R_B leaves about 0.4 mV on B5 at -40 C, which settles slowly
     - serious
     - Replicas driven from node A, five junctions a string so that their conduction at 125 C
       stays inside the droop limit
     - ``acquire.t_acq_ns``, ``droop.droop_mv`` and ``record.sfdr_db`` at every corner
   * - WR-1
     - A watchdog that may fire as late as 200 ns lets Q5 pass 1.5 V: slow corner, 3.1 V, -40 C,
       clock stopped in hold with the sample at the trough of node A and a full-scale 47 MHz input
       still running, Q5 at 1.51 V when A's crest comes at 31.9 ns (1.3 mV/ns of droop)
     - serious
     - A watchdog in th_clkshift whose ramp and trip level come from one cap_cmim and one rppd
       fires 10.3 to 13.6 ns after the falling CLK edge, and the ``stopped_hold`` bench reads from
       the hold edge on, with the sample at A's trough and the 47 MHz input running (1.36 to
       1.44 V)
     - ``stopped_hold.vce_max_v`` and ``watchdog.t_fire_ns`` (row ``watchdog_time``, at least
       7.5 ns) at every corner
   * - WR-2
     - A watchdog firing within 20 ns ends the 42.6 ns hold of both feedthrough benches, and the
       fit then reads the tracked tone near 0 dB
     - serious
     - A static enable port WDEN, tied to VCC in use and held low by the feedthrough benches and
       the model's hold runs, so that the switch measured is the switch in use
     - ``feedthrough.atten_db`` and ``core_feedthrough.atten_db`` with WDEN low, and ``record``,
       ``acquire`` and ``pedestal`` with WDEN high
   * - WR-3
     - In a time-interleaved pair, one, two and three Q5 units acquire in 11.7 ns (tt), 6.8 ns (tt)
       and 4.46 ns (fast) against 4 ns
     - serious
     - Each core of the pair keeps four units, and the pair claims no lower pedestal floor. The
       pair is not built.
     - The pair's own review
   * - WR-4
     - Two cores on one node A draw 2.4 mA and move A and every level under it down by 0.18 V, so
       the output trough reaches 0.20 V at 3.1 V and -40 C, under the 0.25 V sink rule, and
       restoring A brings typical power to about 72.5 mW
     - serious
     - The level table and the power budget are redone for two cores before the pair's review.
       The pair is not built.
     - The pair's own review
   * - WR-5
     - A 2 us power-down release of the whole IP takes about 510 s a corner at a 50 ps step,
       against a CI total of about 1,680 s inside its 30-minute aim
     - minor
     - CI checks the release over 0.5 us and a make target records the 2 us run. Power-down is not
       built yet.
     - The CI time record of the power-down work
   * - WR-6
     - ``startup.sp`` loads the reference with 100, 30 and 50 sink units on NB, PB and VCAS, while
       the cells hang 161 units and 150 fF on NB, 35 on PB and 56 on VCAS
     - minor
     - The bench takes the landed fan-out, with the watchdog's own 0.45 NB units and 0.3 PB units,
       and the top's wire loads on NB, PB and VCAS
     - ``startup.t_start_us`` at every corner
   * - DS-1
     - The datasheet allowed 50 MS/s, which the watchdog cuts short with fast cold transistors, and
       named no start-up ramp
     - minor
     - CLK is 100 MS/s, and the start-up names its 1 us ramp
     - Datasheet, "Using the track-and-hold"
