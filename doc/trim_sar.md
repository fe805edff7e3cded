# trim_sar: the successive-approximation trim engine (not built yet)

Status: not built. Until it is, the `trim` command bench predicts the code from one stack run
at code 8 and the load's own response at every code at the same corner (the engine's successive
approximation applied to the predicted gains), then confirms the predicted code and its
neighbour across 20 dB on transistors: three stack runs a corner. The rows `model_agreement`
and `sar_landing` and the `sar` and `flow` benches stand in `signoff/pending`. This page is the
description that the engine is to be built to.

## Interface (`rtl/trim_sar.sv`)

| port | dir | meaning |
|---|---|---|
| clk, rst_n | in | clock, active-low asynchronous reset |
| start | in | rising edge starts a search (synchronised) |
| cmp_valid, cmp | in | the tester's answer: cmp = 1 when the measured gain is above 20 dB (synchronised) |
| code[3:0] | out | the load code applied to jamix_rx's code0..code3 |
| req | out | the engine asks the tester for one comparison at the applied code |
| busy, done | out | a search is running; a search has ended and the code is held |

## Sequence

1. Reset: code = 1000b, req = 0, busy = 0, done = 0.
2. A rising edge of start begins a search at 1000b. For each of the four bits, MSB first: apply
   the trial code, wait a settle count, raise req, take cmp on the first synchronised cmp_valid
   while req is high, drop req, and wait for cmp_valid low. cmp = 1 keeps the bit (gain too high:
   more load conductance), cmp = 0 clears it. After four decisions raise done and hold the code.
3. cmp_valid outside req is ignored; a held cmp_valid yields one decision only (DR7).

## Restart during a handshake (second review of the plan, case 2)

A start edge that arrives while a handshake is open must not let the previous trial's answer
be taken for the new search's first trial:

- If req is high when start rises: hold req until cmp_valid, discard that cmp, drop req, and
  wait for cmp_valid low before applying 1000b.
- If req has dropped but cmp_valid is still high: wait for cmp_valid low before applying 1000b.
- Never raise req while cmp_valid is high.

Failing case this rule closes: the right code is 11; at trial 1100b the tester answers cmp = 0,
the engine drops req, the slow tester still holds cmp_valid; start rises, the engine applies
1000b, waits its settle count and raises req while cmp_valid is still high, and takes the old
0 as the answer for 1000b (true answer 1). The search then ends at 0111b or below, 1.5 dB or
more above the right code's gain, with done raised. A prompt tester in a bench does not show it:
the engine's bench needs a slow tester that holds cmp_valid across a restart, and a start edge
while req is high.
