# Logic: sequencer, band search and lock watch

hundel_ctrl runs on CK4 and holds one state machine with six states: idle (ENABLE low),
precharge, acquire, locked, release (LOCK just dropped, PRE next) and failed. RSTB clears it at
once, and it leaves reset on the second CK4 edge after RSTB rises (see the reset test note).
Every flag and tap sample passes two flops before the state machine reads it, so what it sees
is two CK4 cycles old.

## Two windows through one comparator a side

vwin compares VCTRL with one of two taps a side, chosen by ACQ. ACQ high selects the acquire
window (the inner taps) and ACQ low the keep window (the outer trips, where the window used to
be). The logic holds ACQ high through precharge and acquisition, so a band is judged and
accepted on the acquire window alone.

The flags read in a CK4 cycle belong to the ACQ of three cycles before. ACQ is a flop on CK4,
so it changes just after edge n and the selected tap settles during cycle n. vwin latches on
edge n+1, and its flags change just after that edge and hold for the cycle. The first
synchroniser flop takes them on edge n+2 and the second on edge n+3, so the state machine reads
them in cycle n+3. The decision latched on edge n itself, where ACQ changed, was taken while
the tap moved, and it is discarded. In the RTL a three-deep history of ACQ gives the window of
each sample and whether ACQ held over its decision edge.

| ACQ held in cycle | vwin latches on edge | flags read in cycle | used when |
|---|---|---|---|
| n | n+1 | n+3 | ACQ in cycle n+1 equals ACQ in cycle n |

The model (model/hundel_model.sv) follows the same timing. Its comparator resolves
vwin_delay_ps after the edge against the tap of the cycle before, and a decision on an edge
where ACQ changes comes out with both flags set, which no steady VCTRL gives. A copy of the
logic that used such decisions set DRIFT in every steady lock case of the logic bench
(run logic_scratch_mut2, model).

## Normal start

After reset the block precharges for PRE_CYCLES = 8 CK4 cycles, which is 53 ns at 150 MHz
and 107 ns at 75 MHz, 8.7 time constants of the 6.1 ns precharge path at ss_hot. It then
releases PRE, sets EN in band 0 and counts CK4 cycles. LOCK rises after 8 cycles in a row with
VCTRL inside the acquire window, LONG and SHORT clear and a valid tap code. The code is valid
when the eight synchronised phases form one cyclic run of three to five ones. A line at two
periods shows two runs.

From 16 cycles after the release on, a fault that lasts 2 cycles (LOSS_CYCLES) decides the band:

| Flags for 2 cycles | Action |
|---|---|
| VLO (LONG may be set too) | precharge, then the next slower band; FAIL in band 3 |
| VHI, SHORT, an invalid or harmonic code, or LONG with VLO clear | FAIL |

A single bad cycle only restarts the count of good ones, so a flicker between the decision time
and LOCK neither fails the search nor steps the band. Before this, one bad cycle after the
decision time sent the search to FAIL for good. VHI is normal until the decision time, because
the precharge level is just above the window and VHI is set at every release. LONG with VLO
clear in band 0 means that the reference is above the range. We test VLO first because a line
under 4T/7 also sets LONG at release (a 300 MHz reference in band 0 at ff_cold, for example),
and that line must step to the next band. FAIL is held, with PRE asserted and EN low, until a
restart or reset.

A lock point between a keep trip and its acquire trip is never accepted in its band. Below the
acquire window the band steps to the next slower one, and above it the faster band has already
accepted the reference. For example, at the tt parameters band 1's keep window reaches down to
280 MHz and its acquire window only to 317 MHz (provisional acquire trips), so a 300 MHz
reference, which band 1 used to keep, now steps on to band 2 and locks there (logic bench,
start_300, logic_bench4, model).

## Locked

ACQ runs an eight-cycle frame while locked: low for six cycles and high for two. Of the eight
decisions of a frame, five are clean keep samples, one is a clean acquire sample and two are
latched on ACQ edges and discarded.

| Condition | Persistence | Action |
|---|---|---|
| VCTRL outside the acquire window | one acquire sample | DRIFT set, band and LOCK kept |
| VCTRL outside the keep window | 2 keep samples in a row | LOCK dropped |
| LONG, SHORT or an invalid tap code | 2 CK4 cycles in a row | LOCK dropped |

After LOCK drops, the block asserts PRE, clears EN and starts again from band 0 on the next
CK4 edge, since after a large reference step the flags give no hint of the right band. LOCK
therefore falls a cycle before the phases move. A restart through CONTROL and ENABLE going low
drop LOCK in the same way. A real loss drops LOCK at most 8 CK4 cycles after VCTRL leaves the
keep window: a crossing just after the last keep decision of a frame waits four edges for the
next keep decision and one more for the second, then two synchroniser flops and the LOCK
register. Each search started since reset is counted in ATTEMPTS.

DRIFT is sticky. It is cleared only when PRE rises for the next search (restart, loss of lock,
or ENABLE returning high) and by reset, so the PHY can poll it at any time and restart the
search when the traffic allows. We chose this over a live bit because a live DRIFT would need
the PHY to poll faster than the drift crosses back.

## Registers

| Address | Name | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|
| 0 | CONTROL | 0 ENABLE | rw | 1 | 0 holds the loop in precharge |
| 0 | CONTROL | 1 FORCE | rw | 0 | skip the search and use FORCED_BAND |
| 0 | CONTROL | 3:2 FORCED_BAND | rw | 0 | band used while FORCE is set |
| 0 | CONTROL | 7 RESTART | w | 0 | writing 1 starts again from precharge; reads 0 |
| 1 | STATUS | 0 LOCK, 1 FAIL, 3:2 BAND, 4 PRE, 5 EN, 6 DRIFT | r | 0, 0, 0, 1, 0, 0 | outputs of the block, and DRIFT as above |
| 2 | ATTEMPTS | 7:0 | r | 1 | searches started since reset, held at 255 |
| 3 | FLAGS | 0 VLO, 1 VHI, 2 LONG, 3 SHORT, 4 code valid, 5 code harmonic | r | 0 | synchronised inputs (in lock, VLO and VHI of either window) |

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
