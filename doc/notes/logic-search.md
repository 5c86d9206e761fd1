# Logic: sequencer, band search and lock watch

hundel_ctrl runs on CK4 and holds one state machine with five states: idle (ENABLE low),
precharge, acquire, locked and failed. RSTB clears it at once, and it leaves reset on the
second CK4 edge after RSTB rises (see the reset test note). Every flag and tap sample passes
two flops before the state machine reads it, so what it sees is two CK4 cycles old.

## Normal start

After reset the block precharges for PRE_CYCLES = 8 CK4 cycles, which is 53 ns at 150 MHz
and 107 ns at 75 MHz, 8.7 time constants of the 6.1 ns precharge path at ss_hot. It then releases PRE, sets EN in
band 0 and counts CK4 cycles. LOCK rises after 8 cycles in a row with VLO, VHI, LONG and
SHORT clear and a valid tap code. The code is valid when the eight synchronised phases form
one cyclic run of three to five ones. A line at two periods shows two runs.

Sixteen cycles after the release the flags are read once:

| Flags read | Action |
|---|---|
| VLO (LONG may be set too) | precharge, then the next slower band; FAIL in band 3 |
| VLO clear, flags clear, valid code | keep going; FAIL if a flag or the code goes bad before LOCK |
| VHI, SHORT, an invalid or harmonic code, or LONG with VLO clear | FAIL |

VHI is ignored until then, because the precharge level is just above the window and VHI is
set at every release. LONG with VLO clear in band 0 means that the reference is above the
range. We test VLO first because a line under 4T/7 also sets LONG at release (a 300 MHz
reference in band 0 at ff_cold, for example), and that line must step to the next band.
FAIL is held, with PRE asserted and EN low, until a restart or reset.

## Locked

Once locked, LOCK drops after 2 bad CK4 cycles in a row. A single bad sample from a flag
that flickers at the edge of the window keeps the lock, and a real loss drops LOCK at most
4 CK4 cycles after the flag changes (two for the synchroniser, two to confirm). The block
then asserts PRE, clears EN and starts again from band 0, since after a large reference
step the flags give no hint of the right band. Each search started since reset is counted in ATTEMPTS.

## Registers

| Address | Name | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|
| 0 | CONTROL | 0 ENABLE | rw | 1 | 0 holds the loop in precharge |
| 0 | CONTROL | 1 FORCE | rw | 0 | skip the search and use FORCED_BAND |
| 0 | CONTROL | 3:2 FORCED_BAND | rw | 0 | band used while FORCE is set |
| 0 | CONTROL | 7 RESTART | w | 0 | writing 1 starts again from precharge; reads 0 |
| 1 | STATUS | 0 LOCK, 1 FAIL, 3:2 BAND, 4 PRE, 5 EN | r | 0, 0, 0, 1, 0 | outputs of the block |
| 2 | ATTEMPTS | 7:0 | r | 1 | searches started since reset, held at 255 |
| 3 | FLAGS | 0 VLO, 1 VHI, 2 LONG, 3 SHORT, 4 code valid, 5 code harmonic | r | 0 | synchronised inputs |

Writes are taken on the CK4 edge while reg_write is high, and reads are combinational from
reg_addr. ENABLE acts at once. FORCE and FORCED_BAND take effect at the next start, which
the same write can ask for with RESTART. With FORCE set the band is held, there is no time limit and no FAIL, LOCK
follows the same rule, and a loss of lock precharges and starts again in the forced band.
This is how the transistor loop is run in a preset band.

## Precharge time at ss_hot

The precharge count was first 12 CK4 cycles (80 ns at 150 MHz), set for a precharge time
constant of 13 ns. The model parameters fitted at ss_hot give `pre_tau_ns` = 25.5 ns, so
four time constants are 102 ns. The logic bench at the ss_hot parameters then failed
step_300_600: after the loss of lock at 600 MHz PRE was held 80.0 ns. PRE_CYCLES is now 20
(133 ns), and the same run passes all 22 ss_hot cases (model, `python3 tb/logic.py
--corner ss_hot`). A stronger precharge path would let the count come down again.

The precharge path has since been made stronger (a copy of vwin's ladder), and the parameter
sets fitted on it give `pre_tau_ns` of 4.7, 6.1 and 3.6 ns at tt, ss_hot and ff_cold (model
bench). The count is now 8 CK4 cycles, 53 ns at the fastest CK4 and so over eight time
constants at every corner. The model bench precharges its own runs for the same 32 reference
cycles, which it reads from the logic's PRE_CYCLES.
