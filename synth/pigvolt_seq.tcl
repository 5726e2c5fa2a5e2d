yosys -import

set cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/seq

# synthesis
# the cells are read with their ports in the order of the kit's SPICE subcircuits, supplies included
read_verilog -lib $out/stdcells.v
read_slang rtl/pigvolt_seq.sv --top pigvolt_seq
synth -top pigvolt_seq -flatten -nofsm
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
tee -o $out/pigvolt_seq.stat stat -liberty $liberty
write_verilog -noattr -noexpr $out/pigvolt_seq.v

# supplies
# the cells' supply pins are tied to constants, which write_spice names vddd and vss, the
# same names as the wrapper's supply ports, so every cell lands on the ports
techmap -max_iter 1 -map $out/stdcells_power.v
read_verilog -sv synth/pigvolt_seq_supplied.v
hierarchy -top pigvolt_seq_supplied
flatten
yosys rename -hide w:logic_cells.*
opt_clean -purge
yosys rename pigvolt_seq_supplied pigvolt_seq
# write_spice writes the top module's cells bare, without a subcircuit around them
setattr -mod -unset top pigvolt_seq
write_spice -neg vss -pos vddd $out/pigvolt_seq.spice
