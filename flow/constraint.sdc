# ---------------------------------------------------------------------------
# constraint.sdc           clocks and ports of weyro_ctrl
# ---------------------------------------------------------------------------

set ref_period   1000.0
set osc_period   100.0
set output_share 0.2
set driver       sky130_fd_sc_hd__buf_2
set load_pf      0.005

# ---------------------------------------------------------------------------
# Clocks
# ---------------------------------------------------------------------------

create_clock -name REF_CLK -period $ref_period [get_ports REF_CLK]

# The fastest range reaches a little over 6 MHz at the fast corner, so 10 MHz
# leaves margin.
create_clock -name OSC_CLK -period $osc_period [get_ports OSC_CLK]

# Only the window gate crosses, through a two-flop synchroniser.
set_clock_groups -asynchronous -group REF_CLK -group OSC_CLK

# The flow repairs against the same 5% derates as the final timing.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

set_driving_cell -lib_cell $driver -pin X [all_inputs]

# RST_N reaches only the reset synchronisers of both domains, and START and
# MODE only their own two-flop synchronisers in the OSC_CLK domain, so all
# three are false paths. The nominal input delay keeps them off the list of
# unconstrained ports.
set async_inputs [get_ports {RST_N START MODE[*]}]
set_input_delay -clock OSC_CLK 0.0 $async_inputs
set_false_path -from $async_inputs

# ---------------------------------------------------------------------------
# Outputs
# ---------------------------------------------------------------------------

# to the switch drivers and the fuse logic
set outputs [get_ports {TRIM[*] COARSE[*] SPREAD[*] DONE}]
set_load $load_pf $outputs
set_output_delay -clock OSC_CLK -max [expr {$output_share * $osc_period}] $outputs
set_output_delay -clock OSC_CLK -min 0.0 $outputs
