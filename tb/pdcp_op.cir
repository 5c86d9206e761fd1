* pdcp operating point: vwin's reference levels and the pump's DC currents at each bias point
${head}

vsup vdd 0 {vdd}
vup_on up_on 0 {vdd}
vup_off up_off 0 0

* window comparator, clock held low: only its two reference levels are read
vwinin winin 0 0.6
xwin winin 0 0 vlo vhi vdd 0 vwin

* at each bias point one pump with UP and DN both on and one with DN alone, VCP held by a
* source that reads its current; VCTRL feeds rbias from its own source
${probes}

.control
set num_threads=1
op
let low = v(xwin.reflo)
let high = v(xwin.refhi)
echo "pdcp_window $$&low $$&high"
${prints}
.endc
.end
