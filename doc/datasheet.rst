Helka datasheet
===============

Helka measures an external capacitance of 5 to 50 pF on IHP SG13G2. The sensor sets the period of a
relaxation generator built around a current-feedback amplifier, which is available as a square wave
(SQ) and, through a switched-capacitor frequency-to-voltage converter, as a differential DC voltage
(VOUTP, VOUTN). At power-up the calibration logic trims the generator so that the on-chip 10 pF
reference runs at 470 kHz, then switches the generator over to the sensor and watches it.

Every figure here is marked with where it comes from:

- extracted: the CFOA core simulated from its drawn layout (capacitance only), with the other
  blocks as schematics with estimated wire loads;
- schematic: a bench that does not hold the CFOA (the converter);
- model: the real-number model of the channel, fitted at that corner to block runs;
- RTL or routed netlist: the calibration logic.

Unless a line names another run, the figures and plots come from the sign-off run of commit
5371e96 (``signoff run signoff/helka.toml``, whole, by ``.ci/run`` in a clean clone), and the
plots were drawn from it by ``make plots``.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - Pin
     - Type
     - Function
   * - VDD
     - supply
     - 3.0 to 3.6 V analog supply
   * - VDDL
     - supply
     - 1.08 to 1.32 V logic supply, for the trim and select inputs and SQ
   * - VSS
     - ground
     -
   * - IREF
     - bias
     - 10 uA into the pin
   * - VREF
     - reference
     - 1.30 V, drawn by the macro at up to +-10 uA
   * - SENS
     - analog
     - sensor pad, with its ESD diodes
   * - T5..T0
     - VDDL input
     - trim code, from the calibration logic or from pins
   * - SELS
     - VDDL input
     - 0 selects the 10 pF reference, 1 the sensor
   * - SQ
     - VDDL output
     - square wave at the generator's frequency
   * - VOUTP, VOUTN
     - analog output
     - differential DC voltage proportional to frequency, centred on VREF. Each output must carry
       a load of 10 pF to VSS: the integrator's common-mode loop needs it for its phase margin, and
       the loop rows (ota_pm_diff, ota_pm_cm) are shown with this load.

The calibration logic, ``helka_cal``, sits beside the macro in the chip's logic.

.. list-table::
   :header-rows: 1
   :widths: 25 10 65

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - 64 MHz clock
   * - rst_n
     - in
     - asynchronous reset, active low, released on the clock
   * - osc
     - in
     - SQ, synchronised inside
   * - ext, trim_ext[5:0], sel_ext
     - in
     - with ext high, code and select come from these pins, nothing is calibrated or watched,
       done is high and err low
   * - trim[5:0], sel
     - out
     - to T5..T0 and SELS
   * - done
     - out
     - calibration finished, the sensor is selected
   * - err
     - out
     - a calibration error (held until reset or pin mode), or a sensor fault (live), see below

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Range
     - Corners simulated
   * - VDD
     - 3.0 to 3.6 V
     - 3.3 V (tt), 3.0 V (ss_cold, ss_hot), 3.6 V (ff_cold)
   * - VDDL
     - 1.08 to 1.32 V
     - 1.2, 1.08, 1.08, 1.32 V
   * - Temperature
     - -40 to 125 C
     - 27, -40, 125, -40 C
   * - Sensor
     - 5 to 50 pF to VSS
     -
   * - Clock of helka_cal
     - 64 MHz
     -

The ss corners take the worst-case resistors, capacitors and bipolars of the kit, and ff_cold the
best-case ones.

Operation
---------

After reset the logic lets three SQ periods pass, then counts the clock over four periods for each
trial code of a successive-approximation search that starts at 100000. 545 counts are 470 kHz. It
keeps the nearer of the last code and its neighbour, counts once more on the reference, selects the
sensor and raises done. In the model bench's runs done rises 92.4 us after the reset is released at
tt (model and RTL), and the whole circuit in the cal bench calibrates at codes 32, 14, 14 and 55 at tt, ss_cold,
ss_hot and ff_cold (extracted).

The verify count must lie within 537 to 552, the counts of 470 kHz within 1.5 %. Because a count of
four periods reads either of two neighbouring values, a reference from -1.51 to +1.62 % can pass
and one just inside the limit can be flagged. After the handover the logic goes on counting each
sensor period. The flags are:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - err
     - After it
   * - no SQ edge for 4096 clocks (64 us) during calibration
     - raised, held
     - done rises, the code stays where the search was
   * - verify count outside 537 to 552
     - raised, held
     - done rises with the final code
   * - no SQ edge for 64 us on the sensor
     - raised, live
     - cleared by the first good period once the generator runs again
   * - a sensor period under 54 clocks (0.84 us)
     - raised, live
     - cleared by the next period of 54 clocks or more

The period in flight at the handover and the two after it are not judged. The 54-clock limit comes
from the specification's 5 pF period (1.064 us) less the reference capacitor's corner. The
generator as built runs slower than that at 5 pF, because of the intercept of its period line, so
a load of about 2 to 5 pF is not flagged (the model puts the 54-clock point at 1.8 to 2.8 pF).

A sensor shorted to VSS stops the generator, and err rises 64 us after the last edge while the
converter's output decays towards zero. With the sensor open, the generator as built runs a few
periods and then rests at its balanced point (design review, R21), so err rises in the same way.
The logic's part comes from its testbench (RTL). The generator's part comes from the
``sensor_fault`` bench at every corner (extracted): with the pad bare no SQ rise comes in the last
10 of 20 us, and the generator fixture draws 89.7 to 142.1 uA from VDD; with SENS shorted to VSS
through 1 ohm no SQ edge comes, and it draws 128.8 to 158.8 uA. Neither state damages or latches
the macro. The balanced point is stable because the CFOA flips slowly (tau of 40 to 53 ns at
5 pF) against R1 || R3 times CX's own capacitance (about 40 ns), so a sensor of 1 or 2 pF still
runs (614 and 778 ns at tt, extracted, in hand runs of the generator).

Period against capacitance
--------------------------

The generator's period at trim code n is

    T = 2 C (R1 || R3(n)) ln((2 R2 - R1) / R1) + t_flip

with R1 = R3 = 100 kohm and R2 = 470 kohm at the mid code, where t_flip is the time that the CFOA
takes to flip, twice a period. The period line's intercept is 615.7 ns at tt
and 571.9 to 626.9 ns over the corners (extracted), so at 5 pF the generator runs near 740 kHz and
at 50 pF near 120 kHz instead of the 940 and 94 kHz of the formula alone. The intercept moves with
the corner, and the one calibration on the 10 pF reference does not remove that part.

The intercept has two parts. CX's own capacitance with the sensor pad bare (R1's and R3's ends,
the selector, the reference's off side, the pad, its ESD diodes and the wiring) is 0.622 to
0.675 pF (``cx_load``, schematic), which at 150 to 170 ns/pF gives about 100 to 115 ns. The rest,
about 450 to 520 ns, is the two flips of each period. At a flip Z leaves its clamped level and
grows with a time constant tau of 39.9 to 52.8 ns at 5 pF and 65.8 to 110.2 ns at 50 pF
(``flip``, extracted), and O then crosses VREF 221.0 to 272.7 ns after CX crosses the ideal
threshold at 5 pF. Because the flip takes longer on the slower ramp of a larger capacitor, the
period carries a term of about 2 tau ln C, which is what bends the line (period_lin).

.. image:: plots/period.png

At tt the calibrated generator gives 1356.9, 2175.0, 3752.5 and 8350.5 ns at 5, 10, 20 and 50 pF (extracted).

Trim
----

The R3 string is graded so that each code moves the period by about 1 % below the mid code and
0.8 % above it. The plot shows the reference period at every code at tt: a DC table of the string
with the period line fitted to eight codes simulated by transient (extracted).

.. image:: plots/trim.png

Frequency to voltage
--------------------

Each half period a capacitor CA charged to VREF is dumped across the integrator's summing nodes,
so the settled differential output is 4 f CA VREF RB, filtered by RB CB (about 60 us at tt). The
converter's figures come from the fv bench, which drives it with a real-edge square (schematic).

.. image:: plots/fv.png

Drift over temperature
----------------------

After one calibration at 27 C the reference frequency moves by at most 1.55 % over -40 to
125 C (model, tt). The model's temperature terms come from transistor runs of the reference at the
calibrated code at -40 and 125 C, which move the period by 1.57 % (extracted).

.. image:: plots/drift.png

Supply current
--------------

The macro draws 213.3 uA from VDD and VDDL together at 3.3 V, tt, in the sensor phase after the
calibration (extracted, 20 pF sensor). The logic runs in d_cosim there and draws nothing in the
simulation. Its own share comes from the flow's vectorless power estimate of the routed logic,
295 uW at the slow corner and 460 uW at the fast one (routed netlist), because its
clock runs on after the calibration for the sensor monitor.

Results
-------

A range gives the least and greatest mismatch samples, or for duty_5pf the mean minus and plus
three sigma of 20 samples. "no value" means the run gave no figure, and the reason is on the
pending list (``signoff/pending``). Rows whose names start with ``review_``, ``cfoa_``, ``clamp_``, ``flip_``, ``sensor_``, ``cx_``
and ``model_`` are the project's own.

.. list-table::
   :header-rows: 1
   :widths: 22 20 12 12 12 12 14

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - From
   * - main_tt
     - ≥ 462.95, ≤ 477.05 kHz
     - 470.3
     - 
     - 
     - 
     - extracted CFOA
   * - ref_freq
     - ≥ 462.95, ≤ 477.05 kHz
     - 470.3
     - 468.6
     - 469.6
     - 471.6
     - extracted CFOA
   * - period_lin
     - ≤ 0.5 %
     - 0.4483
     - 0.4812
     - 0.9121
     - 0.3622
     - extracted CFOA
   * - period_intercept
     - reported ns
     - 615.7
     - 571.9
     - 624.1
     - 626.9
     - extracted CFOA
   * - fv_lin
     - ≤ 1.0 % FS
     - 0.02057
     - 0.05973
     - 0.07791
     - 0.004097
     - schematic
   * - fv_full_scale
     - ≥ 0.8 V
     - 1.096
     - 1.314
     - 1.353
     - 0.8796
     - schematic
   * - duty_5pf
     - ≥ 48, ≤ 52 %
     - 48.45 to 51.81
     - 48.22 to 51.3
     - 48.11 to 51.79
     - 49.14 to 52.52
     - extracted CFOA
   * - vdd_shift
     - ≤ 0.5 %
     - 0.3865
     - 
     - 
     - 
     - extracted CFOA
   * - supply_current
     - ≤ 560 uA
     - 213.3
     - 
     - 
     - 
     - extracted CFOA
   * - temp_drift
     - ≤ 3 (stretch) %
     - 1.548
     - 
     - 
     - 
     - model
   * - ripple_50pf
     - ≤ 12 (stretch) mV
     - 9.012
     - 8.957
     - 8.919
     - 9.12
     - schematic
   * - trim_step
     - ≤ 1.2 %
     - 1.037
     - 0.9809
     - 1.047
     - 1.073
     - extracted CFOA
   * - trim_monotonic
     - ≥ 0 %
     - 0.7848
     - 0.7346
     - 0.8102
     - 0.7634
     - extracted CFOA
   * - trim_down
     - ≥ 25 %
     - 27.3
     - 25.63
     - 27.41
     - 27.47
     - extracted CFOA
   * - trim_up
     - ≥ 25 %
     - 28.87
     - 27.21
     - 29.56
     - 28.94
     - extracted CFOA
   * - trim_step_mismatch
     - ≤ 1.2 %
     - 1.018 to 1.074
     - 
     - 
     - 
     - extracted CFOA
   * - trim_monotonic_mismatch
     - ≥ 0 %
     - 0.7665 to 0.7965
     - 
     - 
     - 
     - extracted CFOA
   * - ota_pm_diff
     - ≥ 60 deg
     - 85.72
     - 84.7
     - 86.33
     - 85.24
     - schematic
   * - ota_pm_cm
     - ≥ 45 deg
     - 71.23
     - 73.21
     - 71.9
     - 70.11
     - schematic
   * - start_osc
     - ≤ 20 us
     - 3.341
     - 3.824
     - 3.016
     - 3.006
     - extracted CFOA
   * - start_cm
     - ≤ 50 mV
     - 1.4
     - 0.945
     - 1.093
     - 2.07
     - extracted CFOA
   * - model_p20
     - ≤ 1.0 %
     - 0.1249
     - 0.1377
     - 0.6264
     - 0.0004763
     - model
   * - logic_bench_failures
     - ≤ 0
     - 0
     - 
     - 
     - 
     - RTL
   * - logic_bench_checks
     - ≥ 1
     - 2289
     - 
     - 
     - 
     - RTL
   * - logic_reset
     - ≤ 0
     - 0
     - 
     - 
     - 
     - RTL
   * - logic_route
     - ≤ 0
     - 0
     - 
     - 
     - 
     - routed netlist
   * - logic_setup
     - ≥ 0 ns
     - 6.329
     - 
     - 
     - 
     - routed netlist
   * - logic_hold
     - ≥ 0 ns
     - 0.1152
     - 
     - 
     - 
     - routed netlist
   * - logic_derate
     - ≥ 5 %
     - 5
     - 
     - 
     - 
     - routed netlist
   * - model_full_scale
     - ≥ 0.8 V
     - 1.097
     - 1.314
     - 1.352
     - 0.8796
     - model
   * - model_lin_fine
     - ≤ 0.5 (stretch) %
     - 0.6472
     - 0.7047
     - 1.652
     - 0.5703
     - model
   * - review_late_start
     - ≤ 0
     - 0
     - 
     - 
     - 
     - RTL
   * - review_error_flag
     - ≤ 0
     - 0
     - 
     - 
     - 
     - RTL
   * - review_clamp_tempco
     - ≤ 3 %
     - 1.573
     - 
     - 
     - 
     - model
   * - cfoa_window_low
     - ≥ 0 mV
     - 179.8
     - 21.82
     - 232.8
     - 184
     - extracted CFOA
   * - cfoa_window_high
     - ≥ 0 mV
     - 384.9
     - 21.5
     - 102.9
     - 690.1
     - extracted CFOA
   * - cfoa_vz_high
     - ≥ 0.35, ≤ 0.40 V
     - 0.3503
     - 0.3763
     - 0.3775
     - 0.3294
     - extracted CFOA
   * - cfoa_vz_low
     - ≥ 0.35, ≤ 0.40 V
     - 0.3535
     - 0.3805
     - 0.384
     - 0.3292
     - extracted CFOA
   * - cfoa_vz_match
     - ≥ -2, ≤ 2 %
     - -0.9136
     - -1.088
     - -1.699
     - 0.07039
     - extracted CFOA
   * - clamp_pm_high_hold
     - ≥ 45 deg
     - 74.8
     - 75.47
     - 76.72
     - 73.32
     - extracted CFOA
   * - clamp_pm_high_peak
     - ≥ 45 deg
     - 89.82
     - 89.64
     - 90.73
     - 88.91
     - extracted CFOA
   * - clamp_pm_low_hold
     - ≥ 45 deg
     - 74.41
     - 71.85
     - 79.09
     - 69.79
     - extracted CFOA
   * - clamp_pm_low_peak
     - ≥ 45 deg
     - 87.18
     - 86.04
     - 90.89
     - 83.67
     - extracted CFOA
   * - cfoa_edge_rise
     - ≤ 60 ns
     - 149.1
     - 141.5
     - 192.7
     - 124.9
     - extracted CFOA
   * - cfoa_edge_fall
     - ≤ 60 ns
     - 141.9
     - 139.2
     - 180.8
     - 120.1
     - extracted CFOA
   * - flip_tau_5pf
     - ≤ 25 ns
     - 45.94
     - 45.7
     - 52.82
     - 39.87
     - extracted CFOA
   * - flip_tau_50pf
     - ≤ 25 ns
     - 82.07
     - 76.57
     - 110.2
     - 65.76
     - extracted CFOA
   * - flip_delay_5pf
     - reported ns
     - 236.1
     - 225.9
     - 272.7
     - 221
     - extracted CFOA
   * - flip_delay_50pf
     - reported ns
     - -80.93
     - 10.3
     - -87.95
     - -10.59
     - extracted CFOA
   * - cx_own_capacitance
     - reported pF
     - 0.6509
     - 0.6224
     - 0.6752
     - 0.6335
     - schematic
   * - cfoa_intercept
     - ≤ 400 ns
     - 615.7
     - 571.9
     - 624.1
     - 626.9
     - extracted CFOA
   * - sensor_open_running
     - ≥ 12
     - 0
     - 0
     - 0
     - 0
     - extracted CFOA
   * - sensor_open_period
     - ≤ 828.125 ns
     - no value
     - no value
     - no value
     - no value
     - extracted CFOA
   * - sensor_open_current
     - ≤ 560 uA
     - 118.5
     - 142.1
     - 89.72
     - 89.71
     - extracted CFOA
   * - sensor_short_edges
     - ≤ 0
     - 0
     - 0
     - 0
     - 0
     - extracted CFOA
   * - sensor_short_current
     - ≤ 560 uA
     - 144.1
     - 137
     - 128.8
     - 158.8
     - extracted CFOA

The model
---------

``model/helka_model.sv`` is a real-number model of one channel. With the sensor selected, the
period at code n and sensor capacitance C is

    T = k (R1 || R3(n)) (C + Cpar) + 2 tau ln((C + Cpar) / Cref) + t0

and with the reference selected, C + Cpar is Cref and the log term is 0. R3(n) is the string's DC
table and R1 an effective value that makes the reference a line in R1 || R3. tau is the flip's
regeneration time constant, and the generator rests where (R1 || R3) times the capacitance is below
tau. Temperature and supply scale the period by quadratic terms about the fit point. The converter
adds a packet of G / (2 RB CB) at each flip, which leaks with RB CB, so that the settled output is
G f. The model's parameters at each corner, fitted by its bench in the run named above:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - R1 (kohm)
     - 143.3
     - 152.5
     - 172.6
     - 129.2
   * - k
     - 3.318
     - 3.462
     - 3.229
     - 3.199
   * - Cref (pF)
     - 10.47
     - 10.84
     - 11.14
     - 9.94
   * - Cpar (pF)
     - 0.759
     - 0.136
     - 0.462
     - 1.216
   * - tau (ns)
     - 53.6
     - 49.5
     - 117.1
     - 55.5
   * - t0 (ns)
     - 555.8
     - 615.3
     - 717.1
     - 468.9
   * - G (mV/kHz)
     - 1.167
     - 1.397
     - 1.439
     - 0.936
   * - RB CB (us)
     - 60.17
     - 71.94
     - 74.16
     - 48.24

At tt the temperature terms are 8.73e-5 /K and 7.47e-7 /K2 about 27 C, and the supply terms
-1.163e-2 /V and 4.29e-3 /V2 about 3.3 V.

At ss_cold, ss_hot and ff_cold the temperature and supply terms are 0, not fitted. The sensor's part
is fitted at the calibrated code, and at other codes it follows the reference line's scaling, which
the runs at ss_cold showed to be up to about 2 % off at 50 pF and 18 codes away. The model's ripple
is the packet step, about 9.7 mV at every frequency, where the transistors give 9.0 mV at 94 kHz and
less at higher frequencies. Below 5 pF the model has no run to hold it.

Layout
------

The CFOA core is drawn in Magic (111.6 by 212.3 um), with its matched pairs in common centroid and
dummies at the row ends. ``signoff run signoff/cfoa.toml`` passes its DRC, LVS and window rows.

.. image:: plots/cfoa_layout.png

The calibration logic goes through the stock OpenROAD flow for sg13g2_stdcell with slow and fast
corners and a 5 % derate: 704 cells on a die of 197.2 by 197.2 um, 6.33 ns of setup
slack and 0.115 ns of hold slack, with no routing violation (routed netlist).

Known limits of this version
----------------------------

The flip of the generator is slow (tau of 40 to 110 ns against the 25 ns that the plan budgets),
which leaves period_lin unmet at ss_hot and duty_5pf at ff_cold, keeps the edges of O at 120 to
193 ns and the intercept at 572 to 627 ns, and lets the generator rest with the sensor open instead
of running fast. VZ follows the rppd corner and leaves its 0.35 to 0.40 V band at ff_cold. The
figures and the reasons are on the pending list. Loads of about 2 to 5 pF are not flagged. The
logic's clock is not gated after the calibration.
