Sampling edge set by a small input stage on the ring's slow edge
================================================================

The ring's nodes swing from 0 to about 0.63 V with 41 ps edges at tt (53 ps at ss_hot), and the output buffer's 2 + 2-fin input stage switched on that slow edge. Driven by one period of p0 taken from the ring's own run (band 30, 0.37 V, tt), one sigma of threshold on nin_p moved the falling edge of ph_out by 0.62 ps, and the whole buffer gave a falling-edge sigma of 0.75 ps. A spacing takes two buffers, so the buffers alone gave about 1.06 ps of spacing sigma against their share of 0.35 ps. After the input stage, most of the rest came from x, r0, the replica ramp on r and the NOR that watches it.

Every device that the falling edge passes through was enlarged, with the replica capacitor scaled with its driver so that the ramp keeps its slope. The input stage is now 48 + 144 fins. The nmos is three times the pmos because the larger chain made the falling edge earlier, and the lower switching point moves the ring-driven mid-code duty back up by about 2.5% at tt and 3% at ss_hot.

.. list-table::
   :header-rows: 1

   * - Device
     - Fins before
     - Fins after
     - Falling-edge shift for one sigma, before (tt)
     - After (tt)
     - After (ss_hot)
   * - nin_p
     - 2
     - 48
     - 0.62 ps
     - 0.10 ps
     - 0.09 ps
   * - nr_n (with cr)
     - 8 (7.15 fF)
     - 64 (57.2 fF)
     - 0.21 ps
     - 0.09 ps
     - 0.11 ps
   * - nr0_p
     - 4
     - 32
     - 0.22 ps
     - 0.05 ps
     - 0.08 ps
   * - nx_n
     - 5
     - 32
     - 0.20 ps
     - 0.04 ps
     - 0.06 ps
   * - ng_pr
     - 12
     - 48
     - 0.13 ps
     - 0.09 ps
     - 0.08 ps
   * - ndn
     - 6
     - 16
     - 0.12 ps
     - 0.05 ps
     - 0.07 ps
   * - whole buffer
     -
     -
     - 0.75 ps
     - 0.19 ps
     - 0.22 ps

The figures come from the sensitivity run of the quadrature testbench (``benches/quad.py --sensitivity``, schematic), which gives each FinFET of one phase buffer its own one-sigma threshold shift in turn. The columns after the change were taken with the 48 + 48-fin input stage at tt and with the final 48 + 144 fins at ss_hot. The heavier buffers slow the ring by about 2% in a band at ss_hot (252.0 ps to 255.4 ps at band 49, 0.35 V). The oscillator bench at ss_hot (signoff sim osc, schematic) now gives bands from 2.289 to 4.910 GHz, against 5.08 GHz at the top before, with a worst overlap of 65.5%. The trim still spans -5.8% to +5.3% around code 16 at 3.5 GHz, with steps of 0.40% to 0.46% at 4.5 GHz (outbuf testbench trim sweeps at tt).
