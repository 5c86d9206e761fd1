* Hundel div4 bench: ckin and div4 on a clock that steps up in frequency
${head}
.option method=trap

* supply through 1 ohm, div4 current sensed on its own branch
vsup vsup 0 {vdd}
rsup vsup vdd 1
vdiv vdd vdd_div 0

* clock and reset through 50 ohm
vclk clk_src 0 pwl(${clock})
rclk clk_src ckin 50
vrst rst_src 0 pwl(0 0 ${release} 0 ${released} {vdd})
rrst rst_src rstb 50

xckin ckin inp inn ck vdd 0 ckin
xdiv ck rstb ck4 vdd_div 0 div4

* dcell0 input pair and the CK4 clock load
xlp inp 0 cparasitic C=10f
xln inn 0 cparasitic C=10f
xlck4 ck4 0 cparasitic C=20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran ${step} ${stop} 0 ${step}
wrdata ${table} v(ck) v(ck4) i(vdiv)
.endc
.end
