# Decoder synthesis to sg13g2_stdcell, run from the repository root
yosys -import

# abc hangs in a temporary folder with a long path, so keep its scratch under /tmp.
set ::env(TMPDIR) /tmp

set cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
file mkdir build

# Read
read_liberty -lib $liberty
read_slang -j 1 rtl/pa_decoder.sv --top pa_decoder
hierarchy -check -top pa_decoder

# One flop per enable
# Without keep, flops with the same D input are merged (fl_m[14:8] at F_MIN 30), which would
# short output ports together and leave several enables on one flop. The pass is called as
# "yosys proc" because Tcl's own proc command hides it.
yosys proc
setattr -set keep 1 t:\$*dff*

# Map to the kit cells
synth -top pa_decoder -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# Check and write
check -assert
tee -o build/pa_decoder.stat stat -liberty $liberty
write_verilog -noattr build/pa_decoder.v
write_json build/pa_decoder.json
exec python3 flow/spice_netlist.py build/pa_decoder.json build/pa_decoder.spice >@ stdout 2>@ stderr
