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
`spice/`, the calibration logic SystemVerilog in `rtl/`. In `doc/`, the Helka datasheet describes
the pins and the functions, the Design review keeps the review of the plan, and the Design failures
note what went wrong on the way.

## Results

Every figure below comes from the schematic, since that run came before the CFOA layout. They are
the figures of one run of `signoff run signoff/helka.toml`, whole, on commit 852f276,
tabulated by `make results`. A range is the least and greatest of the mismatch samples, and for
duty_5pf the mean minus and plus three sigma of 20 samples. "no value" means the run gave no figure,
and the reason is on the pending list. Rows whose names start with review_ and cfoa_ are the
project's own, from the design review.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| main_tt | ≥ 462.95, ≤ 477.05 kHz | 468.3 |  |  |  |
| ref_freq | ≥ 462.95, ≤ 477.05 kHz | 468.3 | 469.9 | 468.3 | no value |
| period_lin | ≤ 0.5 % | 0.2466 | 0.2837 | 0.3515 | 0.1774 |
| period_intercept | reported ns | 480 | 449.4 | 509.5 | 500.9 |
| fv_lin | ≤ 1.0 % FS | 0.02057 | 0.05973 | 0.07791 | 0.004097 |
| fv_full_scale | ≥ 0.8 V | 1.096 | 1.314 | 1.353 | 0.8796 |
| duty_5pf | ≥ 48, ≤ 52 % | 47.49 to 52.3 | 46.98 to 52.05 | 47.64 to 51.87 | 47.26 to 52.8 |
| vdd_shift | ≤ 0.5 % | 0.3488 |  |  |  |
| supply_current | ≤ 560 uA | 209.8 |  |  |  |
| temp_drift | ≤ 3 (stretch) % | no value |  |  |  |
| ripple_50pf | ≤ 12 (stretch) mV | 9.012 | 8.957 | 8.919 | 9.12 |
| trim_step | ≤ 1.2 % | 1.053 | 1.066 | 1.036 | 1.063 |
| trim_monotonic | ≥ 0 % | 0.7811 | 0.7849 | 0.7769 | 0.7802 |
| trim_down | ≥ 25 % | 27.06 | 27.47 | 26.78 | 27.1 |
| trim_up | ≥ 25 % | 29.45 | 29.5 | 29.2 | 29.56 |
| trim_step_mismatch | ≤ 1.2 % | 1.032 to 1.096 |  |  |  |
| trim_monotonic_mismatch | ≥ 0 % | 0.7524 to 0.7896 |  |  |  |
| ota_pm_diff | ≥ 60 deg | 85.72 | 84.7 | 86.33 | 85.24 |
| ota_pm_cm | ≥ 45 deg | 71.23 | 73.21 | 71.9 | 70.11 |
| start_osc | ≤ 20 us | no value | no value | 3.897 | no value |
| start_cm | ≤ 50 mV | no value | no value | 1.276 | no value |
| model_p20 | ≤ 1.0 % | no value | no value | no value | no value |
| logic_bench_failures | ≤ 0 | 0 |  |  |  |
| logic_bench_checks | ≥ 1 | 1521 |  |  |  |
| logic_reset | ≤ 0 | 0 |  |  |  |
| logic_route | ≤ 0 | no value |  |  |  |
| logic_setup | ≥ 0 ns | no value |  |  |  |
| logic_hold | ≥ 0 ns | no value |  |  |  |
| logic_derate | ≥ 5 % | no value |  |  |  |
| review_late_start | ≤ 0 | 0 |  |  |  |
| review_error_flag | ≤ 0 | 0 |  |  |  |
| review_clamp_tempco | ≤ 3 % | 2.978 |  |  |  |
| cfoa_window_low | ≥ 0 mV | 177.6 | 25.65 | 220.3 | 184.5 |
| cfoa_window_high | ≥ 0 mV | 366 | 8.804 | 68.38 | 681.6 |
| cfoa_vz_high | ≥ 0.35, ≤ 0.40 V | 0.348 | 0.374 | 0.3755 | 0.3269 |
| cfoa_vz_low | ≥ 0.35, ≤ 0.40 V | 0.3513 | 0.3782 | 0.382 | 0.3268 |
| cfoa_vz_match | ≥ -2, ≤ 2 % | -0.9412 | -1.122 | -1.701 | 0.03432 |

Rows that are not met, and parts not built yet, are listed with their reasons in `signoff/pending`.
The real-number model, the logic's OpenROAD flow and the planted faults are not built yet. The sign-off part of that run took 27 minutes on 8 cores, and the whole of `.ci/run`
on a clean clone of commit 5c7c7be took 33 minutes, over the 30 minutes that CI aims at. Most of
it is the whole-circuit calibration, which runs the 64 MHz logic clock in d_cosim beside some 500
transistors.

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
and the capacitors CCU, CCL, CB3 and CB4. A capacitor group has `-` as its bulk in the row table,
so it gets no tie, tap or well, and its plates reach down to the channel below on short tabs. CB4
sits beside MC4 in the row above the NMOS Z mirror and CB3 beside MC3 in the PMOS Z mirror's row.
The flip-loop nets (Z, G3, G4, D3, D4, X, N1 and N2) get their Metal4 spines first, at the median
of their terminals and with the columns on either side left free, and their Metal3 tracks get
0.6 um more room on both sides. Tracks and spines are 0.2 um wide between their via pads.

The wiring capacitance of a net is the sum of the C elements on it in the netlist that
`signoff extract signoff/cfoa.toml cfoa` writes (`build/extracted/cfoa.spice`). On the present
layout (111.6 x 213.6 um) they are:

| Net | Wiring capacitance (fF) |
|---|---|
| Z | 39.6 |
| G3 | 40.4 |
| G4 | 49.1 |
| D3 | 25.5 |
| D4 | 34.1 |
| X | 30.8 |
| N1 | 23.0 |
| N2 | 35.4 |

Note that these sums include more than wires. The kit's Magic extraction rules count a gate's poly
area to the body as well. About 41 fF of G4 (the gates of MN4D and MN4Z, 16 by 2 um each) is to
VSS and moved by only a few fF with every placement we tried, and much of N1, N2 and G3 comes
from their gates in the same way.

## Running it

The main job, the whole circuit calibrating its reference at the typical corner (about 15 minutes):

    make sim BENCH=cal CORNER=tt

The tests, which build everything, run the project's own short tests and then the whole sign-off
on every configuration in `signoff/` (about 33 minutes on 8 cores):

    make check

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
OSDI, xschem, Verilator, Icarus Verilog, tclsh and make, and the IHP SG13G2 PDK under `$PDK_ROOT`.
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
| `benches/` | ngspice decks and Tcl command benches, one for each figure of the specification |
| `scripts/` | netlisting, measurement, trim search, plots and the layout rule measurement |
| `signoff/` | the locked limits, the project's configuration and the pending list |
| `tests/` | short tests of the measurement scripts and the logic's testbenches, with their small inputs in `tests/cases/` |
