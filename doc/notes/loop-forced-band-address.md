# Loop bench: the forced band went to the status register

At ff_cold the loop bench writes the band that its own fit picks into the control register, so
that the run skips the search through band 00. Two clean-clone CI runs stopped there with "the
run ended before the step response was in".

The saved waveforms of a rerun (`signoff sim signoff/hundel.toml loop --corner ff_cold`,
schematic) showed why. PRE fell at 71.7 ns in band 00, rose again at 178 ns and the band went
to 01, which is the search stepping on VLO after its 16 CK4 cycles. The write never took
effect. The stimulus drove the address lines to 01, which is STATUS, while CONTROL is address
0, so the logic searched as usual and the run, scheduled for a forced start, ended about 40 ns
before the step response was complete.

The bench now reads CONTROL's address from the logic's ADDR_CONTROL, as it reads the cycle
counts, and stops if the logic does not declare it. The stimuli it writes at the three corners
are identical to those of the clean-clone CI run that passed. The searched run at ff_cold on the same cells locked in band 01 with a
static phase error of -18.3 ps and took 1964 CPU-s with four other ngspice runs on the machine.

With the address fixed, the forced run at ff_cold (same command, schematic) wrote band 01,
locked with the same figures as the searched run (-18.3 ps, 0.31 ps of ripple jitter, 1.9 %
model agreement) and took 1568 CPU-s against the searched run's 1964 CPU-s.
