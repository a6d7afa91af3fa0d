# Drive search converged on a frequency the record did not have

The first drive search timed each 12 ns run between its 40th and 60th rising
edges and stopped at 5.8496 GHz. The final 20 ns record then read 5.8039 GHz over
its last 20 cycles, outside 5.85 +/- 0.02 GHz, so no figure was printed.

Cause: the frequency still moves by about 0.8 % while the amplitude and the
quadrature lock settle after 7 to 10 ns.

Fix: every search run is a whole 20 ns record, timed over 20 cycles from 15 ns as
the measurement times it, and the last run is the one written. The pnoise bench
searches the same way.

Runs: `make sim BENCH=drive CORNER=tt`.
