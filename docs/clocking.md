# Clocking of voltdom domino chains

One clock, CLK, for every domino stage and both registers of a chain.

- **Precharge while CLK = 0**: the precharge pFETs pull every dynamic node high, every domino
  output (through its inverter) is low. Inputs may change freely.
- **Evaluate while CLK = 1**: the foot nFETs turn on and each stage may discharge its dynamic
  node once; outputs only rise (monotonic), the wave ripples down the chain.
- **Launch register** (voltdom__dfn_1, dual-rail Q/Q_N for the XC chain, Q for the SR chain)
  updates on the **falling** edge of CLK, i.e. at the start of precharge. Its outputs are stable
  for the whole of the following precharge and evaluation, so the first stage never sees an input
  change while it evaluates (a rising-then-falling input during evaluation would discharge the
  dynamic node wrongly, and a domino node cannot recover until the next precharge).
- **Capture register** (also negative-edge) samples the chain output on the **falling** edge,
  i.e. at the end of evaluation, when the slowest path must have finished; the chain output is
  valid from the end of its evaluation wave until precharge pulls it low again, which starts only
  after that same falling edge (hold is covered by the domino precharge delay plus the register's
  clock-to-Q, as the capture and launch flops are clocked by the same edge).

```
            cycle n                          cycle n+1
CLK      ___|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_______________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_______
             rise            fall (launch+capture)  rise    fall
launch Q ====X==== D(n) stable =======================X== D(n+1) ====
                 (changes just after each falling edge, t_cq)
stage 1  -PRE-|  EVAL ..1..->   |------ PRE ------|  EVAL
stage 2  -PRE-|   EVAL ...2..-> |------ PRE ------|  EVAL
stage k  -PRE-|    EVAL ....k-->|------ PRE ------|  EVAL
chain out____/‾‾‾‾‾‾‾(valid)‾‾‾‾\__________________/‾‾‾‾‾ (rises only in EVAL)
capture                         ^ sample at falling edge (end of evaluation)
```
Timing budget: t_cq(launch, previous falling edge) + precharge must settle before the rising edge
(precharge phase = CLK low); the evaluation wave through all stages plus the capture register's
setup time must fit in the CLK-high phase. Hold: the chain output starts falling only after the
falling edge plus the precharge delay of the last stage, which exceeds the capture flop's hold time.

Why both registers are static flip-flops (not latches): the domino stages only hold their value with
keepers during evaluation; the registers must hold data for a full cycle at any clock frequency,
so both latches of each flip-flop have feedback.
