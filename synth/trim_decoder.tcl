yosys -import

set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
file mkdir build/trim_decoder

# SYNTHESIS
read_liberty -lib $lib
read_slang rtl/trim_decoder.sv
hierarchy -check -top trim_decoder
synth -top trim_decoder -flatten
abc -liberty $lib
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
tee -o build/trim_decoder/trim_decoder.stat stat -liberty $lib

# VIEWS
write_verilog -noattr -noexpr build/trim_decoder/trim_decoder.v
write_json build/trim_decoder/trim_decoder.json

# SPICE NETLIST
exec python3 synth/netlist.py build/trim_decoder/trim_decoder.json \
    $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice \
    build/spice/trim_decoder.spice trim_decoder
