# Sequencer synthesis to kit cells

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set netlist build/alpmix_sequencer.json
if {[info exists ::env(SEQUENCER_JSON)]} {
    set netlist $::env(SEQUENCER_JSON)
}

# Read the cells' pin directions for the netlist checks
yosys read_liberty -lib $liberty

# Read and synthesise
yosys read_slang rtl/alpmix_sequencer.sv
yosys hierarchy -top alpmix_sequencer
yosys synth -top alpmix_sequencer -flatten

# Map to the kit's cells
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys stat -liberty $liberty
yosys write_json $netlist
