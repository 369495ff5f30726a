yosys -import

set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
file mkdir build/controller

# SYNTHESIS
read_liberty -lib $lib
read_slang -D SYNTHESIS rtl/sar_controller.sv
hierarchy -check -top sar_controller
synth -top sar_controller -flatten

# The kit has only rising-edge flops with an active-low reset: falling-edge and
# set flops become those with inverters around them.
dfflegalize -cell {$_DFF_PN0_} 01
opt_merge
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
tee -o build/controller/sar_controller.stat stat -liberty $lib

# VIEWS
write_verilog -noattr -noexpr build/controller/sar_controller.v
write_json build/controller/sar_controller.json

# SPICE NETLIST
exec python3 synth/netlist.py build/controller/sar_controller.json \
    $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice \
    build/spice/sar_controller.spice

# CELL MODELS FOR GATE-LEVEL SIMULATION
# The kit's own Verilog models do not parse in Icarus, so the cells' functions are
# taken from Liberty.
design -reset
read_liberty -ignore_miss_func $lib
write_verilog -noattr build/controller/cells.v

# The clock gate's function is a Liberty statetable, which Yosys does not read, so the
# kit's own Verilog model of it and its latch primitive are appended.
proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}
set models $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
set source [read_text $models/sg13g2_stdcell.v]
set primitives [read_text $models/sg13g2_udp.v]
if {![regexp {module sg13g2_lgcp_1 .*?endmodule} $source gate]} {
    error "no sg13g2_lgcp_1 in $models/sg13g2_stdcell.v"
}
if {![regexp {primitive ihp_latch \(.*?endprimitive} $primitives latch]} {
    error "no ihp_latch in $models/sg13g2_udp.v"
}
set cells [open build/controller/cells.v a]
puts $cells "\n$gate\n\n$latch"
close $cells
