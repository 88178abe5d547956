* first 2/3 cell: out' = not(out or mod_out and p), mod_out' = out and mod_in, both on the rising clk edge
* restart holds out and mod_out low with the clock running; every node is driven while rst is high
.subckt div23_tspc clk mod_in p rst rstb out mod_out vdd vss

* out flop, first stage
Nxo_rst xo_a rst vdd vdd pmos_lvt l=20n nfin=6 $ four pmos in series pull xo up within a half period at 7 ghz ss_hot
Nxo_out xo_b out xo_a vdd pmos_lvt l=20n nfin=6 $ same stack
Nxo_mod xo_c mod_out xo_b vdd pmos_lvt l=20n nfin=6 $ same stack
Nxo_p xo_c p xo_b vdd pmos_lvt l=20n nfin=6 $ same stack
Nxo_clk xo clk xo_c vdd pmos_lvt l=20n nfin=6 $ same stack, clock device next to xo
Nxo_outn xo out vss vss nmos_lvt l=20n nfin=2 $ a single device matches the four-high pull-up stack
Nxo_pn xo p xo_d vss nmos_lvt l=20n nfin=3 $ stacked pair matches the single device
Nxo_modn xo_d mod_out vss vss nmos_lvt l=20n nfin=3 $ p is the upper device, so xo_d cannot share its charge with a floating xo when mod_out rises
Nxo_rstn xo rst vss vss nmos_lvt l=20n nfin=1 $ minimum, the pull-up stack is open in restart

* out flop, precharged stage and output stage
Nyo_pre yo clk vdd vdd pmos_lvt l=20n nfin=2 $ precharges yo and two gates within a half period
Nyo_x yo xo yo_a vss nmos_lvt l=20n nfin=3 $ stacked pair beats the precharge within a half period
Nyo_clk yo_a clk vss vss nmos_lvt l=20n nfin=3 $ same as the device above
Nyo_rst yo rstb vdd vdd pmos_lvt l=20n nfin=1 $ minimum, holds yo high in restart while clk is high
Nout_p out yo vdd vdd pmos_lvt l=20n nfin=4 $ out clocks the next cell and feeds both first stages here
Nout_clk out clk out_a vss nmos_lvt l=20n nfin=4 $ stacked pair matches the pull-up
Nout_y out_a yo vss vss nmos_lvt l=20n nfin=4 $ same as the device above
Nout_rst out rst vss vss nmos_lvt l=20n nfin=1 $ minimum, holds out low in restart while clk is low

* mod flop; out is low in restart, so mod_out falls at the first clock edge without its own reset
Nxm_out xm_a out vdd vdd pmos_lvt l=20n nfin=4 $ parallel pair and clock device: two in series charge xm within a half period
Nxm_in xm_a mod_in vdd vdd pmos_lvt l=20n nfin=4 $ same as the device above
Nxm_clk xm clk xm_a vdd pmos_lvt l=20n nfin=4 $ same as the pair above
Nxm_outn xm out xm_b vss nmos_lvt l=20n nfin=3 $ stacked pair
Nxm_inn xm_b mod_in vss vss nmos_lvt l=20n nfin=3 $ same as the device above
Nym_pre ym clk vdd vdd pmos_lvt l=20n nfin=2 $ precharges ym within a half period
Nym_x ym xm ym_a vss nmos_lvt l=20n nfin=3 $ stacked pair beats the precharge within a half period
Nym_clk ym_a clk vss vss nmos_lvt l=20n nfin=3 $ same as the device above
Nmb_p mod_outb ym vdd vdd pmos_lvt l=20n nfin=2 $ drives one inverter
Nmb_clk mod_outb clk mb_a vss nmos_lvt l=20n nfin=2 $ stacked pair drives one inverter
Nmb_y mb_a ym vss vss nmos_lvt l=20n nfin=2 $ same as the device above
Nmb_rst mod_outb rstb vdd vdd pmos_lvt l=20n nfin=1 $ minimum, holds mod_outb high in restart while clk is low
Nmod_p mod_out mod_outb vdd vdd pmos_lvt l=20n nfin=2 $ drives the out flop's stack here
Nmod_n mod_out mod_outb vss vss nmos_lvt l=20n nfin=2 $ same as the pmos

* wires
Cw_xo_a xo_a vss {0.15f*wire_scale}
Cw_xo_b xo_b vss {0.15f*wire_scale}
Cw_xo_c xo_c vss {0.15f*wire_scale}
Cw_xo_d xo_d vss {0.15f*wire_scale}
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

.ends div23_tspc
