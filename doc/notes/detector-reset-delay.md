# scpd reset delay pushed the pulse past T/3

The first scpd had an inv_1 pair between the nand2 and the two and2 gates of the reset path, as a
PFD of kit flops is usually given. The reset pulse (UP width at zero skew, 600 MHz, schematic) was
415 ps at tt and 573 ps at ss_hot, over T/3 (555 ps). Stronger gates (nand2_2, inv_2, and2_2) only
brought ss_hot to 569 ps, and moving the delay behind a nor2 made it worse (593 ps). The kit flop's
reset-to-Q (331 ps at ss_hot) is most of the pulse, and it already keeps both outputs high long
enough. With the pair removed the pulse is 368 ps at tt and 516 ps at ss_hot, and the skew sweep
from -40 to +40 ps shows no dead zone at any corner (worst residual 0.15 ps).
