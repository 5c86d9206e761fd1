* Hundel behavioural leaf cells, same names and port orders as the transistor cells

* Analog nodes are driven by B-source current pairs from VDD and to VSS, so charging
* current shows up in the supply. Logic inputs are divided by the local supply before
* the adc_bridge, so every threshold sits at mid-rail at any corner voltage. Every
* XSPICE model carries explicit delays because they default to 1 ns.

* The saturating drivers leave some nodes with almost no conductance at the first Newton
* steps, which can stop the operating point when transistor cells are mixed in. A 1 Gohm
* shunt on every node avoids it and costs about 1 nA.
.option rshunt=1e9

* shared digital models
.model bh_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model bh_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=30p t_fall=30p)
.model bh_one d_pullup(load=0)
.model bh_inv d_inverter(rise_delay=10p fall_delay=10p input_load=0)
.model bh_or d_or(rise_delay=10p fall_delay=10p input_load=0)
.model bh_flop d_dff(clk_delay=100p set_delay=100p reset_delay=100p rise_delay=1p fall_delay=1p
+ ic=0 data_load=0 clk_load=0 set_load=0 reset_load=0)

* reset delay of the detector, sets the UP and DN overlap near 0.3 ns
.model bh_and_reset d_and(rise_delay=200p fall_delay=10p input_load=0)

.subckt ckin CKIN INP INN CK VDD VSS
.param drive=300u
Cckin CKIN VSS 5f
Bpup VDD INP I = drive*0.5*(1+tanh((V(CKIN,VSS)-0.5*V(VDD,VSS))/0.03))*tanh(V(VDD,INP)/0.1)
Bpdn INP VSS I = drive*0.5*(1-tanh((V(CKIN,VSS)-0.5*V(VDD,VSS))/0.03))*tanh(V(INP,VSS)/0.1)
Cinp INP VSS 15f
Rhinp INP VSS 50meg
Bnup VDD INN I = drive*0.5*(1-tanh((V(CKIN,VSS)-0.5*V(VDD,VSS))/0.03))*tanh(V(VDD,INN)/0.1)
Bndn INN VSS I = drive*0.5*(1+tanh((V(CKIN,VSS)-0.5*V(VDD,VSS))/0.03))*tanh(V(INN,VSS)/0.1)
Cinn INN VSS 15f
Rhinn INN VSS 50meg
Bkup VDD CK I = drive*0.5*(1+tanh((V(CKIN,VSS)-0.5*V(VDD,VSS))/0.03))*tanh(V(VDD,CK)/0.1)
Bkdn CK VSS I = drive*0.5*(1-tanh((V(CKIN,VSS)-0.5*V(VDD,VSS))/0.03))*tanh(V(CK,VSS)/0.1)
Cck CK VSS 15f
Rhck CK VSS 50meg
.ends ckin

* Starved cell. The node current follows (V - 0.30)^1.5 of the starving gate and is
* divided by 1 + load units, so the band delays go 1 : 2 : 3 : 4. The pull-up reads VBP
* and the pull-down VBN, so a swapped or floating bias line shows as skewed edges.
.subckt dcell INP INN OUTP OUTN VBN VBP B0 B1 VDD VSS
.param vth=0.30 kcell=429u cnode=20f
Cinp INP VSS 2f
Cinn INN VSS 2f

* band load units, 0 to 3
Bunits units 0 V = 0.5*(1+tanh((V(B0,VSS)-0.5*V(VDD,VSS))/0.05)) + (1+tanh((V(B1,VSS)-0.5*V(VDD,VSS))/0.05))

* starving currents, softplus keeps the overdrive positive and finite
Bidn idn 0 V = kcell*pow((max(V(VBN,VSS)-vth,0)+0.02*ln(1+exp(-abs(V(VBN,VSS)-vth)/0.02))), 1.5)/(1+V(units))
Biup iup 0 V = kcell*pow((max(V(VDD,VBP)-vth,0)+0.02*ln(1+exp(-abs(V(VDD,VBP)-vth)/0.02))), 1.5)/(1+V(units))
Rbidn idn 0 1meg
Rbiup iup 0 1meg
Rbunits units 0 1meg

* outputs
Bpup VDD OUTP I = V(iup)*0.5*(1+tanh(V(INP,INN)/0.15))*tanh(V(VDD,OUTP)/0.1)
Bpdn OUTP VSS I = V(idn)*0.5*(1-tanh(V(INP,INN)/0.15))*tanh(V(OUTP,VSS)/0.1)
Coutp OUTP VSS cnode
Rhoutp OUTP VSS 50meg
Bnup VDD OUTN I = V(iup)*0.5*(1-tanh(V(INP,INN)/0.15))*tanh(V(VDD,OUTN)/0.1)
Bndn OUTN VSS I = V(idn)*0.5*(1+tanh(V(INP,INN)/0.15))*tanh(V(OUTN,VSS)/0.1)
Coutn OUTN VSS cnode
Rhoutn OUTN VSS 50meg
.ends dcell

.subckt pbuf IN OUT VDD VSS
.param drive=3m
Cin IN VSS 5f
Bup VDD OUT I = drive*0.5*(1+tanh((V(IN,VSS)-0.5*V(VDD,VSS))/0.08))*tanh(V(VDD,OUT)/0.1)
Bdn OUT VSS I = drive*0.5*(1-tanh((V(IN,VSS)-0.5*V(VDD,VSS))/0.08))*tanh(V(OUT,VSS)/0.1)
Cout OUT VSS 10f
Rhout OUT VSS 50meg
.ends pbuf

* Start-controlled detector. The FB flop is held in reset while EN is low, and the REF
* flop until the first FB edge after EN has set the arm flop.
.subckt scpd REF FB PH7 TAP9 EN UP UPB DN DNB LONG SHORT VDD VSS
Cref REF VSS 3f
Cfb FB VSS 3f
Cph7 PH7 VSS 3f
Ctap9 TAP9 VSS 3f

* inputs to logic
Bref nref 0 V = V(REF,VSS)/max(V(VDD,VSS),0.1)
Bfb nfb 0 V = V(FB,VSS)/max(V(VDD,VSS),0.1)
Bph7 nph7 0 V = V(PH7,VSS)/max(V(VDD,VSS),0.1)
Btap9 ntap9 0 V = V(TAP9,VSS)/max(V(VDD,VSS),0.1)
Ben nen 0 V = V(EN,VSS)/max(V(VDD,VSS),0.1)
Aadc [nref nfb nph7 ntap9 nen] [dref dfb dph7 dtap9 den] bh_adc
Aone done bh_one
Aenb den denb bh_inv

* start control
Aarm done dfb NULL denb darm darmb bh_flop

* phase-frequency detector
Aup done dref NULL dupreset dup dupb bh_flop
Adn done dfb NULL ddnreset ddn ddnb bh_flop
Areset [dup ddn] dreset bh_and_reset
Aupreset [dreset darmb] dupreset bh_or
Adnreset [dreset denb] ddnreset bh_or

* long and short samplers
Aph7b dph7 dph7b bh_inv
Along dph7b dref NULL NULL dlong dlongb bh_flop
Ashort dtap9 dref NULL NULL dshort dshortb bh_flop

* outputs at the local supply
Adac [dup dupb ddn ddnb dlong dshort] [aup aupb adn adnb along ashort] bh_dac
Bup oup VSS V = V(aup)*V(VDD,VSS)
Bupb oupb VSS V = V(aupb)*V(VDD,VSS)
Bdn odn VSS V = V(adn)*V(VDD,VSS)
Bdnb odnb VSS V = V(adnb)*V(VDD,VSS)
Blong olong VSS V = V(along)*V(VDD,VSS)
Bshort oshort VSS V = V(ashort)*V(VDD,VSS)
Rup oup UP 100
Rupb oupb UPB 100
Rdn odn DN 100
Rdnb odnb DNB 100
Rlong olong LONG 100
Rshort oshort SHORT 100
.ends scpd

* Pump of IB times the band weight 14, 8, 5 and 4 units over 14 (cp's legs). The IB pin is a
* 1 kohm load from VDD in place of the diode, and the current is read back from its drop.
.subckt cp UP UPB DN DNB B0 B1 IB VCP VDD VSS
Rib VDD IB 1k
Cup UP VSS 2f
Cupb UPB VSS 2f
Cdn DN VSS 2f
Cdnb DNB VSS 2f

* band weight
Bunits units 0 V = 0.5*(1+tanh((V(B0,VSS)-0.5*V(VDD,VSS))/0.05)) + (1+tanh((V(B1,VSS)-0.5*V(VDD,VSS))/0.05))
* the cubic through 1, 8/14, 5/14 and 4/14 at 0 to 3 units
Bicp icp 0 V = V(VDD,IB)/1k*(84-47*V(units)+12*V(units)*V(units)-V(units)*V(units)*V(units))/84
Rbunits units 0 1meg
Rbicp icp 0 1meg

* steered branches
Bsource VDD VCP I = V(icp)*0.5*(1+tanh(V(UP,UPB)/0.1))*tanh(V(VDD,VCP)/0.1)
Bsink VCP VSS I = V(icp)*0.5*(1+tanh(V(DN,DNB)/0.1))*tanh(V(VCP,VSS)/0.1)
.ends cp

* C1 + C2 = 2 pF, R2 C2 pole near 200 MHz
* PRE pulls both nodes to 0.75 V, a little above the window's top, in band 00 and to 80 mV more
* in bands 01 to 11 (lf's upper ladder tap)
.subckt lf VCP VCTRL PRE B0 B1 VDD VSS
.param vpre=0.75 vpreup=0.83
C1 VCP VSS 1.5p
R2 VCP VCTRL 2k
C2 VCTRL VSS 0.5p
Cpre PRE VSS 2f
* b00 is 1 in band 00 only (both bits low), the nor2 decode of lf
Bb00 b00 VSS V = 0.5*(1-tanh((V(B0,VSS)-0.5*V(VDD,VSS))/0.05))*0.5*(1-tanh((V(B1,VSS)-0.5*V(VDD,VSS))/0.05))
Rb00 b00 VSS 1meg
Blevel level VSS V = vpreup+V(b00)*(vpre-vpreup)
Rlevel level VSS 1meg
Bpre1 VSS VCP I = 0.5*(1+tanh((V(PRE,VSS)-0.5*V(VDD,VSS))/0.05))*(V(level)-V(VCP,VSS))/1k
Bpre2 VSS VCTRL I = 0.5*(1+tanh((V(PRE,VSS)-0.5*V(VDD,VSS))/0.05))*(V(level)-V(VCTRL,VSS))/1k
.ends lf

* VBN copies VCTRL and VBP mirrors it from VDD. IB sinks one cell current, 50 uA at
* VBN = 0.60 V.
.subckt rbias VCTRL VBN VBP IB VDD VSS
.param vth=0.30 iref=50u vref=0.60
Bvbn vbn_drive VSS V = V(VCTRL,VSS)
Rvbn vbn_drive VBN 1k
Bvbp vbp_drive VSS V = V(VDD,VSS)-V(VCTRL,VSS)
Rvbp vbp_drive VBP 1k
Bib IB VSS I = iref*pow((max(V(VBN,VSS)-vth,0)+0.02*ln(1+exp(-abs(V(VBN,VSS)-vth)/0.02)))/(vref-vth), 1.5)*tanh(V(IB,VSS)/0.1)
.ends rbias

* Window flags sampled on the rising CK edge: keep trips 0.50 V and 0.70 V at tt with ACQ low,
* acquire trips 0.513 V and 0.683 V with ACQ high
.subckt vwin VCTRL CK ACQ VLO VHI VDD VSS
.param low=0.50 high=0.70 low_acq=0.513 high_acq=0.683
Cck CK VSS 3f
Cacq ACQ VSS 2f
Bck nck 0 V = V(CK,VSS)/max(V(VDD,VSS),0.1)
Bsel nsel 0 V = 0.5*(1+tanh((V(ACQ,VSS)-0.5*V(VDD,VSS))/0.02))
Blow nlow 0 V = 0.5*(1+tanh((low+(low_acq-low)*V(nsel)-V(VCTRL,VSS))/0.005))
Bhigh nhigh 0 V = 0.5*(1+tanh((V(VCTRL,VSS)-high-(high_acq-high)*V(nsel))/0.005))
Aadc [nck nlow nhigh] [dck dlow dhigh] bh_adc
Alow dlow dck NULL NULL dvlo dvlob bh_flop
Ahigh dhigh dck NULL NULL dvhi dvhib bh_flop
Adac [dvlo dvhi] [avlo avhi] bh_dac
Bvlo ovlo VSS V = V(avlo)*V(VDD,VSS)
Bvhi ovhi VSS V = V(avhi)*V(VDD,VSS)
Rvlo ovlo VLO 100
Rvhi ovhi VHI 100
.ends vwin

* two ripple toggles, reset while RSTB is low
.subckt div4 CK RSTB CK4 VDD VSS
Cck CK VSS 3f
Crstb RSTB VSS 2f
Bck nck 0 V = V(CK,VSS)/max(V(VDD,VSS),0.1)
Brstb nrstb 0 V = V(RSTB,VSS)/max(V(VDD,VSS),0.1)
Aadc [nck nrstb] [dck drstb] bh_adc
Areset drstb dreset bh_inv
Ahalf dhalfb dck NULL dreset dhalf dhalfb bh_flop
Aquarter dquarterb dhalf NULL dreset dquarter dquarterb bh_flop
Adac [dquarter] [ack4] bh_dac
Bck4 ock4 VSS V = V(ack4)*V(VDD,VSS)
Rck4 ock4 CK4 100
.ends div4
