* Hundel line bench: ckin, delay line and phase buffers, VCTRL and band from sources
${head}
.temp ${temp}

* supply through 1 ohm, ramped up from 0 V in short segments: each corner is a breakpoint, which
* holds the time step short while the keepers pick their state
vsup supply 0 ${supply}
rsup supply vdd 1

* reference through 50 ohm into ckin, a kit inverter in place of div4 on CK
vclk clksrc 0 pwl(${clock})
rclk clksrc ckin 50
xckin ckin inp inn ck vdd 0 ckin
xck ckload ck vdd 0 sg13g2_inv_2

* line and bias, the line on its own ammeter
vctrl vctrl 0 pwl(${control})
vb0 b0 0 pwl(${bit0})
vb1 b1 0 pwl(${bit1})
vline vdd vddline 0
xline inp inn vbn vbp b0 b1 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 vddline 0 dline
xbias vctrl vbn vbp ibsink vdd 0 rbias

* stand-in for the pump's IB diode, on an ammeter
vib ib ibsink 0
xmib ib ib vdd vdd sg13_lv_pmos w=48u l=1u ng=24 m=1

* phase buffers with lane loads, FB with its dummy load, tap 9 into a kit flop
xbuf0 t0 ph0 vdd 0 pbuf
xbuf1 t1 ph1 vdd 0 pbuf
xbuf2 t2 ph2 vdd 0 pbuf
xbuf3 t3 ph3 vdd 0 pbuf
xbuf4 t4 ph4 vdd 0 pbuf
xbuf5 t5 ph5 vdd 0 pbuf
xbuf6 t6 ph6 vdd 0 pbuf
xbuf7 t7 ph7 vdd 0 pbuf
xbuf8 t8 fb vdd 0 pbuf
cph0 ph0 0 200f
cph1 ph1 0 200f
cph2 ph2 0 200f
cph3 ph3 0 200f
cph4 ph4 0 200f
cph5 ph5 0 200f
cph6 ph6 0 200f
cph7 ph7 0 200f
cfb fb 0 200f
xtap9 q9 q9b ph0 t9 vdd vdd 0 sg13g2_dfrbp_1

.option method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save ${waves}
tran ${step} ${stop}
wrdata ${table} ${waves}
.endc
.end
