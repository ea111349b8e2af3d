current_design tm_decode

# tm is static during a screen, so the virtual clock stands for a 100 MHz tester vector, faster than any screen steps tm
set clk_period 10.0
create_clock -name vclk -period $clk_period

# tester edge placement, the tm pad and the wire to the macro pins
set_input_delay -max 3.0 -clock vclk [all_inputs]
# the tester may move tm at the vector edge itself
set_input_delay -min 0.0 -clock vclk [all_inputs]

# 5 ns of the vector is left to the level shifters of tm_switch
set_output_delay -max 5.0 -clock vclk [all_outputs]
# tm_switch holds no state, so it asks no hold time of the decoder
set_output_delay -min 0.0 -clock vclk [all_outputs]

# each select drives one sg13_hv_nmos gate (w 10 um, l 0.45 um) and its wire
set_load 0.03 [all_outputs]

# the weakest buffer stands in for whatever drives the tm pins
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
