# Sequencer synthesis

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set netlist build/syn/tcam_seq.v
file mkdir [file dirname $netlist]

# List the cells kept out
# The gate netlist is simulated on transistors, so only the smallest drive of each function is used.
set dont_use {
  sg13g2_*_2 sg13g2_*_4 sg13g2_*_8 sg13g2_*_16
  sg13g2_ebufn_* sg13g2_einvn_* sg13g2_dlygate* sg13g2_antennanp sg13g2_sighold
  sg13g2_dl* sg13g2_lgcp_* sg13g2_slgcp_* sg13g2_sdf* sg13g2_dfrbp_1 sg13g2_fill_* sg13g2_decap_*
}
set dont_use_args {}
foreach cell $dont_use {
  lappend dont_use_args -dont_use $cell
}

# Read and elaborate
# The built-in reader is used because read_slang numbers the ports out of declaration
# order, and the SPICE subcircuit takes its pin order from this netlist.
yosys read_liberty -lib $liberty
yosys read_verilog -sv rtl/tcam_seq.sv
yosys hierarchy -check -top tcam_seq
yosys synth -top tcam_seq -nofsm
yosys select -assert-none t:\$_DLATCH* t:\$_SR_* t:\$_DFFSR_*

# Map the flops to sg13g2_dfrbpq_1
yosys dfflibmap -liberty $liberty {*}$dont_use_args
yosys select -assert-none t:\$_*FF*

# Map the logic
# The delay target and load make ABC buffer READY, which enables most of the flops.
set constraints [file dirname $netlist]/abc.constr
set handle [open $constraints w]
puts $handle "set_driving_cell sg13g2_buf_1"
puts $handle "set_load 0.005"
close $handle
yosys abc -D 2000 -constr $constraints -liberty $liberty {*}$dont_use_args
yosys opt_clean

# Tie constants
yosys setundef -zero
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO

# Flatten the word-line gates
# The names that flattening brings up are hidden, so that cells connect to the port names.
yosys setattr -mod -unset keep_hierarchy
yosys flatten
yosys rename -hide w:*.*
yosys splitnets
yosys opt_clean -purge

# Buffer ports that would be shorted
yosys insbuf -buf sg13g2_buf_1 A X

# Check and write
yosys check -assert
yosys select -assert-none t:\$*
yosys stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nodec $netlist
