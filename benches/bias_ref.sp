refbuf bias_ref: start from the zero-current state, running current and start-up current

vdd vdd 0 {vdd}
vsink sink 0 {vdd-0.6}
xref vdd 0 sink 0 bias_ref

* both gates start where the reference carries no current
.ic v(xref.pgate)={vdd} v(xref.ngate)=0 v(xref.source)=0

.options method=gear reltol=1e-4
.control
save i(vsink) @n.xref.xp_pull.nsg13_lv_pmos[ids] @n.xref.xn_kick.nsg13_lv_nmos[ids]
tran 10n 100u 0 10n uic
let iref = -1e6*i(vsink)
let istart = 1e6*(abs(@n.xref.xp_pull.nsg13_lv_pmos[ids]) + abs(@n.xref.xn_kick.nsg13_lv_nmos[ids]))
meas tran iref_ua find iref at=99u
meas tran istart_ua find istart at=99u
let ihalf = 0.5*iref_ua
meas tran t_half when iref=$&ihalf rise=1
let t_start_us = 1e6*t_half
echo "t_start_us = $&t_start_us"
.endc
.end
