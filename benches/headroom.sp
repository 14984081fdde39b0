refbuf headroom: stage-1 drain-source margins and cascode transconductance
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
foreach sp 0 1
  foreach vi 0.55 0.65
    alterparam speed=$sp
    alterparam vin=$vi
    reset
    op
    let top = v(vdd)
    let sat = v(vsat)
    let mtail = v(xbuf.xcore.t)
    let m1 = v(xbuf.xcore.b) - v(xbuf.xcore.t)
    let m7 = v(xbuf.xcore.d) - v(xbuf.xcore.b)
    let m5 = v(xbuf.xcore.c) - v(xbuf.xcore.d)
    let m3 = top - v(xbuf.xcore.c)
    let m2 = v(xbuf.xcore.f) - v(xbuf.xcore.t)
    let m8 = v(xbuf.xcore.v1) - v(xbuf.xcore.f)
    let m6 = v(xbuf.xcore.e) - v(xbuf.xcore.v1)
    let m4 = top - v(xbuf.xcore.e)
    * smallest margin of each column, less the saturation voltage
    let fbcol = mtail
    if m1 < fbcol
      let fbcol = m1
    end
    if m7 < fbcol
      let fbcol = m7
    end
    if m5 < fbcol
      let fbcol = m5
    end
    if m3 < fbcol
      let fbcol = m3
    end
    let inpcol = mtail
    if m2 < inpcol
      let inpcol = m2
    end
    if m8 < inpcol
      let inpcol = m8
    end
    let above = m6
    if m4 < above
      let above = m4
    end
    let fbcol = 1000*(fbcol - sat)
    let inpcol = 1000*(inpcol - sat)
    let above = 1000*(above - sat)
    let worst = fbcol
    if inpcol < worst
      let worst = inpcol
    end
    if above < worst
      let worst = above
    end
    let gm1 = 1e6*@n.xbuf.xcore.xm1.nsg13_lv_nmos[gm]
    let gmc1 = 1e6*@n.xbuf.xcore.xm6.nsg13_lv_pmos[gm]
    let gmc2 = 1e6*@n.xbuf.xcore.xm8.nsg13_lv_nmos[gm]
    let gmc = gmc1
    if gmc2 < gmc
      let gmc = gmc2
    end
    let ratio = gmc/gm1
    echo "speed $sp inp $vi"
    echo "margin_fb_mv = $&fbcol"
    echo "margin_inp_mv = $&inpcol"
    echo "margin_top_mv = $&above"
    echo "margin_mv = $&worst"
    echo "gm1_us = $&gm1"
    echo "gmc1_us = $&gmc1"
    echo "gmc2_us = $&gmc2"
    echo "gmc_ratio = $&ratio"
  end
end
.endc
.end
