# ============================================================================
# op.test.tcl   operating-point verdicts of the core bench
# ============================================================================

source [file join $check::root bench lib op.tcl]

# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

set good "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node x\n\
Note: Dynamic gmin stepping completed\ns_r0 = 6.9999e-01\ns_p0 = 1.9e-07\ns_i0 = 1.8e-07\n\
No. of Data Rows : 31\nTERLOK_END\n"
set failed "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n\
Error: Transient op failed, timestep too small\ndoAnalyses: TRAN:  Timestep too small; initial timepoint\n\
run simulation(s) aborted\nTERLOK_END\n"

check::equal "verdict: converged run" {dict get [op::verdict $good {s_r s_p s_i}] converged} 1
check::near "verdict: S_R level" {dict get [op::verdict $good {s_r s_p s_i}] s_r} 0.69999 1e-9
check::near "verdict: S_P level, not S_I" {dict get [op::verdict $good {s_r s_p s_i}] s_p} 1.9e-7 1e-12
check::equal "verdict: failed operating point" {dict get [op::verdict $failed {s_r}] converged} 0
check::equal "verdict: gmin failure alone is no verdict" \
    {dict get [op::verdict "Warning: Dynamic gmin stepping failed\n$good" {s_r}] converged} 1
check::fails "verdict: unfinished run" {op::verdict "s_r0 = 0.7\n" {s_r}} "*never reached*"
check::fails "verdict: level missing" {op::verdict $good {s_r vp}} "*vp0 0 times*"
check::fails "verdict: garbled level" {op::verdict "s_r0 = nan\nTERLOK_END\n" {s_r}} "*not a number*"
check::fails "verdict: level printed twice" {op::verdict "s_r0 = 0.7\ns_r0 = 0.6\nTERLOK_END\n" {s_r}} "*2 times*"

# ----------------------------------------------------------------------------
# Idle levels
# ----------------------------------------------------------------------------

set rest {vp 0.6003 v_rst 0.6005}
check::equal "idle: S_R high, S_P and S_I low" {op::idle [dict merge {s_r 0.699 s_p 0.001 s_i 0.0} $rest] 0.7} 1
check::equal "idle: S_R half way" {op::idle [dict merge {s_r 0.35 s_p 0.0 s_i 0.0} $rest] 0.7} 0
check::equal "idle: S_P and S_R swapped" {op::idle [dict merge {s_r 0.0 s_p 0.7 s_i 0.0} $rest] 0.7} 0
check::equal "idle: S_I high" {op::idle [dict merge {s_r 0.7 s_p 0.0 s_i 0.66} $rest] 0.7} 0
check::equal "idle: VP 2 mV under V_RST" {op::idle {s_r 0.7 s_p 0.0 s_i 0.0 vp 0.598 v_rst 0.600} 0.7} 0
check::equal "idle: VP 2 mV over V_RST" {op::idle {s_r 0.7 s_p 0.0 s_i 0.0 vp 0.602 v_rst 0.600} 0.7} 0
check::fails "idle: level missing" {op::idle [dict merge {s_r 0.7 s_p 0.0} $rest] 0.7} "no level for s_i"
check::fails "idle: no supply" {op::idle [dict merge {s_r 0.7 s_p 0.0 s_i 0.0} $rest] 0} "VDD*"
