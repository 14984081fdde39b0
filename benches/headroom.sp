refbuf headroom: stage-1 operating points at both speeds and both ends of the input range
.include cells/refbuf.spice
.param speed=1 vin=0.6

vdd vdd 0 {vdd}
vrs range 0 {speed*vdd}
vin inp 0 {vin}
xbuf vdd 0 inp out out range refbuf
cl out 0 1n

* four thermal voltages, the least drain-source voltage that holds a device in saturation
bsat vsat 0 v=4*8.617e-5*(temper+273.15)

.options method=gear reltol=1e-4
.control
echo "speed vin vdd vsat t b d c f v1 e gm1 gm6 gm8" > headroom.dat
foreach sp 0 1
  foreach vi 0.55 0.65
    alterparam speed=$sp
    alterparam vin=$vi
    reset
    op
    let top = v(vdd)
    let sat = v(vsat)
    let nt = v(xbuf.xcore.t)
    let nb = v(xbuf.xcore.b)
    let nd = v(xbuf.xcore.d)
    let nc = v(xbuf.xcore.c)
    let nf = v(xbuf.xcore.f)
    let nv1 = v(xbuf.xcore.v1)
    let ne = v(xbuf.xcore.e)
    let gm1 = @n.xbuf.xcore.xm1.nsg13_lv_nmos[gm]
    let gm6 = @n.xbuf.xcore.xm6.nsg13_lv_pmos[gm]
    let gm8 = @n.xbuf.xcore.xm8.nsg13_lv_nmos[gm]
    echo "$sp $vi $&top $&sat $&nt $&nb $&nd $&nc $&nf $&nv1 $&ne $&gm1 $&gm6 $&gm8" >> headroom.dat
  end
end
.endc
.end
