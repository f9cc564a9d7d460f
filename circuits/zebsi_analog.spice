* ------------------------------------------------------------------------------
* zebsi_analog.spice    analog top of the cyclic converter
* ------------------------------------------------------------------------------

.subckt zebsi_analog iin iref hirange l_in_h l_in_d l_h_d l_a_h l_a_c l_a_d l_b_h l_b_c l_b_d
+ l_s_h l_s_c l_s_d l_gh l_ga l_gb l_rst l_strobe bit bitb vdd vss

* ==============================================================================
* Bias and holders
* ==============================================================================
xbias  iref hirange vbn vbnc vbp vbpc vmid vpark rng rngb vdd vss zebsi_bias
xdump  dump vpark vbn vbnc vbp rng rngb vdd vss zebsi_dump

* ==============================================================================
* Switch drivers
* ==============================================================================
xdrv   l_in_h l_in_d l_h_d l_a_h l_a_c l_a_d l_b_h l_b_c l_b_d l_s_h l_s_c l_s_d
+      l_gh l_ga l_gb l_rst l_strobe
+      in_h in_hb in_d in_db h_d h_db a_h a_hb a_c a_cb a_d a_db b_h b_hb b_c b_cb b_d b_db
+      s_h s_hb s_c s_cb s_d s_db gh ghb ga gab gb gbb rst rstb strobe strobeb vdd vss zebsi_drivers

* ==============================================================================
* Signal path
* ==============================================================================
xcore  iin nh ncmp dump gh ghb ga gab gb gbb in_h in_hb in_d in_db h_d h_db a_h a_hb a_c a_cb
+      a_d a_db b_h b_hb b_c b_cb b_d b_db vbn vbnc vbpc rng rngb vdd vss zebsi_core
xsub   nh ncmp dump s_h s_hb s_c s_cb s_d s_db iref vbnc rng rngb vdd vss zebsi_subtractor
xcmp   ncmp dump rst rstb a_c strobe strobeb bit bitb vbp vdd vss zebsi_comparator
.ends zebsi_analog
