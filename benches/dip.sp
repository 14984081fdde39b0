refbuf dip: supply dips and supply steps with the buffer settled and the input present
.include cells/refbuf.spice
.param speed=1 cload=1n dip=1

* dip   supply                         edges    low for
*  1    vdd to 0 V and back            100 ns   1 us
*  2    vdd to 0 V and back            100 ns   20 us
*  3    vdd to 0.7 V and back          100 ns   5 us
*  4    vdd to 1.0 V and back          100 ns   5 us
*  5    vdd to 0.7 V and back          1 us     1 us
*  6    1.32 V to 1.08 V, stays        100 ns
*  7    1.08 V to 1.32 V, stays        100 ns
*  8    1.32 V to 1.08 V, stays        1 us
*  9    1.08 V to 1.32 V, stays        1 us
.param vnominal = {vdd}
.param step = {dip >= 6}
.param vstart = {step ? (dip == 7 || dip == 9 ? 1.08 : 1.32) : vnominal}
.param vlow = {dip <= 2 ? 0 : dip == 4 ? 1.0 : dip <= 5 ? 0.7 : (dip == 7 || dip == 9 ? 1.32 : 1.08)}
.param vend = {step ? vlow : vstart}
.param edge = {dip == 5 || dip >= 8 ? 1u : 100n}
.param low = {dip == 2 ? 20u : dip == 1 || dip == 5 ? 1u : step ? 1u : 5u}

* The first edge starts at 3 us. The record ends 20 us after the last edge, which the post
* script reads back from the record's end. The 1 ohm stands for the supply's own source
* impedance, so the pin also sags with the buffer's current.
.param first = 3u
.param last = {step ? first + edge : first + 2*edge + low}
.param tstop = {last + 20u}
vsup sup 0 pwl(0 {vstart} {first} {vstart} {first+edge} {vlow} {first+edge+low} {vlow}
+ {first+2*edge+low} {vend})
rsup sup vdd 1

* range follows the supply pin in fast speed, as a pin tied to vdd does
erg rgs 0 vdd 0 {speed}
rrg rgs range 10k
vin ins 0 0.6
rin ins inp 1k

xbuf vdd 0 inp fb out range 0 refbuf
rwire out load 0.2
cl load 0 {cload}
rsense load fb 0.2


.csparam tstop={tstop}
.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(load) v(vdd)
tran 10n $&tstop 0 20n
wrdata dip.dat v(load) v(vdd)
.endc
.end
