corner = "ff_cold"
tuning = "tuning_ff_cold.csv"       # oscillator bench at ff_cold, every band at both window ends
vdd_v = 0.735                       # Datasheet, Ports (0.7 V plus 5%)
fref_hz = 250e6                     # Datasheet, Ports
half_step = -0.0059                 # oscillator bench at commit 4abd328: search_half high slows band 22 by 0.496 of its band step (about 1.19%)
strong_a = 200e-6                   # Loop values, Values: Is (no strong pump figure at ff_cold)
strong_rail_v = 0.1                 # assumed: pump current falls to zero over the last 0.1 V before the rail it drives toward
weak_unit_a = 2.5675e-6             # Datasheet, Block figures: Iw 20.54 uA at icp = 4, as 2.5 uA x (4 + icp) scaled
r_ohm = 8e3                         # Loop values, Values with res_scale 0.8
c1_f = 24e-12                       # Loop values, Values with cap_scale 0.8
c2_f = 0.64e-12                     # Loop values, Values with cap_scale 0.8
vmid_v = 0.3675                     # Datasheet, Blocks: vmid at vdd/2 from the bias block
precharge_tau_s = 10.6e-9           # Datasheet, Block figures: within 2 mV of vmid in 55 ns from a rail, 55 ns / ln(367.5 / 2)
pfd_reset_s = 27.0e-12              # Datasheet, Block figures: PFD reset pulse at zero offset
lockind_tau_s = 20.5e-9             # Loop values, Values: lock indicator RC of 32 ns with res_scale and cap_scale 0.8
lockind_assert_deg = 21.3           # Datasheet, Block figures
lockind_release_deg = 36.5          # Datasheet, Block figures
div_delay_s = 65.1e-12              # Datasheet, Block figures: ring edge to div at 4 GHz
div_q_offset_deg = 0.30             # Datasheet, Block figures: largest XOR lock point offset over N
restart_latency_s = 32.5e-12        # Divider restart latency, table at 4 GHz: 0.13 period left after the release phase and the divider delay
jitter_s = 4e-12                    # specification's integrated jitter limit, used as edge jitter where a case asks for it
