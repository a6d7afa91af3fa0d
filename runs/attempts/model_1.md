# Model attempt 1: tanh pair law, C-V at 100 MHz

Run: the model's fit and its six transients at tt against the extracted
transistors, from a scratch harness that calls the model bench's own fit and
transient code (2026-12-23).

Model: per tank, a common-mode square law shared between the drains by
tanh(vdm / vk), vk fitted to the joined pair's differential sweep; charges
fitted from `.ac` at 100 MHz.

| band | vtune | transistors | model | error |
|---|---|---|---|---|
| 0 | 0.1 | 4.9720 GHz | 4.8881 GHz | -1.69 % |
| 0 | 0.6 | 5.0465 GHz | 4.9557 GHz | -1.80 % |
| 0 | 1.1 | 5.5726 GHz | 5.4539 GHz | -2.13 % |
| 1 | 0.1 | 5.2946 GHz | 5.1638 GHz | -2.47 % |
| 1 | 0.6 | 5.3897 GHz | 5.2453 GHz | -2.68 % |
| 1 | 1.1 | 6.0385 GHz | 5.8551 GHz | -3.04 % |

The model's swing was 16 to 22 % low. Causes and fixes are in the notes on
the cross transconductance and on the C-V frequency.
