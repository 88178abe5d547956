.subckt ctrlbuf
+ band0_l band1_l band2_l band3_l band4_l band5_l search_half_l n0_l n1_l n2_l n3_l n4_l restart_l pre_l
+ en_strong_l en_weak_l icp0_l icp1_l icp2_l dd_clk_l lock_l
+ band0 band1 band2 band3 band4 band5 search_half n0 n1 n2 n3 n4 restart pre en_strong en_weak icp0
+ icp1 icp2 dd_clk lock trim_hi trim_lo vdd vss

* band code
* Every band net carries the channels of its bit in all eight banks and must settle within 2 ns of its
* input (benches/tb_bandbuf.sp), so each buffer is the smallest kit cell that settles in 1.5 ns at ss_hot.
Xbuf_band0 vss vdd band0_l band0 BUFx2_ASAP7_75t_R $ smallest buffer: 8 x 104 fins settle in 0.4 ns
Xbuf_band1 vss vdd band1_l band1 BUFx2_ASAP7_75t_R $ smallest buffer: 8 x 208 fins settle in 0.8 ns
Xbuf_band2 vss vdd band2_l band2 BUFx3_ASAP7_75t_R $ 8 x 416 fins in 1.0 ns, bufx2 took 1.5 ns
Xbuf_band3 vss vdd band3_l band3 BUFx5_ASAP7_75t_R $ 8 x 832 fins in 1.2 ns, bufx4 took 1.55 ns
Xbuf_band4 vss vdd band4_l band4 BUFx10_ASAP7_75t_R $ 8 x 1664 fins in 1.4 ns, bufx8 took 1.6 ns
Xbuf_band5 vss vdd band5_l band5 BUFx24_ASAP7_75t_R $ largest kit buffer: 2.3 pf settles in 1.7 ns
Xbuf_search_half vss vdd search_half_l search_half BUFx2_ASAP7_75t_R $ smallest buffer: 8 x 52 fins settle in 0.2 ns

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
