# ----------------------------------------------------------------------------
# constraint.sdc -- timing constraints of the controller
# ----------------------------------------------------------------------------
current_design foscholder_ctrl

# ---------------------------------------------------------------- clocks
# clk_fb is the DCO over 32. The DCO reaches about 3.72 GHz at ff, so the
# fastest feedback clock is 116 MHz.
set ref_period 10.0
set fb_period   8.5

create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name clk_fb  -period $fb_period  [get_ports clk_fb]

# The band-search window goes to clk_fb through a two-flop synchroniser, and
# the count comes back only once the window has closed and the count is static.
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks clk_fb]

# Margin for the reference's jitter and for the flow's extraction against
# sign-off's.
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- drive and load
# Each port is taken as a small buffer driving in, and a short route with one
# gate (20 fF) loading out.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# ---------------------------------------------------------------- TDC word
# The TDC word settles about 2 ns after the rising reference edge, and the
# controller takes it on the falling edge, 5 ns after.
set tdc_word [get_ports {tdc_q[*]}]

set_input_delay -max 2.0 -clock clk_ref $tdc_word
set_input_delay -min 0.0 -clock clk_ref $tdc_word

# ---------------------------------------------------------------- APB
# The bus master runs on clk_ref. A third of the cycle each way leaves 4 ns
# for the read mux, which decodes paddr straight into prdata.
set apb_inputs  [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready}]

set_input_delay  -max [expr {0.3 * $ref_period}] -clock clk_ref $apb_inputs
set_input_delay  -min 0.0                        -clock clk_ref $apb_inputs
set_output_delay -max [expr {0.3 * $ref_period}] -clock clk_ref $apb_outputs
set_output_delay -min 0.0                        -clock clk_ref $apb_outputs

# ---------------------------------------------------------------- analog codes and flags
# The codes, enables and flags are registered and go to the DCO, the TDC, the
# dividers and the system's status logic. 2 ns covers the wire to the analog
# blocks and their own input buffers.
set code_outputs [get_ports {coarse_th[*] fine_seg[*] tail[*] tail_fast tdc_dither[*]
                             bias_en dco_en div_rst tdc_arm out_en lock band_fail cal_fail}]

set_output_delay -max 2.0 -clock clk_ref $code_outputs
set_output_delay -min 0.0 -clock clk_ref $code_outputs

# ---------------------------------------------------------------- asynchronous inputs
# amp_ok and standby enter through two-flop synchronisers and rst_n through
# the reset synchroniser. A max delay of half a cycle keeps each port buffered
# and placed near its first stage, and the hold and removal checks are dropped
# because the inputs change at any time.
set async_inputs [get_ports {amp_ok standby rst_n}]

set_input_delay 0.0 -clock clk_ref $async_inputs
set_max_delay -ignore_clock_latency [expr {0.5 * $ref_period}] -from $async_inputs
set_false_path -hold -from $async_inputs
