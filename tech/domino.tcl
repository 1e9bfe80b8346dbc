# Sizes of every dynamic cell, held in one place: change a keeper or clock device here and `make` rebuilds
# the cells, their checks and their numbers. Microns. Read by the dynamic cells' layout.tcl and by the benches.
namespace eval vd {
    variable domino [dict create]
    dict set domino xc_keeper_w 0.42 ;# XC keeper pFET width (gated by the opposite node: on only after evaluation, no contention);
    #   xc_keeper_w: xc4.tcl folds every device into equal fingers of 0.42..0.66: 0.42..0.66 as one finger, 0.84 up as
    #   several (0.665..0.835 cannot be drawn); checked to 1.32. Wider holds better but loads the opposite node
    dict set domino xc_keeper_l 0.15 ;# XC keeper length, 0.15..0.5
    dict set domino pre_w       0.42 ;# precharge pFET (clock) width
    dict set domino foot_w      0.42 ;# evaluation foot nFET (clock) width
    dict set domino pd_w        0.42 ;# pull-down network nFET width
    dict set domino inv_n_w     0.42 ;# output inverter nFET
    dict set domino inv_p_w     0.42 ;# output inverter pFET
    dict set domino footed      1    ;# 1: clocked foot nFET under the pull-down network; 0: footless
    dict set domino sr_keeper_w 0.42 ;# SR keeper (gated by Y, so on at the start of evaluation and fighting the pull-down):
    #   narrowest kit width (weakest, least contention; = pre_w shares the X column, other widths get split diffusions)
    dict set domino sr_keeper_l 0.60 ;# SR keeper length: 0.15 out-drives the srand4 five-high stack (X stops at 1.27 V tt);
    #   0.30 still fails at ss, 0.40 just evaluates at ss (0.91 ns CLK->Y, limit 1 ns); 0.60 gives 0.70 ns at ss, 0.37 ns at tt
    #   in 12 sites (up to 0.64 fits 12, 0.8/1.0 cost a 13th site for 0.66/0.65 ns); holds >5 us at ff 100 C at every length
    # The stated range of every size, its unit and the cells that read it (the families whose layouts and
    # schematics change with it): min max kind families. kind 'int' takes whole numbers only. The ranges are
    # what the layouts can draw today (their own guards say why); a value outside is refused before any build.
    # Drives _2/_4 (vd::dsize name drive) draw each device as `drive` fingers of the _1 width (SR: lib/domino/sr_fold.tcl),
    # so they take the same ranges. Folding does not widen a _1 range: one finger holds at most 0.51 (nFET) / 0.66
    # (pFET), two fingers at least 0.84 (two of the 0.42 minimum), and a range here is one interval.
    # A range holds for every drive built (_1 and _2: the knob times the drive): pd_w 0.50 (the XC _2 pull-down,
    # one 1.00 finger, leaves its contacts room under the VPWR rail up to there), foot_w and inv_n_w 0.44 (the XC
    # left block's poly row keeps 0.17 from the XS track's li1 up to a 0.445 nFET finger).
    variable domino_range [dict create \
        xc_keeper_w {0.42 1.32 um {xc}} xc_keeper_l {0.15 0.5 um {xc}} \
        pre_w  {0.42 0.66 um {xc sr}} foot_w  {0.42 0.44 um {xc sr}} pd_w    {0.42 0.50 um {xc sr}} \
        inv_n_w {0.42 0.44 um {xc sr}} inv_p_w {0.42 0.53 um {xc sr}} footed {0 1 int {xc sr}} \
        sr_keeper_w {0.42 0.66 um {sr}} sr_keeper_l {0.15 1.0 um {sr}}]

    # Why a value of a size is refused, or "" when it is in range. Names the make knob (upper case).
    proc knob_error {key v} {
        variable domino_range
        set knob [string toupper $key]
        if {![dict exists $domino_range $key]} { return "unknown knob $knob" }
        lassign [dict get $domino_range $key] lo hi kind
        if {$kind eq "int"} {
            if {![string is integer -strict $v]} { return "$knob=$v is not a whole number (range $lo..$hi)" }
        } elseif {![string is double -strict $v]} { return "$knob=$v is not a number (range $lo..$hi $kind)" }
        if {$v < $lo - 1e-9 || $v > $hi + 1e-9} { return "$knob=$v is out of range $lo..$hi[expr {$kind eq {int} ? {} : " $kind"}]" }
        return ""
    }

    # overrides from the environment (make measure XC_KEEPER_W=0.5 exports VD_XC_KEEPER_W): layout, schematic
    # placeholders and benches all read this dict, so they change together. A bad value stops whoever reads it.
    dict for {key v} $domino {
        set ev VD_[string toupper $key]
        if {[info exists ::env($ev)]} {
            set msg [knob_error $key $::env($ev)]
            if {$msg ne ""} { error "voltdom: $msg" }
            dict set domino $key $::env($ev)
        }
    }
    # A size for drive k (cells _1/_2/_4): widths scale with the drive (the paper's rule: evaluation devices
    # scaled, clock devices matched to the pull-down, keeper ratio kept); lengths and `footed` do not.
    # The knobs and their ranges are the _1 values.
    proc dsize {name {drive 1}} {
        variable domino
        set v [dict get $domino $name]
        if {$drive != 1 && [string match *_w $name]} { set v [expr {round($v * $drive * 200.0) / 200.0}] }
        return $v
    }
}
