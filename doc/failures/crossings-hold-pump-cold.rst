Hold pump current and match at the cold crossings
=================================================

``tb_pump_ring.sp`` runs the hold pump at icp = 4 with vctrl at vdd/2 beside the running ring. At the two cold crossings with the passives at 1.2 the bias block's current falls, and the pump's current with it:

==================  ===========  ==================  ==============
Crossing            Iw (up)      Up/down match       Ring
==================  ===========  ==================  ==============
ss_cold             12.8 uA      0.09%               4.75 GHz
ff_cold_rc_high     11.3 uA      3.32%               3.43 GHz
ff_hot              32.7 uA      -0.41%              5.01 GHz
ss_hot_rc_low       32.3 uA      -0.15%              4.09 GHz
==================  ===========  ==================  ==============

The plan asks for Iw of about 20 uA and a match within 2% over the window, so ff_cold_rc_high misses the match and both cold crossings carry about 0.6 x the design current, while the hot crossings with passives at 0.8 carry about 1.6 x. The beta multiplier's current goes as one over its degeneration resistor squared, and that resistor moves with res_scale, so passives at 1.2 lower the current and passives at 0.8 raise it, on top of the fall of the bias current at -40 C. The ring in each run is the band that the deck picks from vdd, so its frequency is not 4 GHz at the crossings.

No fix is in place. The hold loop's gain follows Iw, so the hold bandwidth at these crossings lies outside the model bench's corner figures.
