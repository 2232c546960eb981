# ---------------------------------------------------------------------------
# constraint.sdc  timing constraints of the sequencer
# ---------------------------------------------------------------------------

# clock
set period 10000.0
create_clock -name CLK -period $period [get_ports CLK]

# bench edges
set_input_transition 5.0 [get_ports {CLK RST_N}]

# ports
# RST_N is released away from the clock edge, and the phase lines feed
# transmission gates that sample nothing, so a fifth of the period each side
# is a generous budget.
set_input_delay  [expr {0.2 * $period}] -clock CLK [get_ports RST_N]
set_output_delay [expr {0.2 * $period}] -clock CLK [get_ports {PH[*] PHB[*]}]

# transmission-gate load of each phase line, pF
set_load 0.1 [get_ports {PH[*] PHB[*]}]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05
