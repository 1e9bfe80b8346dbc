# Damage (c): two inputs of an asymmetric gate swapped: every port label VD_SWAP_A is drawn as VD_SWAP_B and the
# reverse (spare NAND2: NA drives the output-side nfet of the series stack, NB the VGND side), shapes unchanged.
rename vd::pin vd::pin_orig
proc vd::pin {name args} {
    if {$name eq $::env(VD_SWAP_A)} { set name $::env(VD_SWAP_B) } elseif {$name eq $::env(VD_SWAP_B)} { set name $::env(VD_SWAP_A) }
    pin_orig $name {*}$args
}
