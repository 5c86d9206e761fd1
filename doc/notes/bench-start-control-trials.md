# Detector trials after the start-control change

scpd now passes EN on only while FB is high, so the FB flop and ARM leave reset at the first
FB edge after EN and the detector arms on the second one. The model bench's blind-time and
ARM trials had armed on the first FB edge, so after the change every blind-time trial saw its
edge and the fit stopped ("trial outcomes do not end in a seen run after an unseen trial",
`signoff sim signoff/hundel.toml model` at all three corners, schematic). Each trial now sends
one FB pulse 1 ns before the arming edge, and the bench fits again at every corner.

The start-up bench (tb/startup.py) has the same fault and was not mended: in the clean-clone
CI run it stopped at every corner with "the trials must hold both a lost and a caught edge".
Its trials need the same priming pulse. Until then start_margin stands in signoff/pending.

The model bench's line deck also failed once on the merged cells ("36 PH0 edges but 37 FB
edges"), because a tap crossed mid-rail while the supply ramped. It now ignores edges before
the end of the ramp, as the tuning bench does.
