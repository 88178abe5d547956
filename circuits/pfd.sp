.subckt pfd ref div up upb dn dnb vdd vss

* input buffers
Nn_refb refb ref vss vss nmos_lvt l=20n nfin=1 $ 1 fin: light load on ref_i and div
Np_refb refb ref vdd vdd pmos_lvt l=20n nfin=1 $ same as the nmos
Nn_clk_up clk_up refb vss vss nmos_lvt l=20n nfin=2 $ 2 fins: sharp edge into the state gate whatever the input edge
Np_clk_up clk_up refb vdd vdd pmos_lvt l=20n nfin=2 $ same as the nmos
Nn_divb divb div vss vss nmos_lvt l=20n nfin=1 $ same as on the ref side
Np_divb divb div vdd vdd pmos_lvt l=20n nfin=1 $ same as on the ref side
Nn_clk_dn clk_dn divb vss vss nmos_lvt l=20n nfin=2 $ same as on the ref side
Np_clk_dn clk_dn divb vdd vdd pmos_lvt l=20n nfin=2 $ same as on the ref side

* arm latch, up side
* arm_up is set while ref is low and cleared by a reset while ref is high, so one edge sets the state once
Nn_arm_clk armb_up refb vss vss nmos_lvt l=20n nfin=1 $ set path, only has to win against the 1-fin pull-up
Nn_arm_hold armb_up arm_up sarm_up vss nmos_lvt l=20n nfin=1 $ keeper, series pair of 1 fin is enough at 250 MHz
Nn_arm_rst sarm_up rstb vss vss nmos_lvt l=20n nfin=1 $ keeper
Np_arm_clk parm_up refb vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: pull-up only has to follow the reset
Np_arm_hold armb_up arm_up parm_up vdd pmos_lvt l=20n nfin=1 $ same as above
Np_arm_rst armb_up rstb parm_up vdd pmos_lvt l=20n nfin=1 $ same as above
Nn_arm_tie parm_up refb vss vss nmos_lvt l=20n nfin=1 $ ties the stack node low while ref is low, or it floats at the op
Nn_arm arm_up armb_up vss vss nmos_lvt l=20n nfin=1 $ 1 fin: drives two gates
Np_arm arm_up armb_up vdd vdd pmos_lvt l=20n nfin=1 $ same as the nmos

* state latch, up side
Nn_st_rst stb_up rstb sst_up vss nmos_lvt l=20n nfin=3 $ 3 fins: the set path is three devices in series
Nn_st_clk sst_up clk_up sset_up vss nmos_lvt l=20n nfin=3 $ same as above
Nn_st_arm sset_up arm_up vss vss nmos_lvt l=20n nfin=3 $ same as above
Nn_st_hold sst_up q_up vss vss nmos_lvt l=20n nfin=1 $ keeper
Np_st_rst stb_up rstb vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: the reset edge sets the pulse width
Np_st_clk pst_up clk_up vdd vdd pmos_lvt l=20n nfin=1 $ keeper
Np_st_arm pst_up arm_up vdd vdd pmos_lvt l=20n nfin=1 $ keeper
Np_st_hold stb_up q_up pst_up vdd pmos_lvt l=20n nfin=1 $ keeper
Nn_q_up q_up stb_up vss vss nmos_lvt l=20n nfin=2 $ 2 fins: drives the reset nand, the keepers and upb
Np_q_up q_up stb_up vdd vdd pmos_lvt l=20n nfin=2 $ same as the nmos

* arm latch, dn side
Nn_arm_clk_dn armb_dn divb vss vss nmos_lvt l=20n nfin=1 $ mirror of the up side
Nn_arm_hold_dn armb_dn arm_dn sarm_dn vss nmos_lvt l=20n nfin=1 $ mirror of the up side
Nn_arm_rst_dn sarm_dn rstb vss vss nmos_lvt l=20n nfin=1 $ mirror of the up side
Np_arm_clk_dn parm_dn divb vdd vdd pmos_lvt l=20n nfin=1 $ mirror of the up side
Np_arm_hold_dn armb_dn arm_dn parm_dn vdd pmos_lvt l=20n nfin=1 $ mirror of the up side
Np_arm_rst_dn armb_dn rstb parm_dn vdd pmos_lvt l=20n nfin=1 $ mirror of the up side
Nn_arm_tie_dn parm_dn divb vss vss nmos_lvt l=20n nfin=1 $ mirror of the up side
Nn_arm_dn arm_dn armb_dn vss vss nmos_lvt l=20n nfin=1 $ mirror of the up side
Np_arm_dn arm_dn armb_dn vdd vdd pmos_lvt l=20n nfin=1 $ mirror of the up side

* state latch, dn side
Nn_st_rst_dn stb_dn rstb sst_dn vss nmos_lvt l=20n nfin=3 $ mirror of the up side
Nn_st_clk_dn sst_dn clk_dn sset_dn vss nmos_lvt l=20n nfin=3 $ mirror of the up side
Nn_st_arm_dn sset_dn arm_dn vss vss nmos_lvt l=20n nfin=3 $ mirror of the up side
Nn_st_hold_dn sst_dn q_dn vss vss nmos_lvt l=20n nfin=1 $ mirror of the up side
Np_st_rst_dn stb_dn rstb vdd vdd pmos_lvt l=20n nfin=2 $ mirror of the up side
Np_st_clk_dn pst_dn clk_dn vdd vdd pmos_lvt l=20n nfin=1 $ mirror of the up side
Np_st_arm_dn pst_dn arm_dn vdd vdd pmos_lvt l=20n nfin=1 $ mirror of the up side
Np_st_hold_dn stb_dn q_dn pst_dn vdd pmos_lvt l=20n nfin=1 $ mirror of the up side
Nn_q_dn q_dn stb_dn vss vss nmos_lvt l=20n nfin=2 $ mirror of the up side
Np_q_dn q_dn stb_dn vdd vdd pmos_lvt l=20n nfin=2 $ mirror of the up side

* reset with its delay
Np_both_up both q_up vdd vdd pmos_lvt l=20n nfin=1 $ nand of both states, 1 fin
Np_both_dn both q_dn vdd vdd pmos_lvt l=20n nfin=1 $ nand
Nn_both_up both q_up sboth vss nmos_lvt l=20n nfin=2 $ nand, series pair at twice the fins
Nn_both_dn sboth q_dn vss vss nmos_lvt l=20n nfin=2 $ nand
Np_both_tie sboth q_dn vdd vdd pmos_lvt l=20n nfin=1 $ ties the stack node high while dn is idle, or it floats at the op
Nn_delay1 delay1 both vss vss nmos_lvt l=40n nfin=1 $ long device, sets the reset delay
Np_delay1 delay1 both vdd vdd pmos_lvt l=40n nfin=1 $ long device, sets the reset delay
Nn_rstb rstb delay1 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: drives eight gates
Np_rstb rstb delay1 vdd vdd pmos_lvt l=20n nfin=2 $ same as the nmos

* up and upb
Nn_pass_up stb_up vdd pass_up vss nmos_lvt l=20n nfin=1 $ always-on pass gate, same delay as the inverter beside it
Np_pass_up stb_up vss pass_up vdd pmos_lvt l=20n nfin=1 $ same as the nmos
Nn_up up pass_up vss vss nmos_lvt l=20n nfin=2 $ 2 fins: drives a pump steering gate, the lock indicator and 1 fF
Np_up up pass_up vdd vdd pmos_lvt l=20n nfin=2 $ same as the nmos
Nn_upb upb q_up vss vss nmos_lvt l=20n nfin=2 $ same driver as up, so the edges line up
Np_upb upb q_up vdd vdd pmos_lvt l=20n nfin=2 $ same as the nmos

* dn and dnb
Nn_pass_dn stb_dn vdd pass_dn vss nmos_lvt l=20n nfin=1 $ mirror of the up side
Np_pass_dn stb_dn vss pass_dn vdd pmos_lvt l=20n nfin=1 $ mirror of the up side
Nn_dn dn pass_dn vss vss nmos_lvt l=20n nfin=2 $ mirror of the up side
Np_dn dn pass_dn vdd vdd pmos_lvt l=20n nfin=2 $ mirror of the up side
Nn_dnb dnb q_dn vss vss nmos_lvt l=20n nfin=2 $ mirror of the up side
Np_dnb dnb q_dn vdd vdd pmos_lvt l=20n nfin=2 $ mirror of the up side

* local wires
Cw_refb refb vss {0.15f*wire_scale}
Cw_clk_up clk_up vss {0.15f*wire_scale}
Cw_divb divb vss {0.15f*wire_scale}
Cw_clk_dn clk_dn vss {0.15f*wire_scale}
Cw_armb_up armb_up vss {0.15f*wire_scale}
Cw_arm_up arm_up vss {0.15f*wire_scale}
Cw_sarm_up sarm_up vss {0.15f*wire_scale}
Cw_parm_up parm_up vss {0.15f*wire_scale}
Cw_stb_up stb_up vss {0.15f*wire_scale}
Cw_sst_up sst_up vss {0.15f*wire_scale}
Cw_sset_up sset_up vss {0.15f*wire_scale}
Cw_pst_up pst_up vss {0.15f*wire_scale}
Cw_q_up q_up vss {0.15f*wire_scale}
Cw_armb_dn armb_dn vss {0.15f*wire_scale}
Cw_arm_dn arm_dn vss {0.15f*wire_scale}
Cw_sarm_dn sarm_dn vss {0.15f*wire_scale}
Cw_parm_dn parm_dn vss {0.15f*wire_scale}
Cw_stb_dn stb_dn vss {0.15f*wire_scale}
Cw_sst_dn sst_dn vss {0.15f*wire_scale}
Cw_sset_dn sset_dn vss {0.15f*wire_scale}
Cw_pst_dn pst_dn vss {0.15f*wire_scale}
Cw_q_dn q_dn vss {0.15f*wire_scale}
Cw_both both vss {0.15f*wire_scale}
Cw_sboth sboth vss {0.15f*wire_scale}
Cw_delay1 delay1 vss {0.15f*wire_scale}
Cw_rstb rstb vss {0.15f*wire_scale}
Cw_pass_up pass_up vss {0.15f*wire_scale}
Cw_pass_dn pass_dn vss {0.15f*wire_scale}

* idle state at the op
* With both clocks low the state latches and the reset loop also balance at mid-supply, and gmin stepping
* lands there, so the op is held idle. Every stack node has a path in this state.
.ic v(q_up)=0 v(q_dn)=0 v(rstb)={vdd}
.ends
