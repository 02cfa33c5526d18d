# Tree encoder synthesis
#
# Run from the repository root with yosys -c rtl/tree_encoder_synth.tcl. The statistics go to
# $SYNTH_STAT, or to build/synth/tree_encoder.stat when it is not set.

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
if {[info exists ::env(SYNTH_STAT)]} {
    set stat $::env(SYNTH_STAT)
} else {
    set stat build/synth/tree_encoder.stat
}
file mkdir [file dirname $stat]

# Read the cells as black boxes so that check knows their pin directions
yosys read_liberty -lib $liberty
yosys read_verilog -I rtl rtl/tree_encoder.v

# Map onto the kit's standard cells
yosys synth -top tree_encoder -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean
yosys check -assert
yosys tee -o $stat stat -liberty $liberty
