# Synthesis of the Strix logic onto sky130_fd_sc_hd
set liberty $::env(LIBERTY)
set out $::env(OUT)

yosys read_slang rtl/strix_logic.sv
yosys hierarchy -top strix_logic
yosys synth -top strix_logic -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge
yosys hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys stat -liberty $liberty
yosys write_json $out/strix_logic.json
yosys write_verilog -noattr $out/strix_logic.v
