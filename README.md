# Helka

Helka is a capacitive-sensor interface macro for IHP SG13G2. A relaxation generator built around a
current-feedback amplifier (CFOA) turns a 5 to 50 pF sensor into a square wave whose period is
proportional to its capacitance. A switched-capacitor pump and a fully differential leaky integrator
turn that frequency into a differential DC voltage. At power-up a small state machine trims R3 so
that the on-chip 10 pF reference runs at 470 kHz, and then hands the generator to the sensor.

```
IREF ─► bias ─► IB1 (cfoa), IB2 (slicer), IB3 (ota_fd)
VREF 1.30 V ─► R2 return, Z clamp centre, slicer reference, pump packet, CMFB target

        ┌──────────── R2 470k ─────── VREF
        │ Z
 O ──┬─► Y  cfoa  X ── R1 (rppd + Rx = 100k) ──┐
     │                                         CX ── capsel ──┬── CREF 10 pF
     └── r3trim (64 graded taps, selected on the O side) ─┘   └── SENS pad ── sensor
     │
     └─► slicer (O against VREF) ─► Q33 ─┬─► dnshift ─► SQ ─► helka_cal ─► T[5:0], SELS
                                          └─► pump ─► ota_fd with RB ‖ CB ─► VOUTP, VOUTN
```

The leaf cells are xschem schematics in `cells/`, the levels above them hand-written SPICE in
`spice/`, the calibration logic SystemVerilog in `rtl/`, and a real-number model of the channel
SystemVerilog in `model/`. In `doc/`, the Helka datasheet describes the pins, the functions and
every figure, the Design review keeps the reviews of the plan and of the changes since, and the
Design failures note what went wrong on the way.

## Results

The figures below are those of one run of `signoff run signoff/helka.toml`, whole, by `.ci/run` on
commit 5371e96 in a clean clone with an empty HOME, tabulated by `make results` (`scripts/results.tcl`
on that run's folder). In that run every bench that holds the CFOA simulates the core extracted from
its drawn layout (capacitance only), and the other blocks are their schematics with estimated wire
loads. The From column says which: "extracted CFOA" for a bench that holds the CFOA core,
"schematic" for the benches that do not (the converter, and CX's own loads in cx_load), "model" for the real-number model fitted at
that corner, and "RTL" or "routed netlist" for the calibration logic. A range is the least and
greatest of the mismatch samples, and for duty_5pf the mean minus and plus three sigma of 20
samples. Rows whose names start with review_, cfoa_, clamp_, flip_, sensor_, cx_ and model_ are the
project's own.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | From |
|---|---|---|---|---|---|---|
| main_tt | ≥ 462.95, ≤ 477.05 kHz | 470.3 |  |  |  | extracted CFOA |
| ref_freq | ≥ 462.95, ≤ 477.05 kHz | 470.3 | 468.6 | 469.6 | 471.6 | extracted CFOA |
| period_lin | ≤ 0.5 % | 0.4483 | 0.4812 | 0.9121 | 0.3622 | extracted CFOA |
| period_intercept | reported ns | 615.7 | 571.9 | 624.1 | 626.9 | extracted CFOA |
| fv_lin | ≤ 1.0 % FS | 0.02057 | 0.05973 | 0.07791 | 0.004097 | schematic |
| fv_full_scale | ≥ 0.8 V | 1.096 | 1.314 | 1.353 | 0.8796 | schematic |
| duty_5pf | ≥ 48, ≤ 52 % | 48.45 to 51.81 | 48.22 to 51.3 | 48.11 to 51.79 | 49.14 to 52.52 | extracted CFOA |
| vdd_shift | ≤ 0.5 % | 0.3865 |  |  |  | extracted CFOA |
| supply_current | ≤ 560 uA | 213.3 |  |  |  | extracted CFOA |
| temp_drift | ≤ 3 (stretch) % | 1.548 |  |  |  | model |
| ripple_50pf | ≤ 12 (stretch) mV | 9.012 | 8.957 | 8.919 | 9.12 | schematic |
| trim_step | ≤ 1.2 % | 1.037 | 0.9809 | 1.047 | 1.073 | extracted CFOA |
| trim_monotonic | ≥ 0 % | 0.7848 | 0.7346 | 0.8102 | 0.7634 | extracted CFOA |
| trim_down | ≥ 25 % | 27.3 | 25.63 | 27.41 | 27.47 | extracted CFOA |
| trim_up | ≥ 25 % | 28.87 | 27.21 | 29.56 | 28.94 | extracted CFOA |
| trim_step_mismatch | ≤ 1.2 % | 1.018 to 1.074 |  |  |  | extracted CFOA |
| trim_monotonic_mismatch | ≥ 0 % | 0.7665 to 0.7965 |  |  |  | extracted CFOA |
| ota_pm_diff | ≥ 60 deg | 85.72 | 84.7 | 86.33 | 85.24 | schematic |
| ota_pm_cm | ≥ 45 deg | 71.23 | 73.21 | 71.9 | 70.11 | schematic |
| start_osc | ≤ 20 us | 3.341 | 3.824 | 3.016 | 3.006 | extracted CFOA |
| start_cm | ≤ 50 mV | 1.4 | 0.945 | 1.093 | 2.07 | extracted CFOA |
| model_p20 | ≤ 1.0 % | 0.1249 | 0.1377 | 0.6264 | 0.0004763 | model |
| logic_bench_failures | ≤ 0 | 0 |  |  |  | RTL |
| logic_bench_checks | ≥ 1 | 2289 |  |  |  | RTL |
| logic_reset | ≤ 0 | 0 |  |  |  | RTL |
| logic_route | ≤ 0 | 0 |  |  |  | routed netlist |
| logic_setup | ≥ 0 ns | 6.329 |  |  |  | routed netlist |
| logic_hold | ≥ 0 ns | 0.1152 |  |  |  | routed netlist |
| logic_derate | ≥ 5 % | 5 |  |  |  | routed netlist |
| model_full_scale | ≥ 0.8 V | 1.097 | 1.314 | 1.352 | 0.8796 | model |
| model_lin_fine | ≤ 0.5 (stretch) % | 0.6472 | 0.7047 | 1.652 | 0.5703 | model |
| review_late_start | ≤ 0 | 0 |  |  |  | RTL |
| review_error_flag | ≤ 0 | 0 |  |  |  | RTL |
| review_clamp_tempco | ≤ 3 % | 1.573 |  |  |  | model |
| cfoa_window_low | ≥ 0 mV | 179.8 | 21.82 | 232.8 | 184 | extracted CFOA |
| cfoa_window_high | ≥ 0 mV | 384.9 | 21.5 | 102.9 | 690.1 | extracted CFOA |
| cfoa_vz_high | ≥ 0.35, ≤ 0.40 V | 0.3503 | 0.3763 | 0.3775 | 0.3294 | extracted CFOA |
| cfoa_vz_low | ≥ 0.35, ≤ 0.40 V | 0.3535 | 0.3805 | 0.384 | 0.3292 | extracted CFOA |
| cfoa_vz_match | ≥ -2, ≤ 2 % | -0.9136 | -1.088 | -1.699 | 0.07039 | extracted CFOA |
| clamp_pm_high_hold | ≥ 45 deg | 74.8 | 75.47 | 76.72 | 73.32 | extracted CFOA |
| clamp_pm_high_peak | ≥ 45 deg | 89.82 | 89.64 | 90.73 | 88.91 | extracted CFOA |
| clamp_pm_low_hold | ≥ 45 deg | 74.41 | 71.85 | 79.09 | 69.79 | extracted CFOA |
| clamp_pm_low_peak | ≥ 45 deg | 87.18 | 86.04 | 90.89 | 83.67 | extracted CFOA |
| cfoa_edge_rise | ≤ 60 ns | 149.1 | 141.5 | 192.7 | 124.9 | extracted CFOA |
| cfoa_edge_fall | ≤ 60 ns | 141.9 | 139.2 | 180.8 | 120.1 | extracted CFOA |
| flip_tau_5pf | ≤ 25 ns | 45.94 | 45.7 | 52.82 | 39.87 | extracted CFOA |
| flip_tau_50pf | ≤ 25 ns | 82.07 | 76.57 | 110.2 | 65.76 | extracted CFOA |
| flip_delay_5pf | reported ns | 236.1 | 225.9 | 272.7 | 221 | extracted CFOA |
| flip_delay_50pf | reported ns | -80.93 | 10.3 | -87.95 | -10.59 | extracted CFOA |
| cx_own_capacitance | reported pF | 0.6509 | 0.6224 | 0.6752 | 0.6335 | schematic |
| cfoa_intercept | ≤ 400 ns | 615.7 | 571.9 | 624.1 | 626.9 | extracted CFOA |
| sensor_open_running | ≥ 12 | 0 | 0 | 0 | 0 | extracted CFOA |
| sensor_open_period | ≤ 828.125 ns | no value | no value | no value | no value | extracted CFOA |
| sensor_open_current | ≤ 560 uA | 118.5 | 142.1 | 89.72 | 89.71 | extracted CFOA |
| sensor_short_edges | ≤ 0 | 0 | 0 | 0 | 0 | extracted CFOA |
| sensor_short_current | ≤ 560 uA | 144.1 | 137 | 128.8 | 158.8 | extracted CFOA |

Rows that are not met are listed with their reasons in `signoff/pending`. All of them come from
the CFOA's slow flip, except the VZ rows at ff_cold, which follow the resistor corner. Z grows out
of its held level with a time constant of 40 to 53 ns at 5 pF and 66 to 110 ns at 50 pF
(flip_tau_5pf and flip_tau_50pf, against the 25 ns that the plan budgets), so the edges of O take
120 to 193 ns against 60 ns, the period line's intercept is 572 to 627 ns against the 400 ns that
a 25 ns flip would leave, period_lin misses at ss_hot and duty_5pf at ff_cold, and with the sensor
open the generator rests at its balanced point instead of running (sensor_open_running and
sensor_open_period), which the logic's watchdog then flags. Three attempts at a faster flip loop
were simulated and taken out; see the design failures, "Faster flip loop, three attempts", and
the review of the change in the design review. Every part of the specification is built: the
model meets model_p20 at every corner (0.0005 to 0.63 %, least margin at ss_hot), the logic closes
in the stock OpenROAD flow with no violation, and the four planted faults are caught (fault_circuit,
fault_model and fault_logic in `signoff/helka.toml`, fault_layout in `signoff/cfoa.toml`). The
stretch row model_lin_fine is missed at every corner. It measures the model's periods in 0.5 pF
steps, which find more bend than the specification's four capacitances do (0.65 % against 0.41 %
at tt, on the same model). tt calibrates at code 32, ss_cold and ss_hot at code 14 and ff_cold at
code 55, in the cal bench and in the model alike. Every row that the earlier run of commit 3922af3
printed reads the same to every digit here.

Three benches watch the flip. `flip` runs the generator from rest at 5 and 50 pF with the mid code
and reads, at each flip, the time Z takes to move from 20 to 200 mV past its held level (over ln 10,
the growth time constant tau) and the delay from the ideal threshold to O crossing VREF. At 50 pF
that delay comes out near zero or negative, because the clamps' 0.1 uA biases move the real
threshold by about 10 mV of O - CX, which the slow ramp takes longer to cover than the flip takes.
`cx_load` prints CX's own capacitance with the sensor pad bare (an AC run of R1's and R3's ends,
the selector, the reference's off side, the pad, its ESD diodes and the wiring), which sets about
100 to 115 ns of the intercept. `sensor_fault` runs the generator for 20 us with the sensor open
and again with SENS shorted to VSS through 1 ohm, and counts SQ's edges and the supply current in
the last 10 us of each.

The run named above, the whole of `.ci/run` with SIGNOFF PASS for the CFOA core and SIGNOFF OPEN for
Helka, took 39 minutes 41 seconds on 8 cores, with nothing else simulating, over the 30 minutes
that CI aims at. The model bench takes 7 to 13 minutes a corner, and its runs at ss_cold, ss_hot
and ff_cold start only after the start-up runs, in the order of the locked rows, so they end last.
See the design failures, "CI over its 30 minutes".

## Running it

The main job, the whole circuit calibrating its reference at the typical corner (about 17 minutes):

    make sim BENCH=cal CORNER=tt

The model of the channel, fitted to block runs at the typical corner and compared with the
transistors at 20 pF (about 10 minutes), and the logic's OpenROAD flow (about 2.5 minutes):

    make sim BENCH=model CORNER=tt
    make flow

The tests, which build everything (netlists, the logic's Verilator model and the drawn CFOA core),
run the project's own short tests and the rule script on the core, and then the whole sign-off on
every configuration in `signoff/` (about 40 minutes on 8 cores):

    make check

Sweeps that are too long for CI are make targets of their own. `make crossings` runs each block's
shortest bench once at the crossings of the specification's ranges (see Crossings below), and
`make trim-full` simulates every trim code by transient. After a sign-off run, `make results` prints
the results table, `make plots` draws the datasheet's plots (it needs gnuplot, Debian's
gnuplot-nox), and `make model-params` copies the model's parameter sets to the logic's testbench.

The kit's DRC runs inside `signoff`. Apart from it, `make rules` measures LU.b and the wide-metal
spacing rules on the drawn CFOA core (`build/layout/cfoa.gds`, top cell `cfoa`) with our own
script, `scripts/rules.tcl`, which reads the GDS itself. It prints each figure as `name = value`,
one line for each violation with its place in um, and exits non-zero on a violation or on a layout
that it cannot read or measure. Run on a GDS of your own, it takes the file and the top cell:

    tclsh scripts/rules.tcl build/layout/cfoa.gds cfoa

| Rule | Checked |
|---|---|
| LU.b | every point of N+ outside a well within 20 um of a substrate tie (Euclidean) |
| M1.e, M1.f | 0.22 um beside a Metal1 line wider than 0.3 um over a run above 1 um, 0.6 um for 10 um and 10 um |
| M2.e to M5.f | 0.24 um beside a line wider than 0.39 um over a run above 1 um, 0.6 um for 10 um and 10 um |
| TM2.bR | 5 um beside a TopMetal2 line wider than 5 um over a run above 50 um, inductors left out |

The project needs these tools on the PATH: `signoff` (the sign-off command), ngspice 45 with
OSDI, xschem, Magic, Netgen, KLayout, Verilator, Icarus Verilog, Yosys with `read_slang` built in,
OpenROAD, tclsh, timeout and make, the IHP SG13G2 PDK under `$PDK_ROOT`, and OpenROAD-flow-scripts
with its ihp-sg13g2 platform under `$FLOW_HOME`. `make layout-plot` also needs `$PYTHON_EXE` with the
klayout module, and `make plots` gnuplot.
`.ci/run` checks them and installs the Debian packages that are missing. The last line that
`signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. While rows stay on the
pending list the verdict is SIGNOFF OPEN.

## The trim bench

A transient of the generator costs about half a minute for each code, so simulating all 64 codes
would not fit CI. The trim bench takes the tap string's resistance at all 64 codes from a DC sweep
of a second `r3trim`, and simulates the generator at eight codes: 0, 32 and 63, and both sides of
the group boundaries 15 to 16, 31 to 32 and 47 to 48. The period is fitted as a line in R1 ‖ R3
(with R1 fitted too), and the fit must hold to 0.15 % at the eight codes or the bench gives no
figure. Simulated codes keep their simulated periods, and the fit fills in the others.
`make trim-full` simulates every code by transient at tt instead, in about 40 minutes.

The boundaries are simulated because a DC table cannot see the capacitance that the selector hangs
on the string. In the first selector the fine enables ran in the same order in every group, so at
each wrap from fine code 7 to 0 the seven idle group buses moved seven taps along the string
together, and `make trim-full` found steps of up to 1.34 % (31 to 32 at tt) where the fitted bench
reported 1.00 %. The fine bits are now reflected in odd groups, so the last tap of one group and
the first tap of the next share a fine line and the idle buses stay where they are. Run on commit
8eb41c7 at tt, `make trim-full` gives steps of 0.81 to 1.01 % over all 64 codes, 27.06 % down and
29.45 % up from the mid code (schematic, every code by transient).

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem schematics of the leaf cells, and `r3trim_gen.tcl`, which types out `r3trim.sch` |
| `spice/` | the generator, the converter, the whole macro and the bench's sensor model |
| `rtl/` | the calibration logic and its d_cosim wrapper |
| `model/` | the real-number model of the channel and the model bench's testbench |
| `flow/` | the logic's design configuration, constraints, routing tracks and final measurement for the OpenROAD flow |
| `benches/` | ngspice decks and Tcl command benches, one for each figure of the specification |
| `scripts/` | netlisting, measurement, trim search, the flow, plots, results, model parameter sets and the layout rule measurement |
| `signoff/` | the locked limits, the project's configuration and the pending list |
| `tests/` | short tests of the measurement scripts and the logic's testbenches, with their small inputs in `tests/cases/` |
