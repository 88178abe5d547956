* later 2/3 cell, true single-phase like the first at half its size: the fastest of them runs at half the ring rate
* The dynamic nodes are ports because each cell of the chain is held in restart at its own state and
* clock level, so the divider places the few restart devices that each one needs.
.subckt div23 clk mod_in p out mod_out mod_outb xo yo xm ym vdd vss

* out flop: xo = not(out or mod_out and p)
Nxo_out xo_a out vdd vdd pmos_lvt l=20n nfin=3 $ three in series charge xo within a quarter ring period at ss_hot
Nxo_mod xo_b mod_out xo_a vdd pmos_lvt l=20n nfin=3
Nxo_p xo_b p xo_a vdd pmos_lvt l=20n nfin=3
Nxo_clk xo clk xo_b vdd pmos_lvt l=20n nfin=3
Nxo_outn xo out vss vss nmos_lvt l=20n nfin=1
Nxo_pn xo p xo_c vss nmos_lvt l=20n nfin=2 $ stacked pair matches the single device
Nxo_modn xo_c mod_out vss vss nmos_lvt l=20n nfin=2 $ p is the upper device, so xo_c cannot share its charge with a floating xo when mod_out rises
Nyo_pre yo clk vdd vdd pmos_lvt l=20n nfin=1
Nyo_x yo xo yo_a vss nmos_lvt l=20n nfin=2
Nyo_clk yo_a clk vss vss nmos_lvt l=20n nfin=2
Nout_p out yo vdd vdd pmos_lvt l=20n nfin=3 $ out clocks the next cell: eight clock gates and four data gates
Nout_clk out clk out_a vss nmos_lvt l=20n nfin=3
Nout_y out_a yo vss vss nmos_lvt l=20n nfin=3

* mod flop: xm = not(out and mod_in)
Nxm_out xm_a out vdd vdd pmos_lvt l=20n nfin=2
Nxm_in xm_a mod_in vdd vdd pmos_lvt l=20n nfin=2
Nxm_clk xm clk xm_a vdd pmos_lvt l=20n nfin=2
Nxm_outn xm out xm_b vss nmos_lvt l=20n nfin=2
Nxm_inn xm_b mod_in vss vss nmos_lvt l=20n nfin=2
Nym_pre ym clk vdd vdd pmos_lvt l=20n nfin=1
Nym_x ym xm ym_a vss nmos_lvt l=20n nfin=2
Nym_clk ym_a clk vss vss nmos_lvt l=20n nfin=2
Nmb_p mod_outb ym vdd vdd pmos_lvt l=20n nfin=2
Nmb_clk mod_outb clk mb_a vss nmos_lvt l=20n nfin=2
Nmb_y mb_a ym vss vss nmos_lvt l=20n nfin=2
Nmod_p mod_out mod_outb vdd vdd pmos_lvt l=20n nfin=2
Nmod_n mod_out mod_outb vss vss nmos_lvt l=20n nfin=2

* wires
Cw_xo_a xo_a vss {0.15f*wire_scale}
Cw_xo_b xo_b vss {0.15f*wire_scale}
Cw_xo_c xo_c vss {0.15f*wire_scale}
Cw_xo xo vss {0.15f*wire_scale}
Cw_yo_a yo_a vss {0.15f*wire_scale}
Cw_yo yo vss {0.15f*wire_scale}
Cw_out_a out_a vss {0.15f*wire_scale}
Cw_xm_a xm_a vss {0.15f*wire_scale}
Cw_xm_b xm_b vss {0.15f*wire_scale}
Cw_xm xm vss {0.15f*wire_scale}
Cw_ym_a ym_a vss {0.15f*wire_scale}
Cw_ym ym vss {0.15f*wire_scale}
Cw_mb_a mb_a vss {0.15f*wire_scale}
Cw_mod_outb mod_outb vss {0.15f*wire_scale}

.ends div23
