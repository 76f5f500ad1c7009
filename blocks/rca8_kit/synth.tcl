# ---------------------------------------------------------------------------------------------
# synth.tcl: rca8_kit mapped onto the kit's standard cells by Yosys
# ---------------------------------------------------------------------------------------------
yosys -import
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out $::env(KIT_BUILD)

# Generic logic, hierarchy kept
read_liberty -lib $liberty
read_verilog $::env(KIT_SOURCE)/rca8_kit.v
hierarchy -check -top rca8_kit
synth -top rca8_kit

# Delay-driven mapping of the one full adder. The script is the kit platform's abc_speed.script
# from OpenROAD-flow-scripts, which that flow maps with unless it is told to save area, so the
# reference is what a user of the kit's flow would get. Its driver and load are the platform's
# ABC_DRIVER_CELL and ABC_LOAD_IN_FF (config.mk), and so are the cells it must not use.
# Only kit_full_adder is mapped, so all eight bits take one and the same mapping.
set constraints [open $out/abc.constr w]
puts $constraints "set_driving_cell sg13g2_buf_4"
puts $constraints "set_load 6.0"
close $constraints
abc -liberty $liberty -script $::env(FLOW_HOME)/scripts/abc_speed.script -constr $out/abc.constr \
  -dont_use sg13g2_lgcp_1 -dont_use sg13g2_sighold -dont_use sg13g2_slgcp_1 -dont_use sg13g2_dfrbp_2 \
  kit_full_adder
opt_clean kit_full_adder
select -assert-none kit_full_adder/t:$*

# Short names for the adder's cells, in the order abc gave them
yosys cd kit_full_adder
set number 0
foreach cell [tee -q -s result.string select -list c:*] {
  yosys rename [lindex [split $cell /] end] cell$number
  incr number
}
yosys cd

# The chain flattened
tee -q -o $out/synth_adder.stat stat -liberty $liberty kit_full_adder
flatten -separator _ rca8_kit
hierarchy -top rca8_kit
# Each bit's sum wire is the kit_s bit it drives. Left named, it stays as an assign, and OpenROAD
# names the port's net after the wire, so the flat netlist keeps only the ports' names for them.
# The carry wires keep their names.
yosys rename -hide w:kit_bit*_s
opt_clean -purge
select -assert-none t:$*
check -assert
tee -q -o $out/synth.stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out/rca8_kit.v
