# Figures of the logic's flow from the measurement session's files in tests/cases/flow

source [file join $root scripts flow.tcl]

namespace eval flow_test {
    variable cases [file join $root tests cases flow]
}

proc flow_test::case {name} {
    variable cases
    return [file join $cases $name]
}

# DRC reports
check "no violations" {[flow::count_violations [flow_test::case drc_none.rpt]] == 0}
check "three violations" {[flow::count_violations [flow_test::case drc_three.rpt]] == 3}
check_error "missing DRC report" {flow::count_violations [flow_test::case drc_absent.rpt]} "*cannot read*"
check_error "garbled box" {flow::count_violations [flow_test::case drc_garbled.rpt]} "*line 3 is not a bbox line*"
check_error "report cut inside a violation" {flow::count_violations [flow_test::case drc_cut.rpt]} "*ends inside a violation*"

# figures files
set figures [flow::read_figures [flow_test::case figures.txt]]
check "figures read" {[dict size $figures] == 12}
check "figure value" {[dict get $figures hold_slack_fast_ns] == 0.12}
check_error "garbled figure" {flow::read_figures [flow_test::case figures_garbled.txt]} "*line 3 is not a figure*"
check_error "figure not a number" {flow::read_figures [flow_test::case figures_nan.txt]} "*hold_slack_fast_ns is not a number*"
check_error "figure given twice" {flow::read_figures [flow_test::case figures_repeated.txt]} "*setup_slack_slow_ns is given twice*"
check_error "empty figures file" {flow::read_figures [flow_test::case drc_none.rpt]} "*holds no figures*"

# worst slack, both orders
check "worst slack first" {[flow::worst_slack {-0.25 3.125}] == -0.25}
check "worst slack second" {[flow::worst_slack {3.125 -0.25}] == -0.25}
check_error "no slack" {flow::worst_slack {}} "*no slack*"
check_error "unconstrained corner" {flow::worst_slack {0.2 1e+30}} "*no constrained path*"

# derate from arrival ratios; single-precision noise rounds away, a smaller derate does not
check "derate of exact ratios" {[flow::derate_pct {1.05} {0.95}] eq "5.000"}
check "derate with float noise" {[flow::derate_pct {1.0499998861168347} {0.9500000781}] eq "5.000"}
check "late derate smaller" {[flow::derate_pct {1.05 1.04} {0.95}] eq "4.000"}
check "late derate smaller reversed" {[flow::derate_pct {1.04 1.05} {0.95}] eq "4.000"}
check "early derate smaller" {[flow::derate_pct {1.05} {0.97 0.95}] eq "3.000"}
check "early derate smaller reversed" {[flow::derate_pct {1.05} {0.95 0.97}] eq "3.000"}
check "no derate" {[flow::derate_pct {1.0} {1.0}] eq "0.000"}
check_error "no early ratio" {flow::derate_pct {1.05} {}} "*late and early*"
check_error "negative ratio" {flow::derate_pct {1.05} {-0.95}} "*not a positive number*"

# the bench's four figures
set result [flow::evaluate [flow_test::case figures.txt] [flow_test::case drc_three.rpt]]
check "route violations" {[dict get $result route_violations] == 3}
check "setup slack at slow" {[dict get $result setup_slack_ns] eq "2.5000"}
check "hold slack at fast" {[dict get $result hold_slack_ns] eq "0.1200"}
check "derate" {[dict get $result derate_pct] eq "5.000"}
check "exactly four figures" {[dict keys $result] eq {route_violations setup_slack_ns hold_slack_ns derate_pct}}

set result [flow::evaluate [flow_test::case figures_fast_worse.txt] [flow_test::case drc_none.rpt]]
check "setup slack at fast" {[dict get $result setup_slack_ns] eq "-0.2500"}
check "hold slack at slow" {[dict get $result hold_slack_ns] eq "0.0500"}
check "early derate picked" {[dict get $result derate_pct] eq "3.000"}

check_error "markers against report" {
    flow::evaluate [flow_test::case figures.txt] [flow_test::case drc_none.rpt]
} "*lists 0 violations, but check_drc marked 3*"
check_error "missing hold slack" {
    flow::evaluate [flow_test::case figures_missing.txt] [flow_test::case drc_none.rpt]
} "*gives no hold_slack_fast_ns*"
check_error "unconstrained corner in the figures" {
    flow::evaluate [flow_test::case figures_unconstrained.txt] [flow_test::case drc_none.rpt]
} "*no constrained path*"
check_error "missing figures file" {
    flow::evaluate [flow_test::case figures_absent.txt] [flow_test::case drc_none.rpt]
} "*cannot read*"
