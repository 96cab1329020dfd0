# Pattern bench ran past its time-out

The first pattern run at tt was stopped by signoff after 30 minutes, its default limit for one run, without a result. The bench covers 88 cycles (704 ns), because every write must follow a cycle with wen low: the checkerboard pass and the read-during-write pass take 32 cycles each, sleep takes five and the read back after sleep 16. At about 2.6 s of CPU for each simulated ns of the whole macro, that is about 31 minutes.

The pattern bench now has a limit of 60 minutes in the configuration. The cycle count was kept, since each of its parts is a case that the pattern must show.
