# trim_sar: the successive-approximation trim engine

Status: built (`rtl/trim_sar.sv`), lint clean in Verilator (`-Wall`) and synthesised by Yosys.
The `sar` bench checks it around the model (rows `sar_bench` and `sar_reset`, planted fault
`sar_restart_drops_req`). The `trim` command bench runs it on the model of each corner with a
prompt tester (row `sar_landing`) and confirms its code on transistors; the `flow` bench takes it
through the kit's stock OpenROAD flow.

## Interface (`rtl/trim_sar.sv`)

| port | dir | meaning |
|---|---|---|
| clk, rst_n | in | clock, active-low asynchronous reset |
| start | in | rising edge starts a search (synchronised) |
| cmp_valid, cmp | in | the tester's answer: cmp = 1 when the measured gain is above 20 dB (synchronised) |
| code[3:0] | out | the load code applied to jamix_rx's code0..code3 |
| req | out | the engine asks the tester for one comparison at the applied code |
| busy, done | out | a search is running; a search has ended and the code is held |

| parameter | default | meaning |
|---|---|---|
| SETTLE | 8 | clocks from a new code to req: 0.8 us at 10 MHz, more than four of the load's time constants C/g_L (114 to 179 ns, R4-3) |

Every output is a flip-flop. No clock frequency is built in: the engine counts only SETTLE. The
benches run it at 10 MHz, where a trial takes SETTLE clocks, about five more for the two
synchronised edges of cmp_valid, the tester's measurement (600 ns of the stack or the model) and
its hold of cmp_valid.

## Synchronisers

start, cmp_valid and cmp each pass two flip-flops; a third flop on start gives its rising edge.
cmp and cmp_valid pass equal stages, so the tester sets cmp no later than cmp_valid and holds it
while cmp_valid is high. The start stages reset high: a start held high through reset release
is no edge, and a search needs start to fall and rise again.

## Sequence

1. Reset: code = 1000b, req = 0, busy = 0, done = 0, whatever the inputs (x included).
2. A rising edge of start begins a search at 1000b and raises busy. For each of the four bits,
   MSB first: apply the trial code, wait SETTLE clocks, raise req, take cmp on the first
   synchronised cmp_valid while req is high, drop req, and wait for cmp_valid low. cmp = 1 keeps
   the bit (gain too high: more load conductance), cmp = 0 clears it; the decided bit is written
   as req falls, and the next trial's bit is set once cmp_valid is low. After the fourth
   decision and cmp_valid low, busy falls, done rises and the code is held.
3. cmp_valid outside req is ignored; a held cmp_valid yields one decision only (DR7). req never
   rises while the synchronised cmp_valid is high, and the code never changes while req is high.
4. A start edge after done begins a new search from 1000b and drops done.

## Restart during a handshake (second review of the plan, case 2)

A start edge while busy begins again at 1000b. One that arrives while a handshake is open must
not let the previous trial's answer be taken for the new search's first trial:

- If req is high when start rises: hold req until cmp_valid, discard that cmp, drop req, and
  wait for cmp_valid low before applying 1000b.
- If req has dropped but cmp_valid is still high: wait for cmp_valid low before applying 1000b.
- Never raise req while cmp_valid is high.

Until 1000b is applied the previous trial's code stays on the load; busy is high and done low
from the edge on. The failing case that the rule closes: the right code is 11; at trial 1100b
the tester answers cmp = 0 and is slow to drop cmp_valid; start rises, and an engine that applied
1000b at once and raised req after its settle count would take the old 0 as the answer for 1000b
(true answer 1), ending at 0111b or below, 1.5 dB or more above the right code's gain.

## Benches (`tb/sar.sh`, the command bench `sar`)

`tb/sar_tb.sv` runs the engine around the model (`model/jamix_rx.sv`, `tb/rf_tone.sv`,
`tb/gain_meter.sv`) on two parameter sets, `tests/cases/model_high.params` (right code 13) and
`tests/cases/model_low.params` (right code 4); the script fails if their right codes are equal.
The bench first measures the model's gain at all 16 codes; the right code and its four trials are
the successive approximation over those gains. Then the engine drives the model's code, and a
tester answers each req by measuring the gain at the applied code (the model restarted at its
t = 0 state, 600 ns of a 1 mV tone at LO + 2 MHz, the gain fitted over 200 to 600 ns) and
returns cmp = gain above 20 dB; between answers it drives the wrong cmp.

| case | tester and stimulus |
|---|---|
| prompt tester | cmp_valid from the answer until req falls |
| cmp_valid held 1, 2, 5 clocks | a pulse of that length, whatever req does |
| doubled pulse | a 1-clock pulse, 2 clocks low, a second pulse |
| start high at reset release | no search until start falls and rises |
| start held | start high through the search and 100 clocks past done |
| start while busy | a start edge in the second trial's settle count |
| late pulse after a restart | a 1-clock pulse with the wrong answer in the settle of 1000b |
| late answer held past the settle | the wrong answer held 15 clocks from the restart, past the settle |
| cmp_valid during and at reset release | a stale wrong answer through reset and 10 clocks past it, and a start edge while it is high |
| cmp_valid pulse at reset release | no start: the engine stays idle |
| slow tester across a restart | the tester answers 20 clocks late and holds cmp_valid 30 clocks after req falls; a start edge while it is held |
| start edge while req is high | a start edge 2 clocks after req, the prompt tester's answer (for the old code) after it |
| the same, slow tester | as above with the slow tester |
| two searches | a second start edge after done |

The restart cases restart after the first trial whose right answer differs from the MSB's (else
the last), where a stale answer is wrong for 1000b. Each search is checked for the right code,
four trials at the right codes in order, one rise of done, and the code, done, busy and req held
for 40 clocks after done. Monitors check at every clock that req rises only with cmp_valid low,
falls only after an answer, and that the code moves only in the decided bit as req falls or with
the handshake closed (req low and the synchronised cmp_valid low). The bench prints a line a
failed check and `failures = N`; the script sums the two sets.

`tb/sar_reset_tb.sv` drives x on start, cmp_valid and cmp with the clock running, asserts reset
with the clock stopped, releases it with a stale answer held, and runs one search; it checks
code, req, busy and done for x or z at nine points (in reset without and with a clock, 1 ns,
1, 4 and 24 clocks after release, 3 clocks after start, at done and 10 clocks after) and prints
`unknown_outputs = N`, the count of unknown outputs found over those points.

The planted fault `tests/faults/sar_restart_drops_req.patch` makes a start edge while req is
high drop req at once; the two cases with a start edge while req is high fail (16 failed checks
over the two sets, the slow tester's search ending at 0111b against 1101b).
