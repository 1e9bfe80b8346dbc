# voltdom__dfn_1: static negative-edge master-slave D flip-flop (transmission gates, clocked-inverter feedback), Q and Q_N.
# Plan (x in um): clock inverters INV1 (CLK->CB) and INV2 (CB->CP); master TG1 (D->A) + feedback clocked
# inverter (B->A) + INVM (A->B); slave TG2 (B->S) + feedback (SB->S) + INVS (S->SB); INVQ (S->Q), INVQN (Q->Q_N).
# In the gap between the diffusion rows, li runs in two bands: LOW (y 0.975) and HIGH (y 1.36).
# Clocks run on met1: CP at y 0.975, CB at y 1.83; split clock gates get pads in the HIGH band with met1 stubs.
set LO 0.975
set HI 1.36
set CPY 0.975
set CBY 1.83

# n and p transistor at the same x
proc pair {x} { vd::nmos $x 0.28 0.42; vd::pmos $x 2.10 0.42 }
# shared gate poly of a pair, n to p
proc gate {x} { vd::rect poly [expr {$x-0.075}] 0.83 [expr {$x+0.075}] 1.55 }
# contact column tied to both rails
proc rails {x} { vd::li $x 0.5 $x 0; vd::li $x 1.9 $x 2.38 }
# contact column joining n and p (li through the gap)
proc nvp {x} { vd::li $x 0.5 $x 1.9 }
# poly pad (h) at (px,py) joined by poly to the shared gate at gx
proc gpad {gx px py} {
    vd::polycon $px $py h
    vd::rect poly [expr {min($gx,$px)-0.075}] [expr {$py-0.075}] [expr {max($gx,$px)+0.075}] [expr {$py+0.075}]
}
# split clock gate at gx: n part to a pad at (xn,yn), p part to a pad at (xp,yp) (pads drawn separately)
proc npoly {gx xn yn} {
    vd::rect poly [expr {$gx-0.075}] 0.70 [expr {$gx+0.075}] 0.925
    vd::rect poly [expr {min($gx,$xn)-0.075}] 0.775 [expr {max($gx,$xn)+0.075}] 0.925
    vd::rect poly [expr {$xn-0.075}] [expr {min(0.775,$yn)}] [expr {$xn+0.075}] [expr {max(0.925,$yn)}]
}
proc ppoly {gx xp yp} {
    vd::rect poly [expr {$gx-0.075}] 1.455 [expr {$gx+0.075}] 1.68
    vd::rect poly [expr {min($gx,$xp)-0.075}] 1.455 [expr {max($gx,$xp)+0.075}] 1.605
    vd::rect poly [expr {$xp-0.075}] [expr {min(1.455,$yp)}] [expr {$xp+0.075}] [expr {max(1.605,$yp)}]
}
# clock pad in the HIGH band with a met1 stub to its track
proc ckpad {x y track} {
    vd::polycon $x $y h
    vd::mcon $x $y h
    vd::m1 $x $y $x $track
}

vd::begin voltdom__dfn_1 27

# ---- INV1: CLK -> CB (x 0.69) ----
pair 0.59; gate 0.59; rails 0.37; nvp 0.81
gpad 0.59 0.37 1.19
vd::pin CLK locali 0.205 1.105 0.535 1.275 input clock
vd::mcon 0.81 $CBY
# ---- INV2: CB -> CP (x 1.69) ----
pair 1.59; gate 1.59; rails 1.37; nvp 1.81
gpad 1.59 1.37 $HI
vd::li 0.81 $HI 1.37 $HI
vd::mcon 1.81 $CPY

# ---- master: TG1 (2.97) + feedback (3.41 clock, 4.60 data B) + INVM (5.60) ----
set gT 2.97
pair $gT
npoly $gT 2.28 $LO
ppoly $gT 2.28 $CBY
vd::polycon 2.28 $LO h; vd::mcon 2.28 $LO h
vd::polycon 2.28 $CBY v; vd::mcon 2.28 $CBY v
vd::rect poly 2.145 1.455 2.415 1.83
nvp 2.75
vd::pin D locali 2.665 0.9 2.835 1.5 input signal
nvp 3.19
pair 3.41
npoly 3.41 4.15 $HI
ppoly 3.41 3.61 $HI
ckpad 3.61 $HI $CPY
ckpad 4.15 $HI $CBY
# internal nodes of the feedback stacks
vd::li 3.63 0.49 4.38 0.49
vd::li 3.63 1.89 4.38 1.89
pair 4.60; gate 4.60; rails 4.82
gpad 4.60 4.82 $HI
# A band: A contact column to INVM gate pad
vd::li 3.19 $LO 5.38 $LO
pair 5.60; gate 5.60; rails 5.38; nvp 5.82
gpad 5.60 5.38 $LO
# B: HIGH band back to the feedback data gate, LOW band on to the slave
vd::li 4.82 $HI 5.82 $HI
vd::li 5.82 $LO 7.20 $LO

# ---- slave: TG2 (7.42) + feedback (7.86 clock, 9.05 data SB) ----
set g2 7.42
pair $g2
npoly $g2 6.24 $HI
ppoly $g2 6.78 $HI
ckpad 6.24 $HI $CBY
ckpad 6.78 $HI $CPY
nvp 7.20
nvp 7.64
pair 7.86
npoly 7.86 8.60 $HI
ppoly 7.86 8.06 $HI
ckpad 8.06 $HI $CBY
ckpad 8.60 $HI $CPY
vd::li 8.08 0.49 8.83 0.49
vd::li 8.08 1.89 8.83 1.89
pair 9.05; gate 9.05; rails 9.27
gpad 9.05 9.27 $HI
# S band to the pad of INVS/INVQ; poly runs on under SB to both gates
vd::li 7.64 $LO 9.81 $LO
vd::polycon 9.81 $LO h
vd::rect poly 9.81 0.9 10.91 1.05

# ---- INVS (10.47) and INVQ (10.91) share the rail column 10.69; INVQN (11.91) ----
pair 10.47; gate 10.47; nvp 10.25
pair 10.91; gate 10.91; rails 10.69; nvp 11.13
vd::li 9.27 $HI 10.25 $HI
vd::li 11.13 $LO 11.69 $LO
pair 11.91; gate 11.91; rails 11.69; nvp 12.13
gpad 11.91 11.69 $LO
vd::pin Q locali 11.045 1.2 11.215 1.6 output signal
vd::pin Q_N locali 12.045 0.9 12.215 1.5 output signal

# clock tracks
vd::m1 1.81 $CPY 8.60 $CPY
vd::rect metal1 1.81 0.83 2.28 1.12
vd::m1 0.81 $CBY 8.06 $CBY
vd::finish
