# kw_cal timing constraints
current_design kw_cal

# div_clk: the DCO's top code reaches 2.645 GHz at ff_hot, 165 MHz after the divide-by-16.
# It is constrained 10 % faster than that.
set div_period 5.5
set ref_period 62.5

create_clock -name div_clk -period $div_period [get_ports div_clk]
create_clock -name clk_ref -period $ref_period [get_ports clk_ref]

# The domains meet only through two-flop synchronisers (run, ack) and the count, which is
# static while the reference side reads it, so the clocks are asynchronous.
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks div_clk]

set_clock_uncertainty 0.1 [all_clocks]
set_clock_transition 0.15 [all_clocks]

# start and rst_n come from outside any clock domain and are synchronised here (rst_n
# releases through a two-flop synchroniser in each domain), so their timing is not checked.
set_false_path -from [get_ports {start rst_n}]

# word, settle, div_en and done drive the DCO bank, the IF switches and the divider:
# budgeted as 20 % of the reference period
set_output_delay [expr {0.2 * $ref_period}] -clock clk_ref [get_ports {w[*] settle div_en done}]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {start rst_n}]

# 5 % on-chip variation on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
