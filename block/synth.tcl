yosys -import

set liberty $::env(TYP_LIB)
set out $::env(NETLIST)

# READ
read_liberty -lib $liberty
read_verilog -sv block/tmr_counter.v
hierarchy -check -top tmr_counter

# MAP
synth -top tmr_counter
# ABC's default mapper (&nf) aborts on a library with no buffer cell, so the older map is used.
abc -liberty $liberty -script {+strash;dc2;dch,-f;map;topo}
opt_clean

# FLATTEN
# Nothing after the flatten may merge cells (no opt, no opt_merge), or the three copies fall into one.
setattr -mod -unset keep_hierarchy
flatten
hierarchy -top tmr_counter
opt_clean -purge

# CHECK
# The library has no tie cell, so any constant left would be mapped to NOCELL and fail the next line.
hilomap -singleton -hicell NOCELL Y -locell NOCELL Y
select -assert-none t:NOCELL
check -assert
stat -liberty $liberty
foreach cell {inv_1 nand2_1 maj3_1} {
    select -assert-min 1 t:$cell
}
select -assert-none t:$*

write_verilog -noattr -noexpr -nohex -nodec $out
