* ----------------------------------------------------------------------------
* charge_pump.sp   Current-steering charge pump for the loop node
* ----------------------------------------------------------------------------
.subckt charge_pump up dn nbias pbias vloop vdd vss

* full-swing complements
xiup  upb   up    vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xiun  upb   up    vss vss sg13_lv_nmos w=0.3u l=0.13u
xidp  dnb   dn    vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xidn  dnb   dn    vss vss sg13_lv_nmos w=0.3u l=0.13u

* reduced gate rails
* The switch gates swing only to these rails, so the ON switch keeps its tail
* node a fixed Vgs away from its gate and stays in saturation at any vloop.
xghs  vgh   pbias vdd vdd sg13_lv_pmos w=1u   l=2u
xghd  vgh   vgh   vss vss sg13_lv_nmos w=0.15u l=6u      $ tail about 0.2 V above vss
xglm  vgl   nbias vss vss sg13_lv_nmos w=1u   l=2u
xgld  vgl   vgl   vdd vdd sg13_lv_pmos w=0.3u  l=4u      $ tail about 0.2 V below vdd
xcgh  vgh   vss   cap_cmim w=10u l=10u
xcgl  vdd   vgl   cap_cmim w=10u l=10u

* rail-limited gate drivers
* Each rail is reached through a transmission gate, because a single device
* would stall a threshold short of a rail that sits near mid-supply.
xaup  gupl  up    vdd  vdd sg13_lv_pmos w=0.3u l=0.13u
xaln  gupl  up    vgl  vss sg13_lv_nmos w=0.3u l=0.13u
xalp  gupl  upb   vgl  vdd sg13_lv_pmos w=0.3u l=0.13u
xbup  gupd  upb   vdd  vdd sg13_lv_pmos w=0.3u l=0.13u
xbln  gupd  upb   vgl  vss sg13_lv_nmos w=0.3u l=0.13u
xblp  gupd  up    vgl  vdd sg13_lv_pmos w=0.3u l=0.13u
xchn  gdnl  dn    vgh  vss sg13_lv_nmos w=0.3u l=0.13u
xchp  gdnl  dnb   vgh  vdd sg13_lv_pmos w=0.3u l=0.13u
xcdn  gdnl  dnb   vss  vss sg13_lv_nmos w=0.3u l=0.13u
xdhn  gdnd  dnb   vgh  vss sg13_lv_nmos w=0.3u l=0.13u
xdhp  gdnd  dn    vgh  vdd sg13_lv_pmos w=0.3u l=0.13u
xddn  gdnd  dn    vss  vss sg13_lv_nmos w=0.3u l=0.13u

* up source and steering pair
* Source and sink are stacks of devices with the reference's L, because single
* long devices mirrored the reference differently at each corner (sink over
* source from 0.96 at ff_cold to 1.16 at ss_hot).
xups1 tailu pbias upmid vdd sg13_lv_pmos w=0.52u l=2u  $ about 0.1 uA, narrow for a small tail node
xups2 upmid pbias vdd   vdd sg13_lv_pmos w=0.52u l=2u
xupl  vloop gupl  tailu vdd sg13_lv_pmos w=0.3u  l=0.3u  $ small, for a small tail node
xupd  vss   gupd  tailu vdd sg13_lv_pmos w=0.3u  l=0.3u

* down sink and steering pair
* The tail settles a little lower on vloop than on the dump, and the
* difference comes out of the sink at every turn-on. The sink is therefore
* set 5% above the source, so that up and down corrections carry equal charge.
xdns1 taild nbias dnmid vss sg13_lv_nmos w=0.74u l=2u  $ 5% above the source in DC
xdns2 dnmid nbias vss   vss sg13_lv_nmos w=0.74u l=2u
xdnl  vloop gdnl  taild vss sg13_lv_nmos w=0.3u  l=0.3u  $ small, for a small tail node
xdnd  dumpd gdnd  taild vss sg13_lv_nmos w=0.3u  l=0.3u

* down dump level
* The down pair dumps into a copy of vloop one PMOS Vgs higher and not into
* vdd. Its tail then moves by much less at each switch, and the charge lost
* to the tail stays nearly the same over the whole vloop range.
xdmb  dumpd pbias vdd   vdd   sg13_lv_pmos w=1u  l=2u    $ one reference unit, over three times the dump current
xdmf  vss   vloop dumpd dumpd sg13_lv_pmos w=2u  l=0.13u $ bulk on its source, holds the dump 0.33 V above vloop

* estimated wire load, 0.2 fF/um x 50 um
cwire vloop vss 10f
.ends charge_pump
