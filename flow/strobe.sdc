# ----------------------------------------------------------------------------------------------------
# strobe.sdc  Constraints of strobe_ctrl on ck4
# ----------------------------------------------------------------------------------------------------
current_design strobe_ctrl

# ---- clock
# ck4 at 100 MHz, the 400 MHz input divided by four; 200 MHz gives 50 MHz.
set clk_period 10.0
create_clock -name ck4 -period $clk_period [get_ports ck4]
set_clock_uncertainty -setup 0.20 [get_clocks ck4]
set_clock_uncertainty -hold  0.05 [get_clocks ck4]

# ---- derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- port groups
set detector    [get_ports {pdw[*]}]
set codes       [get_ports {code[*] scode[*]}]
set async_in    [get_ports {por_n rst_n wreq upd_ack}]
set held_in     [get_ports {waddr[*] wdata[*]}]
set read_in     [get_ports {raddr[*]}]
set status_out  [get_ports {wack rdata[*] upd_req lock lol fail lane_ready state[*]}]

# ---- drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# ---- detector word
# The detector's hold register runs on ck4 at the port, ahead of the logic's tree.
set_input_delay -clock ck4 -max 2.0 $detector
set_input_delay -clock ck4 -min 0.1 $detector

# ---- code registers of the master and the lanes
# Each line takes its code on ck4 at the port. A lane's register may sit far away, so the budget
# holds its wire as well as the flop's setup.
set_output_delay -clock ck4 -max 2.0 $codes
set_output_delay -clock ck4 -min -0.1 $codes

# ---- controller side, asynchronous to ck4
# Resets, wreq and upd_ack enter through two-flop synchronisers; waddr and wdata are held from the
# request until wack returns; raddr reads through a mux, and the controller takes rdata and the status
# through its own synchronisers. Each crossing keeps a bound of half a ck4 period without hold.
set_input_delay  -clock ck4 0.0 [concat $async_in $held_in $read_in]
set_output_delay -clock ck4 0.0 $status_out
set_max_delay 5.0 -ignore_clock_latency -from [concat $async_in $held_in $read_in]
set_max_delay 5.0 -ignore_clock_latency -to $status_out
set_false_path -hold -from [concat $async_in $held_in $read_in]
set_false_path -hold -to $status_out
