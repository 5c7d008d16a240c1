Design review
=============

The plan (Katis: architecture) and the specification have been read three times. The first
review, "Design review of the Katis plan", gave eleven findings. A second reading gave three
cases, studied below with short ngspice runs. A third reading covered the rewritten control
generator, "Design review of the Katis plan", section on ``vga_ctrl``, and gave four findings.
The review of the tail reference gave r8 to r10 after probes had found r7, and the review of the
gain margin gave g1 to g4.
Every finding is fixed in the plan or the locked specification, and none eases a limit.

Each row below names the failing case, its severity, the fix (or the reason for none) and what
covers it. "Covered by" names a test or run that exists and passes in CI today. Where the part is
not built yet, the row names the item of the plan's order of work (Katis: architecture, section
10) and the row of ``signoff/pending`` that keeps it open. The first review did not grade its
findings, so their severities are graded here: serious where a binding row or CI would fail,
minor otherwise.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 14 6 30 22 24

   * - #
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - 1
     - I_L = I_D5 - I_B is a 5 % remainder of two mirrored currents
     - serious
     - hand check at seven corners: I_L 30.4 to 80.7 uA against 90 uA meant, rows 1 and 2 fail
       at opposite corners
     - I_L set by construction, one reference for M5, M6 and the tails, I_L reported per corner
       and sample, refine holds it within 15 %
     - the core schematic builds I_L from a leg of its own with matched drain voltages
       (``doc/reports/first-sizes.md``); the ``mc`` bench prints I_L per sample, and the core
       report gives it per corner: 27.8 to 33.9 uA nominal, sigma 21 % under mismatch
       (``doc/reports/core-schematic.md``); ``katis refine vga_core`` holds it within 15 % with
       I_EXP2 at 0.98 and 1.02 of I_EXP1 at every corner and reaches 17.9 % at ff_hv_cold, out of
       reach (``doc/reports/refine.md``), pending ``katis:row:il_per_corner``
   * - 2
     - gain equations leave out the current lost at the fold node
     - serious
     - ss_lv_hot top step: 27.1 dB predicted, 17.97 dB simulated
     - eta = gm7 / (gm7 + gds1 + gds3 + gds5) in every gain equation, fold-node conductance under
       gm7 / 3
     - the quad's L = 0.5 um is taken from it (``design/vga_quad.sizes.json``, reason
       ``l_um``), held by LVS in ``signoff run``; ``tests/test_core_hand.py`` compares the
       ``ac`` bench's top-step gain at tt with eta (gm1 - gm3) / gm9 from the operating point;
       eta is 0.36 to 0.55 over the corners, not 0.75, and row 1 is short
       (pending ``vga:spec:gain_max/schematic``, item 6); eta in the procedure: item 4, pending
       ``katis:step:gmid_tables``
   * - 3
     - Eq. (9) driven by stretch row 8 spends binding rows, no input common mode stated
     - serious
     - V_DSAT = 0.27 V: tail node at 6 mV at ss_lv_cold, top gain 13.6 dB, 4.7 mA to recover
     - binding rows first, Eq. (9) capped by them, one stated input common mode, headroom at
       ss_lv_cold a hard constraint
     - the quad's width is set from row 1's gm, not row 8 (``make probe-quad``: gm/ID 9.97 S/A at
       tt 27 C, 8.43 S/A at ss 85 C); the input common mode is 0.9 V at every corner, and the
       tail keeps 88 mV of saturation margin at ss_lv_cold, top step
       (``doc/reports/first-sizes.md``), measured by ``signoff run`` through rows 1 and 2 at
       every corner; Eq. (9) capped: item 4, pending ``katis:step:gmid_tables``
   * - 4
     - ``vga_ctrl`` delivering I_B +- I_EXP makes rows c2 and c3 unmeasurable
     - serious
     - a 0.1 % error in an I_B copy reads as 1.6 to 3.2 % in c2 (limit 2 %)
     - separate cascoded I_EXP ports, sums made at the core's reference diodes, c3 on a signed
       figure
     - not built: item 5; pending ``vga:spec:ctrl_match``, ``vga:spec:ctrl_match_mc``
   * - 5
     - simple tail mirrors drift with the gain step
     - serious
     - real 1:10 tails at ss, 85 C: bandwidth spread 24 % (row 3 fails), top gain 16.41 dB
     - cascoded tails, or tail references held at the tail node, drift a sizing constraint at
       ss_lv_cold and ss_lv_hot
     - tail references held at the tail node's voltage, first by replicas of the quad
       (``doc/reports/first-sizes.md``), which ran in triode (r7 below), now by one amplifier a
       tail (``doc/reports/tail-reference.md``); row 3 is judged by ``signoff run`` at every
       corner after extraction
   * - 6
     - refinement cost unbounded with Monte Carlo in every evaluation
     - minor
     - 36 s an evaluation, 2 h for 200 evaluations on one thread
     - corners only, mismatch as a margin, Monte Carlo once on the final point, bounded by count,
       outside CI
     - ``katis refine vga_core``: ten corners an evaluation, about 3 s on two workers,
       ``--max-evals`` 200; mismatch enters as margins on the cascode's headroom and tail_match's
       bound measured in row 6's samples; ``katis check`` in CI simulates the committed sizes once
       a corner (``doc/reports/refine.md``)
   * - 7
     - refine reads an uncommitted extraction, so CI cannot rebuild
     - serious
     - a fresh checkout has no ``build/``, refine finds other sizes, ``[[rebuilt]]`` fails
     - sizes and parasitics committed, emit and layout read only committed files
     - ``make`` builds ``build/cells/vga_quad.spice`` and ``build/gds/vga_quad.gds`` from
       ``design/vga_quad.sizes.json`` on a clean clone in ``.ci/run``, and ``[[rebuilt]]`` in
       ``signoff run`` compares the committed netlist; ``design/vga_core.parasitics.json`` is
       committed and ``katis refine`` reads only it and the committed specification
   * - 8
     - the first work item bundled days of work
     - minor
     - sizing, the whole layout, DRC, LVS, benches and CI in one item
     - the order of work split into items of about three hours, each ending green
     - item 1 was the quad alone, with its check and fault, DRC, LVS and extraction in CI
   * - 9
     - nothing bounds I_B1 - I_B2
     - serious
     - ss_lv_cold bottom step: -6.89 dB with equal tails, -5.58 dB at 2 % of I_B (row 1 fails)
     - project row ``tail_match``, tail mirrors and references in common centroid
     - project row ``tail_match`` in ``signoff/vga.toml`` (``mc`` bench, 40 samples at
       ss_lv_cold and ss_lv_hot, 0 to 14 % of I_B at mean +- 3 sigma): met after extraction,
       +1.55 % at ss_lv_cold (``doc/reports/core-extracted.md``), with the tail references at
       two fingers of 4 um by 2 um; ``make check-layout`` holds the tail array (MT1, MT2, MTD1,
       MTD2) to common centroid (``tests/test_check_layout.py``)
   * - 10
     - Hdl21 and Jinja2 write different text
     - minor
     - ``[[rebuilt]]`` fails whenever the fallback runs
     - committed netlist from Hdl21, comparison device by device and net by net
     - the committed netlist is the Jinja2 path's and says so; the Hdl21 path: item 6, pending
       ``katis:emit:hdl21``
   * - 11
     - the corner set missed the lowest-gain corner and never crossed the passives
     - serious
     - top-step gain 16.95 dB at ff, 1.08 V, 85 C, below every corner then listed
     - corners ff_lv_hot, ss_lv_hot_rc_best and ff_lv_hot_rc_worst added to the locked table
     - the ``lock`` check of ``signoff run`` in CI keeps ``signoff/vga.limits.toml`` equal to the
       locked one; benches at every corner: item 2, pending ``vga:spec:*``

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 14 6 30 22 24

   * - case
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - 1
     - the gain can invert inside the control range while rows 1 and 6 pass
     - serious
     - I_B1 - I_B2 = -8.4 % of I_B at ss, 0 C: net gm -88.9 uS at step 1, +131.5 uS at step 2
     - ``ac`` bench reads the signed gain, project row ``gain_polarity``, ``tail_match``
       one-sided
     - study ``quad_sign`` (below); project row ``gain_polarity`` (``ac`` bench,
       ``benches/ac_post.py``, tested in ``tests/test_ac_post.py``) met in all 80 samples on the
       schematic; ``tail_match`` above
   * - 2
     - a mismatch draw could change inside one sample
     - none for decks that signoff runs
     - under ``signoff sim`` the draw stays within a sample; plain ngspice without a seed redraws
       at each ``reset``
     - none needed under signoff; runs outside signoff step by ``alter`` or set ``.option seed``
     - study ``case2`` (below); project row ``one_chip_per_sample`` on the ``ac`` bench, which
       takes the first step again after the last: 0 uV in all 80 samples on the schematic and
       after extraction (the last step itself read up to 3 uV there, from the rails' IR drop);
       since the benches step by ``alter`` without ``reset`` (``doc/reports/ci-time.md``),
       ``tests/test_ac_redraw.py`` runs the ``ac`` deck in plain ngspice with mismatch at tt:
       0 uV as it stands, 600 uV with a planted ``reset`` before the repeated step;
       the ``ctrl`` bench's print: item 5, pending
       ``katis:row:one_chip_per_sample_ctrl``
   * - 3
     - a pair that clamps by saturating cannot give row 7's dB-linear gain
     - serious
     - row 7 error 3.53 to 3.72 dB against 1.5 dB
     - exponential up to vctrl_hi, a separate clamp above it
     - studies ``case3``, ``hbt_pair``, ``quad_gain`` (below); not built: item 5, pending
       ``katis:row:ctrl_clamp_linearity``

Findings of the review of the control generator
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 14 6 30 22 24

   * - #
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - c1
     - the top of I_EXP cannot be held in c4's 5 % window with a drive made from a current and an
       rppd resistance
     - serious
     - at res bcs the top falls 19.9 % and c4 reads 28.6 %
     - V0 and V_s from one bandgap inside ``vga_ctrl``, clamp at 1.05 times the least top, pair
       share about 0.3 at the top
     - ``vga_ctrl``: V0 = I_S1 R_B and k = R_T / (R_T + R_B), ratios of rppd, with I_S1 from a
       current-mode bandgap (``design/vga_ctrl.sizing.md``); run *clamp_finding* of
       ``make study-ctrl`` (``doc/vga_ctrl.md``): at all ten corners the free top is 1.00 to 1.32
       times the clamp, c4 0.10 to 0.54 %, c1 25.75 to 43.11 dB, the clamp engages at step 9, V0
       within 4.31 mV over the corners; 24 crossings of res, hbt and mos, no miss. Rows c1 to c5
       met on the schematic in ``signoff run``; after extraction pending ``vga:spec:ctrl_*``
       (layout, item 22)
   * - c2
     - the one-sided ``tail_match`` bound added port currents to tail currents
     - minor
     - with 1:10 tails the written bound was -0.9 % of I_B, the true one -9.0 %
     - bound written at tail level, I_B1 - I_B2 + N (I_EXP1 + I_EXP2) > 0, the ``mc`` bench
       prints both terms
     - the ``mc`` bench prints both terms at tail level (``tail_net_pct``,
       ``tail_mismatch_pct``), I_B and N read from the sizes file; ``tail_match`` met after
       extraction, 1.87 % at ss_lv_cold (mean - 3 sigma; ``signoff sim`` of the ``mc`` bench,
       2026-12-24)
   * - c3
     - ``gain_polarity`` asked for a positive sign that the port names did not fix
     - minor
     - the fp-side output is inverting with tail 1 dominant
     - voutp is the fn-side output (M8, M10)
     - ``cells/vga_core.spice`` puts voutp on M8 and M10; ``gain_polarity`` met in every sample
   * - c4
     - row 5 could be met on a stand-in that draws none of the control's current
     - minor
     - the control draws about 0.7 mA, 23 % of row 5
     - the stand-in follows the generator's designed curve and draws its budgeted current
     - the stand-in in every core bench draws the generator's greatest supply current over the
       corners, 0.329 mA (``ctrl`` bench, ``idd_ua``, 328.6 uA at ff_hv_hot on the schematic), and
       I_EXP1 from vdd, and its top is the generator's clamp, 1.625 ibias

Findings of the review of the core's free ratios
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 14 6 30 22 24

   * - #
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - r1
     - the cascode's headroom was held at the wrong corner
     - serious
     - bottom step, 0.6 mV short of M7's saturation voltage at ss_lv_hot
     - headroom held at every corner, step and sample
     - project rows ``cascode_headroom_mc`` and ``cascode_headroom_top_mc``: the ``mc`` bench prints
       M7's and M8's least V_DS less V_DSAT at vctrl_lo and at V_ctrl = VDD in row 6's 40 samples
       at ss_lv_cold and ss_lv_hot (57.5 mV least, signoff run of 2026-12-24 07:37 UTC on the extracted
       core); refine's
       bench holds it at every step and corner on the schematic, 50 mV plus 32 mV for mismatch and
       extraction (``doc/reports/refine.md``)
   * - r2
     - raising I_L breaks the matched drain voltages that make I_L a construction
     - serious
     - I_L 21 to 31 % short at every corner with the probe's ratios
     - M7 follows I_L at M12's density, the tail references follow the quad
     - ``katis/core_model.py`` ``fingers_for``: M7 and M8 take 4 fingers an ibias of I_L, the
       tails 2 N, the fold sources 4 N and 2 I_L / ibias, and ``layout/vga_core.py`` draws the
       arrays from those counts; ``tests/test_core_sizes.py`` holds the committed sizes to them;
       I_L at every corner is in ``design/vga_core.sizing.md`` (schematic with the wiring) and, after
       extraction, in the ``tailref`` bench's ``il_min_ua`` and ``il_max_ua`` (90.2 uA at
       ss_lv_cold to 100.8 uA at ff_hv_cold against 91.2 uA, signoff run of 2026-12-24 07:37 UTC),
       pending ``katis:row:il_per_corner``
   * - r3
     - the clamp could draw tail 2's reference to zero at the slow corners
     - serious
     - a clamp at 0.945 I_Bref left tail 2 at 0 A at ss_lv_cold
     - the clamp under the feeder's I_Bref less the tail mismatch's 3 sigma; tail 2's reference
       above zero at V_ctrl = VDD
     - ``vga_ctrl``'s clamp is 1.625 ibias (0.8125 I_Bref), the stand-in's top follows it;
       project rows ``tail2_alive``, ``tail2_alive_mc``, ``port2_compliance`` and
       ``port2_compliance_mc`` (``tailref`` and ``mc`` benches at V_ctrl = VDD, every corner and
       row 6's 40 samples) in ``signoff run`` (``doc/vga_ctrl.md``)
   * - r4
     - ``tail_match``'s 14 % no longer protects gain_min once eta rises
     - minor
     - -4.67 dB at 13.9 % with the probe's ratios
     - the bound, I_B and N derived from the sizes file
     - the ``mc`` and ``tailref`` benches read I_B, I_L and N from ``design/vga_core.sizes.json``;
       ``katis refine`` derives the bound from the bottom gain at ss_lv_cold and ss_lv_hot (9.4 %
       for the refined sizes, was 14 %), and ``tests/test_refine.py`` holds ``signoff/vga.toml``'s
       max to it
   * - r5
     - ``alter`` alone cannot reach the run-time target
     - minor
     - 2016 s of row 6 runs before ``vga_ctrl``
     - targets of 20 and 30 minutes, measured
     - ``doc/reports/ci-time.md``
   * - r6
     - R_B was drawn for one ibias
     - serious
     - V_DS7 98 mV under M7's saturation voltage at ss_lv_hot with ibias 26 uA
     - R_B a refine variable, least-margin fallback
     - R_B's drop is one of refine's variables (0.15 V taken) and the cascode's headroom a guard at
       every corner and step; where no point holds every bound, refine takes the greatest least
       margin of rows 1 to 4 and says so (``design/vga_core.sizing.md``)

Findings of the review of the tail reference
--------------------------------------------

Finding r7 came from probes of the landed core, r8 to r10 from the review of the fix that the plan
first gave for it. Issue 18 answered all four (``doc/reports/tail-reference.md``).

.. list-table::
   :header-rows: 1
   :widths: 4 14 6 30 22 24

   * - #
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - r7
     - the tail references are not held at their tail nodes' voltages: the replicas are in triode
     - serious
     - top step: tail 2's replica at 0.4 to 2.7 mV of V_DS, tail 2 17 % (tt) to 25 %
       (ff_lv_hot_rc_worst) above N times its reference
     - one amplifier a tail (PMOS pair MAS, MAR on the mirror MAD, MAO, tail MAT) holds the
       reference's drain, the iexp port, at the tail node and drives the common gate gt of MTD
       and MT; CC and RZ split the loop's poles; sized by ``katis size vga_core``
       (``design/vga_core.sizing.md``, "Tail references")
     - project row ``tail_fold_share`` (``tailref`` bench) at every corner after extraction;
       figures in ``doc/reports/tail-reference.md``
   * - r8
     - a fixed level shift between the replica's drain and the reference diode's gate does not fit
       under 1.08 V
     - serious
     - ss_lv_cold, top step: tail 1's feeder cascode keeps 20 mV of V_SD against 176 mV, I_L
       +21 %
     - a loop instead of a shift; operating points at the end steps with the feeders' and ports'
       V_SD against their saturation voltages; the loop's phase margin at least 60 degrees and a
       step that settles without ringing
     - the ``tailref`` bench prints ports, MAT, MPT1C, MPT2C and MT margins at every corner
       (``mat_sat_min_mv``, ``mptc_sat_min_mv``, ``mt_sat_min_mv``); project rows
       ``tailref_phase_margin`` and ``tailref_step``; MAT2 and MPT2C leave saturation at the top
       step at the low-supply corners, pending ``katis:row:tailref_headroom``
   * - r9
     - a bound of 2 % on each tail is in the wrong unit
     - serious
     - at the bottom step 2 % of each tail is 12.5 % of I_L
     - (dT1 + dT2) / 2 on each fold node within 5 % of I_L's target at every step and corner,
       systematic only
     - project row ``tail_fold_share``, max 5 %, in % of I_L's target (il_ratio ibias, from the
       sizes); mismatch stays with ``tail_match`` and ``katis:row:il_per_corner``
   * - r10
     - I_L's error budget left out the control's ports
     - minor
     - I_EXP2 at 0.98 of I_EXP1, ss_lv_cold, top step: I_L 5.5 % low
     - the ports in the budget, I_L checked at I_EXP2 0.98 and 1.02 of its value
     - the ``tailref`` bench prints ``il_share_lo_ua`` and ``il_share_hi_ua``;
       ``tests/test_tailref_probe.py`` compares their difference at tt with 20 dI_EXP2 / 2 times
       the fold node's share, from the operating point; refine's bench takes I_L at both shares at
       every corner and holds it within 15 % (17.9 % reached), pending ``katis:row:il_per_corner``

Findings of the review of the gain margin
-----------------------------------------

The fourth review ("Design review of the Katis plan", section "Review of the gain margin") found
that the diode loads' V_GS takes the cascode's headroom at 1.08 V. Issue 29 studied both ways of
giving it back on refine's bench and drew the level shift (``doc/reports/gain-margin.md``).

.. list-table::
   :header-rows: 1
   :widths: 4 14 6 30 22 24

   * - #
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - g1
     - The plan's 19.35 dB came from an ideal shift, and a drawn shift gives much of it back
     - serious
     - ff_lv_hot, top step: an ideal 0.25 V shift 19.35 dB, a diode-connected NMOS shift with its
       body on vss 18.53 dB
     - every probe and refine simulate the drawn shift: MLS1 and MLS2 (PMOS at vbp1, M11's
       density) feed RLS1 and RLS2 (rppd) from each load's gate to its output
     - ``studies/gain_margin/study.py`` and refine's bench (``benches/refine.sp``) run the
       emitted netlist with the drawn devices; signoff's ``ac``, ``noise``, ``idd``, ``mc`` and
       ``tailref`` benches run the extracted core; rows ``load_saturation`` and
       ``load_saturation_mc``
   * - g2
     - Setting aside a bound that no point holds would drop the guards of binding rows
     - serious
     - rppd shift, started from a shifted point: ``tail_match``'s bound set aside, V_DSAT
       0.085 V taken, about 3 of 40 samples over -6 dB at ss_lv_cold
     - the binding guards (row 5 at 3 mA, ``gain_polarity``, ``tail_match``, the cascode's, the
       tails' and the loads' saturation, peaking) are never set aside, and refine stops and names
       them where no point holds them; only I_L's window and the lever may be set aside;
       ``tail_match``'s upper figure is the extracted core's 7.77 %
     - ``tests/test_refine.py`` (``test_a_point_just_past_a_binding_guard_is_never_chosen``,
       ``test_two_points_each_past_a_different_binding_guard``,
       ``test_soft_guards_that_no_guarded_point_holds_are_set_aside_and_named``,
       ``test_margins_without_a_guard_fail``); the signoff row ``tail_match`` measures the
       figure again on every run
   * - g3
     - No span of the drawn ``vga_ctrl`` fits the bottom window
     - serious
     - N (I_EXP1 + I_EXP2) / I_B at vctrl_lo 1.18 % at ss_lv_cold against 5.13 % on the
       stand-in, so samples turn over
     - the window stated per corner in the why-report (``design/vga_core.sizing.md``) and
       measured with ``vga_ctrl``'s schematic at every corner; the control is mended in the next
       issue
     - ``make study-ctrl`` (part *bottom_window*, ``tests/test_ctrl_study.py``) and
       ``tests/test_refine.py`` (``test_bottom_window_against_a_hand_computation``); pending
       ``katis:row:ctrl_polarity_bound``
   * - g4
     - A resistor in the load's gate path is a zero of the load, not a pole
     - minor
     - 25 kohm rppd shift at ff_lv_hot: up to 0.7 dB of peaking
     - peaking bounded at 1 dB at every corner and step, and with the passives crossed against the
       transistors, where R_LS at res wcs against fast, cold devices peaked most (1.45 dB at ff,
       1.32 V, 0 C, res and cap wcs, before the fix); refine's bench takes the loads' gate wiring
       from the extraction and that crossing, and holds 0.2 dB for the extraction
     - rows ``peaking`` (``ac.peaking_db``, ``benches/ac_post.py``, ``tests/test_ac_post.py``) and
       ``peaking_crossed`` (``benches/crossed_probe.py``, ``tests/test_crossed_probe.py``);
       ``tests/test_peaking_check.py`` compares the bench's reduction with the closed form of a
       second-order low-pass at Q = 1 (1.25 dB), ``tests/test_peaking_second.py`` the extracted
       core's figure at ss_lv_cold with a second, denser simulation; refine's guard ``peaking``

Checks and what they leave out
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - check
     - covers
     - leaves out
   * - ``signoff run`` drc
     - the kit's KLayout deck on ``vga_quad`` and ``vga_core``
     - density rules (neither cell is a finished tile), antenna rules; the deck's LU.b passes an
       n+ Activ shape once any part of it lies within 20 um of a p+ tie, so the middle of a long
       finger or row far from every tie passes it (``make check-layout`` checks every part)
   * - ``signoff run`` lvs
     - devices, nets, ports and their order, W and L of every transistor, on both cells
     - the finger count (only ``m`` multiplies there), which ``make check-layout`` counts against
       the sizes files instead; resistor bodies (R_B's length is the PCell's)
   * - ``make check-layout``
     - on both cells: each device's centroid within 5 nm of its array's in every matched array
       (the tail mirrors among them), a dummy at each row end, every transistor inside a closed
       ring of its kind (p+ for NMOS, n+ in NWell for PMOS), finger counts against the sizes files;
       on the whole cell, every part of n+ Activ outside NWell within 20 um of a p+ tie and every
       part of p+ Activ in NWell within 20 um of an n+ tie (the kit's LU.b and LU.a), a tie being
       Activ of its kind with a contact (``tests/test_check_layout.py``: each just inside and just
       past 20 um, a diagonal, a ring's hole, and the built cells with their inner ties deleted)
     - that a tie is wired to its rail; the kit's other latch-up rules;
       that a dummy is tied off (LVS drops only shorted dummies, so an untied one fails LVS);
       the amplifier tails' array ``amp_tail`` (MAT1 and MAT2, one finger each), which cannot be
       common centroid, gets no centroid or dummy check
   * - ``[[fault]] guard_ring_gap``
     - ``make check-layout`` fails and says "guard ring open" when the rings' left sides are not
       drawn
     -
   * - ``[[fault]] open_cascode_gate``
     - row 2 with the M7, M8 gate on a net of its own (bw_min 1.5 to 46 MHz in the run of
       ``doc/reports/core-extracted.md``); caught since row 2 holds on the clean design (faults 2
       of 2 in the signoff run of 2026-12-24 07:37 UTC)
     - other faults of the cascode's bias (its gate on a rail, R_B open), which no patch plants
   * - ``ac``, ``idd``, ``noise``, ``mc`` benches
     - vga_core's extracted netlist at every corner, driven by a stand-in for ``vga_ctrl`` in the
       benches, whose top is ``vga_ctrl``'s clamp (1.625 ibias) and whose budget is its supply
       current (0.329 mA)
     - the real generator's curve over the corners, its noise and its mismatch (issue 22; the
       schematic's are in ``doc/vga_ctrl.md``)
   * - ``ctrl`` bench (``benches/ctrl_probe.py``)
     - ``vga_ctrl`` alone at every corner and in c3's 40 samples at tt, each port held at the
       extracted core's voltage at that corner and step (``benches/ctrl_ports.csv``): rows c1 to
       c5, the supply current, the clamp's step and the redraw check
     - the schematic only until the layout exists; the core's port voltages with the real
       generator in place differ from the table by up to 11.5 mV (port 1) and 53 mV (port 2)
       (``make study-ctrl``, *drive_core*); transients (study *ctrl_step*)
   * - ``tailref`` bench (``benches/tailref_probe.py``)
     - at every corner on the extracted netlist: each tail against 20 times its reference at the
       nine steps, I_L at I_EXP2 0.98 and 1.02 of its value, the saturation margins of MAT,
       MPT1C, MPT2C and MT, both loops' gain at the end steps with both amplifier inputs opened,
       and the tails' currents over a step of V_ctrl to the top step
     - the step is simulated with the extraction's wire resistors shorted (its capacitances
       kept); mismatch (the ``mc`` bench's ``tail_match`` and I_L rows); the real control
       generator's ports
   * - ``mc`` bench (``benches/mc_probe.py``)
     - tail and load currents per sample, summed over the fingers whose drain, gate and source
       nets are those of MT1, MT2 and M8 (I_L is the cascode's current, since the loads also
       carry the level shift's), and the least saturation margin of M7, M8, M9 and M10, on the
       schematic or the extracted netlist
     - a net that loses its name in the layout stops the bench rather than being measured; on the
       extracted netlist every finger has its own mismatch draw

Studies of the second reading
-----------------------------

Each case was checked by the shortest calculation or ngspice run that answers it. vga_core and
vga_ctrl are not built yet, so the runs use the input quad ``vga_quad`` with ideal tails, or an
npn13G2 pair alone, as stand-ins. Runs: ngspice-45, IHP SG13G2 models, one thread, no mismatch
unless stated. The decks and scripts of every run named below are in ``studies/review2``, and
``make study-review2`` reruns them all into ``build/studies/review2`` (last run 2026-12-22,
figures below from it). They are studies and gate nothing.

Case 1: the gain can invert inside the control range while rows 1 and 6 pass
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Tail 1 carries I_B1 + I_EXP and tail 2 carries I_B2 - I_EXP. The quad's net transconductance
follows the net tail difference n = 2 I_EXP + (I_B1 - I_B2) and takes its sign. The bottom gain
is small because n is small, so a tail mismatch of the wrong sign turns the gain over. Gain in dB
drops the sign: ``ac.gain_min_db`` and ``ac.rows123_pass`` cannot see it.

Runs: calculation *case1* (square law, anchored on Design review of the Katis plan, finding 9);
ngspice run *quad_sign*: ``vga_quad``, ss, 0 C, ideal tails with I_B = 650 uA, drains and
inputs at 0.7 V, I_EXP at the nine steps at 0 C of an ideal logistic pair that meets c1 and c4
at 85 C with a fixed V_ctrl attenuation, signed net transconductance at 1 MHz.

============================================================  ======================  =================
figure                                                        value                   run
============================================================  ======================  =================
net tail difference, bottom step, equal tails, ss_lv_cold     12.3 % of I_B           case1
span of a fixed-attenuation control, 24 dB at 85 C, at 0 C    31.4 dB                 case1
I_EXP at vctrl_lo, at 85 C / at 0 C                           6.0 / 2.6 % I_B         case1
bottom gain at 0 C, equal tails                               -14.4 dB                case1
I_B1 - I_B2 that row 1 alone allows at 0 C                    +8.4 % of I_B           case1
bottom gain at 0 C with I_B1 - I_B2 = -8.4 % of I_B           -18.6 dB, inverted      case1
net gm, I_B1 - I_B2 = -8.4 %, step 1 (0.2 V)                  -88.9 uS (180 deg)      quad_sign
net gm, same sample, step 2 (0.275 V)                         +131.5 uS               quad_sign
net gm, equal tails, step 1 / step 9                          150.7 / 6625 uS         quad_sign
least I_B1 - I_B2 that keeps one polarity, 0 C / 85 C         -5.3 / -12.0 % I_B      case1
============================================================  ======================  =================

In the inverted sample the magnitude still rises from step 1 to step 2 (88.9 to 131.5 uS), so a
monotonic check on gain in dB passes it too; only the sign shows it.

Rule for vga_core and its benches: the ``ac`` bench reads the signed gain at 1 MHz (the real part
of the differential output over the differential input) at every step, and a project row over the
40 samples at ss_lv_cold and ss_lv_hot holds it positive and rising at every step.
``tail_match`` is one-sided: row 1's margin bounds I_B1 - I_B2 from above, and
I_B1 - I_B2 + I_EXP1 + I_EXP2 > 0 at vctrl_lo, at every corner, bounds it from below; the cold
corners, where I_EXP at vctrl_lo is least, set that bound. The ``mc`` bench prints I_EXP at
vctrl_lo per sample beside I_B1 - I_B2.

The same run shows the other side of the bound: with I_B1 - I_B2 = +8.4 % of I_B at the top step
(I_EXP = 98 % of I_B at 0 C) tail 2 would have to carry a negative current, and its ideal source
drove the tail node to 4.56 V (quad_sign). The top of I_EXP must leave tail 2 a current above
zero for the worst tail mismatch; vga_ctrl's anchor fraction is set with ``tail_match``.

Case 3: a pair that clamps by saturating cannot also give row 7's dB-linear gain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With I_EXP = I_T / (1 + exp(-v / V_T)) and v linear in V_ctrl, c4 (5 %) needs v >= 3.0 V_T at
vctrl_hi and c1 (24 dB) then needs v <= -2.75 V_T at vctrl_lo. Over that stretch the logistic
in dB bends from slope one to flat, and the quad's gain follows it: the nine steps lie on an arch,
not a line.

Runs: calculation *case3* (ideal logistic and square-law quad); ngspice run *hbt_pair*: npn13G2
pair (hbt_typ), 85 C, ideal 65 uA tail, collectors at 0.9 V, differential drive swept -400 to
+400 mV; ngspice run *quad_gain*: ``vga_quad``, tt, 85 C, ideal tails I_B +- I_EXP with
I_B = 650 uA and I_EXP from the *hbt_pair* steps, net transconductance at 1 MHz.

============================================================  ======================  =================
figure                                                        value                   run
============================================================  ======================  =================
drive across the steps for c1 and c4, ideal logistic, 85 C    177.3 mV                case3
npn13G2 share against the logistic, over +-400 mV             within 1.33 % of I_T    hbt_pair
drive for 5 % and 95 % of the tail, 85 C                      +-98.0 mV               hbt_pair
drive across the steps for c1 and c4 (c4 at 1.32 V), 85 C     186.7 mV                hbt_pair
row 7 error, ideal logistic, I_T = I_B                        3.57 dB                 case3
row 7 error, ideal logistic, I_T = 0.5 I_B                    3.86 dB                 case3
row 7 error, any wider drive than c1 and c4 need              >= 3.57 dB              case3
row 7 error, simulated pair, c4 at 1.08 V / 1.32 V            3.53 / 3.60 dB          hbt_pair, case3
row 7 error, quad net gm over the steps                       3.72 dB                 quad_gain
row 7 error, exponential to vctrl_hi, top at 0.95 / 0.8 I_B   0.86 / 0.41 dB          case3
============================================================  ======================  =================

Row 7 allows 1.5 dB. The residuals run from -3.5 to -3.7 dB at both ends to +2.7 to +2.9 dB at
mid range in case3, hbt_pair and quad_gain; a lower top makes the error worse, and so does more
drive.

Rule for vga_ctrl: I_EXP stays exponential in V_ctrl up to vctrl_hi, and a separate clamp above
vctrl_hi holds c4. c1, c4 and row 7 are checked together on the schematic, with the ``ctrl``
bench driving the core's ``ac`` bench, before the control is laid out.

Case 2 did not hold for decks that signoff runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Runs: *case2* (``studies/review2/case2``): one sg13_lv_nmos (w 0.5 um, l 0.13 um) at a fixed
bias while an unrelated source is stepped by ``alterparam`` and ``reset``, under
``signoff sim --samples 4``, and the same in plain ngspice. Under signoff each sample keeps its
draw: the current at the first and last step differs by at most 3.4e-6 uA within a sample, and
ranges over 1.039 to 1.437 uA between samples (sigma 0.212 uA). Plain ngspice without
``.option seed`` draws anew at every ``reset`` (three steps, three currents); with a seed, or
stepping by ``alter`` with no ``reset``, the draw stays. Rule: benches set no seed of their own;
any run Katis makes outside signoff steps by ``alter`` or sets ``.option seed``; the ``ac`` and
``ctrl`` benches print one device's current at the first and last step, so that a redraw shows.

