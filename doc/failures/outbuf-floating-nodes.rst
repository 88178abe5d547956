Buffer nodes without a DC path
==============================

Three kinds of node in the output buffer had no conducting device to a rail or a driven node in some state. With the input low, the cut device and the pull-up of the last stage are both off, so um is left between them. With x high, both devices of the NOR pull-up are off, so gm is left between them. A trim capacitor whose bit is high sits behind an open switch. At -40 C only leakage defined these nodes, and the divider bench (``benches/tb_div.sp``, N = 16, 4 GHz) found no operating point at the ss_cold and ff_cold_rc_high crossings, with ngspice naming um and the internal nodes of Ncut and Ng_px. The bench, the ring block start of the ten-cycle run and the oscillator bench worked around it by holding um and c4 with ``.ic``.

Each of these nodes now has a minimum device that ties it in the state where it was left open:

* Num_tie connects um to the output while y is high. The output is then low, or it is falling and um already follows it through the pull-up, so no current flows from the supply and um no longer holds a charge that depends on how fast pg recharged.
* Ng_tie holds gm at the supply while x is high, so gm is already charged when x falls and the NOR pull-up switches on. A tie from gm to g, tried first, left gm to be charged at every falling edge and made that edge 0.3 ps later.
* Nk0 to Nk4 hold each trim capacitor at ground while its bit is high.

At tt and 4 GHz the ties move the falling edge 0.015 ps later at every code, and it still moves by at most 0.0031 ps a code. Its 90 to 10% fall time grows from 3.04 to 3.23 ps, mostly because um's charge now joins the output at each falling edge. The rising edge comes 0.1 to 0.4 ps later, so the mid-code duty falls from 48.79 to 48.66%. The largest trim step at 4.5 GHz grows from 0.465 to 0.476%, because each tie adds its drain to a connected capacitor, and the range at 3.5 GHz is -5.80 to +5.34% around code 16.

A switch-level check of the operating point (every node tied through a conducting device, input at 0, vdd/2 and vdd, codes 0, 16 and 31) finds no open node at tt, and the buffer alone solves at ss_cold in all nine states. The ``.ic`` on um is gone from the divider bench, which now solves at every sign-off corner and at both cold crossings.
