Helka datasheet
===============

Helka measures an external capacitance of 5 to 50 pF on IHP SG13G2. The sensor sets the period of a
relaxation generator, which is available as a square wave (SQ) and, through a switched-capacitor
frequency-to-voltage converter, as a differential DC voltage (VOUTP, VOUTN). At power-up the
calibration logic trims the generator so that the on-chip 10 pF reference runs at 470 kHz, and then
switches the generator over to the sensor.

Every figure in this datasheet is marked with where it comes from. At present that is always the
schematic, simulated in ngspice by the sign-off runs named below. No figure comes from the model, which does
not exist yet, or from the extracted CFOA layout, which was drawn after these runs. Since those runs
the CFOA's Z mirrors were rebuilt in strong inversion and the core was drawn, so the figures here
describe the earlier circuit. The project overview gives the figures of the present one, from a
sign-off run with the extracted core.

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
     - sensor pad; held at VSS while the reference is selected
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
     - differential DC voltage proportional to frequency, centred on VREF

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
     - asynchronous reset, active low
   * - osc
     - in
     - SQ, synchronised inside
   * - ext, trim_ext[5:0], sel_ext
     - in
     - with ext high, code and select come from these pins and nothing is calibrated
   * - trim[5:0], sel
     - out
     - to T5..T0 and SELS
   * - done, err
     - out
     - calibration finished; err when the verify count is more than 8 counts from 545 or no
       edge arrives within 64 us

Operation
---------

After reset the logic discards three SQ periods, then counts the clock over four periods (545
counts at 470 kHz) for each trial code of a successive-approximation search from 100000. It keeps
the nearer of the last code and its neighbour, counts once more on the reference, raises done and
selects the sensor. The whole calibration takes about 92 us at 470 kHz, in the logic's testbench and in the cal runs
(done rises about 92 us after reset is released). From then on the period is

    T = 2 C (R1 || R3) ln((2 R2 - R1) / R1) + t_edge

where t_edge is the generator's switching time. The converter's differential output is
4 f CA VREF RB, about 1.1 V at 940 kHz, filtered with a time constant of 60 us.

An open sensor leaves only the pad and CX parasitics, so the generator runs at a few megahertz and
the converter's output sits at its swing limit. A sensor shorted to VSS stops the generator, and the
output decays towards zero. Neither state should damage or latch the macro. Both follow from the
circuit and neither has been simulated yet.

Figures
-------

All figures below come from the schematic, in one run of ``signoff run signoff/helka.toml`` on
commit 852f276. A range gives the least and greatest mismatch samples,
or for duty_5pf the mean minus and plus three sigma of 20 samples. "no value" means the run gave no
figure; the reason is on the pending list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 22 20 14 14 14 16

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - main_tt
     - ≥ 462.95, ≤ 477.05 kHz
     - 468.3
     -
     -
     -
   * - ref_freq
     - ≥ 462.95, ≤ 477.05 kHz
     - 468.3
     - 469.9
     - 468.3
     - no value
   * - period_lin
     - ≤ 0.5 %
     - 0.2466
     - 0.2837
     - 0.3515
     - 0.1774
   * - period_intercept
     - reported ns
     - 480
     - 449.4
     - 509.5
     - 500.9
   * - fv_lin
     - ≤ 1.0 % FS
     - 0.02057
     - 0.05973
     - 0.07791
     - 0.004097
   * - fv_full_scale
     - ≥ 0.8 V
     - 1.096
     - 1.314
     - 1.353
     - 0.8796
   * - duty_5pf
     - ≥ 48, ≤ 52 %
     - 47.49 to 52.3
     - 46.98 to 52.05
     - 47.64 to 51.87
     - 47.26 to 52.8
   * - vdd_shift
     - ≤ 0.5 %
     - 0.3488
     -
     -
     -
   * - supply_current
     - ≤ 560 uA
     - 209.8
     -
     -
     -
   * - temp_drift
     - ≤ 3 (stretch) %
     - no value
     -
     -
     -
   * - ripple_50pf
     - ≤ 12 (stretch) mV
     - 9.012
     - 8.957
     - 8.919
     - 9.12
   * - trim_step
     - ≤ 1.2 %
     - 1.053
     - 1.066
     - 1.036
     - 1.063
   * - trim_monotonic
     - ≥ 0 %
     - 0.7811
     - 0.7849
     - 0.7769
     - 0.7802
   * - trim_down
     - ≥ 25 %
     - 27.06
     - 27.47
     - 26.78
     - 27.1
   * - trim_up
     - ≥ 25 %
     - 29.45
     - 29.5
     - 29.2
     - 29.56
   * - trim_step_mismatch
     - ≤ 1.2 %
     - 1.032 to 1.096
     -
     -
     -
   * - trim_monotonic_mismatch
     - ≥ 0 %
     - 0.7524 to 0.7896
     -
     -
     -
   * - ota_pm_diff
     - ≥ 60 deg
     - 85.72
     - 84.7
     - 86.33
     - 85.24
   * - ota_pm_cm
     - ≥ 45 deg
     - 71.23
     - 73.21
     - 71.9
     - 70.11
   * - start_osc
     - ≤ 20 us
     - no value
     - no value
     - 3.897
     - no value
   * - start_cm
     - ≤ 50 mV
     - no value
     - no value
     - 1.276
     - no value
   * - model_p20
     - ≤ 1.0 %
     - no value
     - no value
     - no value
     - no value
   * - logic_bench_failures
     - ≤ 0
     - 0
     -
     -
     -
   * - logic_bench_checks
     - ≥ 1
     - 1521
     -
     -
     -
   * - logic_reset
     - ≤ 0
     - 0
     -
     -
     -
   * - logic_route
     - ≤ 0
     - no value
     -
     -
     -
   * - logic_setup
     - ≥ 0 ns
     - no value
     -
     -
     -
   * - logic_hold
     - ≥ 0 ns
     - no value
     -
     -
     -
   * - logic_derate
     - ≥ 5 %
     - no value
     -
     -
     -
   * - review_late_start
     - ≤ 0
     - 0
     -
     -
     -
   * - review_error_flag
     - ≤ 0
     - 0
     -
     -
     -
   * - review_clamp_tempco
     - ≤ 3 %
     - 2.978
     -
     -
     -
   * - cfoa_window_low
     - ≥ 0 mV
     - 177.6
     - 25.65
     - 220.3
     - 184.5
   * - cfoa_window_high
     - ≥ 0 mV
     - 366
     - 8.804
     - 68.38
     - 681.6
   * - cfoa_vz_high
     - ≥ 0.35, ≤ 0.40 V
     - 0.348
     - 0.374
     - 0.3755
     - 0.3269
   * - cfoa_vz_low
     - ≥ 0.35, ≤ 0.40 V
     - 0.3513
     - 0.3782
     - 0.382
     - 0.3268
   * - cfoa_vz_match
     - ≥ -2, ≤ 2 %
     - -0.9412
     - -1.122
     - -1.701
     - 0.03432

.. image:: plots/trim.png

.. image:: plots/period.png

.. image:: plots/fv.png

The trim plot's line comes from the trim bench's DC table of the tap string and its period line,
and its points are the generator transients at eight codes. The other two plots show the lin and fv
benches at tt. All three come from the sign-off run named above, made by ``make plots``.

Known limits of this version
----------------------------

The switching time of the generator is longer than planned (about 200 ns an edge against 60 ns), so
part of the period does not scale with C and moves with supply and temperature. The duty-cycle
spread with mismatch is too wide at every corner, and the period over temperature moves by nearly
3 %. VZ follows the rppd corner and leaves its 0.35 to 0.40 V band at tt and ff_cold. At tt,
ss_cold and ff_cold the start-up bench stops in ngspice, and at ff_cold the calibration bench
stops in the supply ramp, so those figures are not shown. The logic's clock is enabled, not gated, so after calibration it still draws from VDDL; its
current has not been simulated. The calibration bench runs with a 20 ns maximum time step, which
reads the generator about 0.4 % fast against the 5 ns step of the generator benches. Its figures are
consistent with each other, since the logic and the measurement see the same waveform.
