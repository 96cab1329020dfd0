# Wordline glitch window in the decoder deck

The first decoder deck at ss reported 0.37 V on wwl0 while en was low, which would have meant a glitch on a deselected row. The measure window opened at 3.5 ns, while wwl0 was still falling from its own access (the fall ended at 3.53 ns), so the figure was the tail of a real pulse.

The windows of the idle measures now open 1 ns after en falls. They read under 5 mV on every deselected wordline at tt, ss and ff.
