* ------------------------------------------------------------------------------
* zebsi_core.spice    loop hold cell, doubling pair and steering
* ------------------------------------------------------------------------------

.subckt zebsi_core nin nh ncmp dump gh ghb ga gab gb gbb in_h in_hb in_d in_db h_d h_db a_h a_hb a_c a_cb a_d a_db b_h b_hb b_c b_cb b_d b_db vbn vbnc vbpc rng rngb vdd vss

* ==============================================================================
* Memory cells
* ==============================================================================
xh     nh    gh    ghb   vbn   vbnc  vbpc  rng   rngb  vdd   vss  zebsi_memcell jlegs=2
xa     na    ga    gab   vbn   vbnc  vbpc  rng   rngb  vdd   vss  zebsi_memcell jlegs=1
xb     nb    gb    gbb   vbn   vbnc  vbpc  rng   rngb  vdd   vss  zebsi_memcell jlegs=1

* ==============================================================================
* Steering
* ==============================================================================
* Complementary pairs of two unit fingers. The drivers make every move
* make-before-break, so a held output is never left open.
* The NMOS of the four switches that carry A's and B's held currents (to nh
* and ncmp) are low-threshold. With standard ones, A's node rose 0.29 V
* above its sampling level while it delivered 1.25 FS at ff, 125 C and
* 1.62 V, where both halves are weak at mid-rail, and A lost 0.22% FS.
* A's and B's switches to nh and the PMOS halves of their switches to ncmp
* have four fingers. With two, A's node stood 0.3 V above its sampling
* level while A delivered 1.25 FS at ss, 125 C and 1.62 V, and the cascode
* moved A's held gate through the memory device by 0.2% FS. The NMOS halves
* to ncmp keep two fingers: four made more mismatch samples decide wrong.
* Each four-finger switch is two devices of two fingers, because the kit's
* binned PMOS model stops on a parameter check at w=3.36 nf=4; each half
* carries half the drawn junctions (three strips on na, two on nh).
xsin_hn  nin   in_h  nh    vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.49 as=0.24 pd=4.52 ps=1.84
xsin_hp  nin   in_hb nh    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.49 as=0.24 pd=4.52 ps=1.84
xsin_dn  nin   in_d  dump  vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.49 as=0.24 pd=4.52 ps=1.84
xsin_dp  nin   in_db dump  vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.49 as=0.24 pd=4.52 ps=1.84
xsh_dn  nh    h_d   dump  vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.49 as=0.24 pd=4.52 ps=1.84
xsh_dp  nh    h_db  dump  vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.49 as=0.24 pd=4.52 ps=1.84
xsa_hn1 na    a_h   nh    vss  sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 nf=2 ad=0.365 as=0.245 pd=3.39 ps=2.26
xsa_hn2 na    a_h   nh    vss  sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 nf=2 ad=0.365 as=0.245 pd=3.39 ps=2.26
xsa_hp1 na    a_hb  nh    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.365 as=0.245 pd=3.39 ps=2.26
xsa_hp2 na    a_hb  nh    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.365 as=0.245 pd=3.39 ps=2.26
xsa_cn  na    a_c   ncmp  vss  sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 nf=2 ad=0.49 as=0.24 pd=4.52 ps=1.84
xsa_cp1 na    a_cb  ncmp  vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.365 as=0.245 pd=3.39 ps=2.26
xsa_cp2 na    a_cb  ncmp  vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.365 as=0.245 pd=3.39 ps=2.26
xsa_dn  na    a_d   dump  vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.49 as=0.24 pd=4.52 ps=1.84
xsa_dp  na    a_db  dump  vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.49 as=0.24 pd=4.52 ps=1.84
xsb_hn1 nb    b_h   nh    vss  sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 nf=2 ad=0.365 as=0.245 pd=3.39 ps=2.26
xsb_hn2 nb    b_h   nh    vss  sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 nf=2 ad=0.365 as=0.245 pd=3.39 ps=2.26
xsb_hp1 nb    b_hb  nh    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.365 as=0.245 pd=3.39 ps=2.26
xsb_hp2 nb    b_hb  nh    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.365 as=0.245 pd=3.39 ps=2.26
xsb_cn  nb    b_c   ncmp  vss  sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 nf=2 ad=0.49 as=0.24 pd=4.52 ps=1.84
xsb_cp1 nb    b_cb  ncmp  vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.365 as=0.245 pd=3.39 ps=2.26
xsb_cp2 nb    b_cb  ncmp  vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.365 as=0.245 pd=3.39 ps=2.26
xsb_dn  nb    b_d   dump  vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.49 as=0.24 pd=4.52 ps=1.84
xsb_dp  nb    b_db  dump  vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.49 as=0.24 pd=4.52 ps=1.84
.ends zebsi_core
