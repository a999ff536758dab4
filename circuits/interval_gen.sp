* ----------------------------------------------------------------------------
* interval_gen.sp   Stop-to-clock interval pulse generator
* ----------------------------------------------------------------------------
.subckt interval_gen clk stop cal arm pulse done vdd vss

* ties and clear
xhi   hi    vdd vss               sg13g2_tiehi
xlo   lo    vdd vss               sg13g2_tielo
xarmn arm_n arm vdd vss           sg13g2_inv_1
xdly  done_late done vdd vss      sg13g2_dlygate4sd3_1
xclr  clr_n cal done_late arm_n vdd vss sg13g2_a21oi_1

* stop selector and start flip-flop
xsel  sel   stop clk cal vdd vss  sg13g2_mux2_1
xstart start start_n sel hi clr_n vdd vss sg13g2_dfrbp_1

* Calibration enables the end flip-flop on the falling clock edge after the
* start, so the starting edge can never also end the reference pulse.
xclkn clk_n clk vdd vss           sg13g2_inv_1
xenff enable_cal enable_cal_n clk_n start clr_n vdd vss sg13g2_dfrbp_1
xen   enable enable_cal cal vdd vss sg13g2_nand2b_1
xand  end_d start enable vdd vss  sg13g2_and2_1

* The end clock passes a replica of the stop path (selector leg, start
* flip-flop and enable gate), so the capture point is about one setup time.
* The replica flip-flop is reset early in the low clock phase and released
* well before the next rising edge. One setup time put the capture point
* beyond s1 - |delta| at slow process. An inverter input on end_clk lowers it
* by 10 ps at ff_cold, 16 ps at tt and 24 to 26 ps at the slow corners,
* and start_clk carries the same load, so that Toff stays within 1 ps.
xrsel rep_sel clk lo lo vdd vss   sg13g2_mux2_1
xrlat clk_late clk vdd vss        sg13g2_dlygate4sd3_1
xrrst rep_clr_n clk_n clk_late vdd vss sg13g2_nand2_1
xrff  rep_q rep_q_n rep_sel hi rep_clr_n vdd vss sg13g2_dfrbp_1
xrld  rep_load rep_q vdd vss      sg13g2_inv_1   $ loads rep_q as start is loaded
xrand end_clk rep_q hi vdd vss    sg13g2_and2_1
xecl  end_clk_load end_clk vdd vss sg13g2_inv_1   $ delays the end clock

* end flip-flop
xend  end end_n end_clk end_d clr_n vdd vss sg13g2_dfrbp_1
xdone done end vdd vss            sg13g2_buf_1

* Toff, two replicas of tap buffer and latch set path
xpb1  off1_n end    vdd vdd sg13_lv_pmos w=0.3u  l=0.13u   $ as the tap buffer
xnb1  off1_n end    vss vss sg13_lv_nmos w=0.15u l=0.13u
xpd1  off1_x off1_n vdd vdd sg13_lv_pmos w=0.3u  l=0.13u   $ as the latch's dummy load
xnd1  off1_x off1_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xps1  off1   off1_n vdd vdd sg13_lv_pmos w=0.3u  l=0.13u   $ as the latch's set gate
xpf1  off1   hi     vdd vdd sg13_lv_pmos w=0.3u  l=0.13u
xns1  off1   off1_n ns1 vss sg13_lv_nmos w=0.3u  l=0.13u
xnf1  ns1    hi     vss vss sg13_lv_nmos w=0.3u  l=0.13u

xpb2  off2_n off1   vdd vdd sg13_lv_pmos w=0.3u  l=0.13u   $ second copy, same sizes
xnb2  off2_n off1   vss vss sg13_lv_nmos w=0.15u l=0.13u
xpd2  off2_x off2_n vdd vdd sg13_lv_pmos w=0.3u  l=0.13u
xnd2  off2_x off2_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xps2  off    off2_n vdd vdd sg13_lv_pmos w=0.3u  l=0.13u
xpf2  off    hi     vdd vdd sg13_lv_pmos w=0.3u  l=0.13u
xns2  off    off2_n ns2 vss sg13_lv_nmos w=0.3u  l=0.13u
xnf2  ns2    hi     vss vss sg13_lv_nmos w=0.3u  l=0.13u

* The rising edge passes a replica of the enable gate and the end
* flip-flop, so that Toff' is left with the Toff chain alone. Two copies
* of the chain match the threshold of latch 32 at the typical corner.
xsand start_clk start hi vdd vss  sg13g2_and2_1
xscl  start_clk_load start_clk vdd vss sg13g2_inv_1   $ as end_clk is loaded
xsff  launch launch_n start_clk hi clr_n vdd vss sg13g2_dfrbp_1

* pulse = launch and not delayed end
xpul  pulse off launch vdd vss    sg13g2_nor2b_1

* Estimated wire loads at 0.2 fF/um, 10 um to the line and 50 um to the
* control.
cw_pulse pulse vss 2f
cw_done  done  vss 10f

.ends interval_gen
