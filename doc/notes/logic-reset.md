# Logic reset test

hundel_ctrl resets through a two-flop synchroniser on CK4. RSTB clears both flops at once,
and with them every register of the block, so the outputs are known while CK4 is still.
After RSTB rises, the block leaves reset on the second CK4 edge. The flag and tap
synchronisers are cleared by the same reset, so unknown flags or taps during reset never
reach the sequencer.

The reset test (tb/reset_tb.sv in Icarus, run by tb/reset.py) holds CK4 still at 0 in three
trials and at 1 in three, drives every other input to X or to seeded random values while RSTB
is low, releases RSTB at a random point and then runs 300 CK4 cycles with random inputs and
random register writes. Each of the 15 output bits (ACQ among them) is sampled on both CK4 edges, and
`unknown_outputs` is the number of bits that were X or Z in any sample after release.

| Run | RTL | unknown_outputs |
|---|---|---|
| `signoff sim signoff/hundel.toml reset --corner tt` | as committed | 0 (3606 samples) |
| `signoff sim signoff/hundel.toml reset -j 1 --out logic_reset3` | with ACQ and DRIFT | 0 (3606 samples) |
| `reset.run()` on a copy with every assignment to `lock` removed | `lock` undriven | 2 (`lock` and its copy in `reg_rdata[0]`) |

The second run shows that the count comes from the simulation. An output left undriven stays
X and is counted, together with the status bit that reads it back.
