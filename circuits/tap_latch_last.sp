* ----------------------------------------------------------------------------
* tap_latch_last.sp   Set-dominant tap latch for the last tap
* ----------------------------------------------------------------------------
.subckt tap_latch_last tap clr_n q vdd vss

* tap buffer
xpb set_n tap   vdd vdd sg13_lv_pmos w=0.3u  l=0.13u   $ minimum load on the line
xnb set_n tap   vss vss sg13_lv_nmos w=0.15u l=0.13u

* set side, held = nand(set_n, qb)
xps held  set_n vdd vdd sg13_lv_pmos w=0.3u  l=0.13u   $ small, low set threshold
xpf held  qb    vdd vdd sg13_lv_pmos w=0.3u  l=0.13u
xns held  set_n ns  vss sg13_lv_nmos w=0.3u  l=0.13u   $ two in series
xnf ns    qb    vss vss sg13_lv_nmos w=0.3u  l=0.13u

* set held, for the clear gate
xpd set   set_n vdd vdd sg13_lv_pmos w=0.3u  l=0.13u   $ same as the tap buffer
xnd set   set_n vss vss sg13_lv_nmos w=0.15u l=0.13u

* clear side, qb = not(held and (clr_n or set))
xpq qb    held  vdd vdd sg13_lv_pmos w=0.3u  l=0.13u   $ minimum, internal node only
xpc qb    clr_n pc  vdd sg13_lv_pmos w=0.6u  l=0.13u   $ doubled, two in series
xpt pc    set   vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
xnq qb    held  nc  vss sg13_lv_nmos w=0.3u  l=0.13u
xnc nc    clr_n vss vss sg13_lv_nmos w=0.3u  l=0.13u
xnt nc    set   vss vss sg13_lv_nmos w=0.3u  l=0.13u

* The output wire hangs on its own inverter, so that it does not slow the
* latch and raise the set threshold.
xpo q     qb    vdd vdd sg13_lv_pmos w=0.6u  l=0.13u   $ 10 fF wire to the encoder
xno q     qb    vss vss sg13_lv_nmos w=0.3u  l=0.13u

.ends tap_latch_last
