Lock indicator runs at a longer time step
=========================================

The model bench's six lock indicator runs take about a third of its block CPU (260 s of 785 s at tt, on a development copy that preceded commit 3316fc5). Each 100 ns run has about 25600 time points, nearly all at the 4 ps maximum step, and device evaluation is 37 of its 40 s. With the ring sweeps of the bands in use added, the bench sits close to its CPU budget, so a maximum step of 8 ps was tried on copies of the tt decks lockind_assert1 and lockind_release1 (sign-off's header and netlist of the same run).

Both stopped with a time step too small at node ref_shaped at 1.04 ns, on the first reference edge, where the 5 ps shaping network meets the 20 ps source edge. The bench keeps 4 ps, and the cut was made in the ring runs instead (see Loop model and model bench, Figures).
