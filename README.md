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
commit 3922af3 in a clean clone with an empty HOME, tabulated by `make results` (`scripts/results.tcl`
on that run's folder). In that run every bench that holds the CFOA simulates the core extracted from
its drawn layout (capacitance only), and the other blocks are their schematics with estimated wire
loads. The From column says which: "extracted CFOA" for a bench that holds the CFOA core,
"schematic" for the converter benches, which do not, "model" for the real-number model fitted at
that corner, and "RTL" or "routed netlist" for the calibration logic. A range is the least and
greatest of the mismatch samples, and for duty_5pf the mean minus and plus three sigma of 20
samples. Rows whose names start with review_, cfoa_, clamp_ and model_ are the project's own.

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
| cfoa_edge_rise | ≤ 200 ns | 149.1 | 141.5 | 192.7 | 124.9 | extracted CFOA |
| cfoa_edge_fall | ≤ 200 ns | 141.9 | 139.2 | 180.8 | 120.1 | extracted CFOA |

Rows that are not met are listed with their reasons in `signoff/pending`. period_lin at ss_hot and
duty_5pf at ff_cold come from the CFOA's slow flip, each after three recorded attempts, and are the
subject of the next redesign of its flip loop. The VZ rows at ff_cold follow the resistor corner.
Every part of the specification is built: the model meets model_p20 at every corner (0.0005 to 0.63
%, least margin at ss_hot, where the flip's tau is 117 ns), the logic closes in the stock OpenROAD
flow with no violation, and the four planted faults are caught (fault_circuit, fault_model and
fault_logic in `signoff/helka.toml`, fault_layout in `signoff/cfoa.toml`). The stretch row
model_lin_fine is missed at every corner. It measures the model's periods in 0.5 pF steps, which
find more bend than the specification's four capacitances do (0.65 % against 0.41 % at tt, on the
same model). tt calibrates at code 32, ss_cold and ss_hot at code 14 and ff_cold at code 55, in the
cal bench and in the model alike.

The run named above, the whole of `.ci/run` with SIGNOFF PASS for the CFOA core and SIGNOFF OPEN for
Helka, took 45 minutes 45 seconds on 8 cores, with nothing else simulating. That is over the 30
minutes that CI aims at. The model bench adds about 40 processor-minutes (7 to 13 minutes a corner)
to the 217 of the last run without it, and its runs at ss_cold, ss_hot and ff_cold start only after
the start-up runs, in the order of the locked rows, so they end last. See the design failures, "CI
over its 30 minutes".

## Crossings

Each block's shortest bench was run once, nominal devices, at ss_cold and at three crossings of
the specification's ranges that the locked corners leave out: ff at 125 C and 3.0 V (ff_hot_low),
ss devices with bcs resistors and capacitors at -40 C and 3.0 V (ss_bcs_cold), and ff devices with
wcs passives at 125 C and 3.6 V (ff_wcs_hot). The corners are in `sweeps/crossings.toml`, and the
run is `make crossings` (log in `build/crossings.log`). The figures below come from one such run
on commit 124dc23 (about 7 minutes on 8 cores), with the extracted CFOA core and the other blocks
as schematics.

| Bench, figure | ss_cold | ff_hot_low | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|---|
| window, margin low / high (mV) | 21.8 / 21.5 | 406.7 / 277.0 | 92.5 / 92.7 | 320.8 / 700.6 |
| window, VZ high / low (V) | 0.376 / 0.380 | 0.313 / 0.320 | 0.309 / 0.313 | 0.394 / 0.397 |
| window, VZ match (%) | -1.09 | -2.06 | -1.30 | -0.62 |
| clamp, least phase margin (deg) | 71.8 | 75.0 | 70.4 | 76.7 |
| duty, nominal (%) | 49.63 | 49.90 | 49.99 | 50.50 |
| duty, rise / fall of O (ns) | 141 / 139 | 182 / 172 | 130 / 125 | 187 / 177 |
| loop, pm_diff / pm_cm (deg) | 84.7 / 73.2 | 86.8 / 68.0 | 85.6 / 70.4 | 86.1 / 71.5 |
| start, osc_us / cm_mv | 3.82 / 0.95 | 3.52 / 2.34 | 3.01 / 1.02 | 5.00 / 2.42 |
| fv, full scale (V) / linearity (% FS) | 1.314 / 0.060 | 0.908 / 0.009 | 0.883 / 0.004 | 1.347 / 0.082 |
| trim, largest step / down / up (%) | 0.981 / 25.63 / 27.21 | no value | 1.038 / 27.08 / 28.66 | 1.064 / 27.82 / 29.69 |

Three things miss there, and they stay as cases of the sweep. VZ is IREF times an rppd and follows
the resistor corner, so it falls to 0.309 V at ss_bcs_cold and 0.313 V at ff_hot_low, and the
match of the two levels reads -2.06 % at ff_hot_low against +-2 % (the VZ rows are open at
ff_cold for the same reason). At ff_hot_low the trim bench gives no figure: its period line in
R1 ‖ R3 misses a simulated code by 0.654 %, over the 0.15 % it allows before filling in the
other codes from the line. Its eight simulated codes there give 29.38 % down and 30.18 % up, and
steps of 1.06, 0.99 and 0.86 % across the three group boundaries (see the design failures, "Trim
range at the hot crossing"). The rhigh pieces of the string's head shrink when hot and grow when
cold, which widens the range at ff_hot_low and narrows it at ss_cold (25.63 % down, against 27.73 %
before them). Since the start bench took trtol=1 and pivtol=1e-20 it completes at every crossing,
and since the window bench sweeps from 0.1 V it finds the low edge at the hot crossings.

## CFOA layout

The CFOA core is drawn in Magic by `layout/cfoa.tcl` (`make layout`), which places the kit's
device generators in rows and wires them with straight metal. Its device sizes, finger counts and
row order sit in two tables at the top of the script. Matched pairs are placed in common centroid
with dummies at the ends, and the long rppd resistors are series segments of about 40 um.
`signoff/cfoa.toml` checks the core alone (DRC in the kit's deck, LVS, and the window margins of
`benches/cfoa_window.sp` on the extracted netlist), and in `signoff/helka.toml` every bench
simulates the extracted core with its wiring capacitance. `make layout-plot` draws
`doc/plots/cfoa_layout.png`.

The rows between the resistors and the bias rows hold the flip loop: the Z mirrors, the X stage
and the capacitors CCU, CCL and CB4. A capacitor group has `-` as its bulk in the row table,
so it gets no tie, tap or well, and its plates reach down to the channel below on short tabs. CB4
sits beside MC4 in the row above the NMOS Z mirror, and no other net runs under it.
The flip-loop nets (Z, G3, G4, D3, D4, X, N1 and N2) get their Metal4 spines first, at the median
of their terminals and with the columns on either side left free, and their Metal3 tracks get
0.6 um more room on both sides. Tracks and spines are 0.2 um wide between their via pads.

The wiring capacitance of a net is the sum of the C elements on it in the netlist that
`signoff extract signoff/cfoa.toml cfoa` writes (`build/extracted/cfoa.spice`). On the present
layout (111.6 x 212.3 um) they are:

| Net | Wiring capacitance (fF) |
|---|---|
| Z | 39.4 |
| G3 | 37.2 |
| G4 | 49.4 |
| D3 | 18.1 |
| D4 | 34.8 |
| X | 31.7 |
| N1 | 22.3 |
| N2 | 36.0 |

Note that these sums include more than wires. The kit's Magic extraction rules count a gate's poly
area to the body as well. About 41 fF of G4 (the gates of MN4D and MN4Z, 16 by 2 um each) is to
VSS and moved by only a few fF with every placement we tried, and much of N1, N2 and G3 comes
from their gates in the same way.

## Model

`model/helka_model.sv` is a real-number model of one channel. With the sensor selected, the
period at trim code n and sensor capacitance C is

    T = k · (R1 ‖ R3(n)) · (C + Cpar) + 2τ · ln((C + Cpar) / Cref) + t0

and with the reference selected C + Cpar is Cref and the log term is 0. The first term is the
charging of CX, a line in R1 ‖ R3 through t0, and the second is the flip, which regenerates with τ
from a CX slope that falls with the capacitance. The generator rests where (R1 ‖ R3) times the
capacitance is below τ, and with the sensor shorted. Temperature and supply scale the period by
quadratic terms about the fit point. Each flip drops a packet of G / (2 RB CB) into the converter's
output, which leaks with RB CB between flips, so the settled output is G·f with G = 4·CA·VREF·RB.

The model bench (`benches/model.tcl`) takes every parameter from block runs at the corner under
test:

| Parameters | Runs |
|---|---|
| R3(n), 64 codes | DC sweep of a second `r3trim` with the code lines, as in the trim bench |
| k·Cref, R1, t0 | the reference at codes 0, 16, 32 and 63, a line in R1 ‖ R3 held to 0.15 % |
| Cref, Cpar, τ | the sensor at 5, 10 and 50 pF, at the code that the model calibrates to on its line |
| G, RB·CB | the converter at 940 kHz from 0.3 V, three window means 40 µs apart |
| temperature terms (tt only) | the reference at the calibrated code at -40 and 125 C |
| supply terms (tt only) | the reference at the calibrated code at 3.0 and 3.6 V |

At the other corners the temperature and supply terms are 0, not fitted, and the parameter file
says so. A second, short bench (`benches/model_fv.tcl`) fits the converter's part alone and prints
the model's full scale G·f at 940 kHz for the row `model_full_scale`, so that the planted fault of
that part (CA sized for half the packet) reruns a bench of half a minute instead of the whole model. The bench then runs the model with `helka_cal` in Icarus (`model/channel_tb.sv`): the
logic calibrates on the model's reference and hands over to a 20 pF sensor. A transistor run at
20 pF at that code, which is not one of the fitted runs, gives `model_p20`. The bench also prints
the model's linearity on the specification's four capacitances beside the transistors' own, its
linearity in 0.5 pF steps (`lin_fine_pct`, the stretch row `model_lin_fine`), its trim table, full
scale and ripple, and at tt its drift over -40 to 125 C after the calibration at 27 C (`temp_drift`)
and the transistors' drift at the same code (`review_clamp_tempco`).

Away from the calibrated code the sensor's periods follow the reference line's scaling, which runs
at ss_cold showed to be up to about 2 % off at 50 pF and 18 codes away (see the design failures,
"Sensor periods away from the calibrated code"), so the model's figures over every code
(`lin_fine_all_pct`) are rough. `make model-params` copies the four parameter sets of the last
sign-off run to `tests/cases/model/`, where the logic's testbench reads them.

## Calibration logic

`helka_cal` searches the trim as the overview above says, and after the handover it watches the
sensor: err rises when no SQ edge comes for 64 µs or a period is shorter than 54 clocks (0.84 µs),
and falls with the next good period. A calibration error (the verify count outside 537 to 552, or
no edge during the search) holds until reset. The datasheet gives the rules and their limits.

Its self-checking testbench (`logic_tb`) runs the logic around the model at the four corners'
parameter sets: calibration within 1.5 % of 470 kHz, the handover, sensors of 5, 20 and 50 pF,
shorted and open sensors, a fast generator with an open sensor, the 53 and 54 clock limits, reset
and pin mode in the middle of a search, process offsets over the whole code range, late starts,
out-of-range references and the error window's ends. The Icarus reset test (`logic_reset`) fails on
any unknown output, and a project test checks that Yosys finds no latch and that the testbench
reaches every state.

`make flow` takes the logic through the stock OpenROAD flow for sg13g2_stdcell
(`scripts/flow.tcl` with `flow/config.mk` and `flow/helka_cal.sdc`), with slow and fast corners and
a 5 % derate, to the routed design in `build/flow`. It then times the final design in OpenROAD
with both corners' Liberty and the extracted parasitics, checks the routing, and prints
`route_violations`, `setup_slack_ns`, `hold_slack_ns` and `derate_pct`, which it measures by timing
the worst register path with the derates and again without them. The `logic_flow` bench runs the
same script. The routing tracks are our own (`flow/make_tracks.tcl`), because the platform's miss
the cells' pins and routing took more than twice as long on them.

## Running it

The main job, the whole circuit calibrating its reference at the typical corner (about 17 minutes):

    make sim BENCH=cal CORNER=tt

The model of the channel, fitted to block runs at the typical corner and compared with the
transistors at 20 pF (about 10 minutes), and the logic's OpenROAD flow (about 2.5 minutes):

    make sim BENCH=model CORNER=tt
    make flow

The tests, which build everything (netlists, the logic's Verilator model and the drawn CFOA core),
run the project's own short tests and the rule script on the core, and then the whole sign-off on
every configuration in `signoff/` (about 45 minutes on 8 cores):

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
