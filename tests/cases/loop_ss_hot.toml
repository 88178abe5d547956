corner = "ss_hot"
tuning = "tuning_ss_hot.csv"        # oscillator bench at ss_hot, every band at both window ends
vdd_v = 0.665                       # Datasheet, Ports (0.7 V less 5%)
fref_hz = 250e6                     # Datasheet, Ports
half_step = -0.0074                 # oscillator bench at commit 4abd328: search_half high slows band 52 by 0.519 of its band step (about 1.43%)
strong_a = 200e-6                   # Loop values, Values: Is (no strong pump figure at ss_hot)
strong_rail_v = 0.1                 # assumed: pump current falls to zero over the last 0.1 V before the rail it drives toward
weak_unit_a = 2.6625e-6             # Datasheet, Block figures: Iw 21.30 uA at icp = 4, as 2.5 uA x (4 + icp) scaled
r_ohm = 12e3                        # Loop values, Values with res_scale 1.2
c1_f = 36e-12                       # Loop values, Values with cap_scale 1.2
c2_f = 0.96e-12                     # Loop values, Values with cap_scale 1.2
vmid_v = 0.3325                     # Datasheet, Blocks: vmid at vdd/2 from the bias block
precharge_tau_s = 27.8e-9           # Datasheet, Block figures: within 2 mV of vmid in 142 ns from a rail, 142 ns / ln(332.5 / 2)
pfd_reset_s = 48.8e-12              # Datasheet, Block figures: PFD reset pulse at zero offset
lockind_tau_s = 46.1e-9             # Loop values, Values: lock indicator RC of 32 ns with res_scale and cap_scale 1.2
lockind_assert_deg = 13.7           # Datasheet, Block figures
lockind_release_deg = 37.0          # Datasheet, Block figures
div_delay_s = 116.4e-12             # Datasheet, Block figures: ring edge to div at 4 GHz
div_q_offset_deg = 0.64             # Datasheet, Block figures: largest XOR lock point offset over N
restart_latency_s = 26e-12          # Divider restart latency, table at 4 GHz, release phase 0.7 (at 0.3 the divider counts one edge more)
jitter_s = 4e-12                    # specification's integrated jitter limit, used as edge jitter where a case asks for it
