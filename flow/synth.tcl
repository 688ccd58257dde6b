# Cauvo sequencer synthesis

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
file mkdir build/rtl

# Read and elaborate
read_slang rtl/cauvo_sequencer.sv --top cauvo_sequencer
hierarchy -check -top cauvo_sequencer

# Generic synthesis
synth -top cauvo_sequencer -flatten
check -assert

# Map flops and gates to the kit cells
read_liberty -lib $liberty
dfflibmap -liberty $liberty -dont_use *lpflow*
opt -purge
abc -liberty $liberty -dont_use *lpflow*
opt_clean -purge

# Tie constants and isolate the ports
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets
opt_clean -purge

# Report and write
tee -o build/rtl/cauvo_sequencer_stat.txt stat -liberty $liberty
check -assert
write_verilog -noattr -noexpr build/rtl/cauvo_sequencer.v
