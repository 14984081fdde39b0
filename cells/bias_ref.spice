* refbuf bias reference: constant-gm beta multiplier with a start-up circuit
.subckt bias_ref vdd vss iref

* PMOS mirror, L = 2u so that both branches copy well at different drain voltages
xp_left  ngate pgate vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp_right pgate pgate vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* NMOS pair, one unit against four, W/L = 2 a unit puts 5 uA in moderate inversion
xn_unit  ngate ngate vss    vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn_wide1 pgate ngate source vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn_wide2 pgate ngate source vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn_wide3 pgate ngate source vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn_wide4 pgate ngate source vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* degeneration, 70 squares (18 kohm) give 4.8 uA at tt
xr_source source vss vss rppd w=1u l=70u b=0

* output sink, a copy of the unit
xn_out iref ngate vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* start-up
* 0.3u/40u pull-up, long so that it draws under 0.5 uA at every corner once the reference runs
xp_pull  start vss   vdd   vdd sg13_lv_pmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 4u/2u sense, a unit copy that overpowers the pull-up as soon as the unit carries current
xn_sense start ngate vss     vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 0.5u/1u kick pulls pgate down while start is high and the reference is off
xn_kick  pgate start vss     vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends
