# voltdom__srdxor3_1 (work in progress: not a library cell)

Dual-rail SR-Domino XOR3 for the Wallace tree's sums (issue 13). Kept out of `cells/` (so `make` and `make test` do
not pick it up) because it has no layout yet; only its circuit is settled and its worst charge sharing found.

- Circuit (`voltdom__srdxor3_1.spice`, hand-written, sizes as placeholders of tech/domino.tcl): two single-rail domino
  gates. Each pull-down is the shared parity tree: A / A_N from the dynamic node to m1 / m2, B / B_N on to p (A and B
  equal) or q (they differ), C / C_N from p / q to the foot node. Rail Y (X) takes p-C and q-C_N (odd parity), rail Y_N
  (X_N) p-C_N and q-C (even). 8 pull-down nFETs and a foot per rail, 26 devices in all. Model: `voltdom__srdxor3_1.v`.
- Worst charge-sharing sequence (found by `share.sh`: the domino bench's switch-level search over every 2- and
  3-word sequence, then every pair of words simulated, on the schematic with the drawn cells' shared-column
  diffusion on each pull-down nFET and 0.5 fF of estimated wiring on each inner node, 1 fF on X and X_N):
  - rail Y: `A=1 B=0 C=0` (odd: X evaluates through A, B_N, C_N and leaves m1 and q at 0) then `A=1 B=0 C=1`
    (even: A and B_N join m1 and q to X, C_N is off, no path to the foot). Two inner nodes, 6 diffusion terminals:
    the most any even word can join to X (one of A/A_N and one of B/B_N conduct, the C device is off). 8 sequences
    share that switch-level score; the simulated worst is this one. No 3-word sequence scores higher.
  - rail Y_N: the mirror, `A=0 B=0 C=0` then `A=0 B=0 C=1` (m2 and p shared).
  - Droop 0.404 V at tt 1.80 V 25 C (limit 0.45), 0.352 V at ss 1.60 V 100 C (limit 0.40); output glitch 0.007 /
    0.009 V. Hold after that sequence: X min 1.443 V at tt and 1.502 V at ff 100 C in the 500 ns phase (limit 1.44),
    restored to 1.80 V. The margins are thin on estimated capacitances: a drawn layout's wiring on m1/m2/p/q may
    break the limits, and then the keeper (sr_keeper_w) or a precharged inner node is the remedy to measure.
- Not done: the layout. The tree has six odd-degree nodes (m1 m2 p q, the foot node with its foot, VGND), so it
  does not fit one diffusion strip of shared contact columns; every input appears in both rails (four pads a net
  with the rails mirrored), more met2 joins than the two rails' free tracks hold with the joins used by
  voltdom__srdxor2_1 / voltdom__srdmaj3_1. Options measured on paper: one 13-gate strip per rail without the tree's
  sharing (four 3-high paths, X and F joined on the existing tracks, about 40 sites), or the tree with the foot
  and A/A_N doubled (one Euler strip from p to q, 12 gates).
