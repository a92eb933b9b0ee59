# One flop per enable line
# Yosys merges flops with equal inputs unless they carry keep. The pass is called as "yosys proc"
# because Tcl's own proc command hides it.
yosys proc
setattr -set keep 1 t:\$*dff*
