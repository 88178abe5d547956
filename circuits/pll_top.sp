.subckt pll_top ref_in
+ band0_l band1_l band2_l band3_l band4_l band5_l search_half_l n0_l n1_l n2_l n3_l n4_l restart_l pre_l
+ en_strong_l en_weak_l icp0_l icp1_l icp2_l dd_clk_l lock_l
+ ref_i div div_q lock_ind dcomp0 dcomp1 dcomp2 dcomp3 lock ph0 ph1 ph2 ph3 vdd vss

* references
Xbias nbias pbias pring vmid vref_duty pre vdd vss bias
Xrefbuf ref_in ref_i vdd vss refbuf

* detectors and pumps
Xpfd ref_i div up upb dn dnb vdd vss pfd
Xxorpd ref_i div_q x xb vdd vss xorpd
Xlockind up dn lock_ind vdd vss lockind
Xcp_strong up upb dn dnb en_strong vctrl nbias pbias vdd vss cp_strong
Xcp_weak x xb en_weak icp0 icp1 icp2 vctrl nbias pbias vdd vss cp_weak
Xfilter vctrl vmid pre vdd vss filter

* oscillator
Xring vctrl band0 band1 band2 band3 band4 band5 search_half pring p0 p1 p2 p3 p4 p5 p6 p7 vdd vss ring

* phase buffers
Xbuf0 p0 trim_lo trim_lo trim_lo trim_lo trim_hi ph0 vdd vss outbuf
Xbuf1 p2 trim_lo trim_lo trim_lo trim_lo trim_hi ph1 vdd vss outbuf
Xbuf2 p4 trim_lo trim_lo trim_lo trim_lo trim_hi ph2 vdd vss outbuf
Xbuf3 p6 trim_lo trim_lo trim_lo trim_lo trim_hi ph3 vdd vss outbuf

* divider clock buffers, the same kind so that every ring node sees one load
Xclk0 p1 trim_lo trim_lo trim_lo trim_lo trim_hi c0 vdd vss outbuf
Xclk1 p3 trim_lo trim_lo trim_lo trim_lo trim_hi c1 vdd vss outbuf
Xclk2 p5 trim_lo trim_lo trim_lo trim_lo trim_hi c2 vdd vss outbuf
Xclk3 p7 trim_lo trim_lo trim_lo trim_lo trim_hi c3 vdd vss outbuf

Xdivider c0 c1 c2 c3 n0 n1 n2 n3 n4 restart div div_q vdd vss divider

* duty detectors
Xdutydet0 ph0 vref_duty dd_clk dcomp0 vdd vss dutydet
Xdutydet1 ph1 vref_duty dd_clk dcomp1 vdd vss dutydet
Xdutydet2 ph2 vref_duty dd_clk dcomp2 vdd vss dutydet
Xdutydet3 ph3 vref_duty dd_clk dcomp3 vdd vss dutydet

* logic outputs through kit buffers
Xctrlbuf
+ band0_l band1_l band2_l band3_l band4_l band5_l search_half_l n0_l n1_l n2_l n3_l n4_l restart_l pre_l
+ en_strong_l en_weak_l icp0_l icp1_l icp2_l dd_clk_l lock_l
+ band0 band1 band2 band3 band4 band5 search_half n0 n1 n2 n3 n4 restart pre en_strong en_weak icp0
+ icp1 icp2 dd_clk lock trim_hi trim_lo vdd vss ctrlbuf

* wires between blocks
Cwire_ref_in ref_in vss {1f*wire_scale}
Cwire_ref_i ref_i vss {1f*wire_scale}
Cwire_nbias nbias vss {1f*wire_scale}
Cwire_pbias pbias vss {1f*wire_scale}
Cwire_pring pring vss {1f*wire_scale}
Cwire_vmid vmid vss {1f*wire_scale}
Cwire_vref_duty vref_duty vss {1f*wire_scale}
Cwire_up up vss {1f*wire_scale}
Cwire_upb upb vss {1f*wire_scale}
Cwire_dn dn vss {1f*wire_scale}
Cwire_dnb dnb vss {1f*wire_scale}
Cwire_x x vss {1f*wire_scale}
Cwire_xb xb vss {1f*wire_scale}
Cwire_lock_ind lock_ind vss {1f*wire_scale}
Cwire_vctrl vctrl vss {1f*wire_scale}
Cwire_p0 p0 vss {1f*wire_scale}
Cwire_p1 p1 vss {1f*wire_scale}
Cwire_p2 p2 vss {1f*wire_scale}
Cwire_p3 p3 vss {1f*wire_scale}
Cwire_p4 p4 vss {1f*wire_scale}
Cwire_p5 p5 vss {1f*wire_scale}
Cwire_p6 p6 vss {1f*wire_scale}
Cwire_p7 p7 vss {1f*wire_scale}
Cwire_ph0 ph0 vss {1f*wire_scale}
Cwire_ph1 ph1 vss {1f*wire_scale}
Cwire_ph2 ph2 vss {1f*wire_scale}
Cwire_ph3 ph3 vss {1f*wire_scale}
Cwire_c0 c0 vss {1f*wire_scale}
Cwire_c1 c1 vss {1f*wire_scale}
Cwire_c2 c2 vss {1f*wire_scale}
Cwire_c3 c3 vss {1f*wire_scale}
Cwire_div div vss {1f*wire_scale}
Cwire_div_q div_q vss {1f*wire_scale}
Cwire_band0 band0 vss {1f*wire_scale}
Cwire_band1 band1 vss {1f*wire_scale}
Cwire_band2 band2 vss {1f*wire_scale}
Cwire_band3 band3 vss {1f*wire_scale}
Cwire_band4 band4 vss {1f*wire_scale}
Cwire_band5 band5 vss {1f*wire_scale}
Cwire_search_half search_half vss {1f*wire_scale}
Cwire_n0 n0 vss {1f*wire_scale}
Cwire_n1 n1 vss {1f*wire_scale}
Cwire_n2 n2 vss {1f*wire_scale}
Cwire_n3 n3 vss {1f*wire_scale}
Cwire_n4 n4 vss {1f*wire_scale}
Cwire_restart restart vss {1f*wire_scale}
Cwire_pre pre vss {1f*wire_scale}
Cwire_en_strong en_strong vss {1f*wire_scale}
Cwire_en_weak en_weak vss {1f*wire_scale}
Cwire_icp0 icp0 vss {1f*wire_scale}
Cwire_icp1 icp1 vss {1f*wire_scale}
Cwire_icp2 icp2 vss {1f*wire_scale}
Cwire_dd_clk dd_clk vss {1f*wire_scale}
Cwire_lock lock vss {1f*wire_scale}
Cwire_trim_hi trim_hi vss {1f*wire_scale}
Cwire_trim_lo trim_lo vss {1f*wire_scale}
Cwire_dcomp0 dcomp0 vss {1f*wire_scale}
Cwire_dcomp1 dcomp1 vss {1f*wire_scale}
Cwire_dcomp2 dcomp2 vss {1f*wire_scale}
Cwire_dcomp3 dcomp3 vss {1f*wire_scale}
Cwire_band0_l band0_l vss {1f*wire_scale}
Cwire_band1_l band1_l vss {1f*wire_scale}
Cwire_band2_l band2_l vss {1f*wire_scale}
Cwire_band3_l band3_l vss {1f*wire_scale}
Cwire_band4_l band4_l vss {1f*wire_scale}
Cwire_band5_l band5_l vss {1f*wire_scale}
Cwire_search_half_l search_half_l vss {1f*wire_scale}
Cwire_n0_l n0_l vss {1f*wire_scale}
Cwire_n1_l n1_l vss {1f*wire_scale}
Cwire_n2_l n2_l vss {1f*wire_scale}
Cwire_n3_l n3_l vss {1f*wire_scale}
Cwire_n4_l n4_l vss {1f*wire_scale}
Cwire_restart_l restart_l vss {1f*wire_scale}
Cwire_pre_l pre_l vss {1f*wire_scale}
Cwire_en_strong_l en_strong_l vss {1f*wire_scale}
Cwire_en_weak_l en_weak_l vss {1f*wire_scale}
Cwire_icp0_l icp0_l vss {1f*wire_scale}
Cwire_icp1_l icp1_l vss {1f*wire_scale}
Cwire_icp2_l icp2_l vss {1f*wire_scale}
Cwire_dd_clk_l dd_clk_l vss {1f*wire_scale}
Cwire_lock_l lock_l vss {1f*wire_scale}

.ends pll_top
