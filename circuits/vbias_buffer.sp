* ----------------------------------------------------------------------------
* vbias_buffer.sp   PMOS source follower driving the starving gates
* ----------------------------------------------------------------------------
.subckt vbias_buffer vloop vbias pbias vdd vss

xsrc  vbias pbias vdd   vdd   sg13_lv_pmos w=1u  l=2u   m=100   $ 100 units, about 37 uA, time constant near 1 ns
xfol  vss   vloop vbias vbias sg13_lv_pmos w=5u  l=0.13u  m=8    $ weak inversion, most gm per uA

* estimated wire load, 0.2 fF/um x 350 um along the folded line
cwire vbias vss 70f
.ends vbias_buffer
