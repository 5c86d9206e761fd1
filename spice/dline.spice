* Hundel delay line: ten tapped cells between a lead-in and an end cell, with dummy and wire loads
.subckt dline INP INN VBN VBP B0 B1 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 VDD VSS

* lead-in cell: tap 0 gets an input edge shaped like every later tap's, and ckin's INP/INN skew
* is worked off before tap 0
xdcellin INP INN a0 an0 VBN VBP B0 B1 VDD VSS dcell
xdummyin0 dan0 a0 VDD VSS sg13g2_inv_2
xdummyin1 dan1 an0 VDD VSS sg13g2_inv_2

* tapped cells
xdcell0 a0 an0 T0 tn0 VBN VBP B0 B1 VDD VSS dcell
xdcell1 T0 tn0 T1 tn1 VBN VBP B0 B1 VDD VSS dcell
xdcell2 T1 tn1 T2 tn2 VBN VBP B0 B1 VDD VSS dcell
xdcell3 T2 tn2 T3 tn3 VBN VBP B0 B1 VDD VSS dcell
xdcell4 T3 tn3 T4 tn4 VBN VBP B0 B1 VDD VSS dcell
xdcell5 T4 tn4 T5 tn5 VBN VBP B0 B1 VDD VSS dcell
xdcell6 T5 tn5 T6 tn6 VBN VBP B0 B1 VDD VSS dcell
xdcell7 T6 tn6 T7 tn7 VBN VBP B0 B1 VDD VSS dcell
xdcell8 T7 tn7 T8 tn8 VBN VBP B0 B1 VDD VSS dcell
xdcell9 T8 tn8 T9 tn9 VBN VBP B0 B1 VDD VSS dcell

* end cell: tap 9 sees a next stage like every other tap, so cell 8 is loaded as the rest
xdcellend T9 tn9 e0 en0 VBN VBP B0 B1 VDD VSS dcell
xdummyend0 den0 e0 VDD VSS sg13g2_inv_2
xdummyend1 den1 en0 VDD VSS sg13g2_inv_2

* OUTN dummies, a kit inverter input in place of the pbuf input on each tap
xdummy0 dn0 tn0 VDD VSS sg13g2_inv_2
xdummy1 dn1 tn1 VDD VSS sg13g2_inv_2
xdummy2 dn2 tn2 VDD VSS sg13g2_inv_2
xdummy3 dn3 tn3 VDD VSS sg13g2_inv_2
xdummy4 dn4 tn4 VDD VSS sg13g2_inv_2
xdummy5 dn5 tn5 VDD VSS sg13g2_inv_2
xdummy6 dn6 tn6 VDD VSS sg13g2_inv_2
xdummy7 dn7 tn7 VDD VSS sg13g2_inv_2
xdummy8 dn8 tn8 VDD VSS sg13g2_inv_2
xdummy9 dn9 tn9 VDD VSS sg13g2_inv_2

* wire loads, one segment a cell pitch on each band and bias line
xwb00 B0 VSS cparasitic C=4f
xwb01 B0 VSS cparasitic C=4f
xwb02 B0 VSS cparasitic C=4f
xwb03 B0 VSS cparasitic C=4f
xwb04 B0 VSS cparasitic C=4f
xwb05 B0 VSS cparasitic C=4f
xwb06 B0 VSS cparasitic C=4f
xwb07 B0 VSS cparasitic C=4f
xwb08 B0 VSS cparasitic C=4f
xwb09 B0 VSS cparasitic C=4f
xwb10 B1 VSS cparasitic C=4f
xwb11 B1 VSS cparasitic C=4f
xwb12 B1 VSS cparasitic C=4f
xwb13 B1 VSS cparasitic C=4f
xwb14 B1 VSS cparasitic C=4f
xwb15 B1 VSS cparasitic C=4f
xwb16 B1 VSS cparasitic C=4f
xwb17 B1 VSS cparasitic C=4f
xwb18 B1 VSS cparasitic C=4f
xwb19 B1 VSS cparasitic C=4f
xwvbn0 VBN VSS cparasitic C=4f
xwvbn1 VBN VSS cparasitic C=4f
xwvbn2 VBN VSS cparasitic C=4f
xwvbn3 VBN VSS cparasitic C=4f
xwvbn4 VBN VSS cparasitic C=4f
xwvbn5 VBN VSS cparasitic C=4f
xwvbn6 VBN VSS cparasitic C=4f
xwvbn7 VBN VSS cparasitic C=4f
xwvbn8 VBN VSS cparasitic C=4f
xwvbn9 VBN VSS cparasitic C=4f
xwvbp0 VBP VSS cparasitic C=4f
xwvbp1 VBP VSS cparasitic C=4f
xwvbp2 VBP VSS cparasitic C=4f
xwvbp3 VBP VSS cparasitic C=4f
xwvbp4 VBP VSS cparasitic C=4f
xwvbp5 VBP VSS cparasitic C=4f
xwvbp6 VBP VSS cparasitic C=4f
xwvbp7 VBP VSS cparasitic C=4f
xwvbp8 VBP VSS cparasitic C=4f
xwvbp9 VBP VSS cparasitic C=4f
.ends dline
