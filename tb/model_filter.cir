* Hundel model bench: filter, bias pole and precharge path with the line as load
.include @header@
.include @netlist@
.include @kitcells@
.include @dline@
.temp @temp@

vdd vdd 0 @vdd@

* filter, bias and line at rest; the 1 kH chokes set the operating point and are open at AC
vpre pre 0 pwl(0 0 1n 0 1.05n @vdd@)
vb0 b0 0 0
vb1 b1 0 0
xlf vcp vctrl pre b0 b1 vdd 0 lf
xbias vctrl vbn vbp ib vdd 0 rbias
xline 0 vdd vbn vbp b0 b1 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 vdd 0 dline
xwvctrl vctrl 0 cparasitic C=15f
xwvbn vbn 0 cparasitic C=30f
xwvbp vbp 0 cparasitic C=30f
vbias bias 0 @vmid@
lbias1 bias vcp 1k
lbias2 bias vctrl 1k

* The pump and vwin are left out because the operating point does not converge with the
* pump's trim loop or with vwin's latches held by a stopped CK. Their input capacitance is
* small beside C1 and C2. IB goes to VDD in place of the pump.
vib ib vdd 0

* test current into VCP
icp 0 vcp dc 0 ac 1

* the line's keepers make its static operating point hard to find
.nodeset v(t0)=0 v(t1)=0 v(t2)=0 v(t3)=0 v(t4)=0 v(t5)=0 v(t6)=0 v(t7)=0 v(t8)=0 v(t9)=0
+ v(xline.tn0)=@vdd@ v(xline.tn1)=@vdd@ v(xline.tn2)=@vdd@ v(xline.tn3)=@vdd@ v(xline.tn4)=@vdd@ v(xline.tn5)=@vdd@ v(xline.tn6)=@vdd@ v(xline.tn7)=@vdd@ v(xline.tn8)=@vdd@ v(xline.tn9)=@vdd@

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* filter and bias response at the bottom, middle and top of the window
@ac_runs@

* precharge from below the window in each band, PRE rising at 1 ns
alter vbias dc = @vstart@
@pre_runs@
.endc
.end
