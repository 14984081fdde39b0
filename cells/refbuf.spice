* refbuf top cell: wiring only
.subckt refbuf vdd vss inp fb out range pd
xref  vdd vss iref pd bias_ref
xdist vdd vss iref range vtail vbleed vcp vb2 range_slow ready hold2 assist pdb pd inp bias_dist
xcore vdd vss inp fb out vtail vbleed iref vcp vb2 range_slow ready hold2 assist pdb amp_core

* estimated wire loads of the bias nets
cw1 vtail  vss 20f
cw2 vbleed vss 20f
cw3 iref   vss 20f
cw4 vcp    vss 20f
cw5 vb2    vss 20f
cw6 range_slow vss 20f
cw7 ready  vss 20f
cw8 hold2  vss 20f
cw9 assist vss 20f
cw10 pdb   vss 20f
.ends
