# LONG set too early because of the flop setup time

With PH7 going straight to a dfrbp_1 clocked by REF, LONG was set for line delays of 1.070 T and up
at 600 MHz (tt, schematic) instead of near 8T/7 = 1.143 T, which is below the 1.0875 T point where it
must stay clear. The kit flop needs about 0.1 ns of setup, so PH7 had to arrive that much before
REF to be read as high. A buf_1 on the flag clock moves the threshold to 1.128 T. The same clock
delay moved SHORT up to 0.901 T, so a dlygate4sd1_1 was added after the inv_1 pair on tap 9, which
brings SHORT to 0.870 T.
