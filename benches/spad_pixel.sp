* ----------------------------------------------------------------------------
* spad_pixel.sp   SPAD pixel front end driving a column stop
* ----------------------------------------------------------------------------
* The avalanche is a bench stimulus and stands as an ideal step, which the
* pixel recharges after its dead time. Every stage after it is kit devices on
* the column supply.

.subckt spad_pixel stop vdd vss t_photon=100n t_dead=20n

* avalanche
vavalanche avalanche vss pwl(0 0 {t_photon} 0 {t_photon+30p} {vdd} {t_photon+t_dead} {vdd} {t_photon+t_dead+1n} 0)

* quench and sense node
xquench avalanche sense vss rhigh w=0.5u l=4u      $ about 13 kohm, sense tau near 100 ps
csense  sense vss 2f                              $ estimated wire load, 0.2 fF/um x 10 um

* pixel buffer
xsense  sensed  sense  vdd vss sg13g2_inv_1
cpixel  sensed  vss 4f                            $ estimated wire load, 0.2 fF/um x 20 um
xdrive  drive   sensed vdd vss sg13g2_inv_1
xcolumn stop    drive  vdd vss sg13g2_buf_2       $ drives the column stop line
.ends spad_pixel
