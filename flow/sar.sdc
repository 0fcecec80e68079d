# ==============================================================================
# sar.sdc
# Timing constraints of the register, in ns and pF
# ==============================================================================
current_design sar

# --- clock --------------------------------------------------------------------
# both edges clock flip-flops: every half cycle is 25 ns
create_clock -name clk -period 50 -waveform {0 25} [get_ports clk]

# 5 % on-chip variation. Two lines: one with both options stops synthesis
# (STA-0110).
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# --- inputs -------------------------------------------------------------------
# CMP: the latch's delay after CLK rises, ss_cold and ff_hot rounded out
# (design notes, section 8: 4.332 and 0.8392 ns); its minimum NOR as nor2_1
set_input_delay -max 4.34 -clock clk [get_ports cmp]
set_input_delay -min 0.83 -clock clk [get_ports cmp]
set_driving_cell -lib_cell sky130_fd_sc_hd__nor2_1 -pin Y [get_ports cmp]

# START and rst_n: the host's 10 ns after CLK rises, 0 at the earliest. No
# false path on rst_n: that would drop its recovery and removal checks.
set_input_delay -max 10 -clock clk [get_ports {start rst_n}]
set_input_delay -min 0 -clock clk [get_ports {start rst_n}]
# the host's output stage
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk start rst_n}]

# --- outputs to the analog side -----------------------------------------------
# Each output is referenced to both CLK edges: a delay of D before the next
# edge leaves 25 - D ns after the edge that moves it, 0 at the earliest.
# B: valid within 5 ns, the drivers' 20 ns left (architecture, section 4)
set_output_delay -max 20 -clock clk [get_ports {b[*]}]
set_output_delay -max 20 -clock clk -clock_fall -add_delay [get_ports {b[*]}]
set_output_delay -min 0 -clock clk -add_delay [get_ports {b[*]}]
set_output_delay -min 0 -clock clk -clock_fall -add_delay [get_ports {b[*]}]

# DRV_EN, SAMP, RST_TOP, RST_Y: within 3 ns, the skew the order bench ran
set_output_delay -max 22 -clock clk [get_ports {drv_en samp rst_top rst_y}]
set_output_delay -max 22 -clock clk -clock_fall -add_delay [get_ports {drv_en samp rst_top rst_y}]
set_output_delay -min 0 -clock clk -add_delay [get_ports {drv_en samp rst_top rst_y}]
set_output_delay -min 0 -clock clk -clock_fall -add_delay [get_ports {drv_en samp rst_top rst_y}]

# --- outputs to the host ------------------------------------------------------
# DOUT and EOC: change at h1, the host's 10 ns before h2
set_output_delay -max 10 -clock clk [get_ports {dout[*] eoc}]
set_output_delay -min 0 -clock clk [get_ports {dout[*] eoc}]

# --- loads --------------------------------------------------------------------
# one kit buf_2 input, 1.878 fF rounded up; the wire is not drawn yet
set_load 0.0019 [all_outputs]
