# voltdom__sror4_1

Single-Rail Domino OR4 (SR-Domino, reference paper section 2, fig. 1 b): `Y = A|B|C|D` during evaluation.

- Clock: CLK=0 precharge (dynamic node X pulled to VPWR by the precharge pFET, Y=0);
  CLK=1 evaluate (X falls through the pull-down network and the clocked foot when the function is true;
  Y rises once and stays high until the next precharge). Inputs must be stable (or only rise) during evaluation.
- Devices (9, default sizes of `tech/domino.tcl`, all W=0.42 L=0.15): precharge pFET (gate CLK), keeper pFET
  (gate Y, source VPWR, drain X), pull-down A, B, C, D in parallel from X to the foot node F, foot nFET (gate CLK; left out when `footed` is 0, 8 devices),
  output inverter X -> Y.
- Size: 11 sites, 5.06 x 2.38 um (wider when keeper_l grows; 10 sites footless).
- Sizes come from `vd::dsize` (keeper_w, keeper_l, pre_w, foot_w, pd_w, inv_n_w, inv_p_w, footed); the layout
  refuses, with a named parameter, nFETs above 0.51, pFETs above 0.66, foot_w != pd_w and keeper_w != pre_w
  (devices sharing a contact column are drawn at one width). The hand schematic voltdom__sror4_1.spice is for the default sizes.
- Layout (left to right): the output inverter (gate pad left, Y column = Y pin), then keeper | X | precharge in one
  pFET diffusion with their gate pads underneath (no nFETs there), then the nFET row VGND | foot | F | A | X | B | F | C | X | D | F (F joined on a low met1 track, X columns by met1 stubs)
  with no pFETs above it, so the input pads alternate between two heights (1.385 / 1.925). The shared part is
  drawn by `cells/voltdom__srand4_1/sr_common.tcl` (used by both SR cells). X runs on a met1 trunk at y=1.80.
- Pins on li1: A B C D (input), CLK (input, use clock) on the precharge gate pad, Y (output).
- Checks run: Magic full DRC between taps 0, KLayout deck 0, netgen LVS against the hand schematic: match uniquely,
  no property errors. Also checked DRC-clean for keeper_l 0.30, keeper_w=pre_w=0.60, pd_w=foot_w=0.51, footless.

ngspice sanity (tt, 1.8 V, extracted netlist with parasitics, 5 fF load): precharge gives Y=0, evaluation with any
input high gives Y=1.8 V (CLK rise to Y rise about 0.21 ns with one input high), all inputs low keeps Y at 0.
