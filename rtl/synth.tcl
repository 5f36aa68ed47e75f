yosys -import

set root [file dirname [file dirname [file normalize [info script]]]]
set out [expr {[info exists ::env(BUILD_RTL)] ? $::env(BUILD_RTL) : "$root/build/rtl"}]
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
file mkdir $out

# KIT CELLS KEPT OUT
# The kit's own list of cells that synthesis must not pick (clock buffers,
# delay cells, latches, fill and tap), and the low-power and probe cells,
# which need wells or rails this block does not have.
set dont_use {-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*}
set listing [open $::env(PDK_ROOT)/sky130A/libs.tech/openlane/sky130_fd_sc_hd/no_synth.cells]
foreach cell [split [read $listing] "\n"] {
    set cell [string trim $cell]
    if {$cell ne ""} { lappend dont_use -dont_use $cell }
}
close $listing

# CELL TYPES
# Only cells with at most two devices in series and one input pair are mapped.
# In a deeper stack whose lowest input sits off (the a32o_2 gated by the accept
# term), the falling edges of its upper inputs, one period apart, pumped the
# floating stack nodes 0.42 V below ground.
set kinds {inv buf nand2 nor2 and2 or2 xor2 xnor2 mux2 a21o o21a a21oi o21ai dfrtp dfstp}
set handle [open $liberty]
set cells [regexp -all -inline {cell\s*\(\s*"?sky130_fd_sc_hd__(\w+)_\d+"?\s*\)} [read $handle]]
close $handle
foreach {match kind} $cells {
    if {[lsearch -exact $kinds $kind] < 0} {
        lappend dont_use -dont_use [lindex [regexp -inline {sky130_fd_sc_hd__\w+} $match] 0]
    }
}

# READ AND SYNTHESISE
read_liberty -lib $liberty
read_slang -D SYNTHESIS $root/rtl/vga_ctrl.sv
hierarchy -check -top vga_ctrl
synth -top vga_ctrl -flatten

# MAP TO SKY130_FD_SC_HD
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge
setundef -zero
splitnets -ports
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert -noinit
tee -o $out/vga_ctrl.stat stat -liberty $liberty

# WRITE
write_json $out/vga_ctrl.json
write_verilog -noattr $out/vga_ctrl.v
