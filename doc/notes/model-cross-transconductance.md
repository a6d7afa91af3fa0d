# Model pair law fed one gate's signal into the other drain

The first model ran 1.7 to 3.0 % low against the extracted core at tt, with
16 to 22 % less swing. Its pair shared a square-law sum of the common-mode
gate voltage by a tanh whose width vk was fitted to the joined pair's
differential sweep on its own.

Cause: with the two sources held apart (as the S2 winding and the MIM hold
them), a device's current must not depend on the other device's gate. In the
fitted law it did: the operating-point Y matrix showed 2.8 mS from gi_p into
di_n, and the gate-to-own-drain gm was 10 % low. The sum also took the common
mode of the two gate voltages, so it stayed flat over a cycle and the sources'
common mode did not move at twice the frequency as the transistors' does
(0.11 Vpp on ti).

Fix: the sum is each device's own square law, and vk is set to isum / gm of
one device at the operating point, which makes the law separable in the small
signal. The body effect (gmb, 7 % of gm) was added for the source drive. The
swing came to within 5 to 8 % and the frequency error to -0.2 to -0.3 % at tt.

Runs: the held-core Y matrix of tank I against the model's at 100 MHz and
5.3 GHz, and the model's transients at tt, from scratch decks in the build
folder while the model bench was written.
