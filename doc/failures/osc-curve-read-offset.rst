Tuning curve ends read in runs of another kind
==============================================

The oscillator bench at commit c8f60fb read the window ends of every band in the two band runs, 0.2 periods after each band change, and the inner points of the tuning curves in runs of one control voltage each. At tt the worst ratio of Kvco between the window ends came out as 4.76, with 277 MHz/V at 0.5 V against about 550 MHz/V between 0.4 and 0.48 V at band 35 (``signoff sim osc`` at tt, schematic). Both end points sat about 0.1% below the line through the inner points: a band read 0.2 periods after its change runs about 0.1% slow against one read after 1.5, which is nothing to the band rows but a third of the frequency step that 20 mV makes.

Fix: the curve runs read the window ends again, with every point 1.5 periods after its band change, so both points of each end's Kvco come from runs of the same kind. The worst ratio then came to 1.15, 1.09 and 1.19 at tt, ss_hot and ff_cold (commit 1214b55). The band runs keep the short settling, because only the band rows and the overlap use them.
