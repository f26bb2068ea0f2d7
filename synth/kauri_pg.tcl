yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/kauri_pg_gates

read_liberty -lib $liberty
read_slang rtl/kauri_pg.sv --top kauri_pg
hierarchy -check -top kauri_pg
synth -top kauri_pg -flatten

# the kit has only rising-edge flip-flops with a low-true reset, so the
# clock and reset inverters are added here
dfflegalize -cell \$_DFF_PN0_ 01
opt_merge
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
splitnets -ports
opt_clean -purge

check -assert
stat -liberty $liberty

write_json $out.json
write_verilog -noattr -noexpr $out.v
