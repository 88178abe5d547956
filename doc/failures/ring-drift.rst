Ring drift larger than a band's varactor span
=============================================

With band 31 and vctrl held at the 4.0 GHz point of tt (0.7 V, 25 C), the ring moved by -4.2% at 0.665 V, +3.6% at 0.735 V, +6.5% at -40 C and -8.4% at 125 C, while the varactors span only 3.6% of that band (2.4% below the held point and 1.2% above). The header is lightly starved, so the ring follows the supply, and at a fixed voltage it slows by about 0.09% a degree. A header starved at every condition (5000 fins in place of 8000) cut the temperature drift to -0.5% and -4.7%, because the bias block's current rises with temperature (7.9 uA at -40 C, 13.7 uA at 125 C), but it left the supply drift near 3.5% and slowed the ring by seven bands. No change has been made. After lock the loop therefore relies on the band search that a loss of lock starts, and a temperature change of about 15 C can use up the varactor range above the held point.
