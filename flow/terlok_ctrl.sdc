# ============================================================================
# terlok_ctrl.sdc   controller clocks, crossings and port budgets
# ============================================================================
# Times are in ps and loads in fF, the units of the ASAP7 Liberty.

current_design terlok_ctrl

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

set ref_period 4000

# DIV is fastest with band 15 of the ff_cold ring at N = 20. That band reaches
# 11.40 GHz at the top of the V_C range, which a loop pulling in can visit,
# so DIV can run at 570 MHz (1754 ps). The period is rounded down to keep
# the bound on the fast side.
set div_period 1750

create_clock -name REF -period $ref_period [get_ports clk_ref]
create_clock -name DIV -period $div_period [get_ports div_clk]

set_clock_uncertainty -setup 50 [all_clocks]
set_clock_uncertainty -hold  10 [all_clocks]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
# REF and DIV are asynchronous. The Gray-coded DIV count is the only path
# from DIV to REF, and it keeps a bound of one DIV period on its data path
# instead of a false path, so that the bits of one count arrive within one
# DIV edge of each other and at most one of them is in flight.
set_max_delay -ignore_clock_latency $div_period \
    -from [get_clocks DIV] -to [get_clocks REF]
set_false_path -hold -from [get_clocks DIV] -to [get_clocks REF]

# The reset is asserted asynchronously and released through a two-flop
# synchronizer in each domain. LKW comes from the analog switch timing,
# asynchronous to REF, into a two-flop synchronizer. Both start at a REF
# edge only so that they are timed at all, and keep a bound on their wire
# instead of a setup check.
set asynchronous_inputs [get_ports {rst_n lock_window}]
set_input_delay -clock REF 0 $asynchronous_inputs
set_max_delay -ignore_clock_latency [expr {$ref_period / 4}] -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# The register port is driven and read by REF flip-flops of the host, which
# takes 30 % of the period on each side. reg_addr reaches reg_rdata through
# the read multiplexer alone and gets the remaining 40 %. The analog controls
# get the same output budget.
set io_budget [expr {0.3 * $ref_period}]
set register_inputs [get_ports {reg_addr* reg_wdata* reg_we}]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 4 [all_outputs]

set_input_delay  -clock REF -max $io_budget $register_inputs
set_input_delay  -clock REF -min 0          $register_inputs
set_output_delay -clock REF -max $io_budget [all_outputs]
set_output_delay -clock REF -min 0          [all_outputs]
