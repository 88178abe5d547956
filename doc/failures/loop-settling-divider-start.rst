Settling run operating point with div high
==========================================

The first settling deck placed the first div edge 2.2 ns into the run, so the behavioural divider held div and div_q high at time zero. No operating point was found (gmin and source stepping failed), while the same deck with div and div_q tied low solved at once. The reference and the divider phase are now placed so that the first div edge comes 0.82 ns into the run and the first reference edge 0.6 ns in. At time zero both divided clocks and the reference are low, and the deck solves by dynamic gmin stepping at tt.
