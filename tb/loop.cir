* Hundel closed loop at @frequency_mhz@ MHz, all transistors, hundel_ctrl acting through d_cosim
.include @header@
.include @netlist@
.include @kitcells@
.include @dline@
.include @hundel@
.temp @temp@

* reset and register bus, written by tb/loop.py
.include @stimulus@

* supply through 1 ohm, ramped because the operating point at full supply can fail
vsup supply 0 pwl(0 0 @power_up@ @vdd@)
rsup supply vdd 1

* Reference through 50 ohm. It switches from the early to the late source once, in the middle
* of a low phase, when the step flop below is set, so the next rising edge is the first late one.
vearly early 0 pulse(0 @vdd@ @early_delay@ @edge@ @edge@ @high_time@ @period@)
vlate late 0 pulse(0 @vdd@ @late_delay@ @edge@ @edge@ @high_time@ @period@)
bclock clock_source 0 v = v(step) > @vmid@ ? v(late) : v(early)
rclock clock_source ckin 50

* the IP with 200 fF on each lane
x1 ckin rstb b0 b1 en pre acq ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 long short vlo vhi ck4 vdd 0 hundel
cload0 ph0 0 200f
cload1 ph1 0 200f
cload2 ph2 0 200f
cload3 ph3 0 200f
cload4 ph4 0 200f
cload5 ph5 0 200f
cload6 ph6 0 200f
cload7 ph7 0 200f

* logic inputs; the bridges get explicit delays because XSPICE defaults them to 1 ns
abridge_in [ write wd7 wd6 wd5 wd4 wd3 wd2 wd1 wd0 addr1 addr0
+ ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 short long vhi vlo rstb ck4 ]
+ [ d_write d_wd7 d_wd6 d_wd5 d_wd4 d_wd3 d_wd2 d_wd1 d_wd0 d_addr1 d_addr0
+ d_ph7 d_ph6 d_ph5 d_ph4 d_ph3 d_ph2 d_ph1 d_ph0 d_short d_long d_vhi d_vlo d_rstb d_ck4 ] to_digital
.model to_digital adc_bridge in_low=@in_low@ in_high=@in_high@ rise_delay=10p fall_delay=10p

* hundel_ctrl, built by vlnggen in the run folder; the first node of a vector is its top bit
actrl [ d_write d_wd7 d_wd6 d_wd5 d_wd4 d_wd3 d_wd2 d_wd1 d_wd0 d_addr1 d_addr0
+ d_ph7 d_ph6 d_ph5 d_ph4 d_ph3 d_ph2 d_ph1 d_ph0 d_short d_long d_vhi d_vlo d_rstb d_ck4 ]
+ [ d_acq d_rd7 d_rd6 d_rd5 d_rd4 d_rd3 d_rd2 d_rd1 d_rd0 d_fail d_lock d_pre d_en d_band1 d_band0 ] logic
.model logic d_cosim simulation="@library@"

* Held cycles and step. LOCK runs down a chain of 17 flops on CK4, so the step comes 68 reference
* cycles after LOCK and leaves 64 locked cycles in front of it. A chain on the early reference
* ends the run on its 36th edge after the step, two cycles after the last edge that the step
* response reads.
aheld0 d_lock d_ck4 null null d_held0 d_heldb0 counter_flop
aheld1 d_held0 d_ck4 null null d_held1 d_heldb1 counter_flop
aheld2 d_held1 d_ck4 null null d_held2 d_heldb2 counter_flop
aheld3 d_held2 d_ck4 null null d_held3 d_heldb3 counter_flop
aheld4 d_held3 d_ck4 null null d_held4 d_heldb4 counter_flop
aheld5 d_held4 d_ck4 null null d_held5 d_heldb5 counter_flop
aheld6 d_held5 d_ck4 null null d_held6 d_heldb6 counter_flop
aheld7 d_held6 d_ck4 null null d_held7 d_heldb7 counter_flop
aheld8 d_held7 d_ck4 null null d_held8 d_heldb8 counter_flop
aheld9 d_held8 d_ck4 null null d_held9 d_heldb9 counter_flop
aheld10 d_held9 d_ck4 null null d_held10 d_heldb10 counter_flop
aheld11 d_held10 d_ck4 null null d_held11 d_heldb11 counter_flop
aheld12 d_held11 d_ck4 null null d_held12 d_heldb12 counter_flop
aheld13 d_held12 d_ck4 null null d_held13 d_heldb13 counter_flop
aheld14 d_held13 d_ck4 null null d_held14 d_heldb14 counter_flop
aheld15 d_held14 d_ck4 null null d_held15 d_heldb15 counter_flop
aheld16 d_held15 d_ck4 null null d_held16 d_heldb16 counter_flop
aset [d_held16 d_step] d_set step_or
ainvert d_early d_early_low step_inverter
askeep d_set d_early_low null null d_step d_stepb step_flop
@after_chain@
.model counter_flop d_dff clk_delay=10p set_delay=10p reset_delay=10p
.model step_flop d_dff clk_delay=@quarter@ set_delay=10p reset_delay=10p
.model step_or d_or rise_delay=10p fall_delay=10p
.model step_inverter d_inverter rise_delay=10p fall_delay=10p
abridge_early [early] [d_early] to_digital
abridge_step [d_step d_after@last_after@] [step done] to_analog

* logic outputs with 50 ps edges
abridge_out [ d_acq d_fail d_lock d_pre d_en d_band1 d_band0 ] [ acq fail lock pre en b1 b0 ] to_analog
.model to_analog dac_bridge out_low=0 out_high=@vdd@ out_undef=@vmid@ t_rise=50p t_fall=50p

.option method=trap
.control
set num_threads=1
* XSPICE devices make ngspice drop trtol from 7 to 1, and the edges then ask for about 180
* steps a cycle whatever the maximum step. Keep 7 and let T/100 bound the step instead.
set xtrtol=7
stop when v(done) > @vmid@
save v(ckin) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(x1.fb)
+ v(x1.t0) v(x1.t1) v(x1.t2) v(x1.t3) v(x1.t4) v(x1.t5) v(x1.t6) v(x1.t7) v(x1.t8)
+ v(x1.vctrl) v(long) v(short) v(vlo) v(vhi) v(vdd) i(vsup)
+ v(pre) v(en) v(b1) v(b0) v(lock) v(fail) v(step) v(done)
tran @max_step@ @stop@ 0 @max_step@
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(ckin) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(x1.fb)
+ v(x1.t0) v(x1.t1) v(x1.t2) v(x1.t3) v(x1.t4) v(x1.t5) v(x1.t6) v(x1.t7) v(x1.t8)
+ v(x1.vctrl) v(long) v(short) v(vlo) v(vhi) v(vdd) i(vsup)
+ v(pre) v(en) v(b1) v(b0) v(lock) v(fail) v(step) v(done)
.endc
.end
