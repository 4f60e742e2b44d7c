# Yosys: the register bank mapped onto one written library (yosys -c, paths from the environment)
yosys -import

set liberty $::env(KAVTH_LIBERTY)
set genlib $::env(KAVTH_GENLIB)
set out $::env(KAVTH_MAPPING_DIR)

# read
read_liberty -lib $liberty
read_verilog $::env(KAVTH_DESIGN)
hierarchy -check -top register_bank

# generic synthesis, without synth's own abc pass
synth -top register_bank -noabc

# flops
dfflibmap -liberty $liberty

# logic
# abc -liberty refuses a library of fewer than three cell classes, and this one has two (inv_1 and
# and2_1), so abc gets a genlib written from the same Liberty. Its default &nf mapper aborts on a
# library with no buffer, so the script runs the older map command instead.
abc -genlib $genlib -script {+strash;map;topo}
opt_clean

# results
tee -q -o $out/stat.json stat -json -liberty $liberty
stat -liberty $liberty
check -assert
write_json $out/mapped.json
write_verilog -noattr $out/mapped.v
