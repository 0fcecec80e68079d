# sar: timing constraints of QUARC's successive-approximation register
# (rtl/sar.sv) for the stock flow, timed at the slow and fast Liberty corners.
# Times in ns, loads in pF (the units of the kit's sky130_fd_sc_hd Liberty).
# Edges: QUARC architecture, section 3; an output's "edge" is the CLK edge at
# the macro's CLK pin that moves it.
current_design sar

# CLK: 20 MHz from the host (50 ns), 50 % duty. Both edges clock flip-flops
# (rising: frame counter, SAMP and one half of RST_TOP and DRV_EN; falling:
# B, DOUT, EOC, RST_Y and the other halves), so every half cycle is 25 ns.
create_clock -name clk -period 50 -waveform {0 25} [get_ports clk]

# On-chip variation: 5 % on every delay, early paths faster and late paths
# slower. Two lines: one line with both options stops synthesis (STA-0110).
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# --- Inputs -------------------------------------------------------------------
# CMP: the latch's NOR SR latch (QUARC architecture, section 4) decides after
# CLK rises and holds CMP until its next decision; the register reads it at
# the falling edge. Latest change: 4.33 ns after CLK rising, the latch's
# delay at ss_cold (design notes, latch_blk: 4.332 ns, rounded up); earliest:
# 0.84 ns at ff_hot (0.8392 ns, rounded down). The latch's output stage is a
# minimum NOR (0.42 um NMOS, 4x series PMOS): the kit's nor2_1 drives the pin.
set_input_delay -max 4.34 -clock clk [get_ports cmp]
set_input_delay -min 0.83 -clock clk [get_ports cmp]
set_driving_cell -lib_cell sky130_fd_sc_hd__nor2_1 -pin Y [get_ports cmp]

# START and rst_n: from the host's logic, clocked by CLK rising. The host is
# given 10 ns from the edge (its flip-flop's clock-to-output, a few gates and
# the wire to the macro, a fifth of the cycle); the register keeps 40 ns to
# the next rising edge for START, and rst_n's release keeps 15 ns of recovery
# to the falling-edge flip-flops (no false path on rst_n: that would drop the
# recovery and removal checks). Earliest change: at the edge itself (0 ns: a
# host whose clock arrives before ours may change them at once), so the
# register's own clock tree is timed for hold against them.
set_input_delay -max 10 -clock clk [get_ports {start rst_n}]
set_input_delay -min 0 -clock clk [get_ports {start rst_n}]
# The host's output stage: the same buffer the register's outputs drive.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk start rst_n}]

# --- Outputs to the analog side -------------------------------------------------
# Each output is referenced to both CLK edges, so that whichever edge moves
# it, the opposite edge 25 ns later is its deadline: an output delay of D
# before that edge leaves 25 - D ns after the moving edge. Earliest change: the
# moving edge itself (0: no output may change before its edge); the analog
# side has no hold requirement beyond that order.
#
# B[7:0]: each trial's bottom plates must settle within 20 ns of the 25 ns half
# cycle (QUARC architecture, section 4, drivers: 0.05 LSB in 20 ns, timed from
# the register's output crossing vdd/2), so B is valid 5 ns after its edge:
# 25 - 5 = 20 ns before the next edge.
set_output_delay -max 20 -clock clk [get_ports {b[*]}]
set_output_delay -max 20 -clock clk -clock_fall -add_delay [get_ports {b[*]}]
set_output_delay -min 0 -clock clk -add_delay [get_ports {b[*]}]
set_output_delay -min 0 -clock clk -clock_fall -add_delay [get_ports {b[*]}]

# DRV_EN (which also starts each trial's settling: the drivers' 5 ns above),
# SAMP, RST_TOP and RST_Y: the sampling phase's order (h1..h5) is kept by the
# sampler's interlock, shown by the order bench (second review, S1) with the
# register's outputs skewed up to 3 ns against each other. Each of these is
# valid within 3 ns of its edge, so no two of them are ever skewed by more
# than was run: 25 - 3 = 22 ns before the next edge. RST_Y takes the same
# window as RST_TOP (the other top-plate reset).
set_output_delay -max 22 -clock clk [get_ports {drv_en samp rst_top rst_y}]
set_output_delay -max 22 -clock clk -clock_fall -add_delay [get_ports {drv_en samp rst_top rst_y}]
set_output_delay -min 0 -clock clk -add_delay [get_ports {drv_en samp rst_top rst_y}]
set_output_delay -min 0 -clock clk -clock_fall -add_delay [get_ports {drv_en samp rst_top rst_y}]

# --- Outputs to the host --------------------------------------------------------
# DOUT and EOC change at h1 (CLK falling); the host's logic, clocked by CLK
# rising, takes them at h2, 25 ns later. The host keeps the same 10 ns it is
# given for START and rst_n (wire and its flip-flop's setup): 10 ns before the
# rising edge. Earliest change: at the edge (0), the host's hold lies 25 ns
# away, behind the falling edge.
set_output_delay -max 10 -clock clk [get_ports {dout[*] eoc}]
set_output_delay -min 0 -clock clk [get_ports {dout[*] eoc}]

# --- Loads ------------------------------------------------------------------------
# Each output drives the input of one kit sky130_fd_sc_hd__buf_2 (the decks'
# output stage of the register; the host's input for DOUT and EOC): its A pin,
# 1.878 fF at most over the slow, typical and fast Liberty (rise, fast),
# rounded up. The wire from the register to that buffer is not drawn yet and
# not counted.
set_load 0.0019 [all_outputs]
