# Sink pair at L = 2 um against a 1 um reference

To cut the pump's DC mismatch, the sink (MNS) and its replica (MRN) were first made 16 um by
2 um, with the same W/L as the reference diode MND at 8 um by 1 um. At the window's bottom at
ss_hot the sink then ran 39% above its nominal fraction (8.9 against 6.4 uA) and the trim loop,
which sets the source by the replica, ended 3.6% short (pdcp bench, nominal devices, run
pump_pdcp_v17_ss_hot). The error was +25.8 ps at the bottom. The two lengths do not
have the same threshold voltage in weak inversion, so equal W/L is not an equal current.

Every NMOS mirror on nref (MND, MNS, MNC, MNT, MT3 and MRN) is now at L = 2 um
with twice the width, which keeps all their ratios. The nominal mismatch returned to 0.14% and
the error at the bottom to +7.5 ps (run pump_pdcp_v18_ss_hot). Note that nref now
carries about five times the gate area.
