#-----------------------------------------------------------------------------------------------
# constraint.sdc   trim register, 50 MHz register bus
#-----------------------------------------------------------------------------------------------
current_design gostrim_trim

#---- clock -------------------------------------------------------------------------------------
set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

#---- derate ------------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

#---- drivers -----------------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X \
  [get_ports {clk por_n we addr[*] wdata[*] otp_rdata[*] otp_ack}]

#---- register bus ------------------------------------------------------------------------------
# The bus master launches we, addr and wdata from its own clk flops and takes rdata into its own
# flop through its read mux. we and wdata reach a flop here: half the period each way. rdata is a
# combinational read of addr (the register's port list), so addr to rdata crosses this block
# inside the master's one cycle: the master gets 8 ns to launch addr and 8 ns to take rdata
# (clock-to-q, wiring and mux at the slow corner), this block the rest, 4 ns less the uncertainty.
set bus_in  [get_ports {we wdata[*]}]
set bus_out [get_ports {rdata[*]}]
set_input_delay  -clock clk -max 10.0 $bus_in
set_input_delay  -clock clk -min  0.5 $bus_in
set_input_delay  -clock clk -max  8.0 [get_ports {addr[*]}]
set_input_delay  -clock clk -min  0.5 [get_ports {addr[*]}]
set_output_delay -clock clk -max  8.0 $bus_out
set_output_delay -clock clk -min  0.0 $bus_out
set_load 0.02 $bus_out

#---- OTP port ----------------------------------------------------------------------------------
# The chip's OTP macro takes otp_rd, otp_pgm and otp_wdata from this register's flops and returns
# otp_rdata and otp_ack from its own, both on clk: half the period each way for its wiring and
# its setup or clock-to-q, the same bounds as the bus.
set otp_in  [get_ports {otp_rdata[*] otp_ack}]
set otp_out [get_ports {otp_rd otp_pgm otp_wdata[*]}]
set_input_delay  -clock clk -max 10.0 $otp_in
set_input_delay  -clock clk -min  0.5 $otp_in
set_output_delay -clock clk -max 10.0 $otp_out
set_output_delay -clock clk -min  0.0 $otp_out
set_load 0.02 $otp_out

#---- power-on reset ----------------------------------------------------------------------------
# Timed like a bus input, a bound that sizes the reset net to all 28 flops. In silicon the
# release is asynchronous to clk. With we low and no otp_ack, the first cycle moves only the
# time-out count's lowest bit, so a release next to an edge shifts the time-out by one cycle.
set_input_delay  -clock clk -max 10.0 [get_ports por_n]
set_input_delay  -clock clk -min  0.5 [get_ports por_n]

#---- analog controls ---------------------------------------------------------------------------
# byp drives the analog core's switch gates and pd its power-down gates; both move only on a
# write. The core settles in microseconds, but they are held to one clock period (output delay
# 0) so their drivers get sized.
set analog [get_ports {byp[*] pd}]
set_output_delay -clock clk -max 0.0 $analog
set_output_delay -clock clk -min 0.0 $analog
set_load 0.01 $analog
