* pdcp operating point: vwin's keep and acquire references and the pump's DC currents at each bias point
${head}

vsup vdd 0 {vdd}
vup_on up_on 0 {vdd}
vup_off up_off 0 0

* window comparator, clock held low and ACQ high: the keep references are read on the ladder, and
* the acquire references at the comparators' inputs through the tap switches
vwinin winin 0 0.6
xwin winin 0 vdd vlo vhi vdd 0 vwin

* at each bias point one pump with UP and DN both on and one with DN alone, VCP held by a
* source that reads its current; VCTRL feeds rbias from its own source
${probes}

.control
set num_threads=1
op
let low = v(xwin.reflo)
let high = v(xwin.refhi)
let acquire_low = v(xwin.lotap)
let acquire_high = v(xwin.hitap)
echo "pdcp_window $$&low $$&high $$&acquire_low $$&acquire_high"
${prints}
.endc
.end
