refbuf supervisor: supply at which the supervisor trips and at which the line has moved 1 mV
.include cells/refbuf.spice
.param speed=1 vin=0.6

* In a DC sweep armed has no charge to keep, so it falls with vok and the hold never acts:
* the line shows the buffer's own limit, and vok the supervisor's threshold.
vsup vdd 0 {vdd}
erg rgs 0 vdd 0 {speed}
rrg rgs range 10k
vin ins 0 {vin}
rin ins inp 1k

xbuf vdd 0 inp fb out range 0 refbuf
rwire out load 0.2
cl load 0 1n
rsense load fb 0.2

* 1e12 ohm from every node to vss, 1 pA at 1 V: the stacked pull-down and the charge-held armed
* leave nodes that only leakage sets, and at ss_cold the sweep otherwise fell back to a transient
* operating point in 13 of its 30 mismatch samples (1e14 ohm) or 21 of its 34 runs (none)
.options method=gear reltol=1e-4 rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(xbuf.xdist.vok) v(xbuf.ready) v(load) v(inp)
dc vsup 1.1 0.7 -2m
let vok = v(xbuf.xdist.vok)
let ready = v(xbuf.ready)
let err_mv = 1000*(v(load) - v(inp))
wrdata supervisor.dat vok ready err_mv
.endc
.end
