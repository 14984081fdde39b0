refbuf startup: supply ramp from the unpowered state
.include cells/refbuf.spice
.param speed=1 tramp=1m cload=1n

vdd vdd 0 pwl(0 0 {tramp} {vdd})
vrs rgs 0 pwl(0 0 {tramp} {speed*vdd})
rrg rgs range 10k
vin ins 0 0.6
rin ins inp 1k

xbuf vdd 0 inp fb out range 0 refbuf
rwire out load 0.2
cl load 0 {cload}
rsense load fb 0.2

.csparam tstop={tramp+200u}
* 50 steps a ramp at most: 20 ns on the 1 us ramp moves the start-up peak by 0.2 mV and the
* time by 0.01 us against 5 ns (ff_hot, extracted core), at a quarter of the run time
* 0.7 us at most on the 1 ms ramp: with 1 us one run stopped with a timestep too small where
* the supply crosses the supervisor's threshold (ss_cold, fast, signoff run, extracted core)
.csparam tmax={min(tramp/50, 0.7u)}
* Backward Euler: the second-order method stopped with a timestep too small where a 1 ms ramp
* crosses the supply supervisor's threshold (1 to 3 runs in 40 of the schematic). 1e14 ohm from
* every node to vss: without it the run still stopped there once in 40 (ss_cold, low power,
* 200 pF), where the supervisor's stacked pull-down leaves nodes that only leakage sets.
.options method=gear maxord=1 reltol=1e-4 rshunt=1e14
.control
set wr_singlescale
set wr_vecnames
save v(load) v(inp) @n.xbuf.xref.xn_out.nsg13_lv_nmos[ids] i(vdd)
tran $&tmax $&tstop 0 $&tmax uic
let iref_ua = 1e6*@n.xbuf.xref.xn_out.nsg13_lv_nmos[ids]
let idd_ua = -1e6*i(vdd)
wrdata startup.dat v(load) v(inp) iref_ua idd_ua
.endc
.end
