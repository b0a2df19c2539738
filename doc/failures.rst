Design failures
===============

Each entry is a failure met while designing Helka, with its cause and the fix that went in.

CFOA core
---------

Y-X offset of 23 mV
  The first translinear loop referred its diodes to the supply rails, so the two mirror halves ran
  at different drain voltages. The X stage now refers both diodes to Y, which brought the offset
  to a few millivolts.

Sagging Z clamp
  A plain replica clamp let Z fall about 120 mV as the clamp current changed over a half period.
  It was replaced by flipped-voltage-follower clamps with a small fixed bias.

Ringing of the flipped-voltage-follower clamps
  The clamp's gain node recovers through its 0.1 uA bias only, so Z rang for several hundred
  nanoseconds after each flip. A 54 fF cap_cmim from Z to each gain node cures it.

Unequal VH and VL
  VL took its current from an NMOS copy of a different branch and came out 6.7 % below VH. VL now
  sinks a mirrored copy of the VH current.

Lower clamp bias four times too large
  A sizing slip gave the lower clamp four times the bias of the upper one. It was resized.

Weak buffer sinking
  The output buffer sank current through about 18 kohm, which bent the edges into R3. Its output
  stage now runs at 6 uA.

Short window at ss_cold
  The low edge of the window at ss_cold and 3.0 V was 10 mV short. Doubling the widths of M8 and
  M4 gave it back.

Slow flip that moved with the supply
  The PMOS Z mirror's gate pole (L = 8 um, about 90 ns at 1 uA) sat inside the regeneration loop,
  so each edge took about 290 ns and drifted about 16 ns a period between 3.0 and 3.6 V, which gave
  a supply shift of 0.53 %. The Z mirrors were shortened (PMOS 8 to 4 um, NMOS 5 to 2.5 um), which
  brought the edges to about 200 ns and the shift to about 0.36 %. The edges are still far over the
  60 ns budget.

Duty spread blamed on the X pair
  The duty-cycle spread with mismatch (sigma about 0.8 %) was put down to M3 and M6, but
  perturbing one device at a time showed that the Z NMOS mirror sets most of it (0.46 % of duty
  per sigma of each device, against 0.17 % for M3 or M6). It runs in weak inversion, and its offset
  current at the flip moves both thresholds by that current times R1. Cutting the X stage's
  quiescent current from 1 to 0.33 uA, with 3:1 diodes and a 20 um2 PMOS Z mirror, brought sigma
  to 0.61 to 0.67 %, but duty_5pf still missed at tt, ss_cold and ff_cold (52.4 % at ff_cold).
  With it, the start-up bench stopped in ngspice at tt, the lin bench at ss_cold, and at ss_hot the
  window's low edge fell below the window bench's sweep. The change was taken out again, and the
  row stays open. A Z NMOS mirror in stronger inversion is the next thing to try.

Z mirrors in series with common-gate devices
  The first plan for taking the Z mirrors out of weak inversion put a common-gate device between
  each X-stage drain and its mirror diode. Worked through before any simulation, the chains had no
  path for the X-stage current and passed nanoamperes at every corner, and even the right way round
  a cascode keeps the diode's whole Vgs between the rails and the X stage. The mirrors were flipped
  instead: the input device takes its drain on D3 or D4, and a common-gate device carrying 0.25 uA
  from that drain to the mirror gate holds the drain near its rail.

Duty spread of the flipped Z mirrors
  With 4/8 um mirrors on both sides the spread fell only from sigma 0.80 to 0.60 % at tt, and the
  mean moved to 51.4 %, so duty_5pf still missed (53.2 % at mean + 3 sigma). Shifting a 1 mV
  offset into one device at a time showed the NMOS mirror still set most of it (0.26 % of duty
  per mV), then the X-stage twins M3 and M6 (5 um2), the PMOS mirror and the 0.25 uA sinks. The
  NMOS mirror went to 4/16 um, M3 and M6 to 16/2 um (W/L 8 also gave back the window's top at
  ss_cold, which 10/2 um had cut to -1 mV), the sinks to 8/8 um, and the one that takes the bias
  back out of Z was made 6 % wider to centre the mean. At tt sigma is then 0.50 % and the row is
  met (48.6 to 51.6 %), but at ff_cold the mean sits at 50.5 % and mean + 3 sigma reads 52.03 %.
  Larger mirrors on both sides (6/12 and 6/24 um) with a 0.5 uA bias slowed the edges to 170 and
  190 ns at tt and left the ss_hot run short of periods, so they were not taken. The mirror gates
  are charged by the bias alone when the mirror current rises, which is why each size step costs
  edge time. With CB4 (see below) and the drawn core the mean moved up again, and
  MKZ3 went to 9.2 um (15 % wider than MKC3) to centre it there. The sign-off run with the drawn
  core then met the row at tt, ss_cold and ss_hot and gave 49.11 to 52.29 % at ff_cold, with the
  corner means spanning 49.7 to 50.7 % and sigma about 0.53 %. That is the third recorded attempt,
  and the row stays open.

Period linearity lost to the flipped Z mirrors
  The flipped mirrors charge their gates from the 0.25 uA bias alone when the X-stage current
  rises, so each flip waits for G4 (and G3) to slew. The delay then grows with the sensor
  capacitance: period_lin read 0.47 % at tt and 0.74 % at ss_hot on the schematic (0.25 and
  0.35 % with the old mirrors), and 0.94 % at tt with the first drawn core, whose wiring put
  about 70 fF on Z and on G4. A 13 x 13 um cap_cmim from D4 to G4 (CB4) carries the step of the
  X-stage drain onto the gate and, in hand runs on the schematic at code 32, brought the period
  linearity at tt from 0.41 to 0.36 % and balanced the edges. Its twin on the PMOS side (CB3)
  made ngspice stop at the first time point of the duty bench at ss_cold, from rest, at every
  size tried (9, 12 and 17 um squares), so only CB4 went in.

  A third attempt doubled the bias that charges the mirror gates, from 0.25 to 0.5 uA (MKC3,
  MKZ3, MSC4 and MSZ4 each two fingers, drawn in the core as MKC3 MKZ3 MKZ3 MKC3 and MSC4 MSZ4
  MSZ4 MSC4). On the extracted core the lin bench gave 0.829 % at ss_hot (0.865 % before) and
  0.430 % at tt (0.462 %), with the intercept at 629 and 601 ns: the flip barely shortened. The
  duty cycle moved 2 % down at tt, and with MKZ3 re-centred (7.5 % wider than MKC3 instead of
  15 %) the nominal duty read 49.33 % at tt, 49.16 % at ss_cold, 48.80 % at ss_hot and 50.11 % at
  ff_cold: a spread of 1.31 % between the corners, against 1.03 % (49.44 to 50.47 %) in the
  sign-off run of commit 90c73a6, which leaves no room for three sigma of mismatch (about 1.6 %)
  inside 48 to 52 %. The change was taken out again. Three attempts leave period_lin at ss_hot
  unmet; the delay part of the period, about 600 ns at every corner, is set by the
  strong-inversion Z mirrors that the duty cycle needs, and the weak-inversion mirrors that gave
  0.25 to 0.35 % failed duty_5pf.

Trim range at the hot crossing, and a string graded for the old intercept
  ``make crossings`` at ff devices, 125 C and 3.0 V gave trim_down 24.60 % against 25 %, with the
  fit's intercept at 672 ns. The string was graded for the 445 ns intercept of the first circuit,
  and the longer flip of the flipped Z mirrors and the drawn core takes a larger share of the
  period. The mid code had drifted too: in the sign-off run of commit 90c73a6 tt calibrated at
  code 22 and ss_hot at code 1, one code from the end of the range, and the lin bench at ss_hot
  found even code 0 0.8 % slower than the target. The string was graded again from the trim
  bench's fit at tt, twice (see ``cells/r3trim_gen.tcl``): the mid code went from 82.7 to 66.2 k.
  In runs of the trim bench alone with the extracted CFOA core the mid code then ran at 2128.4 ns
  at tt against 2127.7 ns, with 27.3 % down and 28.9 % up, and ss_hot and ff_cold kept 26.7 and
  27.4 % down; the lin bench found code 32 at tt, and the calibration bench ended at code 12 and
  470.95 kHz at ss_hot (with the first of the two gradings, 67.1 k). At ff devices, 125 C and
  3.0 V the eight simulated codes give 26.28 % down and 28.3 % up, but the trim bench gives no
  figure there: its period line in R1 || R3 misses a simulated code by 0.456 %, over the 0.15 %
  that the bench allows before it fills in the other codes from the line. The tap switches'
  on-resistance, highest at hot, fast and 3.0 V, is a larger share of the shorter string, and
  the line does not hold. Not mended: that crossing stays without trim figures (see the
  overview's crossings table). With the rhigh pieces in the string's head (see "Period drift over
  temperature") make crossings on commit 124dc23 gave 29.38 % down and 30.18 % up from the
  simulated codes there, and a miss of 0.654 % by the line.

Window bench without a low edge
  At the two hot crossings X still follows Y at 0.5 V, the bottom of the window bench's sweep, so
  the bench found no low edge and gave no figure. The window is wide there, not short. The sweep
  now starts at 0.1 V. At the four locked corners every figure of the bench came out the same as
  before; at ff_hot_low and ff_wcs_hot the low edge is at 0.474 and 0.483 V, margins of 407 and
  321 mV (runs of the window bench alone, with the extracted CFOA core).

VZ that followed the resistor corners
  VZ is IREF's copy times an rppd, so it moves with the rppd corner and reads 0.327 V at ff_cold
  and 0.348 V at tt against 0.35 to 0.40 V. A cut that forced VREF across a 577 kohm rppd with an
  amplifier and copied that current into RZH and RZL made VZ VREF times a resistor ratio: 0.373
  to 0.378 V at every corner once a 0.1 uA sink cancelled the clamps' replica currents, and
  vz_match within -1.0 to +0.9 % with RZL 0.6 % shorter than RZH. But the start-up bench then
  stopped in ngspice at tt during the supply ramp, and the period's drift over temperature rose to
  3.1 %, because the delay part of the period grows with VZ. The change was taken out again, and
  the VZ rows stay open.

Faster flip loop, three attempts
  The flip regenerates slowly (design review R15), so we tried to change the loop itself. The
  attempts were simulated on the schematic in hand runs from commit c3e3064: on the generator
  fixture at code 32 with the sensor selected, and for the later two also with the window, duty
  and lin benches. tau is read as the flip bench reads it. Today's
  core, extracted from its layout, gives on the same fixture tau of 48 to 57 ns at tt and 56 to 67 ns at ss_hot at 5 pF, and
  73 to 75 ns at ss_hot at 50 pF.

  First, CCU and CCL came off Z, each clamp's gain node got a limit set by a replica stack (MLU and
  MLL hold DU and DL short of the clamp devices' turn-on in the idle half), the NMOS Z mirror's gate
  was driven from D4 by a PMOS source follower with 16 uA of its own, and the buffer and the X
  stage's level shifters ran at twice their current. Tau fell to 33 ns at tt and 41 ns at ss_hot at
  5 pF, and to 48 and 61 ns at 50 pF. The review of the change (V1) found that Z then rang after
  every flip with a damping ratio of about 0.05, and at ss_hot it bounced back 270 mV, to about
  100 mV from VREF.

  Second, CCU and CCL went back. The ringing was gone, tau was 43 to 45 ns at tt, and the periods
  at 5, 10, 20 and 50 pF at ss_hot lay 0.24 % (of the 50 pF period) from their line, against 0.55 %
  for today's extracted core. But the X stage's doubled current cost the window at
  ss_cold (-12.9 and -15.1 mV at the low and high edges), gave sigma(duty) of 0.62 % at tt over 12
  mismatch samples (review V2), and the nominal duty at ff_cold was 51.5 %.

  Third, the X stage went back to 1 uA and MKC3 and MKZ3 were matched at 16/16 um. The window came
  back on the schematic (22.3 and 23.4 mV at ss_cold) and the lin bench at ss_hot gave 0.410 %, but
  the nominal duty at 5 pF read 48.67, 48.07, 49.38 and 49.28 % at tt, ss_cold, ss_hot and ff_cold,
  the edges of O took 102 to 194 ns, and the drawn core, clean in DRC and LVS, lost the window's
  low edge at ss_hot (-97.4 mV). The change was taken out and the core stays as drawn.

  The review traced the slow flip to the Z mirrors' gate nodes, not to Z's capacitance. Z carries
  about 105 fF, 44 fF of it R2's own rppd capacitance, and across a flip the mirrors pass on only
  54 % of the X-stage current change, a lag of about 29 ns at tt and 46 ns at ss_hot. A follower
  can drive the NMOS mirror's gate from outside the mirror path, but the gate then cannot fall
  below the follower's Vsg, so MN4Z keeps sinking 0.3 to 0.7 uA after each rising flip, and the
  mirror's Vgs range from 0.3 to 7 uA does not fit the room that D4 has at the bottom of the window
  when hot. On the PMOS side the same follower would be an NMOS, whose body effect at G3 (about
  1.1 V of Vgs at ss_cold) leaves no room below VDD without an isolated p-well. With one flipped
  and one buffered mirror the duty cycle is centred by cancellation, not by symmetry, and moves
  with the corner. Tau at or below 25 ns therefore needs both Z mirrors of one kind, each with a
  gate drive outside the mirror path and matched drain voltages, which the rows flip_tau_5pf and
  flip_tau_50pf wait for.

Bias
----

Cascode squeezed at 3.0 V
  Stacked NMOS diodes with their body effect left the cascode mirror out of saturation at 3.0 V,
  and the output current moved by 1.3 %. The cascodes now sit in their own wells.

Generator
---------

Balanced start
  In one run the generator sat at its balanced point and never started. The benches now start CX
  away from it, and the start bench checks start-up from the supply ramp on its own.

Floating reference capacitor
  While the sensor was selected, CREF had no DC path and the operating point failed. capsel now
  holds the idle CREF at VSS through a small NMOS.

R3 centring and range
  The first string put the mid code 12 % slow at tt and reached only about 22 % down. The period
  is a line in R1 || R3 with a large intercept, so the string is now graded for constant period
  steps with that intercept, and centred from the trim bench at tt (graded again for the longer
  intercept of the drawn core, see "Trim range at the hot crossing" above).

R3 switches that moved with the supply
  The NMOS on-resistance of the tap and group switches changed by 170 ohm between 3.0 and 3.6 V,
  and the PMOS junctions to the VDD well added a supply-dependent capacitance on O. The NMOS
  switches were doubled and the PMOS halved.

Steps at the group boundaries
  The fine enables were shared by all eight groups in plain order, so every idle group bus stayed
  joined to one tap of the string. When the fine code wrapped from 7 to 0 those loads moved by
  seven taps together, and the period stepped by up to 1.34 % (31 to 32 at tt) against 1.2 %. The
  trim bench took the codes between its five transients from a DC table of the string, which cannot
  see these loads, and reported 1.00 %. The fine bits are now reflected in odd groups (E = D xor
  D3, six transmission gates), so taps 8g + 7 and 8g + 8 share a fine line and the idle loads stay
  put across every boundary. The trim bench now simulates both sides of three boundaries by
  transient: 0.99, 1.00 and 0.83 % at tt.

Tap string size
  The first tap selector gave every tap its own AND gate, 733 devices in all, which made each
  generator transient about twice as slow. Taps now join a bus per group through the fine enables,
  and a group switch joins the bus to A. The cell has 296 MOS devices, 70 resistors and six level
  shifters.

Period drift over temperature
  At the mid code, 10 pF and tt the reference period read 2128.6 ns at 27 C, 1.62 % less at -40 C
  and 3.44 % more at 125 C, over the 3 % of review_clamp_tempco. By the resistor model rppd's own TC
  gives about 31 ns of the 73 ns rise, and the flip, slower when hot, the rest. The first attempt
  drew five of R2's 23 segments, at the VREF end, in rhigh (0.5 x 6.22 um, 20.45 kohm at 27 C like
  the rppd segment). In hand runs of the tempco bench on its sign-off netlist, with the extracted
  CFOA core and those segments changed, the drift fell to -0.25 and +1.57 %. The period moved by
  only 0.37 % per % of R2, because the delay part does not follow R2. At ss_cold, where rhigh's wcs
  corner and the cold add up, R2 came out 7.3 % larger, and in hand runs of the duty bench on the
  same netlist the nominal duty cycle fell from 49.64 to 49.56 %. The spread between the four
  corners grew from 1.01 to 1.10 points, which duty_5pf cannot afford. With all of R2 in rppd and
  7.3 % longer the duty cycle at ss_cold was the same 49.56 %, so it is R2's value and not the
  material. The change was not taken.

  With two rhigh segments instead of five, about the least that meets the row, the same hand runs
  gave -1.06 and +2.70 %, and 49.60 % at ss_cold, a spread of 1.05 points. The spread grows with the
  rhigh share of R2, so no TC in R2 keeps it, and R2 was left as it is.

  The third attempt put the TC in R3's head, outside the core. R3 moves the period more (0.46 % per
  % at the mid code), and a head 7.3 % longer at ss_cold moved the duty cycle by only 0.006 points.
  The last two of the head's six pieces are rhigh of 1 x 3.875 um, each 5.89 kohm at 27 C like its
  rppd twin, so the code table is unchanged. With the r3trim schematic generated again and the
  extracted CFOA core, the tempco bench alone gave 2128.3 ns, -0.25 and +1.57 %, and the duty bench
  49.63 % at ss_cold and 50.65 % at ff_cold. Hand runs on the same netlists gave 49.98 % at tt and
  49.81 % at ss_hot, a spread of 1.025 points against 1.013. The trim bench (hand runs) gave 27.30 %
  down and 28.87 % up at tt, 27.41 and 29.56 % at ss_hot (26.72 and 28.86 % before) and 27.47 and
  28.94 % at ff_cold. At ss_cold, where the head is a third longer, it gave 25.63 and 27.21 %
  against 27.73 and 29.08 % before. No step exceeded 1.073 %. The lin bench at ss_hot gave 0.912 %
  against 0.916 % (code 14 against 12). The window bench does not contain R3. The change was taken.
  In the sign-off run of commit 124dc23 review_clamp_tempco read 1.57 % and every trim row was met
  (25.63 % down at ss_cold), and ss_cold and ss_hot calibrated at code 14.

Simulation
----------

Maximum time step
  With a 20 ns maximum step the generator's period read 0.4 % short, and 1 % short at 50 ns, so the
  generator benches keep the step at 1/400 of the period.

Slow calibration at ss_cold
  The calibration bench at ss_cold took 42 minutes, three times as long as at tt and close to its
  45-minute time-out. The iterations were no more than at tt, but factoring the matrix took 197 of
  the first 279 s, because the default pivot tolerance made the solver reorder it again and again.
  With pivtol=1e-20 those 20 us take 43 s and the SQ edges move by under 1 ns. KLU was as fast
  there, but it stopped the start-up bench at 4.9 us at tt and failed the generator's operating
  point, so it is not used.

Start-up stop at a switching event
  The "timestep too small" in the start, calibration and generator benches at ss_cold and ff_cold
  came from a Newton iteration that ran away, and from ngspice starting every retry from where it
  had stopped. Found in hand runs of the sign-off decks under gdb, with the processor trapping the
  first invalid floating-point operation and a breakpoint on the PSP model's evaluation printing
  the largest node voltages of every Newton iterate of the failing step:

  - In ``start`` at ff_cold (step to 4.126 us) and ss_cold (step to 5.570 us) the failing step
    was 5 to 10 ns long, in the supply ramp, while the slicer's output sat near mid-rail (0.37 V
    of 1.48 V, 0.60 V of 1.67 V) and the pump's non-overlap clock, a ring of two NOR gates and
    four inverters, was switching. Its nodes (P1, P1B, Q1, P2, P2B, N2) were the first to leave
    the rails; after about 20 iterates they stood at hundreds of volts and the error had spread
    into r3trim.
  - ngspice raises any iteration limit below 100 to 100, so ``itl4`` cannot end such an attempt
    early. The itl4=4 row of the table below stopped at the same instant for that reason; the
    conclusion first drawn from it, that the NaN came within four iterates, was wrong.
  - The kit's PSP 103 is compiled through OSDI without ``$limit``, so ngspice cannot limit its
    terminal voltages between iterates as it does for its built-in devices. Near a kilovolt the
    model takes the logarithm or square root of a negative number (trapped in ``eval_0`` of
    psp103.osdi, on a PMOS of r3trim's fine-bit XOR with its drain at -716 V) and returns NaN.
  - An OSDI device reads its voltages from the last iterate, so after the step is cut the retry
    starts from NaN again, down to 1e-20 s. The ESD diode named in the message is only the first
    device whose convergence test meets the NaN.

  The operating point at time zero shows the same: its first iterates reach megavolts and a PSP
  device returns NaN until gmin stepping takes over.

  Fixes, each tried in hand runs of the sign-off decks with the extracted CFOA core:

  - ``start``: ``.option trtol=1`` (truncation-error tolerance, default 7) shortens the steps
    where the circuit is switching. The bench now completes at every corner: start_osc 4.62,
    4.42, 4.55 and 1.96 us and start_cm 1.42, 0.94, 1.22 and 2.04 mV at tt, ss_cold, ss_hot and
    ff_cold. It cost run time: 5.4 minutes at tt, 4 at ss_hot, 20 at ff_cold and 31 at ss_cold,
    and the bench had a 45-minute time-out. The sign-off run of commit 90c73a6 gave the same
    figures. Most of that time went to reordering the matrix, as in the calibration bench, and
    with ``.option pivtol=1e-20`` hand runs of the same decks took 4.6 minutes at ss_cold, 6.8 at
    ff_cold and 4.9 at tt with the same figures (osc_us 20 ps shorter at ff_cold); the bench now
    has the default time-out. A maximum step of 1 ns also got through at ff_cold
    (32 minutes) but not at ss_cold within an hour; 2 ns and 3 ns stopped at ff_cold (12.9 and
    9.25 us) and ss_cold (15.8 and 17.1 us).
  - ``cal``: the logic's output bridges gave the code lines their final high level from time
    zero, up to 0.4 V above VDDL in the ramp, so r3trim's level shifters saw inputs above their
    own supply. At ss_cold the iterates first ran away in r3trim's tap selector (taps 9 to 14,
    GBUS1, CS5_0, step to 6.163 us, VDD near 1.85 V) with the pump quiet. The code lines are now
    the logic's bits scaled by VDDL, as gates on VDDL drive them. trtol=1 alone did not move the
    stop at ss_cold (6.15 us) or at ff_cold (3.79 us). With the lines following VDDL the
    calibration completes at ss_cold (code 7, 467.85 kHz). At ff_cold it still stopped at
    3.79 us, with or without trtol=1, without the logic, and with the logic's clock started at
    11 us: the iterates ran away in r3trim's XOR and decoder lines (E0, E1, FS4_0 to FS7_0, FEN0
    to FEN6) at VDD 1.37 V, where VDDL (0.5 V) is near the level shifters' threshold, and then in
    the slicer. The start bench crosses the same point with a 10 ns maximum step, and so does the
    calibration bench with 10 ns instead of 20 ns: in hand runs it completes at ff_cold (code 43,
    472.04 kHz, 22 minutes), ss_cold (code 6, 471.24 kHz, 19 minutes), ss_hot (code 1,
    467.84 kHz) and tt (code 22, 467.52 kHz, 17 minutes, against 468.60 kHz and 16.6 minutes at
    20 ns), and the sign-off run of commit 90c73a6 gave the same frequencies to 0.1 kHz.
  - Generator fixture (``lin``, ``trim``, ``vsup``, ``tempco``): a run from rest switched the
    supplies on in the first step, and at ff_cold ``lin`` stopped at that first time point. The
    supplies now have decoupling capacitors (50 nF on VDD and VDDL through the 2-ohm source
    resistances, 1 nF on VREF) and rise with a 100 ns time constant, and the code and select
    lines are scaled by VDDL as in ``cal``. ``lin`` then completes at ff_cold (period_lin
    0.383 %). ``trim`` still stopped at ff_cold when a code change ramped into the held
    transient (13.48 us, and 9.59 us in a mismatch sample); with trtol=1 in that bench as well
    it completes, with every trim row met (largest step 1.035 %, down 26.07 %, up 28.19 %).
    Once the string was graded again, ``lin`` stopped at ff_cold in the sign-off run of commit
    f5a5d60 in the same way (14.67 us, resuming after a code change of its search towards code
    55, "timestep too small" at the sensor pad's ESD diode). It takes trtol=1 as well; in runs of
    the bench alone it then completes at ff_cold (code 55, 0.361 %), and gives 0.448 % at tt
    (0.458 % without), 0.480 % at ss_cold (0.492 %) and 0.916 % at ss_hot (0.922 %), at 6.4 to 8
    minutes a run; with pivtol=1e-20 too, as in the start bench, 5.3 to 6.7 minutes with the same
    figures.

  Each of the changes below was tried in a hand run of the whole start bench at tt and at
  ff_cold. None of them got through, and each stop came at a different switching event: a Z
  edge with the slicer and the pump, or the r3trim level shifters settling at VDD near 1.33 V in
  the supply ramp.

  ===========================================================  ==========  ===========
  Change (hand runs below the first row)                       tt stop     ff_cold stop
  ===========================================================  ==========  ===========
  none (sign-off runs)                                         36.97 us    4.59 us
  54 fF cap_cmim from each pump top plate to VSS               8.36 us     11.9 us
  no CCU and CCL in the CFOA                                   4.04 us     6.20 us
  fine-bit XOR taken out (E tied to D, valid at the mid code)  17.87 us    12.83 us
  RF, RP and RN as plain resistors                             29.54 us    8.97 us
  ESD pad diodes without the substrate diode (dsub)            17.87 us    8.97 us
  no ESD diodes at all                                         4.04 us     12.83 us
  .option pivrel=1e-2                                          34.85 us    8.97 us
  method=trap                                                  9.15 us     2.58 us
  itl4=4                                                       not run     4.59 us
  ===========================================================  ==========  ===========

  Things seen on the way that are not shown to be the cause: each Z edge drives the idle clamp's
  gain node past its rail through CCU or CCL (DL 0.17 V above VDD, DU 0.12 V below VSS at tt).
  In the pump both plates of a flying capacitor float between Q1 and Q2, and the switches'
  channel charge pulls the pair down (CA1 from 1.3 to 0.39 V, B2 0.39 V below VSS). In the ramp,
  before the level shifters settle, the E lines of the fine-bit XOR float near mid-rail between
  transmission gates that are all off. The operating point at time zero also goes to NaN in its
  first Newton iterates, and only gmin stepping gets it through. Whether it does turns on details
  as small as the saturation current of one diode from VSS to VDD (NaN with 3.8e-14 A or
  1.7e-16 A, none with 1e-14 A or without the diode), so the NaN comes from the Newton path
  running away, not from one model. DC sweeps of one rppd (to 3 kV) and one sg13_hv MOS (to
  100 kV) give no NaN either. These were the leads before the cause above was found.

Reparsing the kit
  alterparam with reset parsed the kit's libraries again for every run. The command benches now
  alter sources and the sensor capacitor in place.

Interactive save
  Over ngspice's pipe, `save v(SQ)` saved nothing and every transient stopped. `save sq` works.

Operating point after a temperature change
  Changing the temperature inside one session left the -40 C operating point unsolved. The
  temperature bench starts a session for each temperature.

Slow generator command benches
  At tt the lin bench took 8.6 to 10.3 minutes, trim 7.2 minutes and a duty run 68 s, on a machine
  shared with other runs (the CPU time was the same). Every transient started from rest and waited
  two or three expected periods, although the generator is periodic from its third rise, and then
  averaged two or three periods that repeat to 1e-5. The runs of lin's search and trim's eight codes
  now go on in one transient. It is stopped at the end of each run, the code is altered, and it is
  resumed at the same maximum step (1/400 of 2.128 us). The period in progress at a change mixes
  both codes, and the first whole period after a change from code 32 to 0 was still 0.06 % long, so
  two rises are skipped and the third period is measured. A code altered as a step into the paused
  transient stopped the solver at the sensor pad's ESD diode, so the code lines now ramp over 10 ns.
  The search in lin closes in on the target from the mid code, guessing each next code from ln
  period against the code. It ends on the same code as the successive approximation, at tt after
  three runs (codes 32, 23 and 24) where that takes six. The 10 pF sensor has the reference's period
  and goes on in the same transient. The other sensors still start from rest, with two settling
  periods and one measured.

  The duty bench keeps its 12 us, which at ss_hot (2.80 us at the mid code and 10 pF, 21 % slower
  than tt) just holds the five rises after 3 us. It now runs at a 6 ns maximum step instead of
  4 ns, which moved the 5 pF period by 0.02 % and the duty by 0.001 points. At 10 ns the fall time
  moved by 0.4 ns, so we stopped at 6 ns.

  ======================  ==========  ==========
  Figure at tt            Before      After
  ======================  ==========  ==========
  lin run                 8.6 min     2.8 min
  trim_code (lin)         23          23
  lin_err_pct             0.46910     0.46895
  intercept_ns            582.14      582.13
  period_5pf_ns           1332.29     1332.29
  period_10pf_ns          2169.82     2169.83
  period_50pf_ns          8443.72     8443.80
  trim run                7.2 min     4.0 min
  step_max_pct            1.0205      1.0208
  step_min_pct            0.7961      0.7979
  down_pct                26.940      26.947
  up_pct                  29.364      29.393
  period_63_ns            3001.8      3002.5
  duty run                68 s        55 s
  duty_pct                49.753      49.752
  edge_rise_ns            127.88      127.88
  edge_fall_ns            149.74      149.78
  ======================  ==========  ==========

  Code 63 reads 0.023 % longer because it now runs at the search's step of 5.3 ns instead of
  7.6 ns, which moves up_pct by 0.03 points. At ss_hot trim took 4.7 minutes against 6.6, with
  its figures within 0.04 points, and lin 3.2 minutes against 7.8, on the same code (3) and with
  lin_err_pct at 0.73773 against 0.73780. This is over the 0.5 % of period_lin in both versions,
  so the miss is not the bench change.

CI over its 30 minutes
  The CI run of commit 4f4e5bd took 36.6 minutes on 8 cores, 278 minutes of processor time. The
  per-point cost of the generator is set by its PSP devices, so a run is only shorter when it
  simulates less time. The duty, cal and start runs now stop where their figures are read, and
  the vsup bench measures one period after two from rest, as lin does.

  ======================  ================  ================
  Bench                   Before            After
  ======================  ================  ================
  duty                    12 us, 5 rises    8 us, 2 rises
  cal                     150 us            130 us
  start                   45 us             41 us
  vsup                    3 settling, 3     2 settling, 1
  ======================  ================  ================

  In the CI run of commit 4f4e5bd every whole period after 3 us gave the same duty to 0.001 %,
  and the sensor periods after the calibration agreed to 0.01 ns from the first one. Hand runs of
  the new decks (signoff sim, one bench and corner at a time, extracted core) gave duty_pct
  within 0.0001 points, edge times within 0.03 ns, the same ref_freq_khz, idd_ua within 0.0001 uA,
  and the same osc_us and cm_mv (duty at all four corners, cal at tt and ff_cold, start at ss_cold
  and ff_cold). The CI run of commit 124dc23 then took 29.1 minutes (217 minutes of processor
  time), and its vsup bench gave shift_pct 0.3865 % against 0.3873 %.

  Two wider changes failed. pivtol=1e-20 in the configuration's options, for every bench, left the
  fv bench without an operating point after its first reset at ss_cold and ss_bcs_cold (make
  crossings on commit 6a4f566), so it stays in the generator benches that were measured with it.
  reltol=1e-3 made the generator runs about a quarter shorter, but it stopped the cal bench at tt
  and ff_cold and the start bench at ss_cold at the sensor pad's ESD diode, and moved period_lin
  at ss_hot from 0.916 to 0.924 %. A 9 or 12 ns maximum step in the duty bench changed its run
  time by under 10 %, because the steps are set by the flips and not by the limit.

  With the model and the logic's flow the CI run of commit cb4bbc4 took 57 minutes. The model bench
  took 7 to 12 minutes a corner, and signoff starts runs in the order of the locked rows, so its
  runs for model_p20 at ss_cold, ss_hot and ff_cold started 31 to 33 minutes in and ended last, at
  40 to 43. The planted model fault then reran the whole model bench at tt after the sign-off, 819 s
  more. The model's converter part now has a bench of its own (model_fv, half a minute a corner)
  that holds model_full_scale, and the fault reruns that. The tempco bench went out, since the model
  bench makes the same runs at tt. The CI run of commit 3922af3 then took 45 minutes 45 seconds (the
  fault stage 94 s), still over the 30 minutes. Cuts to the model bench's own runs were considered
  and not tried: three reference codes would leave the line nothing to be checked on, sensor runs
  carried in one transient with the capacitor altered have not been shown to settle, and a longer
  time step would move the periods that the model is compared on. With the flip, cx_load and
  sensor_fault benches added, the CI run of commit 5371e96 took 39 minutes 41 seconds (the sign-off
  spec stage 2232 s), with every earlier row unchanged; the flip bench's 40 us run at 50 pF is the
  longest of the three.

Converter
---------

Lost operating point in the fv bench
  The operating point after each reset failed, and ngspice's transient fallback started with CB
  nearly empty, which made the holding current six times too large. The bench now sets the outputs
  and summing nodes with .nodeset.

Short settling at 940 kHz
  At ss_hot the 940 kHz output moved almost as much as the settling test allows, because its
  extrapolated start was 0.3 % high. The 470 and 940 kHz runs were lengthened to 225 us.

Common-mode loop out of reach
  The CMFB loop lay entirely inside ota_fd, so no bench could break it. The cell brings out the
  sense node (CMS) and the CMFB gate (CMG), which fvc joins.

Lost start point at ss_cold
  At -40 C the fv bench's operating points fail, and ngspice's transient fallback left the 940 kHz
  run 52 mV short of its start, which looked like slow settling. A current-limited source in the
  bench now pulls the output to the start for the first 4 us and then fades out.

Cold-corner stops while the pump switches
  At ff_cold ngspice stepped across the pump's non-overlap switching in one 1.6 ns step, Newton
  diverged and no retry recovered ("timestep too small", naming VREF or the sensor's ESD diode).
  The fv bench builds each 5 ns clock edge from five 1 ns pulses, which gives ngspice a breakpoint
  every nanosecond along the same ramp. The start bench stops the same way at ss_cold and ff_cold
  and completes with the pump's clock held low, but its clock is the generator's own, so no
  breakpoint can be set there and those rows stay open. The stop comes at a generator flip, and
  only with the ss or ff models at -40 C: tt at -40 C and ss at 27 C run through. Without the ESD
  diodes it names the VDD node instead. KLU, rshunt=1e12 or 1 nF on each supply only moved the
  stop to a later flip, and itl4=50 did not move it.

Model
-----

Flip term in ln(R C)
  The first model carried the flip as 2 tau ln(R C / tau), with R1 fitted with the other five
  parameters to the reference at codes 0, 32 and 63 and the sensor at 5, 10 and 50 pF. At tt the
  fit stopped at a 0.18 % miss with the sensor's parasitic pinned at zero, because the reference
  periods are convex in R1 || R3 at R1 = 100 k, where a log of R could only bend them the other
  way. The reference is now a line in R1 || R3 with R1 fitted, as in the trim bench (143 k at tt,
  152 k at ss_cold), and the flip term depends on the capacitance alone, 2 tau ln(C / Cref).

Sensor periods away from the calibrated code
  With the sensor's part fitted at code 32, the model missed the transistors' 20 pF period at
  code 14 by 1.2 % at ss_cold (3462 against 3504 ns), over the 1 % of model_p20. The lin bench's
  runs at code 14 showed why. Between codes 32 and 14 the period moves as 30.5 ns/pF times
  (C + 2.0 pF), so about 2 pF of CX scales with R1 || R3, while the curvature of the periods in C
  asks for 0.5 pF. Neither one parasitic nor a second one fitted from a fourth run at code 14 met
  the code-14 periods at 5 and 50 pF within 1 %. The tap string's own distributed capacitance,
  which grows with the code, is the likely cause and was not modelled. The model now calibrates on
  its reference line first, and the sensor runs and the 20 pF check are taken at the code that
  this gives. model_p20 then read 0.14 % at ss_cold and 0.0005 % at ff_cold (codes 14 and 55). At
  other codes the sensor's periods follow the reference line's scaling, which can be about 2 % off
  at 50 pF and 18 codes away. The datasheet says so.

Strings in a case statement
  Icarus compared the parameter names of the model's file in a ``case`` on a ``string`` as
  bit vectors and stopped at every line ("%cmp/u operand width mismatch"). The names are matched
  by an if-else chain.

Calibration logic
-----------------

Hidden shared object
  `ngspice vlnggen` names its output after a .v source and writes a bare `.so` for SystemVerilog, so
  the build renames it.

Redirection in `let`
  In ngspice's control language `>` redirects output, so comparisons use `gt`.

Coarse digital oscillator
  d_osc could not make a clean 64 MHz clock, so the bench clock is a NAND gate that inverts its own
  output every half period.

Verify window past the limit
  The calibration error was raised more than 8 counts from 545, so a verify count of 553 passed.
  Four periods at 462.95 kHz are 552.97 counts, so 553 is 462.93 kHz, just outside 470 kHz within
  1.5 %, because 545 itself is 469.7 kHz and the window was centred on it. The good counts are now
  537 to 552, and the testbench's limit cases moved with them (552 good, 553 flagged).

Provisional parameters out of trim range
  The logic testbench's first parameter sets for the slow and fast corners moved the reference
  capacitor by 10 % and the resistors by 8 % from the tt set. With the model's new flip term the
  ff_cold set then ran 7 % fast at code 63, beyond the trim. They were remade with 5 % on the
  passives until the model bench's own sets replaced them.

False time-out at the start of a run
  The testbench first started the logic's oscillator input on a fall and then a rise of the model,
  which kept it silent for up to a whole period, and in the slow-generator case (60 us half
  periods) that tripped the 64 us watchdog. The input now follows the model at once.

Stopped generator timed from the wrong edge
  The time-out of a generator stopped in the search read 63.7 us, because it was timed from the
  moment the testbench held the input, not from the last real edge. It is timed from the last SQ
  edge.

Empty names in Icarus
  A conditional expression on an element of a string array printed "get_word not implemented for
  vvp_darray_string" and blank state names in the coverage report. An if-else gives the names.

Logic flow
----------

Derate in one command
  ``set_timing_derate -early 0.95 -late 1.05`` stops OpenSTA ("only one of -early and -late can be
  specified"), so the SDC gives the two derates in two commands. The flow carries both into every
  stage's SDC, 6_final.sdc too.

Platform tracks off the pins
  The platform laid the Metal2 to Metal5 tracks at the technology's two pitches swapped, so most
  missed the cells' pins. Pin access took 54 s and routing 4 minutes, with 476 violations after the
  first pass. Our own tracks at the technology's pitches (flow/make_tracks.tcl) took 9 s and
  1.6 minutes, side by side on the same RTL.

No derate to read back
  OpenSTA can set and unset a derate but not report it. The measurement times the worst register
  path, takes the derates out, and times the same path again pin by pin, because the worst path by
  slack can change when the derates go. A 4 %/3 % SDC gave 3.000 %, so the figure follows the SDC.
  OpenSTA keeps delays in single precision and the raw ratio read 4.99999 %, so the percentage is
  rounded to 0.001 %.

Empty DRC report
  check_drc writes an empty file when the routing is clean, so an empty file could not tell clean
  from never written. The session deletes the file first and also counts the markers on the design.
