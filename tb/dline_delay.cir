* Hundel drawn line: band 00 delay from T0 to T8 at the top of the acquire window
.include ../build/netlist/ckin.spice
.include ../build/netlist/rbias.spice
.include ../build/netlist/vwin.spice
.include ../build/netlist/pbuf.spice

* The line's supply ramps up from 0 V, because the operating point with every keeper latch at
* full supply does not always converge. vwin sits on its own supply from the start, so the
* operating point at t = 0 already holds its reference divider and its 10 pF filter.
vsup supply 0 pwl(0 0 2n {vdd})
rsup supply vdd 1
vwinsup vddwin 0 {vdd}

* clock through 50 ohm into ckin, a kit inverter in place of div4 on CK
vclk clksrc 0 pulse(0 {vdd} 10n 50p 50p 2.95n 6n)
rclk clksrc ckin 50
xckin ckin inp inn ck vdd 0 ckin
xck ckload ck vdd 0 sg13g2_inv_2

* The search accepts band 00 only up to the acquire window's top, so VCTRL sits at vwin's upper
* acquire tap less the 15 mV that its trip can sit inside on another die.
xwin vctrl 0 vddwin vlo vhi vddwin 0 vwin
bctrl vctrl 0 v = v(xwin.acqhi) - 15m

* bias and band 00
xbias vctrl vbn vbp ibsink vdd 0 rbias
vib ib ibsink 0
xmib ib ib vdd vdd sg13_lv_pmos w=48u l=1u ng=24 m=1
vb0 b0 0 0
vb1 b1 0 0

* the line under test, its taps loaded by the phase buffers as in the core
xline inp inn vbn vbp b0 b1 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 vdd 0 dline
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

* Clock edges rise at 10, 16 and 22 ns. The third is measured, 20 ns after the supply ramp, which
* is more than seven time constants of the slowest VBP pole.
.option method=trap
.control
set num_threads=1
tran 5p 26n 0 20p
meas tran supply_level find v(vdd) at=21n
let half = supply_level / 2
meas tran line_delay trig v(t0) val=$&half rise=1 td=21n targ v(t8) val=$&half rise=1 td=21n
meas tran window_top avg v(vctrl) from=21n to=26n
let delay_ns = line_delay * 1e9
let vctrl_v = window_top
print delay_ns vctrl_v

* analysis time for the CI's CPU summary
rusage time
.endc
.end
