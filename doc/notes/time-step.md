# The time step and the integration method

A first try at a 4 ps step with method=gear, on the model bench's transistor
top at tt (16 ns with its 1 mV kick), moved the frequency by -0.40 % at band
0, vtune 0.1 V and by -0.18 % at band 1, vtune 1.1 V against gear at 2 ps.
Gear is second-order backward differentiation, whose numerical lag grows as
(omega h)^2 with a large constant; trapezoidal integration has about a
quarter of it.

Second try, 2026-12-24: copies of quad's deck at tt, every drawn cell
extracted, one 14 ns record each, frequency over the cycles from 10 ns, run
four ways at each point (scratch decks made from the CI run's quad deck; the
same records are now `benches/step.sp`, `make step-check`). The step-converged frequency is taken from trapezoidal at
2 and 1 ps as f1 + (f1 - f2)/3.

| point | gear 2 ps | trap 4 ps | trap 2 ps | trap 1 ps | trap 4 against gear 2 | lag of gear 2, trap 4 |
|---|---|---|---|---|---|---|
| band 0, vtune 0.1 V | 4.97423 | 4.97414 | 4.97935 | 4.98068 GHz | -0.002 % | -0.14, -0.14 % |
| band 0, vtune 0.788 V (quad's 25 ns, 20 cycles) | 5.25385 | 5.25398 | | | +0.002 % | |
| band 1, vtune 0.869 V | 5.81280 | 5.81614 | 5.82043 | 5.82306 GHz | +0.057 % | -0.19, -0.13 % |
| band 1, vtune 1.1 V | 6.06061 | 6.06147 | 6.07015 | 6.07272 GHz | +0.014 % | -0.21, -0.20 % |

User CPU for one record: 51 s against 28 s, 62 against 46 s, 54 against 38 s
(gear 2 ps against trapezoidal 4 ps); the whole quad deck at tt took 238 s
against 164 s. Tank swing moved by at most +0.12 %.

Result: trapezoidal at 4 ps lags the step-converged frequency no more than
gear at 2 ps at any point tried, and less at band 1 mid-tuning, for about
30 % less CPU. Every transient bench, the model bench and the map now run
trapezoidal at 4 ps. The move against the former setting is within 0.02 % at
three points and +0.057 % at band 1, vtune 0.869 V, where the former setting
lagged more: that point misses the 0.02 % asked of a step change, and is
listed in `signoff/pending` (time_step). Every frequency the benches print
lies 0.13 to 0.20 % below the step-converged value, as it did before.

Peaks are now read at the vertex of a parabola through the largest sample and
its neighbours (meas/crossings.py), since at 4 ps a sampled peak at 6 GHz may
lie 0.3 % low.

The first run of `make step-check` (2026-12-24, on 1489fd7) set each way's
method before `reset`, which restores the deck's own .options, so its "gear
at 2 ps" records ran trapezoidal and read exactly as trapezoidal at 2 ps; its
move_pct and lag_gear2_pct figures are void. Its trapezoidal figures agree
with the table above within 0.0007 GHz (4.9741, 4.97933, 4.98064 GHz at band
0, vtune 0.1 V; 6.06146, 6.07002, 6.0726 GHz at band 1, vtune 1.1 V) and add
the band 0 centre: trapezoidal at 4 ps lags by 0.12 to 0.20 % at the four
points. The deck now sets the method after `reset`; it has not been run
since.
