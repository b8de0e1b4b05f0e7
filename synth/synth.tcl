# ==============================================================================
# synth.tcl : Yosys synthesis of the calibration controller
# ==============================================================================
# Run as: yosys -c synth/synth.tcl, with PDK_ROOT and SYNTH_OUT in the
# environment. SYNTH_OUT is the gate-level Verilog to write.

yosys -import

set top     calibration_controller
set rtl     rtl/calibration_controller.sv
set kit_lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set netlist $::env(SYNTH_OUT)

# Power-domain and probe cells are kept out, as in the ORFS sky130hd platform.
set dont_use {-dont_use *lpflow* -dont_use *probe*}

# ------------------------------------------------------------------------------
# Read
# ------------------------------------------------------------------------------
# The clock gate is a kit cell in the RTL, so the Liberty is read first as a
# black-box library to keep it as an instance.

read_liberty -lib $kit_lib
read_verilog -sv $rtl
hierarchy -check -top $top

# ------------------------------------------------------------------------------
# Generic synthesis and mapping
# ------------------------------------------------------------------------------

synth -top $top -flatten
dfflibmap {*}$dont_use -liberty $kit_lib
abc {*}$dont_use -liberty $kit_lib
opt_clean -purge

# Tie cells and buffers
# Constants become conb cells, and a port driven straight from another net
# gets a buffer so that the netlist has no assign statement.
setundef -undriven -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge

# ------------------------------------------------------------------------------
# Checks and output
# ------------------------------------------------------------------------------

check -assert
select -assert-count 1 t:sky130_fd_sc_hd__dlclkp_1
select -assert-none t:\$*

# Free-running clock load
# clk may reach only the clock gate and the one cal_start flop, because
# every flop on it toggles in power-down.
select -assert-count 2 w:clk %co1 t:* %i
select -assert-count 1 w:clk %co1 t:sky130_fd_sc_hd__df* %i
stat -liberty $kit_lib
write_verilog -noattr -noexpr -nohex -nodec $netlist
