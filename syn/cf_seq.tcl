# Synthesis of cf_seq to the IHP SG13G2 standard cells (yosys -c)

yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
set out [expr {[info exists ::env(SYN_OUT)] ? $::env(SYN_OUT) : "$root/build/syn"}]
set lib "$::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
file mkdir $out

# Read
# The explicit kit cells in the RTL are blackboxes from the Liberty, so the
# clock entry gate, the clock gate and the output gates pass through unchanged.
read_liberty -lib $lib
read_slang $root/rtl/cf_seq.sv --top cf_seq
hierarchy -check -top cf_seq

# Map
synth -top cf_seq -flatten
dfflibmap -liberty $lib
opt_merge
abc -liberty $lib
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# Check
check -assert -noinit
select -assert-none {t:$*}
stat -liberty $lib
tee -q -o $out/cf_seq.stat stat -liberty $lib

# Write
write_verilog -noattr -noexpr $out/cf_seq.v
write_json $out/cf_seq.json
