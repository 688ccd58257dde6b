# Cauvo sequencer synthesis

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
file mkdir build/rtl

# Read and elaborate
read_slang rtl/cauvo_sequencer.sv --top cauvo_sequencer
hierarchy -check -top cauvo_sequencer

# Generic synthesis
synth -top cauvo_sequencer -flatten
select -assert-none t:\$_DLATCH* t:\$dlatch t:\$adlatch t:\$dlatchsr
check -assert

# Map flops and gates to the kit cells
read_liberty -lib $liberty
dfflibmap -liberty $liberty -dont_use *lpflow*
opt -purge
abc -liberty $liberty -dont_use *lpflow*
opt_clean -purge

# Tie the constants to a conb cell
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# Three flops and no latch
select -assert-count 3 t:sky130_fd_sc_hd__df*
select -assert-none t:sky130_fd_sc_hd__dl*
check -assert

# Report and write
tee -o build/rtl/cauvo_sequencer_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr build/rtl/cauvo_sequencer.v
