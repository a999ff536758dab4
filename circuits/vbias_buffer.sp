* ----------------------------------------------------------------------------
* vbias_buffer.sp   PMOS source follower driving the starving gates
* ----------------------------------------------------------------------------
.subckt vbias_buffer vloop vbias pbias vdd vss

xsrc  vbias pbias vdd   vdd   sg13_lv_pmos w=1u  l=1u   m=100   $ about 69 uA, half the gate area on pbias of an L = 2 um source
xfol  vss   vloop vbias vbias sg13_lv_pmos w=5u  l=0.13u  m=15   $ weak inversion; 4.6 uA a finger, as the preset replica's finger

* estimated wire load, 0.2 fF/um x 350 um along the folded line
cwire vbias vss 70f
.ends vbias_buffer
