# Magic on a routed kit-cell multiplier: the OpenROAD DEF with the kit's own layouts (sky130_fd_sc_hd .mag read
# from PDK_ROOT, never copied), GDS written, full DRC (report "errors N" last, plus "size_um W H" of the die), the
# flat LVS netlist <top>.lvs.spice and the same extraction with parasitic capacitances <top>.pex.spice
# (.subckt <top>_flat with the block's ports), as scripts/build_macro.tcl extracts the kit chain.
# env: TLEF (via definitions), DEF, OUT (folder), TOP.
set here [file normalize [file dirname [info script]]]
set out $env(OUT); set top $env(TOP)
addpath $env(PDK_ROOT)/$env(PDK)/libs.ref/sky130_fd_sc_hd/mag
lef read $env(TLEF)
def read $env(DEF)
load $top
gds write $out/$top.gds
source $here/../../scripts/drc_report.tcl
set nerr [drc_report $out/$top.magic.rpt]
flat_lvs_netlist $top $out
# (ext2spice lvs resets cthresh: the parasitic capacitances need it back at 0)
ext2spice cthresh 0
ext2spice -p $out/ext -o $out/$top.pex.spice
puts "mult_kit $top: Magic DRC $nerr"
quit -noprompt
