# Domino carry block constraints

# Evaluate while CLK is high and precharge while it is low.
create_clock -name CLK -period 5.0 [get_ports CLK]

# launch inputs early in the evaluate phase
set_input_delay 0.2 -clock CLK [get_ports {a[*] b[*] cin}]
set_input_transition 0.05 [get_ports {a[*] b[*] cin CLK}]

# Outputs are captured before CLK falls, because precharge pulls every domino output low.
set_output_delay 0.5 -clock CLK -clock_fall [get_ports {carry[*] any_carry}]
set_load 0.005 [get_ports {carry[*] any_carry}]
