# ----------------------------------------------------------------------------
# constraint.sdc   timing constraints of ctrl
# ----------------------------------------------------------------------------

current_design ctrl

# ---- virtual clock -----------------------------------------------------------
# en, mode and trim are launched by registers in the chip's digital logic,
# whose clock is not fixed by the filter. A 10 ns period bounds any system
# clock of 100 MHz or less, so the decode holds for every slower chip clock.
set period      10.0
set input_ns    4.0
set output_ns   2.0

create_clock -name vclk -period $period

# ---- inputs --------------------------------------------------------------------
# The launching register and the wiring across the chip take 40 % of the
# period, and 20 % is kept for the analog lines behind the outputs.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {en mode trim[*]}]
set_input_delay  $input_ns  -clock vclk [get_ports {en mode trim[*]}]

# ---- outputs -------------------------------------------------------------------
# Loads are the gate areas of the analog inputs at 8.3 fF/um2, plus overlap
# and 20 fF of wire, rounded up.
#   port     gates driven                                    area um2
#   full     gatedrive xpp, xnp, bias xmtn1-3                 2.15
#   full_b   gatedrive xpn, xnn, bias xmtp1-3, xmtd1-3        2.94
#   en_i     bias xmppg, xmpvb                                0.21
#   en_b     bias xmsup1-2 (0.42 x 20 each), xmsrs, xmpng     16.93
#   t[i]     gatedrive xpp<i>, xnp<i> (1 and 0.5 x 0.35)      0.53
set_load 0.045 [get_ports full]
set_load 0.050 [get_ports full_b]
set_load 0.025 [get_ports en_i]
set_load 0.170 [get_ports en_b]
set_load 0.030 [get_ports {t[*]}]
set_output_delay $output_ns -clock vclk [get_ports {en_i en_b full full_b t[*]}]

# ---- derate --------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
