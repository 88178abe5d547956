corner = "tt"
tuning = "tuning_tt.csv"            # oscillator bench at tt, every band at both window ends
vdd_v = 0.7                         # Datasheet, Ports
fref_hz = 250e6                     # Datasheet, Ports
half_step = -0.0064                 # oscillator bench at commit 4abd328: search_half high slows band 34 by 0.510 of its band step (about 1.25%)
strong_a = 194e-6                   # Datasheet, Block figures: strong pump up current at vdd/2, tt
strong_rail_v = 0.1                 # assumed: pump current falls to zero over the last 0.1 V before the rail it drives toward
weak_unit_a = 2.519e-6              # Datasheet, Block figures: Iw 20.15 uA at icp = 4, as 2.5 uA x (4 + icp) scaled
r_ohm = 10e3                        # Loop values, Values (res_scale 1)
c1_f = 30e-12                       # Loop values, Values (cap_scale 1)
c2_f = 0.8e-12                      # Loop values, Values (cap_scale 1)
vmid_v = 0.35                       # Datasheet, Blocks: vmid at vdd/2 from the bias block
precharge_tau_s = 17.4e-9           # Datasheet, Block figures: within 2 mV of vmid in 90 ns from a rail, 90 ns / ln(350 / 2)
pfd_reset_s = 36.4e-12              # Datasheet, Block figures: PFD reset pulse at zero offset
lockind_tau_s = 32e-9               # Loop values, Values: lock indicator RC
lockind_assert_deg = 17.5           # Datasheet, Block figures
lockind_release_deg = 36.7          # Datasheet, Block figures
div_delay_s = 85.4e-12              # Datasheet, Block figures: ring edge to div at 4 GHz
div_q_offset_deg = 0.44             # Datasheet, Block figures: largest XOR lock point offset over N
restart_latency_s = 27.5e-12        # Divider restart latency, table at 4 GHz: 0.11 period left after the release phase and the divider delay
jitter_s = 4e-12                    # specification's integrated jitter limit, used as edge jitter where a case asks for it
