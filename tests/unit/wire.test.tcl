# ============================================================================
# wire.test.tcl   wire-load report figures and margins
# ============================================================================

source [file join $check::root bench lib wire.tcl]

# ----------------------------------------------------------------------------
# Run names
# ----------------------------------------------------------------------------

check::equal "name of a run" {wire::run_name loop ss_hot 2} loop_ss_hot_x2
check::equal "corner with an underscore split back" {wire::split_name loop_ss_hot_x2} {loop ss_hot 2}
check::equal "scale one split back" {wire::split_name vco_tt_x1} {vco tt 1}
check::fails "name without a scale" {wire::split_name vco_tt} "*BENCH_CORNER_xSCALE*"

# ----------------------------------------------------------------------------
# Summary lines
# ----------------------------------------------------------------------------

set printed "0\nrunning\nloop ss_hot wire_scale=2.0: initial_error_ps=56.4, lock_error_ps=0.211, spur_dbc=-43.0\n\
row spur, met on the schematic: -43 dBc (at most -35) at ss_hot wire_scale=2.0\n"
check::near "lock error read" {dict get [wire::figures loop $printed] lock_error_ps} 0.211 1e-12
check::near "negative spur keeps its sign" {dict get [wire::figures loop $printed] spur_dbc} -43.0 1e-12
check::equal "three figures read" {dict size [wire::figures loop $printed]} 3
check::fails "summary of another bench" {wire::figures vco $printed} "no summary line*"
check::fails "garbled figure" {wire::figures loop "loop tt: lock_error_ps=0.2, spur_dbc=low\n"} "unreadable figure*"
check::fails "empty output" {wire::figures loop {}} "no summary line*"

# ----------------------------------------------------------------------------
# Failed bench or missed row
# ----------------------------------------------------------------------------

set missedRow [join {
    "loop ss_hot wire_scale=2.0: lock_error_ps=0.582, model_error_pct=21.6"
    "row lock, met on the schematic: 0.582 ps (at most 1) at ss_hot wire_scale=2.0"
    "row model_agreement, missed on the schematic: 21.6 % (at most 20) at ss_hot wire_scale=2.0"
} \n]
set crashed [join {
    "supply ff_cold wire_scale=2.0: the command of bench supply exited with 1: ngspice on supply_0.sp"
    "row supply_sensitivity, not measured: 1 of 1 runs gave no value"
} \n]
check::equal "clean run" {wire::bench_failed 0 $missedRow} 0
check::equal "missed row keeps its figures" {wire::bench_failed 1 $missedRow} 0
check::equal "failed command voids the run" {wire::bench_failed 1 $crashed} 1
check::fails "exit 1 with neither" {wire::bench_failed 1 "loop tt: lock_error_ps=0.1\n"} "*neither*"
check::fails "garbled status" {wire::bench_failed one $missedRow} "*not a number*"

# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------
# A margin is positive where the limit is met, for either sense.

check::near "at most: met" {wire::margin max -35 -43.0} 8.0 1e-12
check::near "at most: missed" {wire::margin max 1.0 1.25} -0.25 1e-12
check::near "at least: met" {wire::margin min 2.0 10.83} 8.83 1e-12
check::near "at least: missed" {wire::margin min 6.5 6.0} -0.5 1e-12
check::fails "unknown sense" {wire::margin above 1 2} "*min or max*"
check::fails "figure not a number" {wire::margin max 1 failed} "margin of*"

# ----------------------------------------------------------------------------
# Table cells
# ----------------------------------------------------------------------------

set results [dict create \
    vco_tt_x1 [dict create status 0 figures {overlap_min_pct 10.83} commit "abc1234"] \
    vco_tt_x2 [dict create status 1 figures {} commit "abc1234"] \
    vco_ss_hot_x1 [dict create status none figures {} commit {}]]
check::equal "cell of a run that printed the figure" {wire::cell $results vco_tt_x1 overlap_min_pct} 10.83
check::equal "cell of a run that failed" {wire::cell $results vco_tt_x2 overlap_min_pct} "failed (exit 1)"
check::equal "cell of a run never made" {wire::cell $results vco_ss_hot_x1 overlap_min_pct} "not run"
check::equal "cell of a run not in the results" {wire::cell $results loop_tt_x1 spur_dbc} "not run"
check::true "document names the failed run" {[string first "failed (exit 1)" [wire::document $results {tt}]] >= 0}

# ----------------------------------------------------------------------------
# Bench logs of a sign-off run
# ----------------------------------------------------------------------------

set logged "# lock_error_ps: settling run\ninitial_error_ps = 46.68\nlock_error_ps = 0.326\nspur_dbc = -42.8\nfit band  0  0.25 V 3.8 GHz\n"
check::near "logged lock error" {dict get [wire::logged_figures $logged] lock_error_ps} 0.326 1e-12
check::near "logged spur keeps its sign" {dict get [wire::logged_figures $logged] spur_dbc} -42.8 1e-12
check::equal "comment and table lines skipped" {dict size [wire::logged_figures $logged]} 3
check::fails "logged figure not a number" {wire::logged_figures "power_mw = nan?\n"} "unreadable figure*"
check::fails "log without figures" {wire::logged_figures "running\n"} "no figures*"
check::equal "cell of a run that printed other figures" {wire::cell $results vco_tt_x1 f_low_ghz} "not printed"
