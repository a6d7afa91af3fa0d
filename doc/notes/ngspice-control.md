# ngspice traps met in the benches

- `wrdata quad_b$level.txt` reads a variable named `level.txt`; write
  `quad_b{$level}.txt`.
- `pi` is not defined in netlist expressions, only in control lines; the
  transformer writes 6.2831853.
- `c` is the speed of light in control lines: `let c = ...` does not make a new
  vector.
- A 1e-12 ohm resistor (a zero value, raised by ngspice) between a coil and a
  source made the operating point fail after 7 minutes of gmin and source
  stepping. Use at least a few milliohm.
- After several `reset`s the noise plots are numbered on (noise3, noise4); after
  `noise`, `setplot previous` reaches the spectral densities.
- The sg13_lv devices are OSDI models, whose operating-point values such as
  `@n.x1.nsg13_lv_nmos[ids]` are computed at an `op` only: saved in a transient
  they come out as one constant. The quad bench reads the core tails from the S2
  winding currents and the buffer tail from its load voltages instead.
