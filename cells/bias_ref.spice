* refbuf bias reference: constant-gm beta multiplier with a start-up circuit
.subckt bias_ref vdd vss iref

* PMOS mirror, L = 2u so that both branches copy well at different drain voltages
xp_left  ngate pgate vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp_right pgate pgate vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* NMOS pair, one unit against four
* 16u/2u in 4u fingers keeps a unit in weak inversion at 5 uA, so iref*R stays near nUT ln4
xn_unit  ngate ngate vss    vss sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xn_wide1 pgate ngate source vss sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xn_wide2 pgate ngate source vss sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xn_wide3 pgate ngate source vss sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xn_wide4 pgate ngate source vss sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* degeneration, 57 squares give 5 uA at tt
xr_source source vss vss rppd w=1u l=57u b=0

* output sink, a copy of the unit
xn_out iref ngate vss vss sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* start-up
* 0.3u/40u pull-up, long so that it draws under 0.5 uA at every corner once the reference runs
xp_pull  start vss   vdd   vdd sg13_lv_pmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* sense, a unit copy that overpowers the pull-up as soon as the unit carries current
xn_sense start ngate vss     vss sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
* 0.5u/1u kick pulls pgate down while start is high and the reference is off
xn_kick  pgate start vss     vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends
