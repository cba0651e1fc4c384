# ----------------------------------------------------------------------------
# synth.tcl  sequencer to sg13g2 standard cells
# ----------------------------------------------------------------------------
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out     $::env(SYNTH_OUT)

# The clock gate is the kit's cell, kept as a black box
set stub [file dirname $out]/sg13g2_lgcp_1_stub.sv
set fh [open $stub w]
puts $fh "(* blackbox *) module sg13g2_lgcp_1 (output GCLK, input CLK, input GATE); endmodule"
close $fh

read_slang $stub rtl/sequencer.sv
read_liberty -lib $liberty
synth -top sequencer -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO

# Outputs that share a net get their own buffer
splitnets -ports
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
stat -liberty $liberty
write_verilog -noattr -noexpr $out
