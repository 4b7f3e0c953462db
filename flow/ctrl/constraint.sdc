# CLOCK AND PORTS
# The codes come from a register bank on a 20 ns clock that ctrl never sees, so a virtual clock times both ends.
set period 20
create_clock -name vclk -period $period
set_input_delay [expr 0.3 * $period] -clock vclk [all_inputs]
set_output_delay [expr 0.3 * $period] -clock vclk [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# LOADS
# The switch gates that each line drives in both OTAs, gm_in, both negr and bias, at the models' Cgg from an op at
# tt, 27 C, gate fully on: nfet 0.42/0.15 0.429 fF, pfet 0.42/0.15 0.506 fF, nfet 2/0.15 2.05 fF, nfet 0.42/4 13.1 fF.
# The Liberty's unit is the pF.
set fF 0.001
set_load [expr 12.2 * $fF] [get_ports {on[0]}]    ;# OTA 2 x (4 n + 3 p), gm_in 3 n + 2 p, negr 2 x 4 n: 19 n + 8 p
set_load [expr 18.7 * $fF] [get_ports {on[1]}]    ;# OTA 2 x (8 n + 6 p), gm_in 3 n + 2 p, negr 2 x 4 n: 27 n + 14 p
set_load [expr 31.6 * $fF] [get_ports {on[2]}]    ;# OTA 2 x (16 n + 12 p), gm_in 3 n + 2 p, negr 2 x 4 n: 43 n + 26 p
set_load [expr 9.4 * $fF] [get_ports {onb[0]}]    ;# OTA 2 x (1 n + 3 p), gm_in 1 n + 2 p, negr 2 x 4 p: 3 n + 16 p
set_load [expr 13.3 * $fF] [get_ports {onb[1]}]   ;# OTA 2 x (2 n + 6 p), gm_in 1 n + 2 p, negr 2 x 4 p: 5 n + 22 p
set_load [expr 21.1 * $fF] [get_ports {onb[2]}]   ;# OTA 2 x (4 n + 12 p), gm_in 1 n + 2 p, negr 2 x 4 p: 9 n + 34 p
set_load [expr 2.6 * $fF] [get_ports {qon[*]}]    ;# negr 2 x 3 n: 6 n each
set_load [expr 3.0 * $fF] [get_ports {qonb[*]}]   ;# negr 2 x 3 p: 6 p each
set_load [expr 2.6 * $fF] [get_ports pd]          ;# bias 6 n
set_load [expr 17.7 * $fF] [get_ports pdb]        ;# bias 0.42/4 n + 2/0.15 n + 2 p, gm_in 1 p, OTA cmfb 2 x 1 p
