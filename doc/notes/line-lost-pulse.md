# Lost pulse when the tuning bench stepped VCTRL

The first tuning bench changed VCTRL and the band on the next clock edge. When a band ended at the bottom of the window (about 9 ns of line delay) and the next band started at VCTRL = VDD, the falling edge still in the line was overtaken by the next, much faster rising edge and the pulse vanished. FB then had one edge fewer than PH0 and every later pair was wrong. The bench now holds the clock low for 0.6 of a period after each step's last edge before it changes VCTRL or the band, and it pairs edges by count, so a lost edge fails the run instead of giving wrong delays.

The figures here come from schematic simulations in scratch testbenches, which are not kept in the repository.
