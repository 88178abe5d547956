* later 2/3 cell, true single-phase like the first at half its size, since the fastest runs at half the ring rate
* The dynamic nodes are ports because each cell of the chain is held in restart at its own state and
* clock level, so the divider places the few restart devices that each one needs.
.subckt div23 clk mod_in p out mod_out mod_outb xo yo xm ym vdd vss

* out flop: xo = not(out or mod_out and p)
Nxo_out xo_a out vdd vdd pmos_lvt l=20n nfin=3 $ three in series charge xo within one ring period at 5.2 ghz ss_hot
Nxo_mod xo_b mod_out xo_a vdd pmos_lvt l=20n nfin=3 $ same stack
Nxo_p xo_b p xo_a vdd pmos_lvt l=20n nfin=3 $ same stack
Nxo_clk xo clk xo_b vdd pmos_lvt l=20n nfin=3 $ same stack, clock device next to xo
Nxo_outn xo out vss vss nmos_lvt l=20n nfin=1 $ one fin discharges xo within a quarter ring period
Nxo_pn xo p xo_c vss nmos_lvt l=20n nfin=2 $ stacked pair matches the single device
Nxo_modn xo_c mod_out vss vss nmos_lvt l=20n nfin=2 $ p is the upper device, so xo_c cannot share its charge with a floating xo when mod_out rises
Nyo_pre yo clk vdd vdd pmos_lvt l=20n nfin=1 $ precharges one gate pair
Nyo_x yo xo yo_a vss nmos_lvt l=20n nfin=2 $ stacked pair beats the precharge within a half period
Nyo_clk yo_a clk vss vss nmos_lvt l=20n nfin=2 $ same as the device above
Nout_p out yo vdd vdd pmos_lvt l=20n nfin=3 $ out clocks the next cell: eight clock gates and four data gates
Nout_clk out clk out_a vss nmos_lvt l=20n nfin=3 $ stacked pair matches the pull-up
Nout_y out_a yo vss vss nmos_lvt l=20n nfin=3 $ same as the device above

* mod flop: xm = not(out and mod_in)
Nxm_out xm_a out vdd vdd pmos_lvt l=20n nfin=2 $ parallel pair and clock device, two in series
Nxm_in xm_a mod_in vdd vdd pmos_lvt l=20n nfin=2 $ same as the device above
Nxm_clk xm clk xm_a vdd pmos_lvt l=20n nfin=2 $ same as the pair above
Nxm_outn xm out xm_b vss nmos_lvt l=20n nfin=2 $ stacked pair
Nxm_inn xm_b mod_in vss vss nmos_lvt l=20n nfin=2 $ same as the device above
Nym_pre ym clk vdd vdd pmos_lvt l=20n nfin=1 $ precharges one gate pair
Nym_x ym xm ym_a vss nmos_lvt l=20n nfin=2 $ stacked pair beats the precharge within a half period
Nym_clk ym_a clk vss vss nmos_lvt l=20n nfin=2 $ same as the device above
Nmb_p mod_outb ym vdd vdd pmos_lvt l=20n nfin=2 $ drives one inverter and a restart device
Nmb_clk mod_outb clk mb_a vss nmos_lvt l=20n nfin=2 $ stacked pair drives one inverter
Nmb_y mb_a ym vss vss nmos_lvt l=20n nfin=2 $ same as the device above
Nmod_p mod_out mod_outb vdd vdd pmos_lvt l=20n nfin=2 $ drives the out stack, the previous cell and the select or extension gate
Nmod_n mod_out mod_outb vss vss nmos_lvt l=20n nfin=2 $ same as the pmos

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
