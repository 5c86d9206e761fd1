* Finger test cell: drain and gate capacitance of four drawn devices in four descriptions
.include ../build/fingers/forms.spice

* Each description stands twice, once with every drain and once with every gate on its own
* 1 V AC source at 10 MHz, the other terminals held at their DC levels. The devices are on with
* the drain at half supply.
vdd vdd 0 {vdd}
vmid mid 0 {vdd / 2}

.subckt drains n4 n2 p4 p6 mid
vn4 n4 mid 0 ac 1
vn2 n2 mid 0 ac 1
vp4 p4 mid 0 ac 1
vp6 p6 mid 0 ac 1
.ends

.subckt gates n4 n2 p4 p6 vdd
vn4 n4 vdd 0 ac 1
vn2 n2 vdd 0 ac 1
vp4 p4 0 0 ac 1
vp6 p6 0 0 ac 1
.ends

* schematic (ng fingers, pre_layout=1), Magic's separate fingers, the fingers merged with ng,
* the merged sums with ng=1, and the cell as signoff extracts it (separate fingers with wiring)
xsch_d dn4s vdd 0 dn2s vdd 0 dp4s 0 vdd dp6s 0 vdd vdd 0 fingers_schematic
xsep_d dn4e vdd 0 dn2e vdd 0 dp4e 0 vdd dp6e 0 vdd vdd 0 fingers_separate
xmrg_d dn4m vdd 0 dn2m vdd 0 dp4m 0 vdd dp6m 0 vdd vdd 0 fingers_merged
xone_d dn4o vdd 0 dn2o vdd 0 dp4o 0 vdd dp6o 0 vdd vdd 0 fingers_single
xmag_d dn4w vdd 0 dn2w vdd 0 dp4w 0 vdd dp6w 0 vdd vdd 0 fingers
xdsch dn4s dn2s dp4s dp6s mid drains
xdsep dn4e dn2e dp4e dp6e mid drains
xdmrg dn4m dn2m dp4m dp6m mid drains
xdone dn4o dn2o dp4o dp6o mid drains
xdmag dn4w dn2w dp4w dp6w mid drains

xsch_g mid gn4s 0 mid gn2s 0 mid gp4s vdd mid gp6s vdd vdd 0 fingers_schematic
xsep_g mid gn4e 0 mid gn2e 0 mid gp4e vdd mid gp6e vdd vdd 0 fingers_separate
xmrg_g mid gn4m 0 mid gn2m 0 mid gp4m vdd mid gp6m vdd vdd 0 fingers_merged
xone_g mid gn4o 0 mid gn2o 0 mid gp4o vdd mid gp6o vdd vdd 0 fingers_single
xmag_g mid gn4w 0 mid gn2w 0 mid gp4w vdd mid gp6w vdd vdd 0 fingers
xgsch gn4s gn2s gp4s gp6s vdd gates
xgsep gn4e gn2e gp4e gp6e vdd gates
xgmrg gn4m gn2m gp4m gp6m vdd gates
xgone gn4o gn2o gp4o gp6o vdd gates
xgmag gn4w gn2w gp4w gp6w vdd gates

.control
set num_threads=1
op
foreach form sch sep mrg one mag
  foreach device n4 n2 p4 p6
    let current = abs(i(v.xd{$form}.v{$device})) * 1e6
    echo "{$form}_{$device}_id_ua = $&current"
  end
end

ac lin 1 10meg 10meg
let omega = 2 * pi * 10e6
foreach form sch sep mrg one mag
  foreach device n4 n2 p4 p6
    let cdrain = -imag(i(v.xd{$form}.v{$device})) / omega * 1e15
    let cgate = -imag(i(v.xg{$form}.v{$device})) / omega * 1e15
    echo "{$form}_{$device}_cdd_ff = $&cdrain"
    echo "{$form}_{$device}_cgg_ff = $&cgate"
  end
end
rusage time
.endc
.end
