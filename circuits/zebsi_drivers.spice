* ------------------------------------------------------------------------------
* zebsi_drivers.spice    switch and dummy drivers
* ------------------------------------------------------------------------------

* ==============================================================================
* Steering driver
* ==============================================================================
* Turns on at once and off about 3 ns later, so every steering move is
* make-before-break. The delay is the slow rise of x through one
* long-channel PMOS, which adds no node of its own.
.subckt zebsi_drivers_steer in on onb vdd vss
xdn    x     in    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xdp    x     in    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=6

xon    on    x     vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xop    on    x     vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xbn    onb   on    vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xbp    onb   on    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
.ends zebsi_drivers_steer

* ==============================================================================
* Phase driver
* ==============================================================================
* True and complement for a gate switch and its dummies, one stage apart
.subckt zebsi_drivers_phase in on onb vdd vss
xi1n   inb   in    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xi1p   inb   in    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xi2n   on    inb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xi2p   on    inb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xi3n   onb   on    vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xi3p   onb   on    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
.ends zebsi_drivers_phase

* ==============================================================================
* Driver bank
* ==============================================================================
.subckt zebsi_drivers l_in_h l_in_d l_h_d l_a_h l_a_c l_a_d l_b_h l_b_c l_b_d l_s_h l_s_c l_s_d l_gh l_ga l_gb l_rst l_strobe in_h in_hb in_d in_db h_d h_db a_h a_hb a_c a_cb a_d a_db b_h b_hb b_c b_cb b_d b_db s_h s_hb s_c s_cb s_d s_db gh ghb ga gab gb gbb rst rstb strobe strobeb vdd vss
xin_h    l_in_h     in_h    in_hb    vdd vss zebsi_drivers_steer
xin_d    l_in_d     in_d    in_db    vdd vss zebsi_drivers_steer
xh_d     l_h_d      h_d     h_db     vdd vss zebsi_drivers_steer
xa_h     l_a_h      a_h     a_hb     vdd vss zebsi_drivers_steer
xa_c     l_a_c      a_c     a_cb     vdd vss zebsi_drivers_steer
xa_d     l_a_d      a_d     a_db     vdd vss zebsi_drivers_steer
xb_h     l_b_h      b_h     b_hb     vdd vss zebsi_drivers_steer
xb_c     l_b_c      b_c     b_cb     vdd vss zebsi_drivers_steer
xb_d     l_b_d      b_d     b_db     vdd vss zebsi_drivers_steer
xs_h     l_s_h      s_h     s_hb     vdd vss zebsi_drivers_steer
xs_c     l_s_c      s_c     s_cb     vdd vss zebsi_drivers_steer
xs_d     l_s_d      s_d     s_db     vdd vss zebsi_drivers_steer
xgh      l_gh       gh      ghb      vdd vss zebsi_drivers_phase
xga      l_ga       ga      gab      vdd vss zebsi_drivers_phase
xgb      l_gb       gb      gbb      vdd vss zebsi_drivers_phase
xrst     l_rst      rst     rstb     vdd vss zebsi_drivers_phase
xstrobe  l_strobe   strobe  strobeb  vdd vss zebsi_drivers_phase
.ends zebsi_drivers
