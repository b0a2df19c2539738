Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the specification, the
locked limits and the plan. Each finding below gives the failing case, how bad it is, what we did
about it and the run that now covers it. A second reading of the plan added two more cases (C1 and
C2). Figures come from the schematic, through ``signoff sim signoff/helka.toml BENCH --corner C``,
unless a line says otherwise. The figures of the tables from R10 on come from the sign-off run named in
the project overview, with the CFOA core extracted from its layout.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by, and what it gave
   * - R1
     - The CFOA's window is too narrow at ss_cold and 3.0 V, so O clips and the period follows the
       clip level, far beyond the 0.5 % supply row.
     - blocks vdd_shift, duty_5pf
     - VZ comes from IREF through RZH (about 166 kohm) and not from VDD. Every stage is linear over
       VREF +- (VZ + 0.1 V), with the follower wells on their sources where body effect would cost
       headroom.
     - Rows ``cfoa_window_low`` and ``cfoa_window_high`` of ``window``: margins positive at every
       corner, least at ss_cold. ``vsup`` at tt: see Results in the project overview.
   * - R2
     - Mismatch of the X-stage quiescent current moves both thresholds and the duty cycle.
     - risks duty_5pf
     - About 1 uA per X device, long Z mirrors (20/8 PMOS, 40/5 NMOS), Rx counted in R1.
     - ``duty`` with 20 samples at every corner. The spread is too wide (sigma about 0.9 %) and the
       row is on the pending list. The small X-stage devices set the Y to X offset, and larger ones
       would slow the flip further.
   * - R3
     - Full scale spreads with rppd and cap_cmim, below 0.8 V at ff_cold and beyond the OTA's
       swing at ss_hot.
     - risks fv_full_scale, fv_lin
     - Full scale set at 1.1 V, OTA linear to +-0.75 V a side at 3.0 V.
     - ``fv`` at every corner, in Results of the project overview. At ss_hot the output swings
       +-0.68 V a side.
   * - R4
     - Regeneration of Z is slow, so each edge takes tens of nanoseconds, which dilutes the trim
       range and adds a supply- and temperature-dependent part to the period.
     - risks trim_down, vdd_shift
     - Budget of 60 ns an edge and 5 ns a period over supply. Not met yet. The Z mirrors' gate
       poles sat inside the regeneration loop and each edge took about 290 ns. Shorter mirrors
       brought that to about 200 ns and the supply shift from 0.527 % to 0.351 %. The trim string
       is graded for the remaining intercept of the period line, which keeps trim_down: first
       about 440 ns, and since the flipped Z mirrors and the drawn core about 560 ns at tt.
     - ``trim`` and ``vsup`` at tt, in Results of the project overview.
   * - R5
     - Trim selection on the CX side loads CX and leaves too little range, and tt calibrates far
       from the mid code.
     - blocks trim_up, trim_down, ref_freq
     - Taps selected on the O side, string graded and centred from the trim bench at tt, and
       graded again when the drawn core's longer flip had moved tt to code 22 and ss_hot to code 1.
     - ``trim`` at tt, in a run of the bench alone on commit f5a5d60 with the extracted CFOA
       core: mid code 2128.4 ns against 2127.7 ns. ``cal`` at every corner, in Results
       of the project overview. A transient sweep of the codes at tt (``make trim-full``) found
       steps of up to 1.34 % at the group boundaries, which a DC table misses. The fine bits are
       now reflected in odd groups, and the trim bench simulates both sides of three boundaries.
   * - R6
     - An instant packet dump kicks the integrator's outputs and the ripple is far over 12 mV.
     - stretch row ripple_50pf
     - Packets dumped through a series rppd, RZ in series with CB, 10 pF on each output pin.
     - ``fv`` ripple at 94 kHz, in Results of the project overview.
   * - R7
     - rppd's temperature coefficient alone spans nearly 3 % over -40 to 125 C.
     - stretch row temp_drift
     - Drift taken as the largest deviation from 27 C.
     - Row ``temp_drift`` from the model bench at tt, after one calibration of the model at 27 C,
       and row ``review_clamp_tempco`` on the transistor runs that the model takes its temperature
       terms from. See Results in the project overview.
   * - R8
     - The bench budgets add to more than 30 minutes on 8 cores.
     - CI target
     - Per-run budgets cut. A generator transient costs about half a minute a code, so ``trim``
       simulates eight codes and takes the rest from the string's DC table (see the project
       overview). The calibration bench sets pivtol=1e-20, which cut 20 us of it at ss_cold
       from 279 to 43 s.
     - CI's run time, given in the project overview.
   * - R9
     - The fv bench drove a 3.3 V square at 3.0 V corners.
     - minor
     - The square swings 0 to VDD through 1 kohm with 5 ns edges.
     - ``fv`` bench.
   * - C1
     - Reset is released before the generator starts, the long first period steers the search, and
       a mid-range code 3.4 % off is reported as good because err is checked only at the end codes.
     - blocks ref_freq
     - The logic discards the first three SQ periods after reset, and raises err at any final code
       whose verify count is outside 537 to 552, the counts of 470 kHz within 1.5 % (first more
       than 8 counts from 545, which let 553 counts, 462.93 kHz, pass).
     - Rows ``review_late_start`` and ``review_error_flag`` of ``logic_tb``, now around the model at
       the four corners' parameter sets: 0 failed checks, see Results in the project overview.
   * - C2
     - A plain MOS clamp on Z still carries current at the flip, which moves the thresholds with
       temperature by several per cent.
     - stretch row temp_drift
     - Flipped-voltage-follower clamps with a 0.1 uA bias from IREF. Before the Z mirrors were
       shortened (R4) the period moved by 5.1 % at 125 C. The drift comes mostly from the slow
       flip and rppd's own TC, not from the clamp current, and with the flipped Z mirrors it read
       3.44 % at 125 C. Two of the six head pieces of the R3 string are now rhigh, whose negative
       TC takes most of it out (1.57 % in a run of the tempco bench alone).
     - Row ``review_clamp_tempco`` of ``tempco`` at tt, in Results of the project
       overview.

Review of the first whole circuit
---------------------------------

The circuit as first built (every leaf, the benches and the list of open rows) was read again
together with one clean-clone CI run. Its findings are R10 to R14.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by, and what it gave
   * - R10
     - The NMOS Z mirror must keep D4 below X - 0.1 V at the bottom of the window, which forces
       it into weak inversion. Its gain error moves a flip threshold one for one, and duty at 5 pF
       spread 46.98 to 52.80 % (mean +- 3 sigma of 20 samples).
     - blocks duty_5pf
     - Both Z mirrors now run in strong inversion with their input drains held near the rails by
       common-gate devices (MC3, MC4) that carry a 0.25 uA bias, and twins of the bias sources
       take that current back out of Z. See the review of this change below (M1 to M4).
     - ``duty`` with 20 samples at every corner: in the sign-off run of commit 124dc23 (extracted
       core, string graded again) met at tt (48.45 to 51.81 %), ss_cold (48.22 to 51.30 %) and
       ss_hot (48.11 to 51.79 %), and 49.14 to 52.52 % at ff_cold, so the row stays open after
       three recorded attempts (see the design failures).
   * - R11
     - ngspice stops with "timestep too small" at a generator flip in ``start`` at tt, ss_cold and
       ff_cold, and in ``cal`` at ff_cold.
     - blocks start_osc, start_cm, ref_freq
     - Found with hand runs under gdb (see the design failures): in a step across a switching
       chain (the pump's non-overlap ring, r3trim's level shifters and tap selector) Newton
       wandered for the 100 iterations that ngspice always allows, the kit's PSP 103, compiled
       without voltage limiting, returned NaN near a kilovolt, and every retry started from that
       NaN iterate. ``start``, ``trim`` and ``lin`` take trtol=1 and ``cal`` a 10 ns maximum
       step, and ``start`` and ``cal`` pivtol=1e-20, without which the start bench spent 31
       minutes at ss_cold reordering the matrix; the
       calibration bench's code lines and the generator fixture's lines follow VDDL, and the
       fixture's supplies rise through decoupling capacitors.
     - ``start``, ``cal``, ``lin`` and ``trim`` at every corner. In the sign-off run of commit
       620fdaa (extracted CFOA core) start_osc was 3.34, 3.54, 3.21 and 3.02 us and ref_freq
       470.2, 468.5, 471.7 and 471.1 kHz at tt, ss_cold, ss_hot and ff_cold.
   * - R12
     - The flipped-voltage-follower clamps of Z are feedback amplifiers, and no bench showed
       their stability.
     - must be shown
     - The clamps' gain nodes come out on pins (DU to DUG, DL to DLG), which the osc level joins,
       and the ``clamp`` bench breaks each loop there.
     - Rows ``clamp_pm_*`` at every corner, each clamp holding 0.5 uA and at the 7 uA peak:
       69.8 to 90.9 degrees, least for the lower clamp holding 0.5 uA at ff_cold.
   * - R13
     - Edges take about 200 ns against the 60 ns budget of R4, and the supply and temperature
       rows live with it.
     - margin of vdd_shift and review_clamp_tempco
     - The ``duty`` bench prints the 10 to 90 % rise and fall times of O, rows
       ``cfoa_edge_rise`` and ``cfoa_edge_fall`` at 200 ns at most. The VZ rows stay open, see
       the pending list.
     - In the sign-off run of commit 124dc23 (extracted core) the rise takes 125 to 193 ns and the fall 120 to 181 ns, slowest at ss_hot. By the same measure the first circuit took about 100 ns at tt on its schematic, so the new mirrors and the drawn core made the edges slower, though inside 200 ns.
   * - R14
     - ``lin`` takes 7 to 8 minutes a run and ``trim`` 5 minutes (9 runs), over the plan's
       3 minutes, and the extracted core will cost more.
     - CI target
     - Each code of ``trim`` and the search of ``lin`` now run on in one held transient with the
       code lines ramped over 10 ns, one period is measured a code, and ``lin`` closes in on its
       code from the mid code. At tt ``lin`` went from 8.6 to 2.8 minutes and ``trim`` from 7.2 to
       4.0 minutes, with every period within 0.03 %. ``duty`` runs at a 6 ns maximum step
       (68 to 55 s). ``start`` spent most of its 31 minutes at ss_cold reordering the matrix;
       with pivtol=1e-20 in ``start``, ``duty`` and ``lin`` (same figures in hand runs) it takes
       at most 6 minutes a corner. The duty runs end at 8 us and read one settled period, the
       calibration ends at 130 us and the start-up run at 41 us, where their figures are read,
       and ``vsup`` measures one period after two from rest (see the design failures, "CI over
       its 30 minutes").
     - ``.ci/run`` on a clean clone of commit 124dc23: 29 minutes 6 seconds on 8 cores (217
       minutes of processor time), against 36 minutes 35 seconds for commit 4f4e5bd and 63
       minutes for commit 90c73a6.

Review of the Z mirror change
-----------------------------

The change for R10 was given, before any simulation of it, to a reviewer who had only the
specification, the plan and the proposed netlist. The reviewer worked cases by hand and with DC and
AC runs of single devices and small pieces at the four corners, and simulated neither the changed
core nor the generator. The first proposal put the common-gate devices in series with the mirror
diodes. It was withdrawn, and the circuit that went in is the reviewer's own suggestion (M2).

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by, and what it gave
   * - M1
     - With MC4 and MC3 in series between the X-stage drains and the diodes, the X-stage current
       has no way out of D4 (and into D3). The chains pass 0.075 to 36 nA (NMOS, D4 at 0.725 V)
       and 0.15 to 96 nA (PMOS, D3 at 1.9 V) over the four corners instead of 1 to 7 uA, and that
       state is the only operating point.
     - blocks everything
     - Proposal withdrawn.
     - Single-chain DC runs at the four corners.
   * - M2
     - A cascode in the usual orientation keeps the diode's full Vgs in the path: D4 of at least
       0.87 V at ss_cold against the 0.725 V allowed, and D3 of at most 1.16 V at ss_hot and
       7 uA against the 1.875 V that M3 needs.
     - blocks the window
     - Flipped input: the mirror's input device takes its drain on D4 and its gate on G4, and MC4,
       common-gate from D4 to G4, carries a small bias into G4. The PMOS side is its mirror
       image. The bias reaches Z through the output device and is taken out again by a twin of
       its source.
     - ``window`` at every corner: margins of 21.8 mV (low) and 21.5 mV (high) at ss_cold, the least of the four corners, on the extracted core.
   * - M3
     - The proposal's 12 ns diode pole was optimistic: 19.5 ns at 1 uA (161 fF on 121 kohm).
     - minor
     - Edge times are printed and held at 200 ns at most (R13). G4 and G3 are charged by the
       0.25 uA bias alone when the mirror current rises, so the edges did get slower.
     - In the sign-off run of commit 124dc23 (extracted core) the rise takes 125 to 193 ns and the fall 120 to 181 ns, slowest at ss_hot. By the same measure the first circuit took about 100 ns at tt on its schematic, so the new mirrors and the drawn core made the edges slower, though inside 200 ns.
   * - M4
     - Mean +- 3 sigma inside 48 to 52 % at sigma 0.6 % leaves the mean only 0.2 % of room, and
       other sources of spread are left about 0.35 % rms.
     - risk to duty_5pf
     - The X-stage twins M3 and M6 grew from 5 to 32 um2, the NMOS mirror to 64 um2, and the
       twin that takes the PMOS side's bias out of Z is 15 % wider, which centres the mean on
       the drawn core.
     - ``duty`` with 20 samples at every corner: in the sign-off run of commit 124dc23 (extracted
       core, string graded again) met at tt (48.45 to 51.81 %), ss_cold (48.22 to 51.30 %) and
       ss_hot (48.11 to 51.79 %), and 49.14 to 52.52 % at ff_cold, so the row stays open after
       three recorded attempts (see the design failures).

Review of the boost capacitors
------------------------------

CB3 and CB4 (a cap_cmim from each X-stage drain to its mirror gate) were tried in hand runs on the
extracted core before a reviewer saw them, and the review came after. The reviewer had the
specification, the plan and the changed core, and ran transients of the generator on the
schematic at tt, ss_cold and ff_cold, with and without the capacitors, and AC runs of the NMOS
mirror alone.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by, and what it gave
   * - B1
     - With both capacitors at 12 um the mean duty rises by about 0.5 % at every corner (ff_cold
       50.54 to 51.05 % at nominal), which would put mean + 3 sigma near 52.5 % there.
     - blocks duty_5pf at ff_cold
     - MKZ3 recentres the mean on the drawn core.
     - ``duty`` with 20 samples at every corner: in the sign-off run of commit 124dc23 (extracted
       core, string graded again) met at tt (48.45 to 51.81 %), ss_cold (48.22 to 51.30 %) and
       ss_hot (48.11 to 51.79 %), and 49.14 to 52.52 % at ff_cold, so the row stays open after
       three recorded attempts (see the design failures).
   * - B2
     - G4 carries twice the gate area of G3, yet both capacitors were 12 um squares. At a flip
       X - D4 still falls to 45 to 61 mV, M4 leaves saturation, and the rise and fall edges end
       40 ns apart.
     - medium
     - CB4 alone, 13 um square. CB3 went out, because it also made ngspice stop at the first time
       point of the duty bench at ss_cold (see the design failures).
     - In the sign-off run of commit 124dc23 (extracted core) the rise takes 125 to 193 ns and the fall 120 to 181 ns, slowest at ss_hot. By the same measure the first circuit took about 100 ns at tt on its schematic, so the new mirrors and the drawn core made the edges slower, though inside 200 ns.
   * - B3
     - The schematic had the capacitors before the layout did, so LVS of the core would fail.
     - blocks the cfoa configuration
     - CB4 is drawn beside the NMOS mirror.
     - ``signoff run signoff/cfoa.toml``: SIGNOFF PASS (DRC, LVS, the window rows and the planted layout fault).
   * - B4
     - The supply shift at 10 pF and a fixed code grows from 0.288 to 0.314 % (3.0 V side).
     - minor
     - None needed, the row is 0.5 %.
     - ``vsup`` at tt: 0.380 % with the extracted core.
   * - B5
     - The bottom plate adds about 4 fF to substrate on D4, and a fast wire under it would couple
       into D4.
     - minor
     - The bottom plate is on D4, the low-impedance side, and no other net runs under the
       capacitor.
     - Drawn core, ``layout/cfoa.tcl``.

The reviewer found the MC4 loop better damped with the capacitor (an AC run of the mirror piece
showed no peaking at 0.25 to 7.25 uA at tt and ss_cold), the gates well inside the rails, and no
dead state at power-up, since the capacitor has no DC path.

Review of the sensor monitor and the channel model
--------------------------------------------------

The calibration logic gained a monitor of the sensor after the handover, and the real-number model
of the channel and its bench were built. Both were first simulated (the logic's testbench, and the
model bench at the four corners) and then given to a reviewer who had the specification, the plan
and the change. The reviewer worked cases in Icarus on copies of the logic and the model and read
the model bench's runs, and ran no ngspice bench.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by, and what it gave
   * - F1
     - The three sensor runs fix the model's sensor part exactly at one code, so the 20 pF run
       checks an interpolation. A straight line through the 10 and 50 pF runs would miss 20 pF by
       only 0.70 to 0.95 % at three corners, and 1 % of the 20 pF period is about 0.46 % of the
       50 pF period, so model_p20 can pass with the model's linearity wrong by nearly the whole
       limit.
     - risks the model's acceptance
     - The 20 pF run is the one that the specification names, and it is left out of the fit. A
       check at another code is out of reach, because the sensor's periods away from the
       calibrated code do not follow the reference line (see the design failures). The bench
       prints the model's four-point linearity beside the transistors' own from the same runs
       (``lin_err_pct`` and ``lin_transistor_pct``), not held.
     - ``model`` at every corner, in Results of the project overview.
   * - F2
     - The fitted parasitic of the sensor arm (0.14 to 1.22 pF) has no anchor below 5 pF, under
       the pad's own 0.24 pF at ss_cold, and the logic's testbench passed an open sensor whenever
       the model gave it a legal period.
     - risks the open-sensor coverage (R21)
     - The testbench now requires err for an open sensor whatever the model gives. No open-sensor
       transistor run is fitted, because today's generator rests with the sensor open (R21). The
       datasheet states the open sensor from the circuit, not from the model.
     - ``logic_tb``: the open sensor is flagged at all four parameter sets (the watchdog where the
       model rests, the short period at ff_cold, 0.438 us).
   * - F3
     - The model bench takes 7 to 10.5 minutes a corner against the plan's 4, and its runs repeat
       ones of other benches (the lin bench's sensor runs, the trim bench's codes, the fv bench's
       940 kHz, the tempco bench's temperatures).
     - risks the 30-minute CI aim
     - Benches share no results, so the runs stay. The tempco bench went out, and
       ``review_clamp_tempco`` reads the model bench's transistor runs at -40 and 125 C. The
       model's full scale has a short bench of its own (``model_fv``), so its planted fault reruns
       half a minute a corner instead of the whole model bench, which took 819 s of a CI run.
     - CI's run time, in the project overview.
   * - F4
     - With the monitor the logic's clock never stops. The flow's vectorless estimate gives 295 uW
       at the slow corner and 460 uW at the fast one (about 270 and 350 uA from VDDL), against the
       plan's 5 uA for the logic after calibration.
     - risks the supply budget
     - Not mended here. The macro's 213 uA and the logic's share together stay under the 560 uA of
       supply_current, whose figure is the macro's alone. Gating the clock of the search registers
       and running the monitor from an enabled slower tick would take most of it out.
     - ``logic_flow`` prints ``power_slow_uw`` and ``power_fast_uw``.
   * - F5
     - The model's ripple is the packet step, 9.7 mV at every frequency, where the fv bench gives
       9.0, 7.2 and 5.6 mV at 94, 470 and 940 kHz at tt.
     - minor
     - Not mended. The model is 8 % high at 94 kHz, where the stretch row reads the ripple. The
       datasheet says so.
     - ``model`` prints ``ripple_mv`` at 50 pF.
   * - F6
     - The model's linearity used a dense line under the lin bench's names, a different measure.
     - minor
     - The four-point figures keep the names, and the dense ones are ``lin_fine_pct``,
       ``intercept_fine_ns`` and ``lin_fine_all_pct``.
     - ``model`` and the stretch row ``model_lin_fine``.
   * - F7
     - The logic testbench's provisional parameter sets no longer matched the model's equation
       (tt calibrated at code 47, ff_cold at the end code 63).
     - minor
     - The four sets are now written by ``make model-params`` from the model bench's runs.
     - ``logic_tb``: codes 32, 14, 14 and 55, as the cal bench's.
   * - F8
     - The 54-clock limit sits well under the 5 pF period that the generator reaches today (79.6
       clocks at ss_hot), so loads from about 2 to 5 pF pass unflagged.
     - minor
     - Kept. The limit is set by the specification's 5 pF period (1.064 us) and the reference
       capacitor's corner, which is what the generator will run at once its flip is shortened.
       The datasheet gives the band.
     - ``logic_tb``, the 53 and 54 clock cases.
   * - F9
     - A four-period verify count reads either of two neighbouring counts, so err low holds the
       reference only to -1.51 to +1.62 %.
     - minor
     - Kept. The datasheet gives the band.
     - ``logic_tb``, the limit cases at 536, 537, 552 and 553 counts.
   * - F10
     - In pin mode the monitor is held, so a sensor selected from the pins is not watched.
     - minor
     - Kept. Pin mode hands the macro to the chip, and the datasheet says err is low there.
     - ``logic_tb``, pin mode.
   * - F11
     - The model's loader took a repeated line in place of a missing one.
     - minor
     - Every name and code must appear once, and an unknown name stops the run.
     - ``tests/test_model.tcl``, eight damaged files.

The reviewer found sound: the watchdog at exactly 4096 and 4097 clocks, the three periods left
unjudged at the handover and after a time-out, no hang, no latch, one clock domain, every state and
phase reachable, no false err on a good sensor from 5 to 50 pF, no log of a non-positive number in
the model, a well-conditioned fit, the converter's one-pole extraction (within 0.03 % of the fv
bench) and the meaning of the drift figure.

Review of the corners, the mismatch and the drawn core
-------------------------------------------------------

The sign-off run with the drawn core, its mismatch samples and reruns of its duty deck with the flip
loop's nodes saved were read again. Findings R15 to R21 were checked by a second reader before they
were written down, who corrected three of them: the period's nonlinearity is the 2 tau ln C term,
not the growth of the flip from 5 to 50 pF (against a best-fit line that growth leaves only 0.12 %),
a 60 ns flip from the ideal threshold is out of reach at 50 pF even with ideal mirrors, so the edges
of O are held instead, and Rx is better left counted in R1 than cut to a few kohm. The figures in the
last column come from the sign-off run of commit 5371e96 with the extracted CFOA core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by, and what it gave
   * - R15
     - The flip regenerates through Z's net conductance 1/R1 - 1/R2 = 7.9 uS only, so Z grows with
       tau of about C_Z x 127 kohm, and the flip is paced by the CX ramp. The period then carries a
       term of about 2 tau ln C, which against the best-fit line leaves -0.34, +0.12, +0.35 and
       -0.13 times 2 tau at 5, 10, 20 and 50 pF. With tau of 95 to 120 ns at 50 pF at ss_hot this
       is the whole period_lin miss (0.912 %). Z and the clamps' gain nodes also decay through each
       half period, and at each flip CCU and CCL carry Z's step past the rails onto DU and DL.
     - blocks period_lin
     - Not mended. Three attempts at a faster flip loop were simulated and taken out (the review
       of the change below, and the design failures). Z carries about 105 fF, and the Z mirrors'
       gate nodes, not Z's capacitance, set most of tau.
     - Rows ``flip_tau_5pf`` and ``flip_tau_50pf`` (25 ns at most, pending): 39.9 to 52.8 ns at 5 pF and
       65.8 to 110.2 ns at 50 pF over the four corners. ``flip`` also prints the delay from the ideal
       threshold to O at VREF: 221.0 to 272.7 ns at 5 pF. At 50 pF it is near zero or negative (-88.0 to
       10.3 ns),
       because the clamps' 0.1 uA biases move the real threshold by about 10 mV of O - CX, which
       the slow ramp at 50 pF takes more than 100 ns to cover.
   * - R16
     - The duty cycle was centred at one corner by a twin 15 % wider than its pair (MKZ3), and the
       rise and fall flips differ by up to 43 ns at ff_cold, an asymmetry that scales as 1/T where
       a skew does not. The corner means span 49.77 to 50.83 %.
     - blocks duty_5pf
     - Not mended: centring by symmetry needs both Z mirrors of one kind with matched drain
       voltages, which the attempts did not reach (the follower-driven NMOS mirror against the
       flipped PMOS one centred the means at 48.07 to 49.38 % on the schematic).
     - ``duty`` with 20 samples at every corner (row ``duty_5pf``, pending): 48.45 to 51.81 % at tt, 48.22 to 51.30 % at ss_cold, 48.11 to 51.79 % at ss_hot and 49.14 to 52.52 % at ff_cold, as before.
   * - R17
     - The edge rows held 200 ns, the figure of the circuit, not the plan's 60 ns.
     - a gate that held nothing
     - ``cfoa_edge_rise`` and ``cfoa_edge_fall`` now hold 60 ns. O's edge takes about 2.2 tau, so
       they wait for R15.
     - ``duty`` at every corner (pending): rise 124.9 to 192.7 ns, fall 120.1 to 180.8 ns.
   * - R18
     - The period line's intercept is 27 to 29 % of the 10 pF period, and its spread over corners
       (55 ns) passes into the 20 pF period as an error that the calibration on the 10 pF
       reference does not remove.
     - error of the user's reading
     - The intercept is split in two. CX's own capacitance with the bare pad (R1's and R3's ends,
       the selector, the reference's off side, the pad, its ESD diodes and the wiring) is printed
       by ``cx_load`` and gives about 100 to 115 ns at 150 to 170 ns/pF; the rest, about 450 to
       520 ns, is the two flips at about 5 tau each. The project row ``cfoa_intercept`` holds
       400 ns, the figure with tau at 25 ns, and the datasheet gives the intercept with its
       spread.
     - ``cx_load``: 0.622 to 0.675 pF. ``lin`` (row ``cfoa_intercept``, pending): 571.9 to 626.9 ns.
   * - R19
     - VZ is IREF times an rppd and reads 0.329 V at ff_cold against 0.35 to 0.40 V.
     - project rows open
     - Not tried again: VZ as VREF times a resistor ratio was to go with new clamps, and the
       clamps did not change.
     - ``window`` (rows ``cfoa_vz_high`` and ``cfoa_vz_low``, pending): 0.329 V at ff_cold.
   * - R20
     - R1 is 85 k of rppd plus the X stage's Rx of about 15 k, and Rx moves with current, process
       and temperature.
     - minor
     - Kept as it is. The period hardly depends on R1 (d ln T / d ln R1 = -0.026), and an Rx of a
       few kohm would need about 6 uA in each X-stage device, which widens the duty spread and
       takes the window. The second attempt at a faster flip, with the X stage at twice its
       current, lost the window at ss_cold (-12.9 and -15.1 mV).
     - ``window`` at every corner, ``vsup`` at tt (row ``vdd_shift``: 0.3865 %).
   * - R21
     - With the sensor open the generator runs a few periods and rests at its balanced point,
       where it draws about 32 uA more, and err stays low until the watchdog; with the sensor
       shorted SQ stops at the handover.
     - a silent hang on a broken wire or a short
     - The logic's sensor monitor flags both (no SQ edge for 64 us, or a period under 54 clocks).
       The balanced point is stable while tau exceeds R1 || R3 times CX's own capacitance (about
       40 ns), so the generator only runs with the sensor open once R15 is mended; the first two
       attempts did run (296 and 404.7 ns at tt on the schematic).
     - ``sensor_fault`` at every corner: with the sensor open the generator rests, with no SQ rise in the last 10 us at any corner and 89.7 to 142.1 uA from VDD (rows
       ``sensor_open_running`` and ``sensor_open_period``, pending); shorted, no SQ edge in the
       last 10 us at any corner, and 128.8 to 158.8 uA from VDD. ``logic_tb``, the open and shorted
       cases.
   * - R22
     - The pin table did not require the outputs' 10 pF, the common-mode loop's dominant pole.
     - risks ota_pm_cm
     - The pin table requires 10 pF to VSS on each output.
     - ``loop``, 10 pF each: 70.11 to 73.21 deg.

Review of the flip-loop change
------------------------------

The first attempt at a faster flip loop was given to a reviewer with the specification, the plan,
R15 to R21 and the proposed netlist, after exploratory runs of its variants on the generator
fixture had been made to budget tau and before any bench ran it. The reviewer reused those runs
and made its own: transients of the fixture with current probes, twelve mismatch samples at tt,
and one AC run of R2's capacitance. It ran no loop-gain analysis. Its findings decided what the
two later attempts changed, and none of the three went in (see the design failures, "Faster flip
loop, three attempts").

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by, and what it gave
   * - V1
     - Without CCU and CCL, Z rings after every flip with a damping ratio of about 0.05. At
       ss_hot the falling flip bounces back 270 mV, to about 100 mV from VREF.
     - blocks the clamp and edge rows
     - The second attempt put CCU and CCL back, which took the ringing out and tau back up to 43
       to 45 ns at tt. Capacitors from DU and DL to the rails instead made the generator flip
       twice in a period.
     - Hand runs of the fixture at tt and ff_cold.
   * - V2
     - sigma(duty) 0.62 % at tt over 12 samples against 0.45 %, from about 18 nA of offset at the
       flip: MKC3 against MKZ3 in moderate inversion and the doubled X-stage current through both
       mirrors.
     - blocks duty_5pf
     - The third attempt put the X stage back at 1 uA and matched MKC3 and MKZ3 at 16/16 um.
     - Its duty means (48.07 to 49.38 %) already failed the row without mismatch.
   * - V3
     - At the falling flip's peak current D4 rises to within 33 to 64 mV of X, so M4 runs in triode;
       the 2/24 um mirror needs about 1 V more Vgs from 0.3 to 7 uA than D4 has room for.
     - blocks the window at ss_hot
     - A wider mirror (4/12 um) left MN4Z conducting at the follower's floor and stopped the
       generator. Not mended.
     - The third attempt's drawn core lost the window's low edge at ss_hot (-97.4 mV).
   * - V4
     - After each rising flip D4 falls to 0 V, while the follower holds G4 at its own Vsg, so MN4Z
       keeps sinking 0.3 to 0.7 uA from Z.
     - degrades the clamp margin
     - Inherent in a mirror whose gate a follower drives. Not mended.
     - Reviewer's runs with current probes.
   * - V5
     - Z carries about 105 fF (44 fF of it R2's own rppd capacitance), about 13 ns of tau, and the
       Z mirrors pass on only 54 % of the X-stage current change across a flip, a lag of about
       29 ns at tt and 46 ns at ss_hot. Cutting Z's capacitance alone cannot reach 25 ns.
     - blocks the tau rows
     - Both mirrors need a gate drive outside the mirror path. On the PMOS side that would be an
       NMOS follower, whose body effect at G3 leaves no room below VDD without an isolated p-well.
     - Rows ``flip_tau_5pf`` and ``flip_tau_50pf``, pending.
   * - V6
     - With a flipped PMOS mirror and a buffered NMOS mirror the duty cycle is centred by
       cancellation: 49.10 % at 50 pF against 49.89 % at 5 pF at tt, and a change of the PMOS
       side's bias alone moved it to 52.13 %.
     - degrades the duty means
     - Not mended, for the reason under V5.
     - Hand runs at 5 and 50 pF.
   * - V7
     - Rx reads 15.5 kohm at ss_hot in the changed core, against 15 k.
     - minor
     - The change was taken out; today's core is unchanged.
     - Reviewer's runs.
   * - V8
     - The changed devices kept the junction areas of their old sizes in the netlist.
     - minor
     - The schematic that was simulated by the benches had the areas computed by xschem.
     - Reading the netlist.

The reviewer found sound: the leak of the idle clamp device at its limit (1.3 to 4.5 nA, at most
0.45 mV of threshold), the limits engaging only at the end of a hold with 150 to 230 mV to spare,
the start from rest at every corner at 5 pF, and the generator running with the sensor open.
