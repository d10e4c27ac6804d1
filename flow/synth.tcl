yosys -import
set liberty $::env(LIBERTY)

read_slang rtl/mc.sv --top mc
hierarchy -top mc
synth -top mc -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean
stat -liberty $liberty
select -assert-max 12 t:*_df*
write_json build/mc/mc.json
write_verilog -noattr build/mc/mc_gates.v
