Threshold draw lost on the kit's latch devices
==============================================

The mismatch copies of the duty detector carried a delvtrand draw on every FinFET, but the NAND2 cells of its output latch come from the kit, whose device lines end in layout coordinates such as ``$x=0.071 $y=0.027``. ngspice takes the first ``$`` as the start of a comment, so a draw appended after the coordinates was dropped without a warning. A single kit nmos with a 100 mV draw gave the same drain current as with none (10.06 uA at tt). The duty bench now moves each draw ahead of the coordinates in its seed files and has a test that no device line holds a ``$`` before its draw.
