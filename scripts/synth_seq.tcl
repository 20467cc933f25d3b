# ============================================================================
# synth_seq.tcl   Gate synthesis of wv_seq to sky130_fd_sc_hd
# ============================================================================

yosys -import

if {[info exists ::env(PDK_ROOT)]} {
    set pdk_root $::env(PDK_ROOT)
} else {
    set pdk_root /opt/pdk
}
set liberty $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out_dir build/seq
file mkdir $out_dir

# Read and elaborate
read_liberty -lib $liberty
read_verilog -sv rtl/wv_seq.sv
hierarchy -check -top wv_seq

# Generic synthesis
# FSM recoding is off because the Gray state code is what keeps the
# outputs free of decode glitches.
synth -top wv_seq -flatten -nofsm

# Technology mapping
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*
opt_clean -purge

# Tie cells and port aliases
# READY and STRONG are one net after optimisation, so a buffer is placed to
# give each output port its own node in the transistor netlist.
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge
check -assert

# Reports and netlists
tee -o $out_dir/wv_seq_stat.txt stat -liberty $liberty
write_json $out_dir/wv_seq.json
write_verilog -noattr -noexpr $out_dir/wv_seq_gates.v
