hundel_ctrl through d_cosim: band search driven by flag sources
* Build the library in the run folder, then run this deck there:
*   mkdir -p build/cosim && cd build/cosim
*   ln -sf ../../rtl/hundel_ctrl_cosim.sv hundel_ctrl_cosim.v
*   ngspice vlnggen -- --top-module hundel_ctrl_cosim hundel_ctrl_cosim.v ../../rtl/hundel_ctrl.sv
*     ../../rtl/hundel_sync.sv ../../rtl/hundel_reset_sync.sv ../../rtl/hundel_tap_code.sv
*   ngspice -b ../../tb/cosim.cir
* vlnggen names the library after the first argument that ends in .v, hence the link.
* d_cosim maps the first node of each vector to its most significant bit.

.param vdd=1.2 tck=6.667n

* CK4 at 150 MHz and a reset that releases at 20 ns
vck4  ck4  0 pulse(0 {vdd} 0 50p 50p {tck/2-50p} {tck})
vrstb rstb 0 pwl(0 0 20n 0 20.05n {vdd})

* VLO with LONG until 380 ns, as a line too short for bands 0 and 1 would show them
vvlo   vlo   0 pwl(0 {vdd} 380n {vdd} 380.05n 0)
vlong  long  0 pwl(0 {vdd} 380n {vdd} 380.05n 0)
vshort short 0 0

* VHI for five CK4 cycles at 560 ns, a loss of lock
vvhi vhi 0 pwl(0 0 560n 0 560.05n {vdd} 593n {vdd} 593.05n 0)

* a one-period tap code, PH3..PH0 high
vph0 ph0 0 {vdd}
vph1 ph1 0 {vdd}
vph2 ph2 0 {vdd}
vph3 ph3 0 {vdd}
vph4 ph4 0 0
vph5 ph5 0 0
vph6 ph6 0 0
vph7 ph7 0 0

* register bus idle, status selected
vwrite write 0 0
vaddr1 addr1 0 0
vaddr0 addr0 0 {vdd}
vwdata wdata 0 0

* bridges, with their delays set rather than left at the 1 ns default
abridge_in [ write wdata wdata wdata wdata wdata wdata wdata wdata addr1 addr0
+ ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 short long vhi vlo rstb ck4 ]
+ [ d_write d_wd7 d_wd6 d_wd5 d_wd4 d_wd3 d_wd2 d_wd1 d_wd0 d_addr1 d_addr0
+ d_ph7 d_ph6 d_ph5 d_ph4 d_ph3 d_ph2 d_ph1 d_ph0 d_short d_long d_vhi d_vlo d_rstb d_ck4 ] to_digital
.model to_digital adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p

actrl [ d_write d_wd7 d_wd6 d_wd5 d_wd4 d_wd3 d_wd2 d_wd1 d_wd0 d_addr1 d_addr0
+ d_ph7 d_ph6 d_ph5 d_ph4 d_ph3 d_ph2 d_ph1 d_ph0 d_short d_long d_vhi d_vlo d_rstb d_ck4 ]
+ [ d_acq d_rd7 d_rd6 d_rd5 d_rd4 d_rd3 d_rd2 d_rd1 d_rd0 d_fail d_lock d_pre d_en d_band1 d_band0 ] logic
.model logic d_cosim simulation="./hundel_ctrl_cosim.so"

abridge_out [ d_acq d_rd7 d_rd6 d_rd5 d_rd4 d_rd3 d_rd2 d_rd1 d_rd0 d_fail d_lock d_pre d_en d_band1 d_band0 ]
+ [ acq rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0 fail lock pre en band1 band0 ] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

.control
set num_threads=1
tran 50p 800n

* state at sample times: reset, band 1 precharge, band 1, band 2, locked, restart precharge,
* locked in band 0 after the restart
foreach t 15n 200n 330n 430n 520n 650n 760n
  meas tran b1 find v(band1) at=$t
  meas tran b0 find v(band0) at=$t
  meas tran p find v(pre) at=$t
  meas tran e find v(en) at=$t
  meas tran l find v(lock) at=$t
  meas tran f find v(fail) at=$t
  meas tran a find v(acq) at=$t
  echo "t = $t band = $&b1 $&b0 pre = $&p en = $&e lock = $&l fail = $&f acq = $&a"
end

meas tran first_release when v(pre)=0.6 fall=1
meas tran band1_at when v(band0)=0.6 rise=1
meas tran lock_at when v(lock)=0.6 rise=1
meas tran restart_at when v(lock)=0.6 fall=1
meas tran restart_pre_at when v(pre)=0.6 rise=1 td=560n
meas tran keep_window_at when v(acq)=0.6 fall=1
.endc

.end
