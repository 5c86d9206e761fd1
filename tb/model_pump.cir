* Hundel model bench: pump source and sink current against VCP, and stray charge, in every band
.include @header@
.include @netlist@
.include @kitcells@
.temp @temp@

vdd vdd 0 @vdd@

* VCTRL drives the bias, and VCP sits at the same voltage behind an ammeter
vctrl vctrl 0 @vmid@
vcp vctrl vcp 0
xbias vctrl vbn vbp ib vdd 0 rbias

* pump switches, each line from its own source through an equal pair of kit inverters
vup upsrc 0 0 pulse(0 @vdd@ @pulse_start@ 50p 50p @pulse_width@ @period@)
vupb upbsrc 0 @vdd@ pulse(@vdd@ 0 @pulse_start@ 50p 50p @pulse_width@ @period@)
vdn dnsrc 0 0 pulse(0 @vdd@ @pulse_start@ 50p 50p @pulse_width@ @period@)
vdnb dnbsrc 0 @vdd@ pulse(@vdd@ 0 @pulse_start@ 50p 50p @pulse_width@ @period@)
xiup upn upsrc vdd 0 sg13g2_inv_1
xoup up upn vdd 0 sg13g2_inv_2
xiupb upbn upbsrc vdd 0 sg13g2_inv_1
xoupb upb upbn vdd 0 sg13g2_inv_2
xidn dnn dnsrc vdd 0 sg13g2_inv_1
xodn dn dnn vdd 0 sg13g2_inv_2
xidnb dnbn dnbsrc vdd 0 sg13g2_inv_1
xodnb dnb dnbn vdd 0 sg13g2_inv_2
vb0 b0 0 0
vb1 b1 0 0
xcp up upb dn dnb b0 b1 ib vcp vdd 0 cp

.option method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3
  let bit0 = $code % 2
  let bit1 = floor($code / 2)
  alter vb0 dc = bit0 * @vdd@
  alter vb1 dc = bit1 * @vdd@

  * UP held on: the current out of the pump is the source
  alter vup dc = @vdd@
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = @vdd@
  dc vctrl @vstart@ @vstop@ @vstep@
  wrdata source_$code i(vcp)
  * DN held on
  alter vup dc = 0
  alter vupb dc = @vdd@
  alter vdn dc = @vdd@
  alter vdnb dc = 0
  dc vctrl @vstart@ @vstop@ @vstep@
  wrdata sink_$code i(vcp)

  * UP and DN pulsed together at the middle of the window
  tran @tran_step@ @tran_stop@
  wrdata charge_$code i(vcp)
end
.endc
.end
