.subckt ctrlbuf
+ band0_l band1_l band2_l band3_l band4_l band5_l search_half_l n0_l n1_l n2_l n3_l n4_l restart_l pre_l
+ en_strong_l en_weak_l icp0_l icp1_l icp2_l dd_clk_l lock_l
+ band0 band1 band2 band3 band4 band5 search_half n0 n1 n2 n3 n4 restart pre en_strong en_weak icp0
+ icp1 icp2 dd_clk lock trim_hi trim_lo vdd vss

* band code
Xbuf_band0 vss vdd band0_l band0 HB1xp67_ASAP7_75t_R $ smallest kit buffer: the net is static or at reference rate
Xbuf_band1 vss vdd band1_l band1 HB1xp67_ASAP7_75t_R $ smallest kit buffer: the net is static or at reference rate
Xbuf_band2 vss vdd band2_l band2 HB1xp67_ASAP7_75t_R $ smallest kit buffer: the net is static or at reference rate
Xbuf_band3 vss vdd band3_l band3 HB1xp67_ASAP7_75t_R $ smallest kit buffer: the net is static or at reference rate
Xbuf_band4 vss vdd band4_l band4 HB1xp67_ASAP7_75t_R $ smallest kit buffer: the net is static or at reference rate
Xbuf_band5 vss vdd band5_l band5 HB1xp67_ASAP7_75t_R $ smallest kit buffer: the net is static or at reference rate
Xbuf_search_half vss vdd search_half_l search_half HB1xp67_ASAP7_75t_R

* divide ratio
Xbuf_n0 vss vdd n0_l n0 HB1xp67_ASAP7_75t_R $ smallest kit buffer: the net is static or at reference rate
Xbuf_n1 vss vdd n1_l n1 HB1xp67_ASAP7_75t_R $ smallest kit buffer: the net is static or at reference rate
Xbuf_n2 vss vdd n2_l n2 HB1xp67_ASAP7_75t_R $ smallest kit buffer: the net is static or at reference rate
Xbuf_n3 vss vdd n3_l n3 HB1xp67_ASAP7_75t_R $ smallest kit buffer: the net is static or at reference rate
Xbuf_n4 vss vdd n4_l n4 HB1xp67_ASAP7_75t_R $ smallest kit buffer: the net is static or at reference rate

* sequencer
Xbuf_restart vss vdd restart_l restart HB1xp67_ASAP7_75t_R $ smallest kit buffer: the net is static or at reference rate
Xbuf_pre vss vdd pre_l pre HB1xp67_ASAP7_75t_R $ smallest kit buffer: the net is static or at reference rate
Xbuf_en_strong vss vdd en_strong_l en_strong HB1xp67_ASAP7_75t_R $ smallest kit buffer: the net is static or at reference rate
Xbuf_en_weak vss vdd en_weak_l en_weak HB1xp67_ASAP7_75t_R $ smallest kit buffer: the net is static or at reference rate

* hold pump code
Xbuf_icp0 vss vdd icp0_l icp0 HB1xp67_ASAP7_75t_R $ smallest kit buffer: the net is static or at reference rate
Xbuf_icp1 vss vdd icp1_l icp1 HB1xp67_ASAP7_75t_R $ smallest kit buffer: the net is static or at reference rate
Xbuf_icp2 vss vdd icp2_l icp2 HB1xp67_ASAP7_75t_R $ smallest kit buffer: the net is static or at reference rate

* duty detector clock
Xbuf_dd_clk vss vdd dd_clk_l dd_clk HB1xp67_ASAP7_75t_R $ smallest kit buffer: the net is static or at reference rate

* lock flag
Xbuf_lock vss vdd lock_l lock HB1xp67_ASAP7_75t_R $ smallest kit buffer: the net is static or at reference rate

* trim mid code until the trim search drives it
Xtie_hi vss vdd trim_hi TIEHIx1_ASAP7_75t_R
Xtie_lo vss vdd trim_lo TIELOx1_ASAP7_75t_R

.ends ctrlbuf
