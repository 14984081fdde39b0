refbuf headroom: stage-1 drain-source and saturation voltages at both speeds and both ends of the input range
.include cells/refbuf.spice
.param speed=1 vin=0.6

vdd vdd 0 {vdd}
vrs range 0 {speed*vdd}
vin inp 0 {vin}
xbuf vdd 0 inp out out range 0 refbuf
cl out 0 1n

* Each stage-1 device has a replica of its size whose terminals copy the core's nets, so the
* kit model gives its saturation voltage from node voltages alone, which the layout keeps.
bvtail  gvtail  0 v=v(xbuf.vtail)
bvbleed gvbleed 0 v=v(xbuf.vbleed)
bvcp    gvcp    0 v=v(xbuf.vcp)
bvcn    gvcn    0 v=v(xbuf.xcore.vcn)
bt      nt      0 v=v(xbuf.xcore.t)
bb      nb      0 v=v(xbuf.xcore.b)
bf      nf      0 v=v(xbuf.xcore.f)
bd      nd      0 v=v(xbuf.xcore.d)
bc      nc      0 v=v(xbuf.xcore.c)
be      ne      0 v=v(xbuf.xcore.e)
bv1     nv1     0 v=v(xbuf.xcore.v1)

* tail, pair and bleed
xr0  nt   gvtail  0   0   sg13_lv_nmos w=13.4u l=2u ng=2 as=4.56p ad=2.55p ps=28.16u pd=14.16u
xr1  nb   out     nt  0   sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr2  nf   inp     nt  0   sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrb1 nb   gvbleed 0   0   sg13_lv_nmos w=8u l=16u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrb2 nf   gvbleed 0   0   sg13_lv_nmos w=8u l=16u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* cascodes and mirror
xr7  nd   gvcn    nb  0   sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xr8  nv1  gvcn    nf  0   sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xr3  nc   nd      vdd vdd sg13_lv_pmos w=128u l=1u ng=32 as=25.5p ad=24.3p ps=148.8u pd=140.2u
xr4  ne   nd      vdd vdd sg13_lv_pmos w=128u l=1u ng=32 as=25.5p ad=24.3p ps=148.8u pd=140.2u
xr5  nd   gvcp    nc  vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xr6  nv1  gvcp    ne  vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

.options method=gear reltol=1e-4
.control
echo -n "speed vin" > headroom.dat
foreach dev 0 1 2 b1 b2 7 8 3 4 5 6
  echo -n " xm{$dev}_vds xm{$dev}_vdss" >> headroom.dat
end
echo "" >> headroom.dat

foreach sp 0 1
  foreach vi 0.55 0.65
    alterparam speed=$sp
    alterparam vin=$vi
    reset
    op
    echo -n "$sp $vi" >> headroom.dat
    foreach dev 0 1 2 b1 b2 7 8
      let vds = @n.xr{$dev}.nsg13_lv_nmos[vds]
      let vdss = @n.xr{$dev}.nsg13_lv_nmos[vdss]
      echo -n " $&vds $&vdss" >> headroom.dat
    end
    foreach dev 3 4 5 6
      let vds = @n.xr{$dev}.nsg13_lv_pmos[vds]
      let vdss = @n.xr{$dev}.nsg13_lv_pmos[vdss]
      echo -n " $&vds $&vdss" >> headroom.dat
    end
    echo "" >> headroom.dat
  end
end
.endc
.end
