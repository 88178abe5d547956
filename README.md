# himmel-tick

himmel-tick is a dual-mode integer-N ring PLL on the ASAP7 FinFET models. It multiplies a 250 MHz reference by N = 14 to 18 to give 3.5 to 4.5 GHz, and delivers four phases 90 degrees apart to the sampling switches of a four-way time-interleaved ADC. In frequency acquisition a three-state PFD drives a strong charge pump. In phase hold an XOR detector drives a weak pump for lower in-band noise. A lock indicator tells the control logic when to hand over, and both pumps drive one series-RC filter into the MOS varactors of a four-stage pseudo-differential ring with a 6-bit switched-capacitor band bank. This is a pre-layout design: every analog block is a hand-written SPICE subcircuit, and the control logic is SystemVerilog that runs in the transistor deck through d_cosim.

```
 ref_in --50 ohm--> refbuf --ref_i--+--> pfd ---up/dn---> cp_strong --+
                                    |                                 +--> filter --vctrl--> ring + bank --p0..p7--> outbuf x8 --> ph0..ph3 (ADC switches)
                                    +--> xorpd --x/xb---> cp_weak ----+      ^ vmid                |                         |
                                    |      ^                                 bias                   |                    c0..c3
                                    |      div_q <----------------------- divider (4 x 2/3 TSPC, div_q tap)   <-----+
                                    |    pfd up/dn --> lockind --lock_ind--+
                                    +------------------------------------> pll_ctrl (SystemVerilog, d_cosim) --> band, n, restart,
                                                                                                                 pre, pump enables, lock
```

## Results

Every figure below comes from the transistor schematic (no block is drawn, so nothing is extracted) or from a behavioural or linear model, as marked, and names the run that made it. The specification's rows that are not met, and the parts not built yet, are listed in `signoff/pending`, which CI prints. `doc/datasheet.rst` holds the block figures.

| Figure | Value | Source | Run |
|---|---|---|---|
| Oscillator range, tt / ss_hot / ff_cold | 2.769 to 6.480 / 2.272 to 4.855 / 3.115 to 8.172 GHz, least overlap 67.9% | schematic | `osc` bench, `signoff sim` at commit 4abd328 |
| Kvco at the two ends of the control window, bands that N = 14 to 18 use, tt / ss_hot / ff_cold | the ends within 1.16 / 1.09 / 1.20 x of each other | schematic | `osc` bench, same run |
| Half step during the search's binary gates, tt / ss_hot / ff_cold | slows the bands in use by 0.50 to 0.61 / 0.51 to 0.53 / 0.47 to 0.81 of the step to the next band | schematic | `osc` bench, same run |
| Band bits and search_half settled within 2% of vdd | at most 1.78 ns (band5 on BUFx24) at every corner | schematic | `benches/tb_bandbuf.sp` at commit 4abd328 |
| Ring frequency over 20 mismatch seeds before retuning, tt / ss_hot / ff_cold | -10.4 to +3.5 / -2.6 to +1.6 / -27.1 to +8.2% off 4.0 GHz | schematic | `quad` bench, clean-clone sign-off run of commit 9f927bf |
| Quadrature spacing error, worst of 20 seeds, tt / ss_hot / ff_cold | 0.530 / 0.743 / 0.622 ps (limit 3 ps) | schematic | `signoff sim quad` at commit 9a022b2 |
| Duty after trim, worst of 20 seeds, tt / ss_hot / ff_cold | 1.779 / 2.156 / 1.684% from 50% (limit 2%) | schematic, with the logic's search in Icarus | `signoff sim duty` at commit 9a022b2 |
| PFD reset pulse, tt / ss_hot / ff_cold | 36.4 / 48.8 / 27.0 ps, no dead zone | schematic | `benches/tb_pfd.sp` |
| Lock indicator asserts / releases, tt | below 17.5 / above 36.7 degrees (5.8% / 11.2% pulse fill) | schematic | `benches/tb_lockind.py` |
| Divider, N = 14 to 18, every corner | every ratio right, XOR lock point within 0.65 degrees of the PFD's | schematic | `benches/tb_div.py` |
| Precharge within 2 mV of vmid, from either rail | 40.8 to 105.7 ns over the three corners; at the ss_cold crossing the precharge from vdd finds no operating point (commit 4493ebe) | schematic | `benches/tb_filter.sp` |
| Settling run, tt / ss_hot | drift 0.394 / 0.261 ps and lock flag 1 over the last ten reference cycles; at ff_cold the deck stops at 16.8 ns | schematic with behavioural oscillator and divider | `loop` bench, clean-clone sign-off run of commit 36b5778 |
| Ten transistor cycles started in lock, tt / ss_hot / ff_cold | count error 0.011 / 0.012 / 0.012 periods, correction sign 1, spur at the reference offset -71.1 / -67.5 / -66.0 dBc, power 11.53 mW at tt | schematic | `loop` bench, same run |
| Model against the loop, tt / ss_hot | step_error_pct 12.5 / 15.5% | linear model on block runs (Loop.build), against the two runs | `loop` bench, same run |
| Hold bandwidth, the end nearer its limit over N = 14 to 18 in the bands the search ends on and the window, tt / ss_hot / ff_cold | 4.80 / 8.45 / 3.30 MHz, peaking 1.00 / 0.60 / 1.88 dB | model on transistor block runs | `signoff sim model` at commit 7ce9817 |
| Jitter, 10 kHz to 100 MHz, tt / ss_hot / ff_cold | 1.37 / 1.11 / 3.49 ps (estimate; pring gives 1.00 / 0.43 / 3.38 ps of it) | model on transistor block runs | `model` bench, same run |
| Ring free-running at 4.0 GHz, tt | -100.7 dBc/Hz at 1 MHz from its devices (figure of merit -163.1 dB), -91.0 dBc/Hz with pring and the varactor bias | model on transistor block runs | `model` bench, same run |
| Lock time from reset, the longest over N = 14 to 18, tt / ss_hot / ff_cold | 2.30 / 2.32 / 2.34 us | stepping model with the RTL | `model` bench, same run |
| Logic bench | 322 of 322 cases, 0 unknown bits after reset; each of four planted slips caught | RTL with the stepping model on the tuning curves of `signoff sim osc` at commit 4abd328 | `signoff sim logic` at commit 97d0c76 |
| One calibration holds | -2.6 to 33.1 C at 0.7 V, 0.694 to 0.724 V at 25 C | stepping model on transistor ring runs | `make drift` at commit 67ef95a |

The ring's varactor gates are coupled to their nodes and biased from a divider at 0.77 of vdd, which centres the varactor's C-V transition in the control window, so Kvco at the two ends of the window stays within 1.2 x of each other in every band that N = 14 to 18 uses, at every corner. The hold pump's code now falls as 1 / N, and the model bench takes each N in the band the search ends on with that band's own Kvco and the varactors' load on vctrl. It meets lock time, hold bandwidth, peaking and jitter at tt, ss_hot and ff_cold (`signoff sim model` at commit 7ce9817, model on transistor block runs). The jitter estimate now counts the header's reference (pring) and the varactor bias, and pring is its largest source at tt and ff_cold. At ff_cold it gives 3.38 of 3.49 ps, over the 3 ps stretch goal, because the ring's gain from pring is 51 times Kvco there and the sink's and diode's own noise reach pring unfiltered. The band search runs its six binary gates with the half step and ends in split gates on the binary result's neighbours, which compare the target with the true midpoint of two bands, so it returns the nearer band on the measured curves of every corner, including where the bank's step is small. The model bench's block runs take 916 to 1026 CPU s a corner, over two thirds of its limit. The loop meets the lock at tt and ss_hot in the settling run, but the settling deck at ff_cold stops, so the every-corner lock rows stand open for ff_cold. The duty row misses at ss_hot (2.156%, `signoff sim duty` at commit 9a022b2, schematic), because of the duty detector's offset and its average of the phase's mean. The header's reference comes from a 64-fin diode at 125:1, yet the ring still moves by -10.4 to +3.5% across mismatch seeds at tt, because the bias core and the diode's sink set the header's current. One calibration held only about 36 C or 30 mV on the first cut's ring, and `make drift` has not been run on the new one. The crossings of the specification's ranges stop several block benches (see the datasheet). The whole transistor run at tt (`make lock-full`, commit a451310, on the earlier buffer, 715.7 ns in 12204 CPU s, schematic) ended with the lock flag high but a drift of 3.70 ps over its last ten cycles, so it has not locked by the 1 ps measure. `doc/datasheet.rst` gives the details.

## Set-up and use

The project needs ngspice 45 with OSDI and d_cosim, Verilator, Icarus Verilog, Python 3.11, the ASAP7 kit under `PDK_ROOT`, and `signoff`, the project's sign-off command. The last line of `signoff run signoff/pll.toml` gives the verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, and `SIGNOFF FAIL` that something failed outside it. The Python packages (numpy, scipy, control, matplotlib, pytest, cocotb) are installed from PyPI into `build/venv` by the Makefile.

Two commands do all the set-up on a fresh machine. The first runs the main job, the loop bench at tt (block simulations, the settling run and the ten transistor cycles started in lock), and plots the settling run's lock transient into `doc/lock_tt.png`:

    make lock

The second builds everything from source and passes the tests. It is the command that `.ci/run` calls, and it runs the unit tests, the Icarus test, lint and synthesis check of the logic, and the whole sign-off:

    make test

`make lock-full` runs the whole transistor lock run at tt, outside CI (hours of CPU), and writes its progress to `build/lock_full/tt/progress.log`. `make osc CORNER=ss_hot` runs the oscillator bench at one corner, and `make tuning-cases` runs it at the three corners and writes the logic bench's tuning curves into `tests/cases/`. `signoff sim signoff/pll.toml model --corner tt` runs the model bench at one corner, and `build/venv/bin/python benches/logic.py` the logic bench. A block bench runs at one corner with `build/venv/bin/python benches/corner.py benches/tb_pfd.sp tt`.

The longer runs outside CI are make targets whose results the datasheet records: `make quad-seeds` (200 mismatch seeds of the quad bench at `CORNER`), `make duty-range` (the trim's range at N = 14 and largest step at N = 18 at each corner), `make crossings` (each block's shortest bench at the crossings of the specification's ranges), `make drift` (the band held from a lock at tt while temperature and supply move, on the stepping model) and `make margins` (the osc, model, loop, duty and quad benches at every corner with all wire loads doubled). `JOBS` sets how many runs go at once.

## Layout

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a file, and `pll_top.sp`, which instantiates them |
| `benches/` | the command benches (`osc.py`; `loop.py` with `blocksim.py`, `cycles.py` and `toplevel.py`; `model_bench.py` with `modelsim.py`; `quad.py`; `duty.py`; `logic.py`), the mismatch draw they share (`mismatch.py`), the whole transistor run (`lock_full.py`), the crossing and drift runs (`crossings.py`, `drift.py`), the block benches, the cosimulation include |
| `rtl/` | the control logic (`pll_ctrl.sv` with `pll_core.sv`, `pll_regs.sv` and the synchronisers), its d_cosim wrapper and the make rules that build, lint and test it |
| `model/` | the Python package: linear loop, noise estimate, stepping model, lock time, loop parameters and the edge measurements |
| `behavioural/` | behavioural blocks, the all-behavioural settling run, and the oscillator and divider that the loop bench's settling run fits at each corner; never in a transistor deck |
| `tests/` | unit tests of the measurement code and the model, the Icarus tests of the logic, the cocotb harness of the logic bench (`cocotb/`), the project's own inputs (`cases/`) and the planted faults (`faults/`) |
| `signoff/` | `pll.toml`, the copied limits and `pending` |
| `doc/` | datasheet, design review, the logic, the model, the loop bench, loop values and the design failure notes |
