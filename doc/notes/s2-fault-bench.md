# The S2 fault needs quad's band centres

To shorten CI we aimed the s2_in_phase fault at the tune bench (four fixed
runs a corner) and then at the order bench (three cases a corner) in place
of quad, whose band-centre search wanders for up to twelve runs once I and Q
lock in phase. Both refused the patched circuit instead of failing the row:
at tt the tune bench's low end of band 0 read "lo0: not settled: envelope
58.75 mV, then 105.3 mV", and the order bench's enable case "not settled:
envelope 105.8 mV, then 164.9 mV" (at fast "no oscillation", 43.7 mV).

Cause: with both S2 couplings in phase the two VCOs start in the in-phase
mode, which grows far more slowly from a small kick than the quadrature mode,
so a 25 ns record at low vtune or from a 10:1 seed ends before it settles. A
bench that cannot measure is not a caught fault.

Fix: the fault is judged on function_tt, quad at tt alone, whose band
centres settle (lead -0.003 to 0.011 deg in the CI run's patched copy). The
search's ten runs there set the fault's time in CI.
