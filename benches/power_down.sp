refbuf power_down: the buffer settled, pd high for 10 us, then low, with the input present
.include cells/refbuf.spice
.param speed=1 cload=1n pdcase=1

* pdcase  the line while pd is high
*  1      left on its decoupling capacitor
*  2      set to 0.5 V through a switch, as after a long sleep, opened 2 us before the wake
*  3      set to 0 V the same way, as after a very long sleep
*  4      left on its capacitor, pd high for 100 ns only, just before the wake
.param twake = 13u
.param tpd = {pdcase == 4 ? twake - 100n : 3u}
.param tstop = {twake + 20u}
.param vline = {pdcase == 3 ? 0 : 0.5}
.param swon = {pdcase == 2 || pdcase == 3 ? 1 : 0}

vdd vdd 0 {vdd}
* pd from the chip's logic, 10 ns edges
vpd pd 0 pwl(0 0 {tpd} 0 {tpd+10n} {vdd} {twake} {vdd} {twake+10n} 0)
vrg rgs 0 {speed*vdd}
rrg rgs range 10k
vin ins 0 0.6
rin ins inp 1k

xbuf vdd 0 inp fb out range pd refbuf
rwire out load 0.2
cl load 0 {cload}
rsense load fb 0.2

* the discharge switch: 100 ohm closed, 1 Tohm open, closed from 1 us after pd rises until
* 2 us before the wake
vctl ctl 0 pwl(0 0 4u 0 4.1u {swon} {twake-2u} {swon} {twake-1.9u} 0)
vset set 0 {vline}
sdis load set ctl 0 dischg
.model dischg sw vt=0.5 vh=0.1 ron=100 roff=1e12

.csparam tstop={tstop}
.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(load) v(inp) i(vdd)
tran 10n $&tstop 0 20n
let idd_ua = -1e6*i(vdd)
wrdata power_down.dat v(load) v(inp) idd_ua
.endc
.end
