# waltz_cal clocks, crossing and ports

current_design waltz_cal

set ref_period 10.0
set div64_period 2.0

# Clocks
create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name div64 -period $div64_period [get_ports div64]
set_clock_uncertainty 0.05 [all_clocks]

# wraps is sampled by clk_ref only in HOLD and READ, a cycle after frz, while the prescaler is static.
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks div64]

# Ports
set inputs [get_ports {rst_n start long target[*] res[*]}]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 $outputs

set_input_delay -clock clk_ref -max 2.0 $inputs
set_input_delay -clock clk_ref -min 0.0 $inputs
set_output_delay -clock clk_ref -max 2.0 $outputs
set_output_delay -clock clk_ref -min 0.0 $outputs
