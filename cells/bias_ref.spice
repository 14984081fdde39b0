* refbuf bias reference: constant-gm beta multiplier with a start-up circuit
.subckt bias_ref vdd vss iref pd

* PMOS mirror
* 16u/4u in 4u fingers: long for a high output resistance, wide so that its Vsg leaves the
* wide devices' cascode its drain-source voltage at 1.08 V
xp_left  ngate pgate vdd vdd sg13_lv_pmos w=16u l=4u ng=4 as=3.4p ad=2.4p ps=23.4u pd=14.4u
xp_right pgate pgate vdd vdd sg13_lv_pmos w=16u l=4u ng=4 as=3.4p ad=2.4p ps=23.4u pd=14.4u

* NMOS pair, one unit against four
* 16u/2u in 4u fingers keeps a unit in weak inversion at 5 uA, so iref*R stays near nUT ln4
xn_unit  ngate ngate vss    vss sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xn_wide1 w     ngate source vss sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xn_wide2 w     ngate source vss sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xn_wide3 w     ngate source vss sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xn_wide4 w     ngate source vss sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* degeneration, 45.2 squares give 4.2 uA at tt
xr_source source vss vss rppd w=1u l=45.2u b=0

* NMOS cascodes
* Without them the wide devices and the output copy took the supply on their drains, and iref
* moved by 38 %/V of vdd (5.5 %/V with them, DC sweep at tt), which every stage current followed. Their gate ngc comes from a
* copy of the branch current into two stacked unit diodes, outside the loop, because a
* diode stacked inside it kept ngspice's operating point from converging at ss_cold.
xn_wcas  pgate ngc   w      vss sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xp_bias  ngc   pgate vdd    vdd sg13_lv_pmos w=16u l=4u ng=4 as=3.4p ad=2.4p ps=23.4u pd=14.4u
xn_stack ngc   ngc   stack  vss sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xn_base  stack stack vss    vss sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* output sink, a cascoded copy of the unit
xn_ocas  iref  ngc   drain  vss sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xn_out   drain ngate vss    vss sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* start-up
* 0.3u/40u pull-up, long so that it draws under 0.5 uA at every corner once the reference runs.
* Its gate is pd, so power-down switches the start-up path off rather than clamping start
* against a pull-up that keeps drawing.
xp_pull  start pd    vdd   vdd sg13_lv_pmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* sense, a unit copy that overpowers the pull-up as soon as the unit carries current
xn_sense start ngate vss     vss sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
* 0.5u/1u kick pulls pgate down while start is high and the reference is off
xn_kick  pgate start vss     vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* power-down
* ngate and ngc to vss and pgate to vdd take the loop to its zero-current state. Left to its
* diode, pgate settled where the PMOS carried the wide NMOS units' leakage, and the two copies
* of it tripled that (0.9 uA at ff_hot, operating point of the schematic in power-down). start is held low so
* that the kick does not pull pgate against the pull-up.
* 0.3u/0.5u, strong against the 5 uA branches
xn_pdg   ngate pd    vss     vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn_pdc   ngc   pd    vss     vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn_pds   start pd    vss     vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp_pdp   pgate pdb   vdd     vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.5u/0.13u and 0.3u/0.13u inverter, the range inverter's sizes
xp_pdi   pdb   pd    vdd     vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn_pdi   pdb   pd    vss     vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends
