* Hundel supply bench: the kit flop that drives ACQ, clocked through div4's output buffer and loaded as vwin loads ACQ
${head}
.temp ${temp}

vsup vdd 0 ${vdd}
vrstb rstb 0 pwl(${reset})

* CK4 from div4's output cell
vck ck 0 pulse(0 ${vdd} ${delay} ${edge} ${edge} ${high} ${period})
xck4 ck4 ck vdd 0 sg13g2_buf_2

* a toggle on its own inverted output, so every CK4 edge moves ACQ one way or the other
xacq acq acqn ck4 acqn rstb vdd 0 sg13g2_dfrbp_1

* vwin's ACQ input
xload acqb acq vdd 0 sg13g2_inv_1

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ck4) v(acq)
tran ${step} ${stop}
wrdata ${table} v(ck4) v(acq)
.endc
.end
