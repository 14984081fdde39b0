amp_core core: output minus input of the core alone, its bias made in the bench at fast speed
.include cells/amp_core.spice

vdd vdd 0 {vdd}
vin ins 0 0.6
rin ins inp 1k

* tail bias
itail vdd vtail 4.9u
xmt vtail vtail 0 0 sg13_lv_nmos w=13.4u l=2u ng=2 as=4.56p ad=2.55p ps=28.16u pd=14.16u

* PMOS source bias
ib2 vb2 0 2.94u
xmb2 vb2 vb2 vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bleed bias
ibleed vdd vbleed 3.7u
xmbn vbleed vbleed 0 0 sg13_lv_nmos w=8u l=16u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* reference copy
ibp vbp 0 5u
xmin vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PMOS cascode gate
* the vcp branch of bias_dist, with an ideal 5 uA in place of its iref copy into the resistor
xrcp vdd ycp 0 rppd w=1u l=85u b=0
icopy ycp 0 5u
xmcc vcp vcp ycp vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcn vcp vtail 0 0 sg13_lv_nmos w=2.68u l=2u ng=1 as=0.911p ad=0.911p ps=6.04u pd=6.04u

xcore vdd 0 inp out out vtail vbleed vbp vcp vb2 vdd vdd 0 0 vdd amp_core
cl out 0 1n

.options method=gear reltol=1e-4
.control
save v(out) v(inp)
tran 20n 40u
meas tran vout find v(out) at=39u
meas tran vinp find v(inp) at=39u
let core_err = 1000*(vout - vinp)
echo "core_err_mv = $&core_err"
.endc
.end
