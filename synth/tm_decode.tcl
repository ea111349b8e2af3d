set root [file dirname [file dirname [file normalize [info script]]]]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
file mkdir $root/build/rtl

yosys read_liberty -lib $liberty
yosys read_slang $root/rtl/tm_decode.sv
yosys hierarchy -check -top tm_decode
yosys synth -top tm_decode -flatten
yosys abc -liberty $liberty
yosys opt_clean -purge
yosys check -assert
yosys stat -liberty $liberty
yosys write_json $root/build/rtl/tm_decode.json
